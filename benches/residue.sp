residue: gain-of-two residue at the end of every phase, four conversions that visit every DAC code, 333 kS/s

.param tclk=500n fastpin=1 ten=200n tdis=1
.include $ROOT/build/benches/vin_residue.inc
vsup vdd 0 {vdd}
.include $ROOT/benches/harness.inc
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/adc_core.sp

* Gear with device bypass: every phase within 0.0011% of gear without it at tt and ss_cold, where trap with bypass
* moved phase 3 by 0.008%
.option bypass=1

.control
set num_threads=1
* XSPICE drops trtol to 1 when A devices are present. 28 loosens only the truncation test, not the Newton
* tolerance that holds the charge on floating plates (README, simulation cost)
set xtrtol=28
set wr_singlescale
set wr_vecnames
save srcp srcn outp outn valid a_hi a_lo b_hi b_lo
* A 10 ns maximum step, as the conversion decks take, moved no phase's error by more than 0.005% from a run with
* the truncation test at 1 and a 2 ns step (ff_cold)
tran 0.5n 14.25u 0 10n
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata conv.txt vin vout valid a_hi a_lo b_hi b_lo
let timepoints = length(time)
print timepoints
rusage trantime
.endc
.end
