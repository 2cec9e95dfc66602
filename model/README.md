# Real-number model

`cyclic_adc_model.sv` stands for the analog loop (the OTA, arrays A and B and their five comparators) and runs
with the real sequencer, so its codes come out of the same redundancy correction as on silicon. At every CLK edge
the array that held during the phase just ended gives its residue and the array that sampled decides on it. The
residue is the one of the architecture, with each term taken from the transistors:

    target = A(level) beta / (1 + A(level) beta) * (ratio_x v - dac_x d Vref + offset_x + memory r_prev)
    r      = target reached from the previous output by slewing at slew while the step exceeds slew * tau,
             then settling with tau, for half a period less dead_time

Here A(level) is the OTA's open-loop gain at the level where the output ends, interpolated in dB between the
`aol` lines of the parameter file, and x is the array that holds. A's hold of the input sample (phase 1) uses
ratio_in and offset_in in place of ratio_a and offset_a, since on the extracted core its error differs from that
of A's later holds (see the fit below).

`model_bench.sv` converts a list of inputs, one conversion each, and writes a line of code and input estimate in
volts for each. The estimate is the architecture's r0 = Vref (d1/2 + d2/4 + ... + d9/512) + r9/512 from the
model's own nine decisions and its own residue at the end of phase 9, so it resolves the transfer function well
below one LSB, as the conversion benches' estimate does on the transistors. With the ideal values of
`tests/cases/model_ideal.params`, which the sequencer's benches also use, the estimate equals the input within
1 nV.

## Parameters and their block runs

Every parameter comes from three short runs at the corner of the bench, on the extracted core with the schematic
comparators, thresholds, bias and phase generator, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The OTA is
always biased by the bias block, never by ideal sources. `scripts/model_run.py` writes the decks into the run
folder, runs them side by side, and `scripts/model_params.py` turns their records into `model.params` there.

| Parameter | Meaning | Block run and extraction |
|---|---|---|
| aol | open-loop gain at -0.6, 0 and +0.6 V of differential output | `benches/model_gain.sp`: static hold with array A, loop broken at the bus, gain at 1 Hz |
| ratio_a, ratio_b | gain applied to the sample (2 when exact) | `benches/model_step.sp`: four conversions (+0.2515, +0.5569, -0.097 and -0.536 V) of the whole converter at 333 kS/s; least-squares fit of the model's own residue to the end value of every hold phase of that array in the last three |
| dac_a, dac_b | DAC level as a fraction of Vref | the same fit |
| offset_a, offset_b | residue offset (V) | the same fit |
| ratio_in, offset_in | gain and offset of A's hold of the input sample | the same fit of array A, on its phase 1 holds, with A's DAC level |
| tau | closed-loop time constant | the same run; one exponential fitted to each hold's output once its error is below 30% of its peak, median over the holds with a step above 20 mV |
| slew | slew rate (V/s, differential) | the same run; fastest 2 ns secant of the output from 5 ns into each hold, past the jump as the array's capacitors connect |
| dead_time | half a period less the hold (P1 or P2 rising to its early edge falling) | the same run, mean over the holds |
| th_a_hi ... th_b_lo, th_b_zero | trip points of the four comparators and of B's upper one in zero mode | `benches/model_comparators.sp`: the thresholds block with the four comparators, a 2 mV-a-clock ramp across each trip point |
| comparator_delay | clock edge to the decision latch | the same run, the slowest of the five |
| memory | share of the previous output in the new residue | held at 0 |
| beta | feedback factor | held at 0.44, the arrays' design value |

The fit of ratio, DAC and offset uses the measured tau, slew, dead time and gain, so incomplete settling is
charged to settling and not to the array. Its largest misfit is printed as `fit_misfit_mv`. The first conversion
after power-up is left out of the fit, and of tau, slew and dead time, because it follows the power-up state and
not a previous conversion. The step inputs (`tests/cases/model_step_inputs.csv`) were chosen by working the ideal
loop so that each of the three fitted conversions gives both arrays all three DAC levels, and still does when any
decision within 25 mV of its threshold (or of B's upper trip point, 117 mV) falls the other way. Two of them start
near full scale, so that A's later holds take samples up to 0.43 V and B's up to 0.51 V, and the three phase 1
holds (-0.536, -0.097 and +0.5569 V) give one of each level of d1.

A's hold of the input sample has its own ratio and offset because the transistors' phase 1 error does not follow
A's later holds. In the tt run below it is -0.25 mV at mid-scale against +0.17 mV for A's other holds, and it
weighs half of the input estimate. Fitted with A's terms alone, the model's phase 1 residue was 0.14 to 0.48 mV
high on every one of the 16 inputs, and the model's estimate differed from the transistors' by up to 0.26 LSB.

The memory term is held at zero because the previous output equals the sample in every phase but the first, so
the fit cannot tell it from the array's gain, and the residue bench shows no memory since the OTA's inputs are
tied to VCM in the non-overlap gaps. The value of beta hardly matters with a loop gain of 7,000 or more, and the
fitted ratio takes up any error in it.

## Benches

`model_ramp` runs the block runs, then a stepped ramp through the model with 16 inputs per LSB from 100 LSB
(117 mV) below -Vref to as far above +Vref, so that a gain error of several percent still leaves the end
transitions inside the ramp. Each code
transition is placed from the number of inputs below it. INL is taken against the straight line through the first
and last transitions (end-point line), which removes offset and gain error, and DNL against the LSB of that line;
the bench prints the worst absolute values as `inl_lsb` and `dnl_lsb` and writes both curves to
`linearity_fast.csv` in the run folder. `make inl-plot MODEL_RAMP_RUN=<run folder>` draws `doc/inl_dnl.png`
from that file.

The ramp runs at 333 kS/s only. The block runs at 41.7 kS/s would need eight times the simulated time, and since
the bias scales with the clock the slow speed settles through about as many time constants per phase, so the fast
speed is the harder case for settling and the one that the agreement row compares.

`conv` is the conv_fast bench of the specification. It simulates the 16 fast DC inputs once on the transistors
with the fast conversion deck (`benches/conv_fast.sp`, the same circuit, input timing and solver settings), as two
runs of eight inputs that each start from power-up so that no run is long. It also runs the block runs, and then
converts the same inputs through the model, once with the fitted `model.params` and once with the ideal file. It
prints these figures besides the parameters:

| Figure | Meaning |
|---|---|
| code_err_lsb | largest abs(code - ideal code) on the transistors |
| transfer_err_lsb | largest abs(estimate - input) on the transistors, in LSB |
| code_diff_lsb | largest difference between the model's and the transistors' codes |
| fine_diff_lsb | largest difference between the model's and the transistors' input estimates, in LSB |
| ideal_fine_diff_lsb | the same with the ideal parameter file, which shows what the fit adds |
| misfit_mv | largest difference between the model's residue and the transistors' over every residue phase of the 16 conversions, the model starting each phase from the transistors' previous residue and decision |
| fit_misfit_mv | the same on the step run's conversions that the fit used |

Each input also gets a line with both codes and both estimates, and the CPU time of every simulation is printed.
The transistors' residues are read 2 ns before the CLK edge that ends each phase, as the residue bench reads them,
and their decisions from the latches. The 16 conversions are never seen by the fit, so `misfit_mv` and
`fine_diff_lsb` test the model out of sample. fine_diff_lsb is held within 0.1 LSB. The simulations go one at a
time (MODEL_RUN_JOBS sets more), since signoff counts a command bench as one core. Any failed simulation, measure
or parse exits non-zero.

`make model-sine MODEL_PARAMS=<run folder>/model.params` converts a coherent sine (4096 samples, 127 cycles,
-0.1 dBFS) at both speeds, with the input-referred noise of the noise bench added as seeded Gaussian noise
(0.18 LSB rms, the larger of the CI figures), and prints SNDR, ENOB and the figure of merit P / (2^ENOB fs) with
the CI run's power. It is an estimate from the model: no clock jitter or aperture error, the slow speed uses the
fast speed's parameters, and ngspice's devices are silent in a transient, so noise enters only through that
figure.

## Runs

### conv_fast at tt

`signoff sim signoff/adc.toml conv_fast --corner tt` on the current tree, with MODEL_RUN_JOBS=2, on this machine
while other simulations ran (load average 3 to 7). The transistor figures are from the extracted core, the model
figures from the model with the parameters that the same run's block runs gave.

| Figure | Value | Limit |
|---|---|---|
| code_err_lsb | 0 | 1 |
| transfer_err_lsb | 0.350 (at -0.598 V) | 1 |
| code_diff_lsb | 0 | 1 |
| fine_diff_lsb | 0.053 | 0.1 |
| ideal_fine_diff_lsb | 0.350 | |
| misfit_mv | 0.295 | |
| fit_misfit_mv | 0.123 | |
| decisions_unlike_trips | 0 | |

| Input (V) | Code, both | Transistor estimate error (LSB) | Model estimate error (LSB) |
|---|---|---|---|
| -0.598242 | 1 | -0.350 | -0.332 |
| -0.374414 | 192 | -0.217 | -0.193 |
| -0.300586 | 255 | -0.162 | -0.157 |
| -0.299414 | 256 | -0.161 | -0.155 |
| -0.150586 | 383 | -0.113 | -0.077 |
| -0.149414 | 384 | -0.129 | -0.076 |
| -0.074414 | 448 | -0.082 | -0.075 |
| -0.000586 | 511 | -0.043 | -0.038 |
| +0.000586 | 512 | -0.044 | -0.037 |
| +0.075586 | 576 | -0.007 | +0.000 |
| +0.149414 | 639 | +0.040 | +0.000 |
| +0.150586 | 640 | +0.035 | +0.002 |
| +0.299414 | 767 | +0.085 | +0.080 |
| +0.300586 | 768 | +0.088 | +0.081 |
| +0.375586 | 832 | +0.136 | +0.119 |
| +0.598242 | 1022 | +0.273 | +0.256 |

Every code is the ideal one on both. The largest differences are at the four inputs next to +/-Vref/4, where
the transistors' A comparator decides 0 although the comparator bench puts its trip points at +142 and -144 mV,
so the model's loop takes another decision path to the same code. Elsewhere the model and the transistors agree
within 0.025 LSB. The fitted values were: aol 89.95 dB at 0 V and 89.41 dB at +/-0.6 V, tau 9.27 ns, slew
22.6 V/us, dead time 7.80 ns, ratio_a / 2 - 1 +0.003%, dac_a - 1 +0.005%, offset_a +0.172 mV, ratio_b / 2 - 1
+0.032%, dac_b - 1 +0.014%, offset_b +0.169 mV, ratio_in / 2 - 1 +0.052%, offset_in -0.258 mV, and the comparator
trip points and delay as in the table further below.

| Simulation | CPU (s) |
|---|---|
| gain, three levels | 5.9 |
| comparators | 16.8 |
| step, four conversions, 14.5 us, gear | 314.6 |
| conversion 1, eight inputs | 302.6 |
| conversion 2, eight inputs | 311.2 |

Three runs of the bench led to this fit. With A's terms alone and two fitted conversions (+0.496 and -0.392 V),
fine_diff_lsb was 0.258 and misfit_mv 0.480. With ratio_in and offset_in and three fitted conversions (+0.496,
-0.097 and -0.392 V) it was 0.092 and 0.389, the model's estimates now about 0.09 LSB less far from the line than
the transistors' at both ends of the range, where the samples of every phase are near full scale. The inputs of
the fit were then moved to +0.5569 and -0.536 V, which gave the figures above.

### Earlier runs

`agree` was the former name of the `conv` mode, which then had a transistor run of its own beside conv_fast.
Every figure below is from the model with parameters from block runs on the extracted core (capacitance only),
with the schematic comparators, thresholds, bias and phase generator, run by `signoff sim` on this machine with
8 cores shared with other jobs (load average 3 to 6). CPU times are for that load, which stretches a run by
about 1.5 to 2 times against an idle core.

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| model_ramp | ss_cold | INL 0.40 LSB, DNL 0.50 LSB | INL 1 LSB |
| model_ramp | ss_hot | INL 0.21 LSB, DNL 0.19 LSB | INL 1 LSB |
| agree | tt | 0 LSB, every code ideal on both | 1 LSB |
| agree | ss_hot | 0 LSB, every code ideal on both | 1 LSB |
| agree | ss_cold | 0 LSB, every code ideal on both | 1 LSB |
| agree | ff_cold | 1 LSB: the transistors give 0, 191, 254 and 255 for the four inputs below -Vref/4, the model 1, 192, 255 and 256 | 1 LSB |
| fault bias_resistor_long, model_ramp | ss_cold | INL 14.7 LSB (tau 29.6 ns, slew 18.1 V/us, ratio_a -4.6%) | must fail |
| fault bias_resistor_long, model_ramp | ss_hot | INL 1.7 LSB (tau 28.9 ns, slew 14.6 V/us) | must fail |

The model's planted fault was the bias resistor drawn twice as long until the fit left out the first conversion
after power-up. With that fit, and the input hold's own terms, the same fault gives INL 0.065 LSB at ss_cold and
0.067 LSB at ss_hot (CI run of commit 98cd796), since at 37% of its current the OTA still settles within each
phase; the large array errors it used to give came from the first conversion's slow start. The planted fault is
now the speed select's gates swapped (tests/faults/bias_speed_select_swapped.patch), which runs the OTA at its
one-eighth bias at 333 kS/s: tau 80 ns at both slow corners and INL 17.0 LSB at ss_hot and 22.0 LSB at ss_cold
(`signoff sim signoff/adc.toml model_ramp --corner ss_hot,ss_cold` on a copy with the patch applied).

These runs were made before the summing-plate switches were halved, and before the array fit read each hold's
end 2 ns before its early edge. The CI run of commit fe609a6 (`.ci/run` on a clean clone, held to two cores), on
the current core and with that read, gave INL 0.15 LSB and DNL 0.06 LSB at ss_cold, INL 0.22 LSB and DNL 0.19 LSB
at ss_hot, agree 0 LSB at tt, ss_hot and ss_cold and 1 LSB at ff_cold (the model gives 1023 for the centre of code
1022, +0.598 V, where the transistors give 1022), and INL 14.4 LSB (ss_cold) and 1.9 LSB (ss_hot) under the planted
bias fault. `doc/inl_dnl.png` is drawn from that run's model_ramp at ss_hot (`make inl-plot`). The parameters that
the block runs gave (from the agree runs, whose block runs are the same as model_ramp's):

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| aol at 0 V and at +/-0.6 V (dB) | 90.0, 89.4 | 87.2, 84.5 | 84.1, 83.1 | 90.6, 90.2 |
| tau (ns) | 9.1 | 13.9 | 15.8 | 6.7 |
| slew (V/us) | 24.1 | 33.4 | 29.6 | 27.7 |
| dead_time (ns) | 7.8 | 11.0 | 12.7 | 5.7 |
| ratio_a / 2 - 1 (%) | +0.081 | +0.075 | +0.026 | +0.084 |
| dac_a - 1 (%) | +0.080 | +0.065 | -0.013 | +0.071 |
| offset_a (mV) | +0.074 | +0.065 | +0.091 | +0.132 |
| ratio_b / 2 - 1 (%) | +0.046 | +0.024 | +0.077 | +0.030 |
| dac_b - 1 (%) | +0.019 | -0.000 | +0.029 | +0.011 |
| offset_b (mV) | +0.112 | +0.128 | +0.084 | +0.163 |
| th_a_hi, th_a_lo (mV) | 142, -144 | 144, -144 | 142, -142 | 142, -142 |
| th_b_hi, th_b_lo, th_b_zero (mV) | 117, -149, -1 | 121, -149, -1 | 117, -147, -1 | 117, -147, -1 |
| comparator_delay (ns) | 0.46 | 0.69 | 0.97 | 0.31 |
| largest misfit of the array fit (mV) | 0.35 | 0.32 | 0.26 | 0.61 |

The comparator trip points are read at 2 mV steps, so they are good to about 1 mV.

| Run | CPU (s), CI run of fe609a6 |
|---|---|
| gain, three levels | 7 to 20 |
| comparators | 18 to 20 |
| step, then two conversions, 8.5 us, gear | 144 to 209 |
| fast conversion deck inside agree, two runs of eight inputs | 270 to 414 each, 550 to 776 a corner |

The step run is most of the block runs' cost. It reads each hold's end 2 ns before the early edge that ends it
(doc/failures.rst, Model): read at the edge's crossing, array A's fitted ratio and DAC errors had moved by up to
0.12% with the simulator's truncation test, which a CI run, making one record, never shows. With the read moved,
the truncation test at 28 times reltol, about 40% less CPU than at 7, changes the fit by under 0.004%, and is
taken. Trap with bypass would save more but moved the fit by up to 0.009%, and a 10 ns maximum step moved a
residue by 0.5 mV, so neither is taken.

`make model-sine` with the parameters of the ss_cold model_ramp run of the CI run of fe609a6 gives SNDR 60.4 dB,
ENOB 9.74 bits and a figure of merit of 967 fJ per conversion step at 333 kS/s (275.8 uW) and 1,239 fJ at 41.7
kS/s (44.2 uW). With the tt parameters of its agree run it gives 60.2 dB, 9.70 bits, 993 fJ and 1,273 fJ. This is an estimate from the model, with noise from the .noise figure and no jitter.

## Open points

- The input hold's own ratio and offset have been run at tt only. Before they were added, the CI run of commit
  fe609a6 gave a 1 LSB code difference at ff_cold on the centre of code 1022 (+0.598 V), with the array fit's
  largest misfit at 0.61 mV there against 0.26 to 0.35 mV at the other corners.
- B's first hold (phase 2) also departs from B's later holds on the transistors, by up to 0.39 mV at -0.598 V in
  the tt run. It weighs a quarter of the estimate and has no term of its own.
- The model has one set of thresholds per comparator, from the comparator bench. In the step runs B's
  comparators do not always decide as those trip points say: at ss_cold B gives 0 for -0.224 V (trip point
  -0.147 V) and for +0.164 V (trip point +0.117 V), and at tt and ss_hot A gives 0 for +0.152 V (trip point
  +0.142 to +0.144 V). The redundancy absorbs this, so the codes are right, but the margin left to the
  +/-0.3 V reach of a 0 decision is smaller than the comparator bench shows. The count is printed as
  `decisions_unlike_trips`.
- B's upper comparator trips 33 mV (29 mV at ss_hot) below its nominal +150 mV threshold at every corner, while
  the other three are within 8 mV; a slower clock in the comparator run gave the same, so it is not kick charge
  left on the ladder taps.
- The slow speed has no block runs of its own, so its INL is not measured.
