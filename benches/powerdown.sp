powerdown: supply current with EN low, after one conversion

.param tclk=500n fastpin=1 ten=200n tdis=6u
.csparam supply={vdd}
vsup vdd 0 {vdd}
.include $ROOT/benches/harness.inc
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/adc_core.sp

vinp srcp 0 {vcm+0.1}
vinn srcn 0 {vcm-0.1}

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. 28 loosens only the truncation test, not the Newton
* tolerance that holds the charge on floating plates (README, simulation cost)
set xtrtol=28
save vsup#branch en
tran 0.5n 26u 0 5n
meas tran ioff avg i(vsup) from=16u to=26u
let current_na = -ioff * 1e9
let timepoints = length(time)
print current_na timepoints
rusage totiter accept rejected trantime
.endc
.end
