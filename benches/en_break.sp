en_break: EN falls in phase 7 of a conversion and rises 2 us later, 333 kS/s

.param tclk=500n fastpin=1 ten=200n tdis=6.375u
vsup vdd 0 {vdd}
.include $ROOT/benches/harness.inc
.param tren=8.375u
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/adc_core.sp

* code 700 up to the broken conversion, then code 406
vinp srcp 0 pwl(0 {vcm+0.1104492} 7.4u {vcm+0.1104492} 7.42u {vcm-0.0619629})
vinn srcn 0 pwl(0 {vcm-0.1104492} 7.4u {vcm-0.1104492} 7.42u {vcm+0.0619629})

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. 28 loosens only the truncation test, not the Newton
* tolerance that holds the charge on floating plates (README, simulation cost)
set xtrtol=28
set wr_singlescale
set wr_vecnames
save srcp srcn en valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 outp outn a_hi a_lo b_hi b_lo
tran 0.5n 16.25u 0 2n
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata conv.txt vin en valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vout a_hi a_lo b_hi b_lo
let timepoints = length(time)
print timepoints
rusage trantime
.endc
.end
