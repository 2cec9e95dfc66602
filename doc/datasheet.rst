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
EN         in        1 converts, 0 is power-down; asynchronous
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
