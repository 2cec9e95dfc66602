conv_slow: 8 DC inputs back to back at 41.7 kS/s, whole converter with the sequencer in the loop

.param tclk=4u fastpin=0 ten=200n tdis=1
.include $ROOT/build/benches/vin_slow.inc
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
save srcp srcn valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 outp outn a_hi a_lo b_hi b_lo
* the last VALID comes at 198 us, or a period later at a corner whose bias is slower
let stop = 12u + 8 * 24u
tran 2n $&stop 0 40n
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata conv.txt vin valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vout a_hi a_lo b_hi b_lo
let timepoints = length(time)
print timepoints
rusage totiter accept rejected trantime
.endc
.end
