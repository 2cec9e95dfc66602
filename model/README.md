# Real-number model

`cyclic_adc_model.sv` stands for the analog loop (the OTA, arrays A and B and their five comparators) and runs
with the real sequencer, so its codes come out of the same redundancy correction as on silicon. At every CLK edge
the array that held during the phase just ended gives its residue and the array that sampled decides on it. The
residue is the one of the architecture, with each term taken from the transistors:

    target = A(level) beta / (1 + A(level) beta) * (ratio_x v - dac_x d Vref + offset_x + memory r_prev)
    r      = target reached from the previous output by slewing at slew while the step exceeds slew * tau,
             then settling with tau, for half a period less dead_time

Here A(level) is the OTA's open-loop gain at the level where the output ends, interpolated in dB between the
`aol` lines of the parameter file. `model_bench.sv` converts a list of inputs, one conversion each, and
`tests/cases/model_ideal.params` holds the ideal values that the sequencer's benches use.

## Parameters and their block runs

Every parameter comes from three short runs at the corner of the bench, on the extracted core with the schematic
comparators, thresholds, bias and phase generator, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The OTA is
always biased by the bias block, never by ideal sources. `scripts/model_run.py` writes the decks into the run
folder, runs them side by side, and `scripts/model_params.py` turns their records into `model.params` there.

| Parameter | Meaning | Block run and extraction |
|---|---|---|
| aol | open-loop gain at -0.6, 0 and +0.6 V of differential output | `benches/model_gain.sp`: static hold with array A, loop broken at the bus, gain at 1 Hz |
| ratio_a, ratio_b | gain applied to the sample (2 when exact) | `benches/model_step.sp`: two conversions (-0.5526 and +0.5297 V) of the whole converter at 333 kS/s; least-squares fit of the model's own residue to the end value of every hold phase of that array |
| dac_a, dac_b | DAC level as a fraction of Vref | the same fit |
| offset_a, offset_b | residue offset (V) | the same fit |
| tau | closed-loop time constant | the same run; one exponential fitted to each hold's output once its error is below 30% of its peak, median over the holds with a step above 20 mV |
| slew | slew rate (V/s, differential) | the same run; fastest 2 ns secant of the output from 5 ns into each hold, past the jump as the array's capacitors connect |
| dead_time | half a period less the hold (P1 or P2 rising to its early edge falling) | the same run, mean over the holds |
| th_a_hi ... th_b_lo, th_b_zero | trip points of the four comparators and of B's upper one in zero mode | `benches/model_comparators.sp`: the thresholds block with the four comparators, a 2 mV-a-clock ramp across each trip point |
| comparator_delay | clock edge to the decision latch | the same run, the slowest of the five |
| memory | share of the previous output in the new residue | held at 0 |
| beta | feedback factor | held at 0.44, the arrays' design value |

The fit of ratio, DAC and offset uses the measured tau, slew, dead time and gain, so incomplete settling is
charged to settling and not to the array. Its largest misfit is printed as `fit_misfit_mv`. The memory term is
held at zero because the previous output equals the sample in every phase but the first, so two conversions
cannot tell it from the array's gain, and the residue bench shows no memory since the OTA's inputs are tied to VCM
in the non-overlap gaps. The value of beta hardly matters with a loop gain of 7,000 or more, and the fitted ratio takes
up any error in it.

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

`agree` runs the same block runs and the fast conversion deck (`benches/conv_fast.sp`, the same circuit, input
timing and solver settings) on the 16 fast DC inputs, as two runs of eight inputs that each start from power-up so
that no run is long, then the model on the same inputs. It prints both code lists and `code_diff_lsb`, the
largest difference. Its runs go one at a time (MODEL_RUN_JOBS sets more), since signoff counts a command bench as
one core. Any failed simulation, measure or parse exits non-zero.

`make model-sine MODEL_PARAMS=<run folder>/model.params` converts a coherent sine (4096 samples, 127 cycles,
-0.1 dBFS) at both speeds, with the input-referred noise of the noise bench added as seeded Gaussian noise
(0.18 LSB rms, the larger of the CI figures), and prints SNDR, ENOB and the figure of merit P / (2^ENOB fs) with
the CI run's power. It is an estimate from the model: no clock jitter or aperture error, the slow speed uses the
fast speed's parameters, and ngspice's devices are silent in a transient, so noise enters only through that
figure.

## Runs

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
| step, two conversions, 8.5 us, gear | 144 to 209 |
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

- The model has no term of its own for the input hold (phase 1), whose error on the extracted core the other
  phases do not share. Before the summing-plate switches were halved, the array fit left it about 0.9 mV low at
  -0.55 V at ff_cold, and the model and the transistors then differed by 1 LSB on the inputs below -Vref/4. In
  the CI run of commit fe609a6 they differ by 1 LSB at ff_cold on the centre of code 1022 (+0.598 V), where the
  model gives 1023; the array fit's largest misfit is 0.61 mV there, against 0.26 to 0.35 mV at the other corners.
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
