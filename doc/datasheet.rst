meshnode-cyclic-adc datasheet
=============================

A 10-bit cyclic ADC hard macro on SKY130 1.8 V devices for battery-powered sensor nodes. It converts a fully
differential input of 1.2 V peak-to-peak at 333 kS/s from a 2 MHz clock, or at 41.7 kS/s from 250 kHz with the
OTA at one-eighth bias. One folded-cascode OTA is shared by two capacitor arrays that swap roles every clock
phase, so the OTA is never reset between residues, and it nulls its own offset in the three phases of each
conversion that need no residue. Each conversion takes six clock periods: the input sample, nine 1.5-bit phases
and a final 1-bit decision. The comparators need no trimming, because the 1.5-bit redundancy absorbs a threshold
error of up to a quarter of the reference.

Every figure below names the run that made it and whether it comes from the real-number model, the schematic or
the extracted layout. In the converter benches the core (the OTA and both arrays with their switches and drivers)
is simulated from the netlist that Magic extracts from its drawn layout, while the comparators, the threshold
ladder, the bias and the phase generator are schematics, and the sequencer runs as RTL in Icarus inside
ngspice.

Block diagram
-------------

::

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
            +------->| sequencer  |   | bias |   | thresholds |
                     | (RTL)      |   +------+   +------------+
       CLK --------->|            |--> controls of arrays, OTA, thresholds
       EN, FAST ---->|            |--> CODE[9:0], VALID
                     +------------+
       CLK --> clock_phases --> P1, P1E, P2, P2E, GAP

Pins
----

========== ========= =================================================================
Pin        Direction Description
========== ========= =================================================================
VDD, VSS   supply    1.62 to 1.98 V
VINP, VINN analog in input, common mode VCM, +/-0.6 V differential full scale
VREFP      analog in 1.2 V from the chip's reference buffer
VREFN      analog in 0.6 V from the chip's reference buffer
VCM        analog in 0.9 V from the chip's reference buffer
CLK        in        2 MHz (FAST = 1) or 250 kHz (FAST = 0), 50% duty cycle
EN         in        1 converts, 0 powers down all that runs on VDD (the threshold ladder
                     stays on); asynchronous
FAST       in        speed select, changed only while EN = 0
CODE[9:0]  out       offset binary, registered on the rising CLK edge that starts phase 11
VALID      out       high for one clock period after each new CODE
========== ========= =================================================================

Operating conditions
--------------------

=========================== ================================ =============================================
Condition                   Range                            Notes
=========================== ================================ =============================================
Supply                      1.62 to 1.98 V                   corners at 1.62 V (ss) and 1.98 V (ff)
Temperature                 -40 to 85 C
Process                     tt, ss and ff devices            res and cap high at ss, low at ff
References                  VREFP 1.2 V, VREFN 0.6 V, VCM    fixed at every corner, 20 Ohm with 100 pF at
                            0.9 V                            the pins in every bench
Input source                1 kOhm per side in every bench
Clock                       2 MHz or 250 kHz, 1 ns edges     through 50 Ohm in every bench
=========================== ================================ =============================================

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C).

Transfer function
-----------------

With Vref = VREFP - VREFN = 0.6 V, full scale is +/-0.6 V differential and 1 LSB is 1.172 mV. Each phase k forms
r_k = 2 r_(k-1) - d_k Vref from r_0 = VINP - VINN, with d_k = +1 above +Vref/4, -1 below -Vref/4 and 0 between,
and the final decision b is 1 when r_9 is at least zero. The code is 511 + sum of d_k 2^(9-k) + b, which equals
floor(512 (Vin / Vref + 1)) and clips at 0 and 1023 for an input beyond full scale.

Timing
------

A conversion is twelve CLK half-periods, numbered 10, 11 and 0 to 9. Array A tracks the input from the start of
phase 10 and holds its sample at the end of phase 0, while the OTA nulls its offset. Phases 1 to 9 alternate the
two arrays between the loop and sampling, and CODE with its VALID comes on the rising edge that starts phase 11 of
the next conversion. Conversions run back to back, and VALID comes five clock periods after the input sample.
After EN rises the bias raises RDY, and the sequencer starts its first conversion within 0.75 us of RDY. EN low
resets the sequencer at once, so a conversion that EN interrupts gives no VALID.

Performance
-----------

Every row of the specification, and the project's own rows on the transfer error, from the run of commit 205e4dd
(`.ci/run` on a clean clone, held to six cores), on the core as it ships. The phase margins, the wake's
first-conversion error and the INL at ss_hot and DNL come from `signoff sim` runs of the stability, wake and
model_ramp benches on commit 8d7eb53, which has the same circuits, benches and layout. The transfer error is the
input that the loop's decisions and its last residue stand for, less the applied input; it sees the fractions of
an LSB that a code read at a code centre hides.
"Extracted" means the converter benches with the drawn core extracted and the other blocks as schematics; "model"
means the real-number model with parameters from block runs on the extracted core at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 18 12 28

   * - Row
     - Limit
     - Worst (corner)
     - tt
     - Source
   * - Code error, 16 DC inputs, 333 kS/s
     - 1 LSB at tt, 2 LSB
     - 1 LSB (ss_cold, ff_cold)
     - 0 LSB
     - extracted, conv_fast, four corners; 0 LSB at ss_hot
   * - Transfer error, the same conversions
     - 1 LSB at tt, 2 LSB
     - 0.612 LSB (ff_cold)
     - 0.448 LSB
     - extracted, conv_fast, four corners
   * - Code error, 8 DC inputs, 41.7 kS/s
     - 1 LSB at tt, 2 LSB
     - 0 LSB
     - 0 LSB
     - extracted, conv_slow, four corners
   * - Transfer error, the same conversions
     - 1 LSB at tt, 2 LSB
     - 0.483 LSB (ff_cold)
     - 0.337 LSB
     - extracted, conv_slow, four corners
   * - Residue error of each phase, read 2 ns before the CLK edge that ends it
     - 0.15%
     - 0.095% (ff_cold)
     - 0.063%
     - extracted, residue, four corners; 0.042% at ss_hot and ss_cold
   * - Residue error, 8 mismatch samples
     - 0.15%
     - 0.110% (sample 8)
     - 0.047 to 0.110%
     - extracted, residue, fixed seeds at tt
   * - Differential loop phase margin
     - 60 deg
     - 81.5 deg (ss_cold, FAST = 1)
     - 85.8 deg
     - extracted core with the bias block, stability, both speeds, both hold configurations and auto-zero
   * - Common-mode loop phase margin
     - 60 deg
     - 87.2 deg (ff_cold, FAST = 0)
     - 87.4 deg
     - the same
   * - Reference current 2 us after a supply ramp or enable
     - 95 to 105%
     - 100.0%
     - 100.0%
     - schematic bias, startup, four corners, both speeds
   * - Supply power, 333 kS/s, mid-scale
     - 300 uW
     - 274.0 uW
     - 274.0 uW
     - extracted, power, tt
   * - Supply power, 41.7 kS/s, mid-scale
     - 75 uW
     - 44.0 uW
     - 44.0 uW
     - extracted, power, tt
   * - Enable to the first code within the corner's limit, worst EN phase
     - 5 us
     - 4.59 us (ss_cold)
     - 4.38 us
     - extracted, wake, four corners; first conversion's transfer error 0.183 to 0.502 LSB
   * - Code error after a 10 us supply ramp with EN high
     - 1 LSB
     - 0 LSB
     - 0 LSB
     - extracted, ramp, tt and ss_cold
   * - INL over a full ramp
     - 1 LSB
     - 0.098 LSB (ss_cold)
     - not run
     - model, model_ramp, ss_hot (0.043 LSB) and ss_cold; DNL 0.063 LSB worst
   * - Model codes against transistor codes, 16 DC inputs
     - 1 LSB
     - 1 LSB (ss_cold, ff_cold)
     - 0 LSB
     - model and extracted, conv_fast, four corners; 0 LSB at ss_hot
   * - Model transfer estimate against the transistors'
     - 0.1 LSB
     - 0.094 LSB (ss_cold)
     - 0.068 LSB
     - model and extracted, conv_fast, four corners; 0.021 (ss_hot) and 0.044 LSB (ff_cold)
   * - Sequencer testbench failures
     - 0
     - 0
     - 0
     - Icarus, sequencer, 2,098 codes checked
   * - Unknown outputs after reset
     - 0
     - 0
     - 0
     - Icarus, sequencer, 52 reads of every output
   * - Setup and hold slack, slow library, 5% derate
     - 0 ns
     - 2.608 and 0.768 ns
     -
     - OpenROAD flow of the sequencer
   * - Setup and hold slack, fast library, 5% derate
     - 0 ns
     - 4.356 and 0.205 ns
     -
     - the same
   * - Routing, DRC and antenna violations
     - 0
     - 0
     -
     - the same
   * - Input-referred noise (stretch)
     - 0.35 LSB
     - 0.176 LSB (ss_hot)
     - 0.152 LSB
     - estimate from .noise, extracted OTA with kit capacitors for the arrays
   * - VDD current with EN low (stretch)
     - 50 nA
     - 12.4 nA
     - 12.4 nA
     - extracted, powerdown, tt
   * - Core area (stretch)
     - none
     - 53,634 um2
     -
     - LVS of the drawn core

Linearity
---------

The converter's INL and DNL come from the real-number model over a full ramp (16 inputs per code), with its
parameters from block runs on the extracted core at the same corner. INL is taken against the straight line through
the first and last code transitions. The hold of the input sample, which carries the largest residue error on the
extracted core, has a ratio and offset of its own in the model. On the 16 DC inputs at 333 kS/s the model's
transfer estimate lies within 0.068 LSB of the transistors' at tt, ss_hot and ff_cold, and within 0.094 LSB at
ss_cold, where the comparators' decisions in the loop near +/-Vref/4 differ from the trip points that the model
takes from its block run; an ideal model would differ by the transistors' whole transfer error, 0.33 to 0.61 LSB
(model against the extracted core, conv_fast in the run of commit 205e4dd).
The plot is from the CI run of commit fe609a6, before the input hold had terms of its own.

.. image:: inl_dnl.png

Residue error per phase
-----------------------

The residue error is the difference between each phase's residue and 2 r - d Vref from the previous residue, as a
share of the full-scale residue (1.2 V). Each residue is read 2 ns before the CLK edge that ends its phase, ahead
of the early edge (P1E or P2E) on which the next array samples it. Read later, 2 ns before P1 or P2 falls, the
output already carries the kick of the next array's summing plates opening on the early edge, which the next
array does not sample. Phase 1, the hold of the input sample, carries the largest error on
the extracted core. The plot is from `signoff sim signoff/adc.toml residue --corner tt --samples 0` on the
extracted core of commit 5b1a7dd, whose residue figures are those of commit 205e4dd.

.. image:: residue_phases.png

Wake-up
-------

EN high starts the bias, whose RDY releases the sequencer through its synchroniser. The first correct code comes
4.59 us after EN at worst (ss_cold), counted at the worst phase of EN against CLK (extracted core, wake bench in the
run of commit 205e4dd).

.. image:: wake_ss_cold.png

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 46

   * - Figure
     - 333 kS/s
     - 41.7 kS/s
     - Source
   * - Analog blocks and phase generator
     - 274.0 uW
     - 44.0 uW
     - extracted, power bench in the run of commit 205e4dd, tt, mid-scale input
   * - Sequencer
     - 15.4 uW
     - about 1.9 uW
     - OpenROAD estimate at typical from the routed block, flow bench
   * - VDD current with EN low
     - 12.4 nA
     -
     - extracted, powerdown bench in the run of commit 205e4dd, tt
   * - Reference current from VREFP
     - 6.09 uA
     -
     - extracted, conv_fast deck (`make convert`) in the CI run of commit fe609a6, tt, mean over the conversions
       from the second VALID to the sixteenth
   * - Charge from VREFP a conversion
     - 18.3 pC
     -
     - the same

Most of the reference current is the DC current of the threshold ladder, 100 kOhm from VREFP to VREFN with no
switch. With EN low only VDD is powered down, and the threshold ladder keeps drawing this current from VREFP into
VREFN. The sequencer's power at 41.7 kS/s is scaled from the 333 kS/s figure by the clock, since it is nearly all
switching power.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise figure is an
estimate from .noise on the extracted OTA with kit capacitors for the arrays: the OTA and switch noise of one hold
phase, referred to the input through the gain of two per phase, and the sampled kT/C of the input capacitors. It
gives 0.176 LSB rms at worst (ss_hot), against 0.35 LSB (the run of commit 205e4dd). With 0.18 LSB rms of noise
added to the model, a coherent sine gives SNDR 60.2 dB and ENOB 9.70 with the model and
tt parameters of the CI run of commit fe609a6 (`make model-sine`, an estimate from the model), a figure of merit
of about 1.0 pJ per conversion step at 333 kS/s.

Layout
------

The drawn core is 53,634 um2 (the OTA 14,577 um2 and each array 9,052 um2), DRC clean and LVS matched in
`signoff/core.toml` (clean-clone CI run of commit 205e4dd). Each array's 16 MIM units sit in common centroid with a ring of dummies, and the two arrays are
mirrored about the OTA. The OTA is drawn as rows of devices over channels of met3 tracks, joined by met4 trunks, all
at coordinates written in `layout/core.py`. From the bottom up it holds the switch drivers, an n-well guard on VDD,
the CMFB switches and capacitors, the output rows (sinks and cascodes), the folding sources and bias, the storage
switches, the storage capacitors in a p+ ring, and the input and nulling pairs in a p+ ring. No output track or
trunk runs past a summing or storage track, and the loop wires (OTA output to the bus and the nulling sense, CMFB
drive to the sinks' gate) are drawn in the core.

The standard cells of the core have their ground and supply on pins of their own, DVSS and DVDD. Their body is the
p substrate, which is tapped only to VSS, so extraction keeps DVSS apart from VSS without a substrate cut, and the
cells' n-wells are tapped to DVDD. circuits/adc_core.sp joins DVDD to VDD and DVSS to VSS, and an integrator can
bring them out apart. The sequencer, placed and routed apart by the OpenROAD flow, is 2,495 um2 of cells in a
7,710 um2 block.

.. image:: layout_core.png
