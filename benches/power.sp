power: supply power converting continuously at mid-scale, both speeds

.param tclk={fast ? 500n : 4u} fastpin={fast} ten=200n tdis=1
.csparam period={tclk}
.csparam supply={vdd}
vsup vdd 0 {vdd}
.include $ROOT/benches/harness.inc
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/adc_core.sp

* Trap and device bypass moved the power by 0.02% against gear, at both speeds, tt and ss_cold.
.option method=trap bypass=1

* mid-scale input
vinp srcp 0 {vcm}
vinn srcn 0 {vcm}

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. 28 loosens only the truncation test, not the Newton
* tolerance that holds the charge on floating plates (README, simulation cost)
set xtrtol=28
save valid vsup#branch
let half = supply / 2
* the average spans one whole conversion, from the second VALID to the third, about 20.5 periods in
let stop = 22 * period
let tmax = period / 250
tran 0.5n $&stop 0 $&tmax
meas tran tstart when v(valid)=$&half rise=2
meas tran tstop when v(valid)=$&half rise=3
meas tran iavg avg i(vsup) from=$&tstart to=$&tstop
let supply_uw = -iavg * supply * 1e6
let timepoints = length(time)
print supply_uw timepoints
rusage totiter accept rejected trantime
.endc
.end
