conv_fast: 16 DC inputs back to back at 333 kS/s, whole converter with the sequencer in the loop

.param tclk=500n fastpin=1 ten=200n tdis=1
.include $ROOT/build/benches/vin_fast.inc
.csparam supply={vdd}
vsup vdd 0 {vdd}
.include $ROOT/benches/harness.inc
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/adc_core.sp

* Trap and device bypass left every code as gear gave it at tt and ss_cold, for about a third less CPU.
.option method=trap bypass=1

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. 28 loosens only the truncation test, not the Newton
* tolerance that holds the charge on floating plates (README, simulation cost)
set xtrtol=28
set wr_singlescale
set wr_vecnames
save vrp#branch vrn#branch srcp srcn valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 outp outn a_hi a_lo b_hi b_lo
* the last VALID comes at 49.25 us, or a period later at a corner whose bias is slower
let stop = 2.75u + 16 * 3u
tran 0.5n $&stop 0 10n
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata conv.txt vin valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vout a_hi a_lo b_hi b_lo

* reference currents over the conversions from the second VALID to the sixteenth
let half = supply / 2
meas tran tfirst when v(valid)=$&half rise=2
meas tran tlast when v(valid)=$&half rise=16
meas tran irefp avg i(vrp) from=$&tfirst to=$&tlast
meas tran irefn avg i(vrn) from=$&tfirst to=$&tlast
let refp_ua = -irefp * 1e6
let refn_ua = -irefn * 1e6
let refp_charge_pc = refp_ua * 3
print refp_ua refn_ua refp_charge_pc

let timepoints = length(time)
print timepoints
rusage totiter accept rejected trantime
.endc
.end
