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
in the non-overlap gaps. The value of beta hardly matters with a loop gain near 7,000, and the fitted ratio takes
up any error in it.

## Benches

`model_ramp` runs the block runs, then a stepped ramp through the model with 16 inputs per LSB from 16 LSB below
-Vref to 16 LSB above +Vref, so that a gain error cannot push the end transitions out of the ramp. Each code
transition is placed from the number of inputs below it. INL is taken against the straight line through the first
and last transitions (end-point line), which removes offset and gain error, and DNL against the LSB of that line;
the bench prints the worst absolute values as `inl_lsb` and `dnl_lsb` and writes both curves to
`linearity_fast.csv` in the run folder. `make inl-plot MODEL_RAMP_RUN=<run folder>` draws `doc/inl_dnl.png`
from that file.

The ramp runs at 333 kS/s only. The block runs at 41.7 kS/s would need eight times the simulated time, and since
the bias scales with the clock the slow speed settles through about as many time constants per phase, so the fast
speed is the harder case for settling and the one that the agreement row compares.

`agree` runs the same block runs and, beside them, the fast conversion deck (`benches/conv_fast.sp`, the same
circuit, stimulus and solver settings) on the 16 fast DC inputs, then the model on the same inputs. It prints both
code lists and `code_diff_lsb`, the largest difference. Any failed simulation, measure or parse exits non-zero.

`make model-sine MODEL_PARAMS=<run folder>/model.params` converts a coherent sine (4096 samples, 127 cycles,
-0.1 dBFS) at both speeds, with the input-referred noise of the noise bench added as seeded Gaussian noise
(0.18 LSB rms, the larger of the CI figures), and prints SNDR, ENOB and the figure of merit P / (2^ENOB fs) with
the CI run's power. It is an estimate from the model: no clock jitter or aperture error, the slow speed uses the
fast speed's parameters, and ngspice's devices are silent in a transient, so noise enters only through that
figure.
