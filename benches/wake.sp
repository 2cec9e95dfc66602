wake: enable to the first correct code at 333 kS/s after 10 us of power-down, no initial conditions

* The operating point, taken with EN low, is already the state after a long power-down; the 10 us only let CLK
* run into the gated clock input first. Against 100 us (with the truncation test at 7), the figure was the same at
* all four corners, RDY moved by 0.5 to 5.1 ns and the phase-1 common mode by 0.3 to 2.9 mV.

* en_delay moves EN against CLK for the phase sweep
.param en_delay=0
.param tclk=500n fastpin=1 ten={10u + en_delay} tdis=1
.csparam supply={vdd}
.csparam delay={en_delay}
vsup vdd 0 {vdd}
.include $ROOT/benches/harness.inc
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/adc_core.sp

* Trap and device bypass left every code and the figure as gear gave them at tt and ss_cold.
.option method=trap bypass=1

* an input away from every threshold, code 300
vinp srcp 0 {vcm-0.1239258}
vinn srcn 0 {vcm+0.1239258}

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. 28 loosens only the truncation test, not the Newton
* tolerance that holds the charge on floating plates (README, simulation cost)
set xtrtol=28
set wr_singlescale
set wr_vecnames
save srcp srcn en clk rdy pre valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 outp outn a_hold1 a_hi a_lo b_hi b_lo
let enable = 10u + delay
let stop = enable + 16u
* RDY's edge must fall in several steps, since the worst-phase figure rests on its timing. With a 25 ns maximum
* step it rose within one, and the figure moved by 20 ns with the EN phase.
tran 0.5n $&stop 0 10n
let half = supply / 2
meas tran tphase1 when v(a_hold1)=$&half rise=1 from=$&enable
let tcm = tphase1 + 125n
let vocm = (v(outp) + v(outn)) / 2
meas tran cm_phase1_v find vocm at=$&tcm
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata conv.txt vin en clk rdy pre valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vout a_hi a_lo b_hi b_lo
let timepoints = length(time)
print cm_phase1_v timepoints
rusage totiter accept rejected trantime
.endc
.end
