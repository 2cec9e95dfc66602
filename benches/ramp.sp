ramp: conversions after a 10 us supply ramp with EN tied high, 333 kS/s

.param tclk=500n fastpin=1 ten=0 tdis=1
vsup vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/harness.inc
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/adc_core.sp

* Trap and device bypass left every code as gear gave it at tt and ss_cold.
.option method=trap bypass=1

* code 700
vinp srcp 0 {vcm+0.1104492}
vinn srcn 0 {vcm-0.1104492}

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. 28 loosens only the truncation test, not the Newton
* tolerance that holds the charge on floating plates (README, simulation cost)
set xtrtol=28
set wr_singlescale
set wr_vecnames
save srcp srcn valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 outp outn a_hi a_lo b_hi b_lo
tran 0.5n 22u 0 10n
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata conv.txt vin valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vout a_hi a_lo b_hi b_lo
let timepoints = length(time)
print timepoints
rusage totiter accept rejected trantime
.endc
.end
