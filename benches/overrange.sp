overrange: inputs 20 mV beyond full scale, each followed by mid-scale or an input just inside a threshold, 333 kS/s

.param tclk=500n fastpin=1 ten=200n tdis=1
.include $ROOT/build/benches/vin_overrange.inc
vsup vdd 0 {vdd}
.include $ROOT/benches/harness.inc
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/adc_core.sp

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. 28 loosens only the truncation test, not the Newton
* tolerance that holds the charge on floating plates (README, simulation cost)
set xtrtol=28
set wr_singlescale
set wr_vecnames
save srcp srcn valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 outp outn a_hi a_lo b_hi b_lo
let stop = 2.25u + 9 * 3u
tran 0.5n $&stop 0 2n
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata conv.txt vin valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vout a_hi a_lo b_hi b_lo
let timepoints = length(time)
print timepoints
rusage trantime
.endc
.end
