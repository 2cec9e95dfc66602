* model_step: four conversions of the whole converter, each reaching every DAC level in both arrays, for each array's gain and DAC errors and the OTA's settling, 333 kS/s

.param tclk=500n fastpin=1 ten=200n tdis=1
.include vin_step.inc
vsup vdd 0 {vdd}
.include $ROOT/benches/harness.inc
.include $ROOT/circuits/adc_core.sp

* Gear with device bypass, as the residue deck runs. With the hold ends read 2 ns before the early edge, the
* fitted ratio, DAC and offset of both arrays at ss_cold agree within 0.004% and 4 uV between this deck and the
* same with the truncation test at 1 (its tightest); trap with bypass moved them by up to 0.009%. Bypass alone
* moved them by up to 0.002% and 6 uV at tt, for a third less CPU. A 10 ns step read tau 3% short.
.option bypass=1

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. 28 loosens only the truncation test, not the Newton
* tolerance that holds the charge on floating plates (README, simulation cost)
set xtrtol=28
set wr_singlescale
set wr_vecnames
save srcp srcn outp outn valid a_hi a_lo b_hi b_lo xadc.p1 xadc.p1e xadc.p2 xadc.p2e
* The fit leaves out the first conversion after power-up and uses the next three, one input hold for each DAC
* level. The fourth VALID comes at 13.25 us, or a period later where the bias comes up slowly.
tran 0.5n 14.5u 0 2n
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let p1 = v(xadc.p1)
let p1e = v(xadc.p1e)
let p2 = v(xadc.p2)
let p2e = v(xadc.p2e)
wrdata step.txt vin vout valid a_hi a_lo b_hi b_lo p1 p1e p2 p2e
let timepoints = length(time)
print timepoints
rusage trantime
.endc
.end
