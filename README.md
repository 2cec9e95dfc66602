# meshnode-cyclic-adc

A 10-bit cyclic ADC hard macro on SKY130 1.8 V devices for a battery-powered wireless sensor-node chip. It
converts a fully differential 1.2 V peak-to-peak input at 333 kS/s from a 2 MHz clock (FAST = 1) or at 41.7 kS/s
from 250 kHz (FAST = 0). One folded-cascode OTA is shared by two capacitor arrays that swap roles every clock
phase, so a conversion takes six clock periods: one input sample, nine 1.5-bit phases and a final 1-bit decision.
The OTA nulls its own offset in the three phases that no residue needs. Every analog block is hand-written SPICE
on the PDK's devices, and the sequencer is synthesisable SystemVerilog that runs inside ngspice through d_cosim.

```
            VINP/VINN                                   VREFP VREFN VCM
                |                                            |
                v                                            v
   +------------------------+     +-------+     +------------------------+
   | cap_array A            |<--->|  ota  |<--->| cap_array B            |
   | C1, C2, DAC, latches   |     | (AZ,  |     | C1, C2, DAC, latches   |
   +------------------------+     | CMFB) |     +------------------------+
        |  2 comparators          +-------+          |  2 comparators
        v                            ^               v
   A_HI, A_LO                     IBO, IBX        B_HI, B_LO
        |                            |               |
        |        +------------+   +------+   +------------+
        +------->| sequencer  |   | bias |   | thresholds |  THH, THL, zero-threshold switch
                 | (RTL)      |   +------+   +------------+
   CLK --------->|            |--> controls of arrays, OTA, thresholds
   EN, FAST ---->|            |--> CODE[9:0], VALID
                 +------------+
   CLK --> clock_phases --> P1, P1E, P2, P2E
```

## Results

The core (the OTA and both arrays with their switches and drivers) is drawn by `layout/core.py`, passes DRC and LVS
in `signoff/core.toml`, and every converter bench of `signoff/adc.toml` simulates its extracted netlist (capacitance
only); the comparators, thresholds, bias and phase generator stay schematics. The corners are tt (1.8 V, 27 C),
ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). Figures marked CI come from the CI run
named below the table; the others name their own `signoff sim` run on this machine.

| Row | Limit | Figure | Source |
|---|---|---|---|
| residue: residue error at the end of each phase | 0.15% | 0.076% tt, 0.058% ss_hot, 0.058% ss_cold, 0.132% ff_cold | extracted, residue bench (`signoff sim ... residue`), layout before the stronger TOPB driver; 0.081% tt and 0.056% ss_cold after it |
| residue_mismatch: the same, 8 fixed-seed samples at tt | 0.15% | 0.067 to 0.101% | extracted, residue bench, 8 samples, layout with the stronger TOPB driver |
| residue on the schematic, for comparison | 0.15% | 0.044% tt, 0.015% ss_cold (first 8 us) | schematic, residue bench |
| pm_diff, pm_cm: loop phase margins | 60 deg | 81.3 deg (ss_cold, FAST = 1) and 87.7 deg (ff_cold, FAST = 0) worst | extracted core with the bias block, stability bench opened at the core's pins, both phase configurations and auto-zero, four corners, both speeds (`signoff sim signoff/adc.toml stability`) |
| core_gain: OTA open-loop gain at +/-0.6 V output, in a hold | 71 dB | 85.7 dB tt, 82.1 dB ss_cold worst (schematic 88.4 and 82.1 dB) | extracted core, `signoff sim signoff/core.toml core_gain`, four corners; schematic with `--schematic`, tt and ss_cold |
| core_area (stretch): drawn core | none | 69,744 um2 (OTA 15,456, each array 9,052) | LVS of signoff/core.toml |
| over-range (design review rows 6, 7): +/-0.62 V, then mid-scale or just inside a threshold | 1 LSB | 0 LSB, codes clip at 1023 and 0 | schematic, `make overrange`, tt and ss_cold |
| EN low for 2 us from phase 7 (row 9) | no VALID, 1 LSB | no VALID, 0 LSB | schematic, `make en-break`, tt (phase 7) and ss_cold (phase 5) |
| nulled OTA offset, 8 mismatch samples, both speeds | 150 uV | 59.2 uV worst (tt, FAST = 0), 38.6 uV at ss_cold | schematic OTA, `make offset-mismatch` |

The CI run of commit fbd6882 (clean clone, SIGNOFF OPEN for both configurations) gave on the extracted core:
code error 0 LSB at tt and 1 LSB worst (ff_cold) at both speeds, residue 0.056 to 0.132% and 0.067 to 0.101% over
the mismatch samples, power 275.8 uW at 333 kS/s and 44.2 uW at 41.7 kS/s, wake 4.58 us worst (ss_cold, worst EN
phase), the supply-ramp row 0 LSB, start-up 100%, noise 0.16 to 0.18 LSB (estimate) and power-down 12.9 nA; the
stability bench on the schematic OTA gave 85.7 and 73.6 deg worst. The crossings of the
ranges, the numerical checks of the residue deck and every design failure with its cause and fix are in
`doc/failures.rst`, and `doc/design_review.rst` keeps the review's cases with their runs.

The residue error per phase splits by the decision before it (err_after_dac_pct and err_after_zero_pct). The memory
from one phase to the next that the first cut had (0.9 mV after a +1 or -1 decision) is gone since the OTA's inputs
are tied to VCM in every non-overlap gap. The largest remaining error on the extracted core is in phase 1, the hold
of the input sample, at ff_cold; its cause is not found yet. Each array's constant and slope error (tt, extracted,
after the stronger TOPB driver): A 0.004% and 0.000%, B 0.010% and -0.007%, against under 0.001% and -0.03% (A),
-0.05% (B) on the schematic. The per-phase errors of the residue deck agree within 0.0014% between gear and trap on
the extracted core at tt and ss_cold.

![The drawn core: array A, the OTA, array B mirrored](doc/layout_core.png)

The picture is made by `make layout-png` from `build/gds/core.gds`. The plots of the first cut
(`doc/residue_tt.png`, `doc/codes_tt.png`) name the schematic run that made them and are not yet redrawn from the
extracted core.

Rows that are not built yet (the real-number model, the sequencer's full bench and reset test, the OpenROAD flow,
the core's own gain row and the stability bench on the extracted core) are listed in `signoff/pending`.

### Simulation cost

The budget is 120 CPU-minutes of ngspice for a whole `signoff run` on an idle machine, no run over 10. It is not
met. The decks are cheaper than the first cut's (trap with device bypass, a longer maximum step away from the
edges, stops just past the last VALID, each cut checked code by code, recorded in `doc/failures.rst`), but the
extracted core costs about 1.5 times the schematic per timepoint (residue deck at tt: 563 s against 362 s on the same
loaded machine). In the CI run of commit fbd6882, on 8 cores shared with three other simulation jobs, conv_fast took
2,460 to 2,640 s of CPU a corner, conv_slow 1,410 to 1,580 s and residue 1,110 to 1,220 s; those runs alone are
about 200 CPU-minutes on a loaded machine, where load stretches a run 3 to 4 times. The long benches set `minutes`
(60 to 120) so that a loaded machine does not void them.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | analog in | common mode VCM, +/-0.6 V differential full scale |
| VREFP, VREFN, VCM | analog in | 1.2 V, 0.6 V and 0.9 V from the chip's reference buffer |
| CLK | in | 2 MHz (FAST = 1) or 250 kHz (FAST = 0), 50% duty cycle |
| EN | in | 1 converts, 0 is power-down; asynchronous |
| FAST | in | speed select, changed only while EN = 0 |
| CODE[9:0] | out | offset binary, registered at the start of phase 11 |
| VALID | out | high for one clock period after each new CODE |

## Using it

The project needs `signoff`, the sign-off command installed on the design machine, besides ngspice 45 with
d_cosim, Icarus Verilog, Python 3 with numpy, scipy and pytest, KLayout's Python module (the layout is drawn
with `$PYTHON_EXE`, or `python3` when that is not set), and OpenROAD with the kit's stock flow scripts in
`$FLOW_HOME` and Yosys for the sequencer's flow. `signoff` judges every row of the
specification over the corners; only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met
or not built yet are listed in `signoff/pending`, with their reasons, so the run ends SIGNOFF OPEN until they are
closed. Install the Python packages with `python3 -m pip install numpy scipy pytest` (and matplotlib for the
plots).

Convert the 16 fast inputs at typical and print the codes:

    make convert

Run the tests (measurement scripts and the sequencer's Icarus testbench):

    make test

The whole sign-off, as CI runs it, is `make signoff`. It simulates every converter bench at every corner on the
extracted core; see the simulation cost above. Runs outside CI are make targets: `make overrange`, `make en-break`,
`make offset-mismatch`, `make crossings`, `make wake-sweep` and `make layout-png`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file: ota, cap_array, comparator, thresholds, bias, clock_phases; core and adc_core hold wiring only |
| layout/ | the klayout.db drawing of the core: device functions, the OTA, and the arrays with the core's top cell |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the loop, which drives the sequencer through its comparator pins |
| flow/ | the OpenROAD flow of the sequencer on sky130_fd_sc_hd: configuration, SDC and the script that runs it |
| benches/ | one ngspice deck per bench of the specification, and harness.inc shared by the converter benches |
| scripts/ | measurement (adcmeas.py), stimulus generation (stimulus.py) and plots (plots.py) |
| tests/ | pytest tests, the sequencer's Icarus benches (tests/rtl), the model's testbench (tests/model), input lists (tests/cases), planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, plots |
