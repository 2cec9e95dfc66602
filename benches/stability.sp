OTA loop stability, hold and auto-zero configurations
.param ibo={fast ? 5u : 0.625u}
.param ibx={fast ? 2.5u : 0.625u}
.param av=1 ai=0
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* hold: P1 static, C1 across, C2 to the reference, other array sampling
ibo1 vdd ibo1 {ibo}
ibx1 vdd ibx1 {ibx}
xhold inp inn ap an ap an hsp hsn vcm ibo1 ibx1 vdd 0 vdd 0 0 0 0 0 0 hcmd hcmg vdd 0 ota
vsp bp ap dc 0 ac {av}
vsn bn an dc 0 ac {av} 180
iip 0 bp dc 0 ac {ai}
iin 0 bn dc 0 ac {ai} 180
xc1p1 inn bp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1p2 inn bp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1p3 inn bp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1p4 inn bp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n1 inp bn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n2 inp bn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n3 inp bn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n4 inp bn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p1 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p2 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p3 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p4 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n1 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n2 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n3 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n4 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
rsp bp sp 1.5k
rsn bn sn 1.5k
xsp1 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xsp2 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xsn1 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xsn2 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
ccp bp 0 10f
ccn bn 0 10f

* storage nodes held at their auto-zero level for DC only
* Left floating, they take a level set by junction leakage, which at -40 C stops the operating point.
lhsp hsp vcm 1e15
lhsn hsn vcm 1e15

* summing nodes and sink gates held at DC only, by servos through large inductors
* Their gains are kept low, since with the boosted gain a stiffer servo stops the operating point.
einp dp vcm vol='-0.02*v(bp,bn)'
einn dn vcm vol='0.02*v(bp,bn)'
ldp dp inp 1e15
ldn dn inn 1e15

* cmfb loop cut between its drive and the sinks' gate
vsc1 hcmg hcmd dc 0 ac {av}
ic1 0 hcmg dc 0 ac {ai}
ecm1 cs1 0 vol='v(ibo1) + 2*((v(bp)+v(bn))/2 - {vcm})'
lcm1 cs1 hcmg 1e15

* auto-zero: inputs tied inside, nulling loop cut at the storage switch
ibo2 vdd ibo2 {ibo}
ibx2 vdd ibx2 {ibx}
xaz zp zn zop zon zop zon zsp zsn vcm ibo2 ibx2 vdd 0 0 0 vdd 0 0 0 0 zcmd zcmg vdd 0 ota
czp zop 0 50f
czn zon 0 50f
* P1E is held low, so the storage switches stay open with the input tie closed,
* and 1.5 kOhm stands in for the switch.
rzp zop zap 1.5k
rzn zon zan 1.5k
vzp zsp zap dc 0 ac {av}
vzn zsn zan dc 0 ac {av} 180
izp 0 zsp dc 0 ac {ai}
izn 0 zsn dc 0 ac {ai} 180
vsc2 zcmg zcmd dc 0 ac {av}
ic2 0 zcmg dc 0 ac {ai}
ecm2 cs2 0 vol='v(ibo2) + 2*((v(zop)+v(zon))/2 - {vcm})'
lcm2 cs2 zcmg 1e15

.control
set num_threads=1
save ap an bp bn inp inn hcmd hcmg zap zan zsp zsn zcmd zcmg vsp#branch vsn#branch vsc1#branch vzp#branch vzn#branch vsc2#branch

* voltage injection
ac dec 40 100 2g
let hvdm = -(v(ap)-v(an))/(v(bp)-v(bn))
let hvcm = -v(hcmd)/v(hcmg)
let zvdm = -(v(zap)-v(zan))/(v(zsp)-v(zsn))
let zvcm = -v(zcmd)/v(zcmg)
let aol = (v(ap)-v(an))/(v(inp)-v(inn))

* current injection
alterparam av=0
alterparam ai=1
reset
ac dec 40 100 2g
let idm = (i(vsp)-i(vsn))/2
let hidm = idm/(1-idm)
let hicm = i(vsc1)/(1-i(vsc1))
let izdm = (i(vzp)-i(vzn))/2
let zidm = izdm/(1-izdm)
let zicm = i(vsc2)/(1-i(vsc2))

* Tian combination
let thold = (ac1.hvdm*hidm-1)/(ac1.hvdm+hidm+2)
let tholdcm = (ac1.hvcm*hicm-1)/(ac1.hvcm+hicm+2)
let tnull = (ac1.zvdm*zidm-1)/(ac1.zvdm+zidm+2)
let tazcm = (ac1.zvcm*zicm-1)/(ac1.zvcm+zicm+2)
let mhold = mag(thold)
let mholdcm = mag(tholdcm)
let mnull = mag(tnull)
let mazcm = mag(tazcm)
let phold = 180+180/pi*cph(thold)
let pholdcm = 180+180/pi*cph(tholdcm)
let pnull = 180+180/pi*cph(tnull)
let pazcm = 180+180/pi*cph(tazcm)
let maol = db(ac1.aol)
meas ac a0_db find maol at=1k
meas ac ugf_hz when mhold=1 fall=last
meas ac pm_hold_deg find phold when mhold=1 fall=last
meas ac ugf_cm_hz when mholdcm=1 fall=last
meas ac pm_holdcm_deg find pholdcm when mholdcm=1 fall=last
meas ac ugf_null_hz when mnull=1 fall=last
meas ac pm_null_deg find pnull when mnull=1 fall=last
meas ac ugf_azcm_hz when mazcm=1 fall=last
meas ac pm_azcm_deg find pazcm when mazcm=1 fall=last
let t0 = db(mhold)
meas ac loop_db find t0 at=1k
let ugf_mhz = ugf_hz/1e6
let pm_diff_deg = min(pm_hold_deg, pm_null_deg)
let pm_cm_deg = min(pm_holdcm_deg, pm_azcm_deg)
print a0_db ugf_mhz pm_diff_deg pm_cm_deg
rusage totiter acctime
.endc
.end
