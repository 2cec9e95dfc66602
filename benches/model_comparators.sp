* model_comparators: trip points of the four decision comparators with the thresholds block, and of B's upper comparator in zero mode

.param vth = {(vrefp - vrefn) / 8}
.param span = 60m
.param tperiod = 20n
.param tsettle = 200n
.param tramp = {60 * tperiod}

vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcmr vcm 0 {vcm}
vzero zero 0 {vdd}

* two threshold ladders, one in normal mode and one in zero mode
xth vrefp vrefn vcm 0 thh thl bup bun vdd 0 thresholds
xthz vrefp vrefn vcm zero thhz thlz bupz bunz vdd 0 thresholds

* A fires on one clock edge and B on the other, as in the converter
vcka cka 0 pulse(0 {vdd} 10n 0.2n 0.2n {tperiod / 2 - 0.2n} {tperiod})
vckb ckb 0 pulse(0 {vdd} {10n + tperiod / 2} 0.2n 0.2n {tperiod / 2 - 0.2n} {tperiod})

* one differential ramp across each trip point, 2 mV a clock, after the ladder taps have settled
.subckt ramp INP INN centre=0
vp INP 0 pwl(0 {vcm + (centre - span) / 2} {tsettle} {vcm + (centre - span) / 2} {tsettle + tramp} {vcm + (centre + span) / 2})
vn INN 0 pwl(0 {vcm - (centre - span) / 2} {tsettle} {vcm - (centre - span) / 2} {tsettle + tramp} {vcm - (centre + span) / 2})
.ends ramp

* SR latch on each comparator, set by its falling output, as the array's decision latch
.subckt decision OUTP OUTN Q VDD
x1 OUTP QB 0 0 VDD VDD Q sky130_fd_sc_hd__nand2_1
x2 OUTN Q 0 0 VDD VDD QB sky130_fd_sc_hd__nand2_1
cwp OUTP 0 2f
cwn OUTN 0 2f
.ends decision

xrau inau innau ramp centre={2 * vth}
xcau inau innau thh thl cka oau onau vdd 0 comparator
xlau oau onau qau vdd decision

xral inal innal ramp centre={-2 * vth}
xcal inal innal thl thh cka oal onal vdd 0 comparator
xlal oal onal qal vdd decision

xrbu inbu innbu ramp centre={2 * vth}
xcbu inbu innbu bup bun ckb obu onbu vdd 0 comparator
xlbu obu onbu qbu vdd decision

xrbl inbl innbl ramp centre={-2 * vth}
xcbl inbl innbl thl thh ckb obl onbl vdd 0 comparator
xlbl obl onbl qbl vdd decision

xrbz inbz innbz ramp centre=0
xcbz inbz innbz bupz bunz ckb obz onbz vdd 0 comparator
xlbz obz onbz qbz vdd decision

.control
set num_threads=1
* gear, because trapezoidal ringing at 0.2 ns steps flipped decisions in the comparator bench at ff_cold
option method=gear
set wr_singlescale
set wr_vecnames
save cka ckb inau innau inal innal inbu innbu inbl innbl inbz innbz qau qal qbu qbl qbz
tran 10p 1.42u 0 0.2n
let x_a_hi = v(inau) - v(innau)
let x_a_lo = v(inal) - v(innal)
let x_b_hi = v(inbu) - v(innbu)
let x_b_lo = v(inbl) - v(innbl)
let x_b_zero = v(inbz) - v(innbz)
let ck_a = v(cka)
let ck_b = v(ckb)
let q_a_hi = v(qau)
let q_a_lo = v(qal)
let q_b_hi = v(qbu)
let q_b_lo = v(qbl)
let q_b_zero = v(qbz)
wrdata comparators.txt ck_a ck_b x_a_hi x_a_lo x_b_hi x_b_lo x_b_zero q_a_hi q_a_lo q_b_hi q_b_lo q_b_zero
let timepoints = length(time)
print timepoints
rusage trantime
.endc
.end
