OTA offset nulling with one input device shifted
.param ibo={fast ? 5u : 0.625u}
.param ibx={fast ? 2.5u : 0.625u}
.param half={fast ? 250n : 2u}
.param start=20n
.param tr=0.2n
.param shift_mv=12
.param tend={start + 3*half + 10n + (fast ? 200n : 1.5u)}
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* phases 10, 11, 0 of the first conversion, then phase 1
vp2 p2 0 pulse(0 {vdd} {start+8n} {tr} {tr} {half-4n-tr} {2*half})
vp2e p2e 0 pulse(0 {vdd} {start+8n} {tr} {tr} {half-7n-tr} {2*half})
vp1 p1 0 pulse(0 {vdd} {start+half+8n} {tr} {tr} {half-4n-tr} {2*half})
vp1e p1e 0 pulse(0 {vdd} {start+half+8n} {tr} {tr} {half-7n-tr} {2*half})
vcmi cmi 0 pulse(0 {vdd} {start} {tr} {tr} {2*half} {100*half})
vaz2 az2 0 pulse(0 {vdd} {start} {tr} {tr} {4*half} {100*half})
vaz1 az1 0 pulse(0 {vdd} {start+half} {tr} {tr} {2*half} {100*half})
vpre pre 0 pulse({vdd} 0 {start-10n} {tr} {tr} {100*half} {200*half})

* auto-zeroed OTA
ibo1 vdd ibo1 {ibo}
ibx1 vdd ibx1 {ibx}
xa ap an aop aon aop aon asp asn vcm ibo1 ibx1 p1 p2 p1e p2e az1 az2 cmi pre 0 acm acm vdd 0 vdd 0 ota
cap aop 0 50f
can aon 0 50f
cip ap vcm 1p
cin an vcm 1p

* same OTA without auto-zero
ibo2 vdd ibo2 {ibo}
ibx2 vdd ibx2 {ibx}
xr rp rn rop ron rop ron rsp rsn vcm ibo2 ibx2 p1 p2 p1e p2e 0 0 cmi pre 0 rcm rcm vdd 0 vdd 0 ota
crop rop 0 50f
cron ron 0 50f
crp rp vcm 1p
crn rn vcm 1p

* unity feedback closes after the input tie has opened
* The differential output then equals the input-referred offset, to within 1/A0.
vclose close 0 pulse(0 1 {start+3*half+10n} 1n 1n 1 2)
sfa1 aop an close 0 swfb
sfa2 aon ap close 0 swfb
sfr1 rop rn close 0 swfb
sfr2 ron rp close 0 swfb
.model swfb sw vt=0.5 vh=0.1 ron=10 roff=1e12

.csparam tend={tend}
.csparam shift_mv={shift_mv}
.csparam tstep={fast ? 0.5n : 2n}

.control
set num_threads=1
* one main input device moved by 12 mV (shift_mv), in both copies
* The instance names are the schematic's, so this bench needs the schematic netlist.
* The kit's delvto already holds the corner's shift, so the 12 mV is added to it.
let kit_delvto = @m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]
let moved_delvto = kit_delvto + shift_mv / 1000
alter @m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = moved_delvto
alter @m.xr.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = moved_delvto
let moved_mv = (@m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] - kit_delvto)*1e3
print kit_delvto moved_mv
save aop aon rop ron asp asn @m.xa.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xa.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
tran $&tstep $&tend 0 $&tstep
let tm = tend - 1n
meas tran vap find v(aop) at=tm
meas tran van find v(aon) at=tm
meas tran vrp find v(rop) at=tm
meas tran vrn find v(ron) at=tm
meas tran in1 find @m.xa.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] at=tm
meas tran in2 find @m.xa.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] at=tm
let nulled_offset_uv = abs(vap-van)*1e6
let raw_offset_mv = abs(vrp-vrn)*1e3
let null_split_pct = 100*max(in1, in2)/(in1+in2)
print nulled_offset_uv raw_offset_mv null_split_pct
let timepoints = length(time)
print timepoints
rusage totiter trantime
.endc
.end
