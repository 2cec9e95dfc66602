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

