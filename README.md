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
ff_cold (1.98 V, -40 C). The table gives every row of the specification, and the project's own rows, from the run of
commit 205e4dd on a clean clone (`.ci/run` held to six cores of this machine, see Simulation cost). The phase
margins, the wake's first-conversion error and inl_model's ss_hot and DNL figures come from `signoff sim` runs of
the stability, wake and model_ramp benches on commit 8d7eb53, which has the same circuits, benches and layout.
signoff's own table labels every row of the models configuration "met on the schematic", although the core in
those benches is the extracted one.

Every conversion input sits at a code centre, where up to half an LSB of transfer error moves no code. The
conversion benches therefore also print the transfer error, the input that the loop's own decisions and its last
residue stand for, r0 = Vref (d1/2 + d2/4 + ... + d9/512) + r9/512, less the applied input. It resolves about a
thousandth of an LSB, and its rows (conv_fast_fine, conv_slow_fine) hold it to the conversion limits. The inputs
alternate between the ends of the range, so that a memory from one conversion to the next would show.

| Row | Limit | Worst (corner) | tt | Source |
|---|---|---|---|---|
| conv_fast_tt, conv_fast: code error, 16 DC inputs, 333 kS/s | 1 LSB at tt, 2 LSB | 1 LSB (ss_cold, 384 for 383 at -0.1506 V; ff_cold, four codes 1 low below -0.29 V), 0 at tt and ss_hot | 0 LSB | extracted, conv_fast |
| conv_fast_fine_tt, conv_fast_fine: transfer error, the same conversions | 1 LSB at tt, 2 LSB | 0.612 LSB (ff_cold) | 0.448 LSB | extracted, conv_fast |
| conv_slow_tt, conv_slow: code error, 8 DC inputs, 41.7 kS/s | 1 LSB at tt, 2 LSB | 0 LSB | 0 LSB | extracted, conv_slow |
| conv_slow_fine_tt, conv_slow_fine: transfer error, the same conversions | 1 LSB at tt, 2 LSB | 0.483 LSB (ff_cold) | 0.337 LSB | extracted, conv_slow |
| residue: residue error of each phase, read 2 ns before the CLK edge that ends it, ahead of the early edge on which the next array samples it | 0.15% | 0.095% (ff_cold) | 0.063% | extracted, residue; 0.042% at ss_hot and ss_cold |
| residue_mismatch: the same, 8 fixed-seed samples at tt | 0.15% | 0.110% (sample 8) | 0.047 to 0.110% | extracted, residue |
| pm_diff: differential loop phase margin, both speeds | 60 deg | 81.5 deg (ss_cold, FAST = 1) | 85.8 deg | extracted core with the bias block, stability, opened at the core's pins in both hold configurations and auto-zero |
| pm_cm: common-mode loop phase margin, both speeds | 60 deg | 87.2 deg (ff_cold, FAST = 0) | 87.4 deg | the same |
| startup: reference current 2 us after a supply ramp or enable | 95 to 105% | 100.0% | 100.0% | schematic bias, startup |
| power_fast, power_slow: supply power at mid-scale | 300 and 75 uW | 274.0 and 44.0 uW | the same | extracted, power, tt |
| wake: enable to the first code within the corner's limit, worst EN phase | 5 us | 4.59 us (ss_cold) | 4.38 us | extracted, wake; the first conversion's transfer error 0.183 to 0.502 LSB |
| ramp_conv: code error after a 10 us supply ramp with EN high | 1 LSB | 0 LSB | 0 LSB | extracted, ramp, tt and ss_cold |
| inl_model: INL over a full ramp | 1 LSB | 0.098 LSB (ss_cold), DNL 0.063 LSB | not run | model, model_ramp, ss_hot (0.043 LSB) and ss_cold |
| model_agree: model codes against transistor codes | 1 LSB | 1 LSB (ss_cold at -0.1506 V, ff_cold at three inputs below -0.29 V), 0 LSB at tt and ss_hot | 0 LSB | model and extracted, conv_fast |
| model_fine: model's transfer estimate against the transistors' | 0.1 LSB | 0.094 LSB (ss_cold) | 0.068 LSB | model and extracted, conv_fast; 0.021 ss_hot, 0.044 ff_cold |
| sequencer_bench, sequencer_reset | 0 and 0 | 0 failures in 2,098 codes, 0 unknown outputs | | Icarus, sequencer |
| flow_setup_slow, flow_hold_slow | 0 ns | 2.608 and 0.768 ns | | OpenROAD flow of the sequencer |
| flow_setup_fast, flow_hold_fast | 0 ns | 4.356 and 0.205 ns | | the same |
| flow_violations | 0 | 0 | | the same |
| noise (stretch): input-referred noise | 0.35 LSB | 0.176 LSB (ss_hot) | 0.152 LSB | estimate from .noise, extracted OTA |
| powerdown (stretch): VDD current with EN low | 50 nA | 12.4 nA | 12.4 nA | extracted, powerdown, tt |
| core_area (stretch): drawn core | none | 53,634 um2 (OTA 14,577, each array 9,052) | | LVS of signoff/core.toml |
| core_gain: OTA open-loop gain at +/-0.6 V output, in a hold | 71 dB | 83.1 dB (ss_cold) | 89.4 dB | extracted core, signoff/core.toml; 84.4 dB ss_hot, 90.2 dB ff_cold |
| sum_cross: each summing node's coupling to its own output less that to the opposite one | 0.03 fF | 0.000 fF | | extracted core, coupling bench of signoff/core.toml |
| store_out: each storage node's coupling to both outputs | 0.18 fF | 0.0515 fF | | the same |
| sum_total: each summing node's wiring capacitance | 20 fF | 24.38 fF (SUMP), not met after three attempts, pending | | the same |
| residue_drawn: residue error, aim of the redrawn core | 0.05% | 0.095% (ff_cold), not met, pending | 0.063% | extracted, residue |
| residue_mismatch_drawn: the same, 8 samples at tt | 0.07% | 0.110% (sample 8), not met, pending | | extracted, residue |
| conv_fast_fine_drawn: transfer error at tt, aim of the redrawn core | 0.25 LSB | 0.448 LSB, not met, pending | 0.448 LSB | extracted, conv_fast |

Two figures come from the comparators' decisions in the running loop, which lie away from their block-run trip
points (design review row 31, still open). At ss_cold, in the first conversion after power-up of conv_fast's second
run, -0.1506 V gave d1 = 0 and then d2 = 0 for a residue of -0.301 V, where B's lower trip point lies at -147 mV;
the residues left the range and the code came out 384 for 383, within the corner's 2 LSB. Near +/-Vref/4 the model,
which takes the block-run trip points, can follow another decision path to the same code, and its transfer estimate
then differs from the transistors' most at ss_cold (0.094 LSB, within model_fine's 0.1 LSB; 0.119 LSB on the core
drawn before). An ideal parameter file differs by the transistors' whole transfer error (0.33 to 0.61 LSB), so the
row tells a fitted model from none at every corner. The model's residues miss the transistors' by 0.11 to 0.38 mV
(misfit_mv) on the 16 conversions it is not fitted on, and by 1.21 mV at ss_cold, where the conversion above leaves
the range. At ff_cold the input hold's offset of -0.75 mV (the model's offset_in_mv) puts four negative inputs one
code low, within the corner's 2 LSB.

The sequencer's flow adds 15.4 uW at typical (OpenROAD's estimate from the routed block with the port
activity of eight conversions), so the macro draws about 291 uW at 333 kS/s; the power rows above
count the transistors only, since the sequencer runs as RTL in the converter benches. The model's coherent sine
(`make model-sine`, an estimate from the model with the .noise figure added as seeded noise) gives SNDR 60.2 dB and
ENOB 9.70 with the model and tt parameters of the CI run of commit fe609a6, before the input hold had terms of
its own, a figure of merit of about 1.0 pJ per conversion step at 333 kS/s.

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
are tied to VCM in every non-overlap gap. The redrawn core has no coupling from a summing node to an output
(sum_cross_ff 0.000 fF, 0.30 fF before) and 0.05 fF from a storage node to the outputs (1.2 fF before). Its largest
error is in phase 1, the hold of the input sample: -0.04% at +/-0.149 V and -0.063% at -0.595 V at tt, while every
other phase lies within 0.024%. So the 0.05% aimed at for the redrawn core is met at ss_hot and ss_cold only, and
the rest of phase 1's error is still open (doc/failures.rst, Redrawn core). Each array's constant and slope error
at tt: constant -0.012% and slope 0.017% (A), 0.001% and 0.019% (B) on the extracted core, against under 0.001% and
+0.006% (A), +0.007% (B) on the schematic.

![The drawn core: array A, the OTA, array B mirrored](doc/layout_core.png)

The picture is made by `make layout-png` from `build/gds/core.gds`, and the datasheet's plots by
`scripts/plots.py` and `make inl-plot` from the run folders that they name.

### Simulation cost

The aim is about 150 CPU-minutes of ngspice for a whole `signoff run` on an idle machine, with no run over 10, so
that `.ci/run` on a 2-core machine finishes within 100 minutes of CI's 120. On the redrawn core it does not
(signoff/pending, ci:two_core_minutes). These runs of `.ci/run` on a clean clone measure it:

- the run of commit 9d80dc3 (the circuits, benches and layout of 205e4dd) held to two cores (`taskset -c 0,1 bash
  .ci/run`, empty HOME) with nothing else running: it exited 0 in **127.8 minutes**, `signoff/core.toml` took 1.7
  of them; the ngspice runs add up to 236 CPU-minutes, against the 150 aimed at, and the longest run is 552 s.
  conv_fast took 5,129 CPU-seconds, residue 3,313 and conv_slow 2,006, 1.8 to 2.3 times what the same benches took
  on the core drawn before (the run of f3f5dcb below); wake 842, stability 588, model_ramp 612 and its fault 497,
  ramp, power and powerdown 973, core_gain 143;
- the run of commit 205e4dd, held to six cores (`taskset -c 2-7 bash .ci/run`, empty HOME) while a 2-core run of
  commit 2fa4514 shared the machine: `.ci/run` exited 0 in 43.6 minutes, `signoff/adc.toml` took 41.8 minutes and
  `signoff/core.toml` 1.5; the ngspice runs add up to 206 CPU-minutes under that load;
- the CI run of commit 68a09e8 on all eight cores: `signoff run signoff/adc.toml` took 23.4 minutes of wall time
  and the whole `.ci/run` 25.0; the ngspice runs add up to 144 CPU-minutes, and every child process to 154;
- the run of commit f3f5dcb held to two cores (`taskset -c 0,1 bash .ci/run`, with an empty HOME): the whole
  `.ci/run` took **77.0 minutes** of wall time, `signoff run signoff/adc.toml` 74.8 and `signoff/core.toml` 1.9;
  the ngspice runs add up to 135 CPU-minutes, and every child process to 144 (user and system);
- the run of commit 1ed9fd6 on all eight cores of this machine: the whole `.ci/run` took 33.7 minutes,
  `signoff/adc.toml` 32.1 and `signoff/core.toml` 1.1; the ngspice runs add up to 214 CPU-minutes, and every child
  process to 223.

The ngspice CPU is the analysis time in each run's log. The three commits differ only in how the scripts read
their input lists and in the wrapping of a fault patch's note, and every figure of the three runs is the same. The
same decks cost up to 2.3 times as much CPU when eight or more run at once on this machine as when two do
(conv_slow 1,978 s against 859 s, conv_fast and residue 1.6 to 1.7 times, the fault's model_ramp about the same),
so the 2-core run is the one that measures the budget; even so the longest run of the 8-core run, 530 s, stays
under the 10 minutes that a run may take.

| Bench | Runs | CPU (s), 68a09e8, 8 cores | Longest (s) | CPU (s), f3f5dcb, 2 cores | Longest (s) | CPU (s), 1ed9fd6, 8 cores | Longest (s) |
|---|---|---|---|---|---|---|---|
| conv_fast | 4 corners: gain, comparators and step block runs, two conversion runs of eight inputs | 2,722 | 282 | 2,679 | 251 | 4,557 | 509 |
| residue | 4 corners and 8 samples | 1,934 | 188 | 1,811 | 169 | 2,895 | 276 |
| conv_slow | 4 corners | 1,068 | 291 | 859 | 231 | 1,978 | 530 |
| wake | 4 corners | 658 | 172 | 610 | 165 | 843 | 218 |
| model_ramp | 2 corners: gain, comparators, step | 524 | 242 | 413 | 177 | 615 | 275 |
| fault bias_speed_select_swapped (model_ramp again) | 2 corners | 541 | 237 | 547 | 236 | 501 | 212 |
| stability | 4 corners, 2 speeds | 389 | 66 | 451 | 83 | 514 | 101 |
| ramp, power, powerdown | tt and ss_cold, 2 speeds, tt | 747 | 175 | 650 | 147 | 860 | 194 |
| startup (and its fault), noise | | 50 | 4 | 63 | 4 | 59 | 4 |
| all | | 8,633 | 291 | 8,083 | 251 | 12,822 | 530 |

The CI run of commit fe609a6 on two cores had taken 133 minutes with about 248 CPU-minutes of ngspice. Most of the
saving is the agreement bench, which simulated the 16 fast inputs a second time at every corner and is gone now
that conv_fast gives both figures from one simulation. The residue deck and the model's step run now take device
bypass, which left every residue phase within 0.0011% of gear without it (tt and ss_cold) and the fitted ratios
within 0.002%. The step run grew from two conversions to four, since the fit now leaves out the first conversion
after power-up. The same decks' CPU varies by 10 to 40% with what runs beside them, so only figures from one run
compare.

Every solver shortcut (trap with bypass, xtrtol 28, the 10 ns step of the conversion decks and the 40 ns step of
conv_slow) was run both ways at tt and ss_cold, one at a time, on the transfer error of every conversion: none
moved it by more than 0.025 LSB, against the 0.05 LSB that a shortcut may move it, and no code moved. Trap with
bypass on the residue deck moved phase 3 by 0.008% and was not taken. The attempts and their figures are in
doc/failures.rst (Simulation cost).

The rest of the cost is the circuit: about 800 transistors, 450 of them in the standard cells of the switch drivers
and the phase generator, evaluated at every timepoint. After each CLK edge, logic nodes (the inverters that read
the phase generator's RC delays, the comparator clock's delay cells, the input-select latch) hold the step near 40
ps for about 12 ns, and the 3,300 extracted capacitors make each point about 1.5 times dearer than on the
schematic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | analog in | common mode VCM, +/-0.6 V differential full scale |
| VREFP, VREFN, VCM | analog in | 1.2 V, 0.6 V and 0.9 V from the chip's reference buffer |
| CLK | in | 2 MHz (FAST = 1) or 250 kHz (FAST = 0), 50% duty cycle |
| EN | in | 1 converts, 0 powers down all that runs on VDD (the threshold ladder stays on); asynchronous |
| FAST | in | speed select, changed only while EN = 0 |
| CODE[9:0] | out | offset binary, registered at the start of phase 11 |
| VALID | out | high for one clock period after each new CODE |

## Using it

The project needs `signoff`, the sign-off command installed on the design machine, besides ngspice 45 with
d_cosim, Icarus Verilog, Python 3 with numpy, scipy and pytest, KLayout's Python module (the layout is drawn
with `$PYTHON_EXE`, or `python3` when that is not set), and OpenROAD with the kit's stock flow scripts in
`$FLOW_HOME` and Yosys for the sequencer's flow. `signoff` judges every row of the
specification over the corners; only a run whose last line is SIGNOFF PASS is signed off. A row that is not met
or not built is listed in `signoff/pending` with its reason, and the run then ends SIGNOFF OPEN; the list holds
sum_total and the three aims of the redrawn core (residue_drawn, residue_mismatch_drawn, conv_fast_fine_drawn).
Install the Python packages with `python3 -m pip install numpy scipy pytest` (and matplotlib for the plots).

Convert the 16 fast inputs at typical and print each input with its code and its transfer estimate (the input
that the loop's decisions and its last residue stand for):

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
| layout/ | the klayout.db drawing of the core at fixed coordinates: devices.py (device, tap, MIM and cell primitives with the layer table) and core.py (the arrays, the OTA and the core's top cell) |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the loop, which drives the sequencer through its comparator pins |
| flow/ | the OpenROAD flow of the sequencer on sky130_fd_sc_hd: configuration, SDC and the script that runs it |
| benches/ | one ngspice deck per bench of the specification, and harness.inc shared by the converter benches |
| scripts/ | measurement (adcmeas.py), stimulus generation (stimulus.py) and plots (plots.py) |
| tests/ | pytest tests, the sequencer's Icarus benches (tests/rtl), the model's testbench (tests/model), input lists (tests/cases), planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, plots |
