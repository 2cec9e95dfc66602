* startup: reference current after a supply ramp and after enable

* Gear integration: with trapezoidal steps the output currents carried a spurious tail of about 40% that
* decayed over 20 us after EN rose, and broke the current balance with the supply.
.option method=gear

.param tramp = 10u
.param tsettle1 = 30u
.param tpd = 10u
.param ten = {tsettle1 + tpd}

* supply ramp with EN and FAST following it, then 10 us of power-down
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
ven en_src 0 pwl(0 0 {tramp} {vdd} {tsettle1} {vdd} {tsettle1 + 10n} 0 {ten} 0 {ten + 10n} {vdd})
vfast fast_src 0 pwl(0 0 {tramp} {fast*vdd})
ren en_src en 1k
rfast fast_src fast 1k
cen en 0 5f
cfast fast 0 5f

xdut en fast ibo ibx rdy vdd 0 bias

* OTA-like diode loads, with ammeters
vm_ibo ibo ibo_load 0
xload_ibo ibo_load ibo_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_ibx ibx ibx_load 0
xload_ibx ibx_load ibx_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
crdy rdy 0 5f

.control
set num_threads=1
save i(vm_ibo) i(vm_ibx) i(vvdd) v(rdy) v(en)
tran 1n 60u 0 5n

* supply ramp: 2 us after the ramp ends, settled value at the end of the window
meas tran ibo_ramp find i(vm_ibo) at=12u
meas tran ibo_ramp_settled avg i(vm_ibo) from=26u to=29u
meas tran rdy_ramp when v(rdy)=0.9 rise=1
let iref_pct = 100 * ibo_ramp / ibo_ramp_settled
print iref_pct
let rdy_us = (rdy_ramp - 10u) * 1e6
print rdy_us
meas tran ibo_at_rdy_ramp find i(vm_ibo) when v(rdy)=0.9 rise=1
let rdy_iref_pct = 100 * ibo_at_rdy_ramp / ibo_ramp_settled
print rdy_iref_pct

* enable after power-down
meas tran ibo_en find i(vm_ibo) at=42u
meas tran ibo_en_settled avg i(vm_ibo) from=56u to=59u
meas tran rdy_en when v(rdy)=0.9 rise=1 td=40u
let iref_pct = 100 * ibo_en / ibo_en_settled
print iref_pct
let rdy_us = (rdy_en - 40u) * 1e6
print rdy_us
meas tran ibo_at_rdy_en find i(vm_ibo) when v(rdy)=0.9 rise=1 td=40u
let rdy_iref_pct = 100 * ibo_at_rdy_en / ibo_en_settled
print rdy_iref_pct
meas tran en_hi when i(vm_ibo)=ibo_en_settled*1.05 cross=last
meas tran en_lo when i(vm_ibo)=ibo_en_settled*0.95 cross=last
let settle_us = (max(en_hi, en_lo) - 40u) * 1e6
print settle_us

* RDY must be low through the power-down
meas tran rdy_pd_v max v(rdy) from=31u to=40u
print rdy_pd_v

* currents
meas tran ibx_settled avg i(vm_ibx) from=56u to=59u
meas tran supply_settled avg i(vvdd) from=56u to=59u
meas tran supply_pd avg i(vvdd) from=35u to=39.9u
let ibo_ua = ibo_en_settled * 1e6
let ibx_ua = ibx_settled * 1e6
let bias_supply_ua = -supply_settled * 1e6 - ibo_ua - ibx_ua
let total_supply_ua = -supply_settled * 1e6
let powerdown_na = -supply_pd * 1e9
print ibo_ua ibx_ua bias_supply_ua total_supply_ua powerdown_na

let timepoints = length(time)
print timepoints
rusage totiter accept rejected trantime
.endc
.end
