Design failures
===============

Each failure met while designing, with its cause and the fix. Every figure is from the schematic, at tt unless a
corner is named. The OTA's gain, settling and supply figures came from short block decks (the OTA with kit
capacitors standing for the arrays) that were used while designing and are not kept in the project; every
other figure names its bench.

OTA
---

Cascode bias from single diodes
  The NMOS and PMOS cascode gates were set by single diodes, which left the sinks at 0.14 V and gave an open-loop
  gain of 59 dB at tt. The gates are now made by stacked two-transistor pairs, which keep 0.18 to 0.26 V across
  the sinks and folding sources at every corner.

Cascode bias over corners
  A long, narrow NMOS diode gave 0.48 V across the sinks at ss_hot, which put the NMOS cascode in triode at a 0.6
  V output. The stacked pairs above fixed it.

Nulling tail current in the folding nodes
  The nulling pair's tail current flowed into the folding nodes, so the cascode current, and with it the common
  mode that the CMFB holds, moved with FAST. PMOS units now return the same current to each folding node.

Open-loop gain short of 71 dB
  With longer devices the plain folded cascode reached 71.3 dB at tt, but only 57.7 dB at ss_hot at the top of the
  swing (too little voltage across the PMOS cascode) and 66.7 dB at FAST = 0 (the stacked bias leaves about 0.11 V
  across sources and sinks at one-eighth current). Both cascodes are now regulated: a low-Vt common-source booster
  on each NMOS cascode and a folded single-ended booster on each PMOS cascode, with the folding level taken from a
  follower on the source bias so that FAST = 0 keeps 0.15 to 0.22 V across the sources. A0 is now 81 to 93 dB at
  the swing ends at every corner and both speeds.

Storage nodes left floating in the gain bench
  The first gain bench left the nulling pair's storage nodes floating, and at 85 C junction leakage pulled them to
  about 0.4 V and starved the nulling pair, which read as 60 dB of gain. The bench holds them at VCM.

Offset bench overwrote the corner's threshold shift
  The offset bench set delvto to 12 mV, which replaced the model's own corner shift of up to 29 mV. It now adds 12
  mV to the device's value. Run that way, the first cut's nulling pair saturated at ff_cold.

Slow wake of the boosters
  Booster outputs preset to the rails took about 160 ns to slew, and the nulling loop had not finished by the end
  of auto-zero at ss_cold, leaving 5.4 mV. The PMOS booster outputs are preset near their working level, and
  smaller folding-source fingers let the source bias settle sooner.

Power-down current of 270 uA
  The gain-boosted OTA preset its NMOS booster outputs to VDD during PRE, to save slewing at wake-up. That turned
  the NMOS cascodes fully on from the outputs, which PRE ties to VCM, so the sinks rose to about 0.4 V and the
  boosters, whose gates sit on the sinks, drew 270 uA from VDD (powerdown bench at tt). The NMOS booster outputs
  are now held low in power-down, and the OTA alone draws 0.1 nA.

No DC path in the CMFB
  The switched-capacitor CMFB has no DC path, so .op and .ac could not find the operating point. The stability
  bench holds the sink gate and summing nodes with servos through large inductors, which act at DC only.

No operating point at ss_cold with servos around the OTA
  Once the stability bench loaded the extracted core with its bias, servos closed around the OTA (the summing
  nodes driven from the output difference and the sinks' gate from the output common mode, both through large
  inductors) left both hold configurations without an operating point at ss_cold. ngspice then fell back on a
  short transient, in which the inductors are open, and the outputs ended 0.26 V from VCM, which the bench's own
  check refused. With ideal bias currents in place of the bias block the same deck converged. The stability and
  core_gain benches now pin the bus, the summing nodes, the storage nodes and the sinks' gate with sources
  through the inductors, so that the operating point holds no loop, and their control sections step the sinks'
  gate and one differential level until the bus pins carry under 1 nA.

Comparator
----------

Hysteresis of 5 mV
  The SR latch's NAND inputs loaded the two outputs differently depending on the stored state, which moved the
  threshold by about 4.5 mV (comparator bench). Two inverters per side now isolate the latch nodes from the
  outputs.

Offset sigma near 12 mV
  With W = 5 um input devices the input pairs dominated the offset (comparator bench, seeded mismatch runs). W = 8
  um gives about 7 mV sigma, so 3 sigma is about 22 mV against the 40 mV that the redundancy budget allows.

Wrong decision at ff_cold in the block bench
  Trapezoidal ringing at the maximum step made the threshold read -35 mV (comparator bench). The block benches use
  Gear integration.

B's upper trip point 33 mV low (open)
  The model's comparator run (`benches/model_comparators.sp`, the four comparators on the thresholds block, a
  2 mV-a-clock ramp across each trip point) finds B's upper comparator tripping at about +117 mV instead of
  +150 mV at every corner (29 mV low at ss_hot), while the other three lie within 8 mV of their taps. A 200 ns
  clock gave the same, so it is not charge left on the ladder taps by kickback; the cause is not found. Inside
  the converter some decisions also differ from these trip points (B decided 0 for -0.224 V and +0.164 V at
  ss_cold, A decided 0 for +0.152 V at tt and ss_hot). The redundancy absorbs every such error within Vref/4,
  so no code moves, but the margin is smaller than the comparator bench suggests.

  With the fast inputs alternating between the ends of the range, conv_fast at ss_cold (extracted core) now shows a
  case that spends the whole redundancy. In the first conversion after power-up of its second run, -0.1506 V gave
  d1 = 0 (A's lower trip point lies at -142 mV in the block run) and then d2 = 0 for r1 = -0.301 V, where B's lower
  trip point lies at -147 mV. The residues left the range (r9 = -0.94 V) and the code came out 384 for 383, within
  the 2 LSB of the corner. The same inputs near +/-Vref/4 also make the model, which takes the block-run trip points,
  follow another decision path to the same code, so its transfer estimate differs from the transistors' by 0.12
  LSB there (model_fine, pending). The cause is still open.

Clock phases
------------

Too many transistors
  The first phase generator made its 3 ns and 4 ns delays from chains of 8 and 9 delay cells per phase, 479
  transistors in all, which made every converter transient four times slower. Each delay is now a poly resistor
  into a 100 fF MIM capacitor, squared by an inverter, and the block has 116 transistors.

Clock nets toggling in power-down
  With EN low the phase generator's input stage still passed CLK to the synchroniser and the start gates, and
  those nets drew about 100 nA at 2 MHz, so the macro drew 110 nA in power-down against the 50 nA goal (powerdown
  bench at tt). The input stage is now a NAND of CLK and EN, and the power-down current is 11.5 nA.

Swapped flop pins
  The clock and data pins of the first synchroniser flop were swapped, so P1 never started in the EN sweep. The
  bench's failing measure caught it.

Bias
----

Slow release after power-down
  The cascode gate line was parked at VDD in power-down and only a weak sink discharged it, so the reference was
  at 96.8% of its value 2 us after EN rose. The start-up pulse now pulls the cascode gate down too.

No start-up after a supply ramp
  The first start-up circuit compared two mirrored currents, and at zero current PMOS leakage held its sense node
  high. It now compares against an absolute pull-up of about 0.2 uA.

Relaxation oscillation at ff_cold
  The pull-up grows at 1.98 V, and a fifth-size detector could not hold its node low, so the reference oscillated
  with a 0.3 us period. The detector is now a full copy of the reference diode.

Slow settling after start-up
  The mirror gate line carried about 1.2 pF and settled in 0.7 us with 5 times overshoot. Smaller mirror units and
  a weaker start-up device bring it to 0.35 us at tt.

Sequencer
---------

Two events per clock edge through d_cosim
  An adc_bridge with in_low below in_high passes an unknown state, so Icarus saw 1, x, 0 and the phase counter
  stepped twice per edge. Every bridge into the sequencer has one threshold, VDD/2.

Wake-up within 0.1 us of its limit
  The release went through two rising-edge flops and the first phase 10 waited for the next falling edge, up to
  1.25 us after RDY. The wake bench gave 4.75 us at tt, ss_hot and ss_cold, but with RDY 0.58 us after EN at
  ss_cold an EN edge whose RDY falls just after a rising CLK edge would have taken about 5.1 us against the 5 us
  limit. The second synchroniser stage is now the falling-edge state itself, so the first phase 10 comes within
  0.75 us of RDY, and the flop still has half a period to settle.

Wake-up measured at one EN phase
  With EN at a fixed time the wake bench measured its worst case at one corner at most, because RDY comes 0.24
  to 0.58 us after EN. The bench now adds the part of the synchroniser's sampling period that RDY's alignment
  spared. `make wake-sweep` moves EN over one CLK period (eight steps of 62.5 ns, then finer steps on each side
  of the delay at which RDY crosses the edge that samples it, 18 runs a corner). On the schematic core (the
  sweep at commit 0e99a22, before the core was drawn) the swept worst and the bench's figure, which varied by at
  most 0.02 us over the 18 runs of a corner, were:

  ======= ================= ========== ============
  Corner  Swept worst (us)  EN delay   Bench (us)
  ======= ================= ========== ============
  tt      4.360             390.8 ns   4.37 to 4.38
  ss_hot  4.532             219.1 ns   4.54 to 4.56
  ss_cold 4.572             178.9 ns   4.58 to 4.59
  ff_cold 4.233             17.5 ns    4.24 to 4.26
  ======= ================= ========== ============

  The bench's figure lies 0.01 to 0.03 us above the swept worst at every corner, so it no longer depends on
  where EN falls. The same sweep at ss_cold on the extracted core, with the summing-plate switches at 3 um
  (`python3 scripts/wake_sweep.py --corners ss_cold`), gave a swept worst of 4.569 us at an EN delay of 182.3 ns
  against a bench figure of 4.57 to 4.59 us over its 18 runs.

Converter
---------

Simulation four times too slow
  A 5.6 us converter transient took over eight minutes, with 0.03 ns steps for 12 ns after every clock edge.
  XSPICE had lowered trtol to 1 because the deck has A devices, and the phase generator had 479 transistors. The
  decks set xtrtol back to 7, use KLU, and the phase generator was rebuilt (above), so 8.6 us now takes 2.5
  minutes (residue deck cut to two conversions).

Comparator kickback sampled onto the array
  The residue error was 0.18% at tt, about -1.2 mV for every residue near +0.59 V and +1.2 mV near -0.59 V. The
  comparators of the sampling array latched about 0.3 ns after the early edge, before the summing-plate switches
  had fully opened, and for a large input their kickback moved the bus by 40 mV differential, of which about 1.5%
  was kept on the capacitors. Two delay cells now hold the comparator clock back, so the latch fires after the
  summing plates are open, and the residue error fell to 0.076% (residue bench run at tt, two conversions,
  schematic).


Memory from one phase to the next on the summing nodes
  The residue error was 0.076% at tt (residue bench, schematic with estimated wire loads), and nearly all of it
  sat in phases with d = 0 that followed d = +1 or -1: +0.91 mV after d = +1 and -0.91 mV after d = -1. In the
  non-overlap gap both arrays' hold switches are open, so the OTA's inputs float, and the holding array left about
  9 mV of differential charge on them as its switches opened. The next array to hold took that charge into its
  feedback capacitor, so about 40 fF of summing-node capacitance times 9 mV showed as 0.9 mV on a 400 fF C1. The
  OTA's input tie, which was closed only in auto-zero, now also closes in every gap (GAP from clock_phases), and the
  bench's new figures split the error by the previous decision. At tt err_pct fell to 0.046%, the phase after a
  +1 then 0 to 0.0001%, and err_after_zero_pct to 0.026%; the remaining error is a gain error of -0.03% (array A)
  and -0.05% (array B) that is largest for the d = +/-1 phases near full scale, so err_after_dac_pct (0.044%)
  stays above err_after_zero_pct. The tie first ended on the gate that starts the next phase, two gate delays
  before a hold switch could close; it now has its own RC and opens 1.0 to 2.2 ns ahead at every corner and
  crossing (clock_phases bench), which left err_pct at 0.044% (residue bench at tt, schematic without wire loads).

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges (`make crossings`, schematic
blocks, configuration benches/crossings.toml): slow and cold (ss, 1.62 V, -40 C), fast and hot at low supply (ff,
1.62 V, 85 C, low res and cap), slow devices with fast passives (ss, 1.62 V, -40 C, low res and cap) and fast
devices with slow passives (ff, 1.98 V, -40 C, high res and cap). Nothing stopped working and no block needed a
change.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
   * - startup, reference at 2 us (both events, both speeds)
     - 100%
     - 100%
     - 100%
     - 99.999 to 100%
   * - thresholds, THH and THL
     - 0.975, 0.825 V
     - 0.975, 0.825 V
     - 0.975, 0.825 V
     - 0.975, 0.825 V
   * - comparator, threshold offset (no mismatch)
     - 2.5 uV
     - 2.5 uV
     - 2.5 uV
     - 2.5 uV
   * - clock_phases, non-overlap and tie margin before the next phase
     - 7.07 and 2.17 ns
     - 3.22 and 1.00 ns
     - 4.66 and 1.56 ns
     - 5.05 and 1.55 ns
   * - ota_offset, nulled offset with 12 mV added, FAST = 0 and 1
     - 42 and 60 uV
     - 63 and 48 uV
     - 52 and 91 uV
     - 35 and 31 uV

The slow-device, fast-passive crossing is the one that shrinks the gaps made by poly RC delays against gate delays,
and it still leaves 4.7 ns of non-overlap. The stability bench at the crossings is listed with the extracted core's
results.

Phase 2 at the mercy of the solver
  At ss_cold the error of phase 2, the first phase that array B holds, moved by up to 0.035% between gear and
  trap and between abstol 1e-12 and 1e-14 (-0.033% and +0.017% for the mirror inputs +/-0.5953 V with gear,
  -0.014% and +0.007% with trap), while every other phase agreed within 0.002%. The charge that B captured at the
  end of phase 1 already differed by up to 0.17 fC between the runs 3 ns after the edge. INSEL falls on that CLK
  edge, and array A's select switches then joined A's bus, still at the input voltage, to the output in the same
  fraction of a nanosecond in which B's summing plates opened, so B sampled a kick whose size hung on the exact
  order of events. We first gated the bus-to-output switches with P1 or P2, which gave every per-phase error
  within 0.0006% between gear and trap over the first 8 us at ss_cold (schematic, dev copies of the residue deck).
  The drawn core keeps the cure in the form given under "Input select moving the output in phase 2" below.

Error along a run of equal decisions at ss_cold
  With the memory and the phase 2 race gone, the errors at ss_cold follow a static model to within 0.04 mV (fit
  over every phase of the first 8 us, schematic): about -1 mV per volt of held residue on array A and -0.8 mV on
  B, and +0.6 mV for each +Vref of DAC level. Along a run of d = +1 the held residue falls from 0.59 to 0.29 V while
  the DAC term stays, so the error moves from -0.015% to +0.011% (the "growth along the run" seen before, which
  the phase 2 race had exaggerated). The gain term is partly the OTA's finite gain (the summing nodes read 40 uV
  for 0.59 V out, so A is about 15,000 and the term -0.3 mV per volt), and the DAC term is partly the threshold
  ladder's 5.6 uA through the references' 20 Ohm source, which leaves the DAC 0.22 mV short of Vref. The d = 0
  gain error of -0.24% per volt seen earlier was the summing-node memory and is gone with it.

Drawn core
----------

Every figure in this section is from the residue bench on the extracted core at tt (`signoff sim signoff/adc.toml
residue --corner tt --samples 0`) unless a corner is named. The constants are each array's fitted constant error,
and the millivolt figures are output-referred.

Offset of 1.4 to 1.6 mV from unequal coupling onto the summing islands
  The first extracted core gave err_pct 0.390%, with constants of 0.122% on array A and 0.139% on array B (1.44
  and 1.61 mV a phase), where the schematic gives under 0.001%. Any charge that a switching net puts on SUMP,
  SUMN or a top plate after its switch opens stays on the island, and the p and n sides cancel only if they
  couple equally. `scripts/coupling.py --list` lists every such coupling from the extracted netlist, p beside n
  (run it on build/extracted/core.spice after `signoff extract signoff/core.toml core`), and it showed three unequal
  groups. In the OTA every single-gate device had its gate contact on its left, so on the
  mirrored half the tie and storage gate stubs ran beside the INN and SN stubs (SUMP took 0.49 fF from tie and
  SUMN 0.13 fF, SP 0.40 fF from tie and SN 0.06 fF). The tie, storage and supply trunks also came down across
  the storage and input tracks of one side only. In each array the HLD met2 track ran beside the TN collector
  and three of its gap trunks but beside only one of TP's (0.26 fF on TN, 0.11 fF on TP).

  The OTA's right half is now drawn as the mirror image of its left half, with each gate strap on the outer
  side and every row centred on the centre line. Mirror pairs get trunks at x and -x, and tie, tie_b, store and
  store_b each get a second trunk at the mirror x. In the switch channel the gate tracks lie above the storage
  and input tracks, so no trunk that comes down to them crosses an island track, and SP/SN and INP/INN share one
  track each where their spans do not overlap. The input trunks have a VSS trunk on each side. In each array a
  VSS met2 line and a met3 cover sit between the plate collectors and the HLD and TOP tracks. The largest
  difference between a switching net's coupling to a p and an n island net fell from 0.36 fF to 0.03 fF. The
  constants fell to 0.025% (A) and 0.034% (B), but err_pct only to 0.298%, set by phase 2.

  The top plates still couple more to the other side's bottom plates on the p side (1.6 fF from TP to each of
  B1N and B2N) than on the n side (0.95 fF). Those plates are driven in hold, and each top plate sees its C1 and
  C2 partners alike (1.618 and 1.603 fF, 0.951 and 0.931 fF), so the coupling scales C1 and C2 of a side by the
  same factor. The C2/C1 ratio moves by under 0.005% on either side, which we left as it is.

Input select moving the output in phase 2
  Phase 2, array B's first hold, then had an error of -2.8 mV per DAC decision. The sequencer changes A_INSEL on
  the CLK edge that ends phase 1, and the select switches joined A's bus, still at VIN, to the output 0.3 ns
  before B's summing plates opened. With the extracted bus the output moved by up to 18 mV at that instant
  (waveforms saved from a copy of the residue deck). The schematic has the same race, at about 0.5 mV. cap_array
  now passes INSEL to the select switches through a latch that is transparent while P2 or PRE is high, so the
  bus changes only once P2 has risen, after the other array's plates have opened. The same layout also has the
  top chain's gate tracks run on past its top strip, so that the wires above and below the chain cross them
  alike. Every net that switches during a conversion now couples to a p and an n island net within 0.012 fF
  (PRE, which moves only at power-up, differs by 0.07 fF). err_pct fell to 0.085%, with
  constants of 0.007% (A) and 0.012% (B). The schematic with the latch gives 0.044%, as before.

Unequal plate totals
  TN has three gap trunks, two of them beside the VSS dummy rows, and TP two, so TN carried 3.9 fF more wiring
  capacitance than TP. A common-mode shift of the island in hold turns such a difference into a differential
  charge. TP's collector now spans the same rows as TN's, which brings the difference to 2.0 fF. With the summing
  nets added, the hold islands differ by 1.4 fF in 85 fF. err_pct 0.076%, constants 0.004% (A) and 0.010% (B).

Slow TOPB edge
  The extracted TOPB net (14 fF of wiring and two 6 um gates) rose about 0.5 ns after TOP fell, so each summing
  plate stayed tied through its PMOS while the NMOS charge had already left. TOPB is now driven by an inv_4. The
  slope errors fell from -0.013% and -0.023% to 0.000% and -0.007%, and err_after_dac_pct from 0.058% to 0.044%.
  err_pct is 0.081% (constants 0.004% and 0.010%), set by phase 1.

  With every change above, the extracted core gives:

  ======================  ================  ================  ================
  Run                     err_pct           A constant        B constant
  ======================  ================  ================  ================
  tt                      0.081%            0.004%            0.010%
  ss_cold                 0.056%            0.000%            0.006%
  ff_cold                 0.132%            0.001%            0.011%
  tt, 8 mismatch samples  0.067 to 0.101%   -0.013 to 0.055%  -0.032 to 0.047%
  ======================  ================  ================  ================

  ss_hot and the ss_cold mismatch samples were not run on this layout.

Phase 1 error (partly open)
  Phase 1, array A's hold of the input sample, has an error that the other phases do not: -0.4 mV common to
  all four conversions (-0.8 mV at ff_cold) and a part that grows faster than the input, +0.25 mV at +0.595 V
  and -0.97 mV at -0.595 V (+0.13 and -1.58 mV at ff_cold), which set err_pct at tt and ff_cold. The summing-node
  error at the end of phase 1 is the same as in phase 3, so the charge on the island differs. Phase 1 is the only
  hold whose charge was sampled from VIN through the 1 kOhm source and the select switch rather than from the
  OTA's output.

  A copy of the residue deck with the input sources at 1 Ohm took the extracted core at tt from 0.081% to
  0.044%, and phase 1 then behaved like the others. The input pins carried 2 to 6 mV of disturbance at the
  moment the summing plates opened (schematic probe of phase 0's end), from the charge that the opening
  summing-plate switches put onto the plates: the signal plates sit behind 1 kOhm and the select switch, whose
  two sides differ in resistance with the input, so a common-mode kick leaves a differential error that grows
  with the input. In the other phases the OTA's output holds the bus. The summing-plate switches (and the hold
  switches that share their diffusion chain) were halved to w = 3 um. On the schematic at tt err_pct fell from
  0.036% to 0.011% (each array's gain error from -0.03% to +0.006%), and on the extracted core from 0.081% to
  0.066% at tt and from 0.132% to 0.101% at ff_cold (0.049% at ss_cold). Phase 1 still carries -0.25 mV common
  to all inputs and an odd part of +0.6 mV at full scale on the extracted core, which the schematic does not
  show, so a layout path from the switching nets to the plates of array A is the next suspect; a capacitor on
  the input pins or dummy switches would be the next fixes to try.

Redrawn core
  The core was redrawn at fixed coordinates (`layout/core.py`). The OTA's output rows (sinks, cascodes, CMFB)
  now sit below its folding rows and its inputs and storage above them, so no output track or trunk runs past a
  summing or storage track, and the loop wires come down outside the OTA from each array's output ports, which
  lie below its summing ports. The failures below were met on the way. Figures are from the extracted core
  (`signoff extract signoff/core.toml core` and the coupling bench on the development layouts that led to commit
  5b1a7dd, whose own figures are the last of each note) unless a bench is named.

Storage switch source beside its drain
  With the storage nets off the output tracks, each storage node still took 0.64 fF from its output, all of it
  in the storage switches themselves: two 2 um fingers whose source and drain carry full met1 columns 0.23 um
  apart. The switches now have an met1 pad at one end of each strip only (the storage side up, the output side
  down), which gave 0.25 fF, and contacts on the half of each strip next to its pad, which gave 0.048 fF against
  the 0.18 fF allowed. The switch keeps its size, and its resistance rises by a few percent.

Ring tie on a gate stub
  The p+ ring round the input and nulling pairs was first tied to VSS from its lower side at a fixed offset,
  which put the tie's met2 over the stub of a dummy gate on nsp, and LVS found nsp on VSS. The tie moved to the
  ring's corner.

Ring beside the row's tap strip
  The ring's upper side first lay 0.1 um from the p+ tap strip of the pairs' row, under the 0.38 um psdm spacing
  (psdm.1). The ring's upper side is now that strip itself.

Ring corners and the n-well guard
  The guard ring's li sides stopped 0.165 um short of each other at the corners (li.3), and the n-well guard's
  well was 0.77 um wide against 0.84 (nwell.1). The ring's li and met1 now run unbroken round the corners, and
  the guard's tap is 0.5 um tall.

Supply stub on a driver pin
  The drivers' DVDD and VSS stubs were first placed 0.2 um inside the row, 0.25 um from the PRE pin of the first
  cell, and LVS found DVDD on PRE. The rails and taps now reach 1.6 um past the cells, and the stubs drop there.

Loop wires crossing
  On array B's side the output that comes down nearer the OTA was OUTN, so its horizontal from the array crossed
  the OUTP wire further out, and LVS found OUTP on OUTN. Both sides now bring OUTP down nearer the OTA, since each
  array's OUTP port lies above its OUTN port.

Core gain of 46 dB at ss_hot
  With the loop wires inside the core, core_gain drives its test signal onto the summing nodes, and the bus
  is the OTA's output. The first such run read 45.8 dB at ss_hot (84 to 90 dB at the other corners), on the
  schematic as well as extracted (`signoff sim signoff/core.toml core_gain --corner ss_hot`, with and without
  --schematic, on the layout of commit 5b1a7dd). The storage nodes floated at AC as before, and at 85 C their switches'
  leakage, now between the storage node and the moving output, let them follow the output above 10 Hz, which
  closed the nulling loop. A storage node cannot move through that leakage in a 250 ns hold (0.6 pF against about
  a nanosiemens), so the bench now holds the storage nodes at VCM, as model_gain already did, and the output's
  coupling onto them is the coupling bench's own figure.

Summing-node wiring of 46 fF (three attempts, open)
  The plan allows 5% of C1, 20 fF, on each summing node. The first cut's core had 46.2 fF, 35 fF of it to the
  VSS shields of the routed tracks.

  1. The redrawn core: 29.4 fF, with 15.4 fF to VSS and 4.8 fF between SUMP and SUMN. The input tracks still had
     a VSS shield on each side.
  2. No shield next to a summing track, and five track pitches between INP and INN: 25.2 fF.
  3. The OTA narrowed from 80 to 72 um, which shortens the input tracks: 24.4 fF.

  What is left is the two input tracks' fringe to the substrate across the OTA (about 9 fF of the OTA's 18.6 fF),
  the arrays' own summing wires (2.7 fF each, over their VCM shield) and the input pair. The row stays in
  signoff/pending with 24.4 fF. The extra 4 fF lowers the feedback factor by about 1%, which the residue figures
  below include.

Residue of the redrawn core (open)
  The residue bench on the extracted core (`signoff sim signoff/adc.toml residue`, commit 5b1a7dd) against the
  0.05% aimed at:

  ======================  ================  ================  ================
  Run                     err_pct           A constant        B constant
  ======================  ================  ================  ================
  tt                      0.063%            -0.012%           0.001%
  ss_hot                  0.042%            -0.004%           0.006%
  ss_cold                 0.042%            -0.009%           -0.002%
  ff_cold                 0.095%            -0.021%           -0.001%
  tt, 8 mismatch samples  0.047 to 0.110%   -0.051 to 0.055%  -0.033 to 0.029%
  ======================  ================  ================  ================

  Both arrays' slopes are +0.017 to +0.019% at tt. Every phase but the first lies within 0.024% at tt, and phase 1
  (the hold of the input sample) carries -0.038 and -0.041% at +/-0.149 V, -0.063% at -0.595 V and -0.001% at
  +0.595 V, a common part with a part that grows with the input, so the phase 1 error described above, not a
  coupling, sets the figure. In conv_fast the same phase gives the
  transfer error a -0.21 LSB offset at mid-scale (-0.448 LSB at -0.598 V at tt). Removing the eight cross
  capacitors from the first cut's netlist had given 0.041% at tt, which the redrawn core does not reach, so a part
  of phase 1's error came with the redraw. The three rows of these aims are in signoff/pending after one attempt.

Model
-----

Hold ends read at a switching instant
  The block runs' step record gave each hold phase the output at the crossing of the early edge that ends it, when
  the other array's summing plates open. The output already moves there with the switching that the edge starts, and
  the fit of each array's ratio, DAC and offset took that movement in. Four step runs of model_ramp on the extracted
  core at ss_cold, which differ only in the simulator's truncation test (gear at 1, 7 and 28, and trap at 28), gave
  array A's ratio and DAC errors -0.136 and -0.250% at 1, -0.130 and -0.241% at 7 and -0.057 and -0.134% at 28
  (gear), with the model's INL 0.42, 0.42 and 0.14 LSB. Only one record is simulated each time, so CI never showed
  the spread. The end is now read 2 ns before the edge, as the residue bench reads its residues; the same four
  records then give array A 0.023 to 0.026% and -0.013 to -0.017%, array B 0.071 to 0.080% and 0.023 to 0.030%, the
  offsets within 7 uV, the fit's worst misfit 0.24 to 0.26 mV instead of 0.22 to 0.61 mV, and the model's INL 0.13
  to 0.17 LSB.

Planted bias fault no longer caught
  The model's planted fault, the bias resistor drawn twice as long, stopped moving inl_model once the fit left
  out the first conversion after power-up: 0.065 LSB at ss_cold and 0.067 LSB at ss_hot in the CI run of commit
  98cd796. At 37% of its current the OTA still settles within each phase (tau 30 ns at ss_cold); the 4 to 5% array
  errors that the fault used to give came from the first conversion's slow start. The fault is now the speed
  select's gates swapped, which runs the OTA at one-eighth bias at 333 kS/s (INL 17 and 22 LSB). A resistor 2.5
  times as long gave 0.42 LSB at ss_cold, and three times as long left the step run with too few conversions to fit.

Input hold fitted with the later holds
  Compared on the transfer estimate of the 16 fast inputs (conv_fast at tt, extracted core), the model with one set
  of terms for array A missed the transistors by 0.258 LSB, and its residues missed theirs by up to 0.48 mV on
  conversions it was not fitted on. Phase 1, A's hold of the input sample, carries an error of its own on the
  transistors (about -0.25 mV at mid-scale and +0.2 mV at +0.55 V) while A's later holds sit at +0.1 to +0.35 mV,
  and phase 1 carries half the weight of the estimate. The model now gives the input hold its own ratio and offset
  (ratio_in, offset_in), fitted on conversions after the first whose inputs reach near both ends of the range:
  0.053 LSB and a misfit of 0.30 mV at tt. B's first hold also drifts from its later ones by up to 0.39 mV at
  -0.598 V and has no term of its own.

Simulation cost
---------------

The first cut's whole sign-off run took about 220 CPU-minutes of ngspice on an idle core, against 120 for the
whole budget. We measured each converter deck one corner at a time (`rusage` for Newton iterations, accepted and
rejected points and transient CPU, and the timepoints that the deck writes), cut where the points went, and ran
every cut both ways at tt and ss_cold. Points and iterations do not depend on the load, but the CPU figures below
were all taken on the shared design machine with 5 to 13 ngspice runs on its 8 cores, so they read 15 to 60% above
an idle core. Only runs made side by side compare closely.

Where the points go
  In conv_fast at tt, 69% of the 97,870 accepted points fall in the 10 ns after a CLK edge, in three bursts of 1
  to 2 ns with 15 ps median steps: the phase and early edges with the comparator latch (0 to 3 ns), the end of the
  gap (4 ns) and the non-overlap with the next phase (8 to 9 ns). That is about 310 points an edge at either
  speed, and 57% of the points of conv_slow. Most of the rest ran at the maximum step (24% of conv_fast
  at 2 ns, 35% of conv_slow at 10 ns). The wake deck spent 40% of its points in the 100 us of power-down, 11 an
  edge after each CLK breakpoint and the rest at its 10 ns maximum step. A point took 5.1 Newton iterations, and a
  quarter of the tried points were rejected.

The short runs are the first 11.25 us of conv_fast at tt (three conversions), the first 34 us of conv_slow at tt
(one conversion), and each short variant changes one setting of the deck as it was. The four conv_fast short runs
marked "side by side" were started together.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 8 22

   * - Attempt
     - Run
     - Points
     - Iterations
     - CPU (s)
     - Result
   * - conv_fast as it was: gear, 2 ns maximum step
     - short, side by side
     - 20,058
     - 103,304
     - 233
     - codes 1, 192, 255
   * - device bypass (bypass=1)
     - short, side by side
     - 20,062
     - 103,224
     - 157
     - codes unchanged, taken
   * - trap
     - short, side by side
     - 15,351
     - 85,287
     - 175
     - codes unchanged, taken
   * - trap and bypass
     - short, side by side
     - 15,348
     - 84,925
     - 145
     - codes unchanged, taken
   * - 10 ns maximum step
     - short
     - 16,345
     - 95,686
     - 260
     - codes unchanged, taken
   * - xtrtol=14
     - short
     - 16,509
     - 89,631
     - 228
     - codes unchanged, not taken (below)
   * - reltol=2e-4
     - short
     - 16,523
     - 87,713
     - 233
     - codes unchanged, tried whole (below)
   * - conv_slow as it was: gear, 10 ns maximum step
     - short
     - 8,926
     - 41,692
     - 116
     - code 1
   * - 40 ns maximum step
     - short
     - 6,505
     - 36,956
     - 90
     - code unchanged, taken
   * - conv_fast as it was (17 conversions, 53.25 us)
     - tt
     - 97,870
     - 501,133
     - 1,329
     - every code ideal
   * - the same
     - ss_cold
     - 95,256
     - 506,433
     - 1,636
     - every code ideal
   * - conv_fast with trap, bypass, 10 ns and a stop at 50.75 us
     - tt
     - 53,837
     - 345,469
     - 926
     - every code unchanged, taken
   * - the same
     - ss_cold
     - 50,894
     - 352,222
     - 890
     - every code unchanged, taken
   * - the same with reltol=2e-4
     - tt
     - 39,684
     - 279,366
     - 490
     - every code unchanged
   * - the same with reltol=2e-4
     - ss_cold
     - 38,449
     - 293,427
     - 342
     - code 511 came out 512, not taken
   * - conv_slow as it was (210 us)
     - tt
     - 57,738
     - 265,962
     - 802
     - every code ideal
   * - the same
     - ss_cold
     - 56,891
     - 271,692
     - 1,025
     - every code ideal
   * - conv_slow with trap, bypass, 40 ns and a stop at 204 us
     - tt
     - 30,060
     - 181,738
     - 344
     - every code unchanged, taken
   * - the same
     - ss_cold
     - 28,766
     - 187,390
     - 296
     - every code unchanged, taken
   * - wake as it was (gear, 10 ns)
     - tt
     - 39,397
     - 179,766
     - 539
     - 4 codes of 300, 4.38 us
   * - the same
     - ss_cold
     - 38,445
     - 179,496
     - 410
     - 4 codes of 300, 4.59 us
   * - wake with trap and bypass
     - tt
     - 32,195
     - 160,832
     - 339
     - codes and 4.38 us unchanged, taken
   * - the same
     - ss_cold
     - 30,555
     - 159,098
     - 329
     - codes and 4.59 us unchanged, taken
   * - wake with trap, bypass and a 25 ns maximum step
     - tt
     - 25,871
     - 140,556
     - 187
     - codes unchanged, not taken (below)
   * - the same
     - ss_cold
     - 24,551
     - 139,982
     - 177
     - codes unchanged, not taken
   * - power at 333 kS/s as it was (9 conversions)
     - tt
     - 48,482
     - 246,990
     - 632
     - 265.67262 uW
   * - stop after 5 conversions
     - tt
     - 26,563
     - 135,336
     - 286
     - 265.67262 uW, the same to every digit
   * - stop after 5 conversions, trap and bypass
     - tt
     - 20,345
     - 112,384
     - 200
     - 265.72446 uW (+0.020%), taken
   * - power at 41.7 kS/s as it was
     - tt
     - 50,788
     - 251,476
     - 623
     - 42.84722 uW
   * - stop after 5 conversions, trap and bypass
     - tt
     - 21,519
     - 116,899
     - 182
     - 42.85228 uW (+0.012%), taken
   * - power at 333 kS/s as it was, and cut
     - ss_cold
     - 46,943 and 19,068
     - 248,380 and 112,044
     - 492 and 165
     - 176.38042 and 176.42189 uW (+0.024%)
   * - power at 41.7 kS/s as it was, and cut
     - ss_cold
     - 50,023 and 20,655
     - 259,913 and 118,668
     - 480 and 163
     - 27.91571 and 27.92049 uW (+0.017%)
   * - ramp as it was, and with trap and bypass
     - tt
     - 32,471 and 25,372
     - 161,462 and 134,557
     - 399 and 197
     - 4 codes of 700 both ways, taken
   * - the same
     - ss_cold
     - 30,009 and 23,300
     - 153,606 and 128,471
     - 405 and 285
     - 4 codes of 700 both ways, taken

The wake figures in this table are the worst-phase figure described under Sequencer, computed the same way for
both runs. The wake deck's printed common mode at phase 1 moved from 0.90136 to 0.90137 V at tt and from 0.85611
to 0.85596 V at ss_cold with trap and bypass.

Taken
  Trap with device bypass in conv_fast, conv_slow, wake, power and ramp, set in each deck after the harness, which
  keeps gear for the residue deck (trap moves its per-phase errors at ss_cold). Bypass does not change the points,
  and took about a third off the CPU of each iteration in the side-by-side runs. conv_fast's maximum step went
  from 2 to 10 ns and conv_slow's from 10 to 40 ns. conv_fast stops at 50.75 us, half a period after the last
  VALID of a corner that releases one period late, so the 17th conversion, which repeated the last input, is no
  longer made; every one of the 16 inputs is still converted. conv_slow stops at 204 us on the same rule, with
  the same eight conversions. The power deck stops after five conversions, since its average runs from the
  second VALID to the fourth, and that alone left the figure the same to every digit.

Not taken
  reltol=2e-4 on top of the taken cuts moved the code of -0.000586 V from 511 to 512 at ss_cold, although ss_hot
  and ff_cold gave every code ideal. xtrtol=14 loosens the same truncation test as a looser reltol, and with
  reltol=1e-3 and with trap at reltol=3e-4 already on record as moving a code, it was not carried further. A 25 ns
  maximum step in the wake deck let RDY rise within a single step, and RDY's time after EN, as the bridge saw it,
  then spread over 24 ns (0.360 to 0.384 us) across eight EN phases at tt, against 8 ns at 10 ns. The
  worst-phase figure rests on that time, so the deck keeps 10 ns. A shorter power-down in the wake deck was
  not tried, since a long power-down without initial conditions is the case that the bench exists for, and no
  input, corner, sample or conversion of an input was dropped anywhere.

Fourth attempt: the truncation test apart from the Newton tolerance
  reltol sets two tests: the Newton tolerance, which holds the charge on the floating summing and signal plates,
  and (times trtol) the local truncation test, which sets the step. With reltol left at 1e-4, only the second was
  loosened, by xtrtol. A record of every node over the first edges of conv_fast at tt showed which node limited
  each step after a CLK edge: nearly always a logic node, such as the inverters that read the slow RC nodes of the
  gap and non-overlap delays, the delay cells of the comparator clock and the latch of the input select. Each
  setting was first compared with xtrtol=1, XSPICE's own setting and the tightest, on the residue at the end of
  every phase. Every run of this attempt simulates the extracted core, as signoff's benches do.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 8 22

   * - Attempt
     - Run
     - Points
     - Iterations
     - CPU (s)
     - Result
   * - conv_fast as it was: trap, bypass, xtrtol=7
     - short
     - 12,551
     - 74,269
     - 197
     - phase ends within 35 uV of xtrtol=1
   * - xtrtol=1 (reference)
     - short
     - 25,330
     - 130,333
     - 431
     -
   * - gear, xtrtol=7
     - short
     - 17,692
     - 98,238
     - 284
     - within 32 uV of xtrtol=1
   * - xtrtol=14
     - short, side by side
     - 9,575
     - 60,409
     - 157
     - 120 uV at the first input sample, then 17 uV
   * - xtrtol=28
     - short, side by side
     - 6,904
     - 46,538
     - 108
     - 100 uV at the first input sample, then 30 uV
   * - xtrtol=50
     - short, side by side
     - 5,214
     - 37,346
     - 67
     - decisions differ, and the residues by 0.6 V, in 16 of 37 phases
   * - conv_fast, xtrtol=28
     - ss_cold and ff_cold
     - 30,891 and 31,907
     - 213,278 and 252,599
     - 652 and 741
     - every code ideal, taken
   * - conv_fast, xtrtol=50
     - ss_cold
     - 23,178
     -
     -
     - 80 LSB, reference current 44 uA: the latches fail
   * - residue, trap, xtrtol=1 (reference)
     - ff_cold
     - 36,290
     -
     - 558
     - 0.10083%
   * - residue as it was: gear, xtrtol=7, 2 ns
     - ff_cold
     - 26,848
     -
     - 615
     - 0.10103%, phases within 0.0019% of the reference
   * - residue, gear, xtrtol=28
     - ff_cold
     - 18,049
     -
     - 426
     - 0.09702%, within 0.0042%
   * - residue, gear, xtrtol=28, 10 ns
     - ff_cold
     - 13,136
     -
     - 295
     - 0.09679%, within 0.0049%, taken
   * - residue, trap, xtrtol=28
     - ff_cold
     - 13,899
     -
     - 276
     - 0.09322%, 0.0147% off in phase 2 of the first conversion
   * - residue, gear, xtrtol=50
     - ff_cold
     - 15,183
     -
     - 321
     - 0.09431%, within 0.0076%
   * - residue, trap, xtrtol=50
     - ff_cold and ss_cold
     -
     -
     -
     - the latches of array A contradict each other
   * - wake with 10 us of power-down, xtrtol=28
     - ss_cold
     - 11,164
     -
     - 269
     - 4.59 us as before, RDY 0.5723 us (0.5728), common mode at phase 1 0.8507 V (0.8510), taken
   * - wake, xtrtol=50
     - ss_cold
     -
     -
     -
     - the last conversion wrong

The short runs are the first 11.75 us of conv_fast at tt (three conversions); the differences are those of the
differential output at the end of each phase, and "then" gives the largest new difference that a later phase
added. The whole-deck runs of this attempt ran seven or eight at a time on the 8 cores. At ss_cold the residue
deck with gear and xtrtol=28 moved no phase by more than 0.0022% from xtrtol=7, and with trap by 0.0033%.

Taken
  xtrtol=28 in every converter deck and the model's step run; gear for the residue and step decks, trap with
  bypass for the rest as before. A 10 ns maximum step in the residue and ramp decks (the ramp deck still gives four codes of 700 at
  tt and ss_cold, in the CI runs of commits fd81aca and fe609a6). The wake deck now raises EN
  after 10 us instead of 100 us: the operating point is taken with EN low and is already the state after a long
  power-down, so the 90 us only ran CLK into the gated clock input; the figure is the same at all four corners, and
  RDY moved by 0.5 to 5.1 ns. The power deck averages over one conversion (second VALID to third) instead of two and
  stops after it: 275.5474 against 275.5382 uW and 44.2077 against 44.2082 uW. agree's transistor conversion runs
  as two decks of eight inputs, each from power-up, so that no run is long, and one at a time, since signoff
  counts a command bench as one core. The model's step run was kept at xtrtol=7 until its fit no longer read the
  hold ends at a switching instant (Model, above).

Not taken
  xtrtol=50 breaks the trap decks: the latches give contradictory or wrong decisions, and a conversion deck read
  44 uA of reference current. Trap for the residue deck (276 s against 295 s) moved one phase by 0.0147%.
  The power-down deck was left as it is: its supply current still falls at the end of its window (15.7 nA from
  14 to 16 us, 11.8 nA from 24 to 26 us, tt), so a shorter window would read higher.

Fifth attempt: every shortcut against the transfer error
  The shortcuts above were taken because no code moved, and a code at a code centre hides up to half an LSB. Each
  was therefore run both ways again on the extracted core at tt and ss_cold, one setting removed at a time from the
  deck as it stands, and compared on the transfer error of every conversion (the estimate from the loop's
  decisions and its last residue). The runs ran 16 to 30 at a time on the 8 cores, so their CPU does not compare;
  the timepoints do. Every input converted to the same code in every run.

.. list-table::
   :header-rows: 1
   :widths: 38 14 12 36

   * - Run, against the deck as it stands
     - Corner
     - Points
     - Largest move of a conversion's transfer error
   * - conv_fast as it stands: trap, bypass, xtrtol=28, 10 ns
     - tt and ss_cold
     - 30,724 and 30,909
     - (worst transfer error 0.350 and 0.317 LSB)
   * - gear without bypass
     - tt and ss_cold
     - 46,223 and 46,252
     - 0.014 and 0.014 LSB
   * - xtrtol=1
     - tt and ss_cold
     - 113,225 and 117,147
     - 0.011 and 0.025 LSB
   * - 2 ns maximum step
     - tt and ss_cold
     - 48,347 and 48,316
     - 0.011 and 0.008 LSB
   * - conv_slow as it stands: trap, bypass, xtrtol=28, 40 ns
     - tt and ss_cold
     - 18,442 and 18,706
     - (worst transfer error 0.222 and 0.205 LSB)
   * - gear without bypass
     - tt and ss_cold
     - 26,284 and 26,397
     - 0.023 and 0.015 LSB
   * - xtrtol=1
     - tt and ss_cold
     - 59,845 and 62,342
     - 0.007 and 0.022 LSB
   * - 10 ns maximum step
     - tt and ss_cold
     - 33,223 and 33,408
     - 0.011 and 0.005 LSB
   * - residue, gear, xtrtol=28, 10 ns, with trap and bypass
     - tt and ss_cold
     - 8,456 and 8,424 (12,704 and 12,579)
     - phase 3 of the first conversion 0.0081 and 0.0061% off, not taken
   * - residue with bypass, gear kept
     - tt and ss_cold
     - 12,698 and 12,583
     - every phase within 0.0011 and 0.0007%, taken
   * - model step run with bypass, and with bypass and a 10 ns step
     - tt
     - 17,977 and 13,017 (17,976)
     - fitted ratios and DAC levels within 0.002%, offsets within 6 uV; 208 and 175 s of CPU against 311 s side
       by side; bypass taken, the 10 ns step not, since it read tau 3% short

Every shortcut moves the transfer error by 0.025 LSB at most, within the 0.05 LSB allowed, so all are kept. The
wake, ramp and power decks carry the conv_fast settings and were not run both ways again.

On the redrawn core
  The shortcuts were run both ways again on the extracted netlist of the redrawn core (commit 5b1a7dd), with
  `signoff sim` of the convert, conv_slow and residue benches at tt and ss_cold, one setting changed at a time in a
  copy of the deck. Up to 16 runs shared the 8 cores, so only the timepoints compare. Every input converted to the
  same code in every run. The xtrtol=1 runs of the conversion decks were not repeated, because they cost three to
  four times a run as it stands.

.. list-table::
   :header-rows: 1
   :widths: 38 14 12 36

   * - Run, against the deck as it stands
     - Corner
     - Points
     - Largest move of a conversion's transfer error
   * - conv_fast as it stands: trap, bypass, xtrtol=28, 10 ns
     - tt and ss_cold
     - 29,909 and 30,082
     - (worst transfer error 0.448 and 0.364 LSB)
   * - gear without bypass
     - tt and ss_cold
     - 45,690 and 44,721
     - 0.019 and 0.022 LSB
   * - 2 ns maximum step
     - tt and ss_cold
     - 47,663 and 47,474
     - 0.038 and 0.012 LSB
   * - conv_slow as it stands: trap, bypass, xtrtol=28, 40 ns
     - tt and ss_cold
     - 18,028 and 18,267
     - (worst transfer error 0.337 and 0.307 LSB)
   * - gear without bypass
     - tt and ss_cold
     - 25,968 and 25,709
     - 0.022 and 0.009 LSB
   * - 10 ns maximum step
     - tt and ss_cold
     - 32,782 and 33,005
     - 0.034 and 0.010 LSB
   * - residue without bypass, gear kept
     - tt and ss_cold
     - 12,576 and 12,220 (12,599 and 12,228 as it stands)
     - every phase within 0.0014 and 0.0005%

Every shortcut stays within the 0.05 LSB and 0.005% a phase allowed, so all are kept.

Budget missed on the redrawn core (open)
  The clean-clone run of `.ci/run` of commit 9d80dc3, held to two cores with nothing else running, took 127.8
  minutes and 236 CPU-minutes of ngspice, against 100 minutes and 150 CPU-minutes (extracted core; the README's
  Simulation cost gives each bench). The time steps are not the cause: conv_slow at tt took 18,028 points, against
  18,442 on the core drawn before, and conv_fast's second run 15,634. Each point costs about twice as much: 26 ms
  in conv_slow at tt, against about 12 ms in the 2-core run of f3f5dcb (859 s for four corners), although the extracted core still holds about 3,300 capacitors. What
  makes a point dearer in the new netlist is not found yet, and there is no fix; the miss stands in signoff/pending
  as ci:two_core_minutes.

Transfer error at the slow speed
  conv_slow's transfer error at tt is not a line in the input: -0.072 LSB at -0.598 V, -0.222 LSB at -0.301 V and
  -0.128 LSB at +0.598 V. It is set by phase 1, the hold of the input sample, which reads -0.19 to -0.56 mV of
  error at the slow speed against about -0.25 mV at the fast one (the same run, extracted). The figure is within
  a quarter of its limit; the cause is still open, with the phase 1 error of the fast speed (Drawn core, above).
