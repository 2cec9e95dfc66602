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
only); the comparators, thresholds, bias and phase generator stay schematics, and the sequencer runs as RTL in
Icarus inside ngspice. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and
ff_cold (1.98 V, -40 C). The table gives every row of the specification from the CI run of commit fe609a6 on a
clean clone (`.ci/run` held to two cores), which ended SIGNOFF PASS for `signoff/adc.toml` and SIGNOFF PASS
for `signoff/core.toml`. signoff's own table labels every row of the models configuration "met on the schematic",
although the core in those benches is the extracted one.

| Row | Limit | Worst (corner) | tt | Source |
|---|---|---|---|---|
| conv_fast_tt, conv_fast: code error, 16 DC inputs, 333 kS/s | 1 LSB at tt, 2 LSB | 0 LSB | 0 LSB | extracted, conv_fast |
| conv_slow_tt, conv_slow: code error, 8 DC inputs, 41.7 kS/s | 1 LSB at tt, 2 LSB | 0 LSB | 0 LSB | extracted, conv_slow |
| residue: residue error at the end of each phase | 0.15% | 0.097% (ff_cold) | 0.066% | extracted, residue |
| residue_mismatch: the same, 8 fixed-seed samples at tt | 0.15% | 0.105% (sample 8) | 0.066 to 0.105% | extracted, residue |
| pm_diff: differential loop phase margin, both speeds | 60 deg | 81.3 deg (ss_cold, FAST = 1) | 86.1 deg | extracted core with the bias block, stability, opened at the core's pins in both hold configurations and auto-zero |
| pm_cm: common-mode loop phase margin, both speeds | 60 deg | 87.8 deg (ff_cold, FAST = 0) | 87.9 deg | the same |
| startup: reference current 2 us after a supply ramp or enable | 95 to 105% | 100.0% | 100.0% | schematic bias, startup |
| power_fast, power_slow: supply power at mid-scale | 300 and 75 uW | 275.5 and 44.2 uW | the same | extracted, power, tt |
| wake: enable to the first correct code, worst EN phase | 5 us | 4.59 us (ss_cold) | 4.38 us | extracted, wake |
| ramp_conv: code error after a 10 us supply ramp with EN high | 1 LSB | 0 LSB | 0 LSB | extracted, ramp, tt and ss_cold |
| inl_model: INL over a full ramp | 1 LSB | 0.22 LSB (ss_hot), DNL 0.19 LSB | not run | model, model_ramp, ss_hot and ss_cold (0.15 LSB) |
| model_agree: model codes against transistor codes | 1 LSB | 1 LSB (ff_cold: 1023 against 1022 at +0.598 V), 0 LSB at the others | 0 LSB | model and extracted, agree |
| sequencer_bench, sequencer_reset | 0 and 0 | 0 failures in 2,098 codes, 0 unknown outputs | | Icarus, sequencer |
| flow_setup_slow, flow_hold_slow | 0 ns | 2.608 and 0.768 ns | | OpenROAD flow of the sequencer |
| flow_setup_fast, flow_hold_fast | 0 ns | 4.356 and 0.205 ns | | the same |
| flow_violations | 0 | 0 | | the same |
| noise (stretch): input-referred noise | 0.35 LSB | 0.179 LSB (ss_hot) | 0.174 LSB | estimate from .noise, schematic OTA |
| powerdown (stretch): supply current with EN low | 50 nA | 12.9 nA | 12.9 nA | extracted, powerdown, tt |
| core_area (stretch): drawn core | none | 69,744 um2 (OTA 15,456, each array 9,052) | | LVS of signoff/core.toml |
| core_gain: OTA open-loop gain at +/-0.6 V output, in a hold | 71 dB | 82.1 dB (ss_cold) | 85.7 dB | extracted core, signoff/core.toml |

The sequencer's flow adds 15.4 uW at typical (OpenROAD's estimate from the routed block with the port
activity of eight conversions), so the macro draws about 291 uW at 333 kS/s; the power rows above
count the transistors only, since the sequencer runs as RTL in the converter benches. The model's coherent sine
(`make model-sine`, an estimate from the model with the .noise figure added as seeded noise) gives SNDR 60.2 dB and
ENOB 9.70 with the tt parameters of the agree run of the CI run of commit fe609a6, a figure of merit of about 1.0 pJ
per conversion step at 333 kS/s.

Other runs, each named, on this machine:

| Case | Limit | Figure | Source |
|---|---|---|---|
| residue on the schematic, for comparison | 0.15% | 0.011% tt, 0.017% ss_cold, 0.017% ff_cold | schematic, `signoff sim signoff/adc.toml residue --schematic --samples 0` |
| core_gain on the schematic, for comparison | 71 dB | 88.4 dB tt, 82.1 dB ss_cold | `signoff sim signoff/core.toml core_gain --schematic` |
| over-range (design review rows 6, 7): +/-0.62 V, then mid-scale or just inside a threshold | 1 LSB | 0 LSB, codes clip at 1023 and 0 | schematic, `make overrange`, tt and ss_cold |
| EN low for 2 us from phase 7 (row 9) | no VALID, 1 LSB | no VALID, 0 LSB | schematic, `make en-break`, tt (phase 7) and ss_cold (phase 5) |
| nulled OTA offset, 8 mismatch samples, both speeds | 150 uV | 59.2 uV worst (tt, FAST = 0), 38.6 uV at ss_cold | schematic OTA, `make offset-mismatch` |
| wake at the worst EN phase, 18 EN phases a corner | 5 us | swept worst 4.572 us (ss_cold, schematic), 4.569 us (ss_cold, extracted) | `make wake-sweep`, doc/failures.rst, run with the wake deck's earlier 100 us of power-down |

The crossings of the ranges, the numerical checks of the residue deck and every design failure with its cause and
fix are in `doc/failures.rst`, `doc/design_review.rst` keeps the review's cases with their runs, and
`doc/datasheet.rst` is the macro's datasheet.

The residue error per phase splits by the decision before it (err_after_dac_pct and err_after_zero_pct). The memory
from one phase to the next that the first cut had (0.9 mV after a +1 or -1 decision) is gone since the OTA's inputs
are tied to VCM in every non-overlap gap. The largest remaining error on the extracted core is in phase 1, the hold
of the input sample. Halving the summing-plate switches took it from 0.132% to 0.101% at ff_cold (0.097% with the
cheaper deck settings of commit fe609a6), and the rest of it is still open (doc/failures.rst). Each array's constant and slope error at tt: constant 0.008% and slope 0.017% (A), 0.012% and 0.015% (B) on the extracted
core, against under 0.001% and +0.006% (A), +0.007% (B) on the schematic.

![The drawn core: array A, the OTA, array B mirrored](doc/layout_core.png)

The picture is made by `make layout-png` from `build/gds/core.gds`, and the datasheet's plots by
`scripts/plots.py` and `make inl-plot` from the run folders that they name.

### Simulation cost

The aim is 160 CPU-minutes of ngspice for a whole `signoff run` on an idle machine, with no run over 10, so that a
2-core machine finishes CI within 120 minutes. It is not met. The CI run above was made on this machine with
`.ci/run` held to two of its eight cores (`taskset -c 0,1`, so signoff saw two cores and ran two benches at a
time), with no other simulation running: it took 133 minutes of wall time, of which `signoff run
signoff/adc.toml` took 131, and about 255 CPU-minutes in all its child processes. The ngspice runs alone sum to
about 248 CPU-minutes (the analysis time in each run's log, and the CPU that the model's commands print):

| Bench | Runs | CPU (s) | Longest run (s) |
|---|---|---|---|
| residue | 4 corners and 8 samples | 4,253 | 413 |
| agree | 4 corners: gain, comparators, step and two conversion halves | 3,514 | 414 |
| conv_fast | 4 corners | 2,597 | 683 |
| conv_slow | 4 corners | 1,337 | 429 |
| wake | 4 corners | 867 | 240 |
| model_ramp | 2 corners: gain, comparators, step | 543 | 227 |
| stability | 4 corners, 2 speeds | 517 | 92 |
| fault bias_resistor_long (model_ramp again) | 2 corners | 382 | 158 |
| ramp, power, powerdown | tt and ss_cold, 2 speeds, tt | 784 | 169 |
| startup (and its fault), noise | | 60 | 4 |

The four conv_fast runs (617 to 683 s) are the only ones over 10 CPU-minutes. The same CPU figures vary by 10 to
40% from run to run on this machine with what runs beside them: the same decks on all eight cores, eight benches
at a time and agree's runs three at a time, gave 265 CPU-minutes, with residue at 3,181 s and ramp at 857 s, and the CI run of commit f64d092 on all eight
cores, agree's runs one at a time, gave 203 CPU-minutes of ngspice and took 35 minutes of wall time, every figure
as above. `minutes` still raises the limits of
the long benches so that a loaded machine does not void them. Four attempts are recorded in doc/failures.rst
(Simulation cost):

1. Solver settings and deck lengths (trap with device bypass, a longer maximum step between edges, each deck
   stopped just past its last VALID), each checked code by code or figure by figure at tt and ss_cold: taken, about
   a third less CPU on the first cut.
2. reltol 2e-4 on top of them: it moved the code of -0.000586 V from 511 to 512 at ss_cold, so it was not taken;
   reltol 1e-3 and trap with reltol 3e-4 had already moved codes.
3. A looser truncation test (xtrtol 14) and a 25 ns maximum step in the wake deck: not taken then, the first for
   loosening the same test as reltol, the second because it spread RDY's time by 24 ns.
4. The truncation test loosened apart from the Newton tolerance: xtrtol 28 with reltol kept at 1e-4, checked phase
   by phase against xtrtol 1 on the extracted core (within 0.005% on the residue deck, 0.1 mV at the first input sample of a conversion
   deck, every code unchanged); a 10 ns maximum step in the residue and ramp decks; 10 us of power-down before the
   wake deck's EN instead of 100 (the operating point with EN low is already the state after a long power-down; the
   figure is the same at every corner); the power average over one conversion; agree's transistor conversion in two
   runs of eight inputs. Taken: the whole run went from about 418 to about 248 CPU-minutes of ngspice, and CI on
   two cores from an estimated 3.5 hours to 133 minutes. xtrtol 50 broke the trap decks.

The rest of the cost is the circuit: about 800 transistors, 450 of them in the standard cells of the switch drivers
and the phase generator, evaluated at every timepoint. After each CLK edge, logic nodes (the inverters that read
the phase generator's RC delays, the comparator clock's delay cells, the input-select latch) hold the step near 40
ps for about 12 ns, and the 3,300 extracted capacitors make each point about 1.5 times dearer than on the
schematic. Each of the eight 16-input conversions that the specification asks for (conv_fast and agree at four
corners) costs 9 to 13 CPU-minutes.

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
specification over the corners; only a run whose last line is SIGNOFF PASS is signed off. A row that is not met
or not built is listed in `signoff/pending` with its reason, and the run then ends SIGNOFF OPEN; the list is
empty now. Install the Python packages with `python3 -m pip install numpy scipy pytest` (and matplotlib for the
plots).

Convert the 16 fast inputs at typical and print the codes:

    make convert

Run the tests (measurement scripts and the sequencer's Icarus testbench):

    make test

The whole sign-off, as CI runs it, is `make signoff`. It simulates every converter bench at every corner on the
extracted core; see the simulation cost above. Runs outside CI are make targets: `make overrange`, `make en-break`,
`make offset-mismatch`, `make crossings`, `make wake-sweep`, `make layout-png`, `make flow`, `make sequencer-bench`,
`make model-sine` and `make inl-plot`.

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
