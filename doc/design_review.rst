Design review
=============

The plan was read by reviewers who had no part in it, each hunting one kind of failure, and every fault they
could show with a concrete case is kept here with its fix and the test or run that covers it. A second reading
of the fixes found rows 10 to 13, a later reading of the plan found rows 14 to 16, and reading the residue waveforms
and the first whole runs found rows 17 to 24. The last column says whether that test has been run on the current
design, and its result, with the bench named and whether the figure is from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Run
   * - 1
     - The summing plates sample against VCM, so each residue carries about 2 Vos of OTA offset (about 8 mV
       sigma of residue error with a low-Vt pair sized for beta).
     - blocks residue_mismatch
     - The OTA auto-zeroes with an auxiliary nulling pair in phases 10, 11 and 0; the offset budget is 0.15 mV
       at 3 sigma.
     - residue_mismatch with constant and slope error per array; ota_offset bench (12 mV shift)
     - run: residue_mismatch 0.087 to 0.125% at tt; ota_offset 50 uV left of 11.4 mV
   * - 2
     - CODE was registered on the CLK fall that fires the final comparator, so it took b from an earlier phase
       and about half of all code centres came out 1 LSB wrong.
     - blocks conv rows
     - Each array's latches are read half a period after they fire; CODE is registered at the start of phase 11.
     - sequencer testbench with latch outputs 1 to 3 ns late; conv_fast includes the centre of code 1
     - run: sequencer testbench passes; the sequencer bench (`signoff sim signoff/adc.toml sequencer`, the
       real-number model with ideal parameters) checks 2,098 codes with 0 failures; conv_fast and conv_slow
       give every code at every corner
   * - 3
     - Nothing set the CMFB charge while EN was low, so after a long power-down the first residues ran with the
       output common mode 0.1 to 0.3 V off.
     - risks wake
     - EN low presets the CMFB capacitors and both arrays to VCM; the first conversion starts with three
       auto-zero phases.
     - wake at every corner after power-down (operating point with EN low, then 10 us of clocks), no .ic,
       printing the output common mode at phase 1
     - run: 3.75 to 4.25 us at every corner, common mode 0.902 V at phase 1 (tt)
   * - 4
     - The C1/C2 share of the residue budget was added wrong, and the budget summed to 0.163%.
     - risks residue
     - Differential ratio sigma, comparator offset held to 40 mV at 3 sigma, A0 beta of 1500, random terms in
       quadrature: 0.131%.
     - residue and residue_mismatch, with inputs just inside the thresholds
     - run: residue 0.067 to 0.076% at the four corners; mismatch samples below 0.125%
   * - 5
     - At ss_cold the reference gives about 0.6 of its typical current, so slewing a full step took 55 to 70 ns
       and left fewer than 8 time constants.
     - risks residue at ss_cold
     - Settling budgeted at ss_cold: 50 uA tail, 25 uA cascode branches, tau at most 20 ns.
     - residue at ss_cold, with the full-scale inputs of the residue bench
     - run: residue 0.067% at ss_cold
   * - 6
     - An input beyond full scale left charge in flush phases that reached the next conversion.
     - risks conv rows
     - No flush phases: B is reset and the OTA auto-zeroed in phases 10, 11 and 0.
     - overrange bench (`make overrange`): +/-0.62 V inputs, each followed by mid-scale or an input just inside
       a threshold
     - run: codes clip at 1023 and 0, every code exact (0 LSB) at tt and ss_cold (schematic)
   * - 7
     - Phase 10 applied d = +1 whenever b = 1 and doubled a small negative residue in every flush phase.
     - minor
     - Removed with the flush phases.
     - the run of row 6
     - run: as row 6
   * - 8
     - conv_slow was costed like conv_fast and would have taken 13 minutes a corner.
     - misses the CI aim
     - Each deck sets its maximum step (2 ns fast, 10 ns slow) and prints its timepoints and CPU time.
     - bench logs; one whole signoff run timed
     - run: each deck logs its timepoints and CPU time; the whole CI run took 37 minutes on 8 cores, over the 30-minute aim
   * - 9
     - EN falling mid-conversion gave a VALID code from a dead OTA; a short EN pulse was missed; a stopped
       clock left the sequencer running.
     - minor
     - EN low resets the sequencer at once and clears VALID; the release is synchronised.
     - sequencer testbench cases (EN low in phase 7, a 300 ns EN pulse, a stopped CLK); en_break bench on
       transistors (`make en-break`), EN low for 2 us from phase 7
     - run: the sequencer bench's EN, RDY, stopped-CLK and speed-change cases give 0 failures; en_break gives
       no VALID from the broken conversion and an exact first code after it, at tt (EN fell in phase 7) and ss_cold (phase 5, since the release there is one period
       later) (schematic)
   * - 10
     - A rule by array changed B's reset and A's tracking while their phase was still high, and the stored
       offset correction fell by 10 to 30%.
     - risks residue_mismatch
     - P1 controls change on rising edges and P2 controls on falling edges; modes that span both are split; the
       storage switches open on the early edge before the input tie.
     - sequencer edge-rule test, with P1 and P2 3 ns after CLK
     - run: sequencer testbench passes; the sequencer bench checks that no control moves while its phase is
       high, 0 failures
   * - 11
     - The nulling pair scaled with FAST, and at one-eighth bias could not null a 3-sigma offset.
     - risks conv_slow
     - The nulling pair is biased apart from FAST (about 10 uA and 2.5 uA) and degenerated to gm2/gm1 near 0.1.
     - ota_offset bench at both speeds, nulled offset and current split
     - run: 49.9 and 51.1 uV at tt, FAST = 1 and 0
   * - 12
     - Output-to-storage coupling divides the OTA gain (0.2 fF onto 0.2 pF took A0 beta from 1500 to 820).
     - risks residue on the extracted core
     - (gm2/gm1)(Cc/Caz) is held below 1/(10 A1); storage nets are routed away from the outputs.
     - extracted residue slope per array; extracted OTA gain beside the schematic's
     - run: slopes 0.000% (A) and -0.007% (B) at tt on the extracted core (residue bench); the extracted gain
       bench is still pending
   * - 13
     - A VCM preset is not the CMFB capacitors' operating charge, which left 30 to 90 mV of common-mode error at
       phase 1.
     - minor
     - The first phase 10 charges the CMFB capacitors to their operating value.
     - wake, printing the output common mode at phase 1
     - run: 0.902 V at phase 1 (tt)
   * - 14
     - The residue and stability rows belong to the extracted core, but a configuration of kind models judges
       the schematic, and a drawn block loses its estimated wire loads; 1 fF of routing across C1 alone would
       add about 0.1% of residue error that the schematic never shows.
     - risks residue
     - A configuration of kind analog for the core (DRC, LVS, extraction) whose residue, mismatch and stability
       benches use the extracted core and fail without it.
     - the core configuration
     - run: signoff/core.toml DRC zero and LVS match; residue 0.056 to 0.132% over the four corners and 0.067 to
       0.101% in the 8 samples, extracted; stability on the extracted core with its bias, pm_diff 81.3 deg
       (ss_cold, FAST = 1) and pm_cm 87.7 deg (ff_cold, FAST = 0) worst (`signoff sim ... stability`, four
       corners, both speeds)
   * - 15
     - With EN tied high while the supply ramps, the sequencer powers up in a random state and may hang or
       give false VALID codes.
     - risks startup
     - The bias block gives RDY once its current is up, and the sequencer stays in reset until both EN and RDY
       are high.
     - sequencer reset on RDY in the testbench; the startup bench ramps the supply with EN high
     - run: ramp bench 0 LSB at tt and ss_cold; the reset test reads every output 52 times after power-up
       with EN high and RDY low, after RDY rises and after EN falls, 0 unknown outputs
   * - 16
     - Nothing holds the routed sequencer's control outputs within the few nanoseconds between a CLK edge and
       the next phase, and the flow is timed only against the 500 ns clock.
     - risks every conversion row on silicon
     - The flow constrains the delay from CLK to each control output, with its load, below the shortest
       simulated CLK-to-phase delay at the matching corner.
     - the flow's setup rows
     - run: the flow holds every control within 5.631 ns of its CLK edge (t_rise_min_ns at ff_cold, the
       shortest of the corners), setup slack 2.608 ns slow and 4.356 ns fast, hold 0.768 and 0.205 ns
       (`signoff sim signoff/adc.toml flow`, commit 5337374)
   * - 17
     - The OTA's inputs float in every non-overlap gap, and the array that has just held leaves charge there
       (about 9 mV differential after a +1 or -1 decision) that the next holding array takes into C1: +/-0.9 mV,
       half of the residue limit, in the phase after a +1 or -1 decision.
     - risks residue
     - The input tie closes in every gap (GAP from clock_phases) and opens at least 1 ns before either phase
       rises.
     - residue bench figures err_after_dac_pct and err_after_zero_pct; clock_phases bench t_tie_margin_ns
     - run: phase after +1 then 0 from 0.076% to 0.0001% at tt (schematic); tie margin 0.97 to 2.2 ns at the
       four corners and the crossings
   * - 18
     - A slip inside the drawn core moves no figure of a schematic bench, and one in a schematic block is hidden
       once the core is extracted.
     - risks the fault checks
     - The layout fault lives in layout/core.py and is caught by the core's LVS; the circuit fault lives in
       circuits/bias.sp, which stays a schematic, and is caught by the startup row.
     - the [[fault]] entries of signoff/core.toml and signoff/adc.toml
     - run: LVS fails with the planted tab vias; startup reads 397 to 455% at tt with the planted pull-up
   * - 19
     - On a loaded machine every conv_fast and conv_slow run passed signoff's 30-minute run limit and was voided,
       so rows once met gave no figure.
     - blocks CI
     - Each long bench sets `minutes` to at least five times its idle CPU time.
     - signoff/adc.toml [[bench]] entries; the CI run
     - see the README's run record
   * - 20
     - The whole run costs about 220 CPU-minutes of ngspice at idle on the schematic, against 120 before the
       model's runs, and the extracted core adds about half again a timepoint.
     - risks CI time
     - Per-deck solver settings and stop times checked code by code, then the truncation test loosened apart
       from the Newton tolerance and checked phase by phase against its tightest setting, a shorter power-down
       before wake, and agree's transistor run in two halves; see the simulation cost notes in doc/failures.rst.
       The aim is not met.
     - the CI run's summed CPU
     - see the README's run record
   * - 21
     - A cut to the residue deck can move the memory it is meant to show, since the gap and the non-overlap are
       where the memory arises.
     - risks residue
     - Any cut to the residue deck is run both ways at tt and ss_cold, and err_pct, err_after_dac_pct and every
       per-phase error must agree within 0.005%.
     - residue deck, gear against trap
     - run: every per-phase error within 0.0006% between gear and trap at ss_cold (schematic, first 8 us); the
       residue deck is since cut (truncation test at 28 times reltol, 10 ns maximum step, gear kept): every
       per-phase error of the four corners and eight samples within 0.0048% of the deck before it (CI runs of
       commits fd81aca and fe609a6, extracted), and within 0.005% of a run at the tightest truncation test
       (ff_cold)
   * - 22
     - The wake bench raised EN at one phase of CLK, and with RDY 0.24 to 0.58 us after EN the worst EN phase
       gives about 4.6 us at ss_cold against the 4.25 us measured.
     - risks wake
     - The bench adds to the measured wake-up the part of the synchroniser's sampling period that RDY's
       alignment spared, so wake_us is the worst case over EN phase.
     - wake bench; a sweep of EN's arrival over one CLK period at the four corners
     - run: `make wake-sweep`, 18 EN phases a corner, swept worst 4.360 (tt), 4.532 (ss_hot), 4.572 (ss_cold)
       and 4.233 us (ff_cold) on the schematic against bench figures 0.01 to 0.03 us higher; 4.569 us swept
       against 4.57 to 4.59 us at ss_cold on the extracted core
   * - 23
     - Phase 2, the first phase that array B holds, moved by up to 0.035% between solvers at ss_cold: INSEL fell
       on the edge at which B sampled, and A's bus, still at the input voltage, joined the output then.
     - risks residue
     - A latch in each array passes INSEL on only while P2 is high, after the other array's summing plates
       have opened.
     - residue deck, gear against trap at ss_cold
     - run: every per-phase error within 0.0006% (schematic, first 8 us)
   * - 24
     - Phase 1, the hold of the input sample, carried up to -0.97 mV at tt and -1.58 mV at ff_cold on the
       extracted core, more than any other phase: the summing-plate switches' charge moved the signal plates
       through the input's source impedance as the input was sampled.
     - risks residue
     - Summing-plate and hold switches halved to 3 um; the rest of the phase 1 error is still open.
     - residue bench per-phase errors on the extracted core; a copy with 1 Ohm input sources
     - run: extracted residue 0.066% (tt), 0.049% (ss_cold), 0.101% (ff_cold), against 0.081, 0.056 and 0.132%
       before (`signoff sim ... residue --samples 0`)

A reading of the built converter (circuits and benches, the drawn core and its extracted netlist, the model, the
sequencer and the flow) against the waveforms and netlists of a clean-clone run found rows 25 to 37.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Run
   * - 25
     - Each summing node couples 0.43 fF to the opposite output and 0.13 fF to its own in the drawn OTA, so each
       side's C1 loses 0.30 fF, a gain error of 0.074% of each output step, largest in phase 1.
     - risks residue
     - Tracks ordered so that no stub of the storage switches crosses a summing-node track; the coupling script
       prints each summing node's coupling to its own output less that to the opposite one.
     - coupling figures from the extracted netlist; residue on the extracted core
     - run: sum_cross_ff 0.000 fF (0.30 before), coupling bench of signoff/core.toml; residue on the extracted
       core 0.063% (tt), 0.042% (ss_hot, ss_cold), 0.095% (ff_cold), set by phase 1, against the 0.05% aim
       (pending); runs of commit 5b1a7dd
   * - 26
     - The storage nodes couple 1.1 fF to their outputs, six times the 0.18 fF that row 12 allows on 0.6 pF, and
       core_gain reads 85.7 dB extracted against 88.4 dB on the schematic at tt.
     - margin of core_gain and residue
     - Storage nets moved away from the output tracks and shielded by VSS.
     - the same coupling figures; core_gain extracted within 1 dB of the schematic
     - run: store_out_ff 0.0515 fF; core_gain 89.38 dB extracted against 88.44 dB on the schematic at tt, 83.10
       against 82.06 dB at ss_cold (runs of commit 5b1a7dd)
   * - 27
     - No guard ring is drawn, and one VSS serves the input and nulling pairs, the tail, the storage capacitors
       and the 41 standard cells of the drivers.
     - a real part's noise and offset
     - p+ rings on VSS around the pairs and the storage capacitors, the cells' ground and supply on pins of their
       own, an n-well guard between the driver rows and the analog rows.
     - LVS with the new pins; the layout picture
     - run: LVS of core, ota and cap_array matched with DVDD and DVSS apart from VDD and VSS (signoff/core.toml,
       commit 5b1a7dd); the cells' body stays on VSS, so no substrate cut is drawn
   * - 28
     - layout/ has grown to a channel router, a cell placer, a pin finder and a track packer, and row 25 came out
       of the router's track order rather than a decision.
     - the drawing is not the short fixed-coordinate script that the plan asks for
     - One primitive module and fixed coordinates for every row, track and cell.
     - the script's length and a reading of it
     - run: layout/core.py 826 lines and layout/devices.py 328, 1,154 in all against 1,695 before, so the aim of
       well under half is missed; no router, placer, pin finder or track packer is left
   * - 29
     - Every conversion input sits at a code centre, so up to 0.5 LSB of transfer error moves no code, and the
       solver shortcuts were taken because no code moved.
     - rows that could not see what they guard
     - Each conversion bench prints transfer_err_lsb from the loop's decisions and its last residue, r0 = Vref
       sum d_k 2^-k + r9/512, with own rows at the conversion limits; the inputs alternate ends of the range; every
       shortcut is run both ways against that figure.
     - conv_fast_fine, conv_slow_fine and their typical rows; tests of the estimate in tests/test_adcmeas.py
     - run: transfer error 0.350 (tt) to 0.432 LSB (ff_cold) at 333 kS/s and 0.222 (tt) to 0.378 LSB (ff_cold) at
       41.7 kS/s (CI run of commit 68a09e8, extracted); at tt the 16 fast inputs lie within 0.026 LSB of a line, and inputs of nearly equal level
       read alike whatever came before them; every shortcut moved it by 0.025 LSB at most (doc/failures.rst)
   * - 30
     - The model's code agreement cannot fail for a bad model: at code centres a DAC 0.5% short still agrees
       within one code, and an ideal parameter file agrees as well as the fitted one.
     - the model row guarded nothing
     - The model gives the same transfer estimate from its own decisions and residue; fine_diff_lsb holds it
       within 0.1 LSB of the transistors', with ideal_fine_diff_lsb printed beside.
     - model_fine row; a test in which a DAC 0.5% short fails the fine difference
     - run: fine_diff_lsb 0.053 (tt), 0.031 (ss_hot), 0.119 (ss_cold, not met, pending) and 0.055 LSB (ff_cold),
       against 0.350, 0.267, 0.325 and 0.432 LSB for the ideal file (CI run of commit 68a09e8, extracted)
   * - 31
     - The comparators decide in the loop up to 77 mV from their block-run trip points, and B's upper one trips
       33 mV below its tap at every corner.
     - risks conversion under mismatch
     - Cause found and mended; in-loop trip points measured by one of the model's block runs and held within
       15 mV of their taps.
     - th_loop_err_mv at every corner
     - open
   * - 32
     - The model's fit could not tell array B's DAC error from an offset that settled between its two fitted
       conversions, the first of which came straight after power-up.
     - model parameters off by their own size
     - The fit uses conversions after the first, whose inputs give each array -1, 0 and +1 in every conversion;
       its misfit on the 16 conversions of conv_fast, which it is not fitted on, is printed.
     - misfit_mv and fit_misfit_mv of conv_fast
     - run: misfit 0.30 (tt), 0.12 (ss_hot), 0.36 (ff_cold) and 1.07 mV (ss_cold, where one conversion leaves the
       range), against 0.09 to 0.19 mV on the fit's own conversions (CI run of commit 68a09e8, extracted)
   * - 33
     - The wake bench counted a code within 2 LSB as correct at every corner, tt included.
     - wake measured against a looser code than the specification's
     - The corner's own limit (1 LSB at tt, 2 LSB elsewhere), and the first conversion's transfer error printed.
     - wake row; a test of the tolerance at tt and at ss_cold on one record
     - run: 4.38 (tt), 4.55 (ss_hot), 4.59 (ss_cold) and 4.26 us (ff_cold), the first conversion's transfer error
       0.130, 0.097, 0.095 and 0.270 LSB (CI run of commit 68a09e8, extracted)
   * - 34
     - The power rows count the transistors with the sequencer as RTL, and with the flow's 15.4 uW the macro
       draws about 291 uW against 300 uW.
     - the thinnest margin, hidden
     - The power bench simulates the routed sequencer as transistors.
     - power_fast and power_slow with the sequencer counted
     - open
   * - 35
     - The input-select latches are closed at the stability bench's operating point, so their state is whatever
       the solver found.
     - margins possibly read on a wrong load
     - The state set and printed for each configuration.
     - the stability bench's own print
     - open
   * - 36
     - The loop wires (the OTA's outputs to the bus, CMD to CMG) are joined only in the top netlist.
     - missing parasitics on the outputs
     - Drawn inside the core.
     - LVS and the extracted netlist
     - run: drawn in the core, where LVS matches the core with one OUTP, one OUTN and one CMG net (commit
       5b1a7dd); the stability bench now opens the loops between the separately extracted OTA and arrays
   * - 37
     - A whole run cost 193 CPU-minutes of ngspice on 8 cores and 133 minutes of CI on 2 cores, and conv_fast
       and agree simulated the same 16 inputs at every corner.
     - CI cannot land on a 2-core machine
     - One simulation of the 16 inputs gives the code error, the transfer error and the model's agreement; the
       residue deck takes device bypass; every shortcut is checked against the transfer error.
     - the CPU that CI prints per bench
     - run: 144 CPU-minutes of ngspice, longest run 291 s, `.ci/run` 25 minutes on eight cores (CI run of commit
       68a09e8); 135 CPU-minutes, longest run 251 s, `.ci/run` 77.0 minutes held to two cores (clean-clone run of
       commit f3f5dcb, `taskset -c 0,1`); 214 CPU-minutes, longest run 530 s, `.ci/run` 33.7 minutes on eight cores
       of this machine (clean-clone run of commit 1ed9fd6)
