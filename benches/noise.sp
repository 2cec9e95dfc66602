noise: input-referred noise, an estimate from .noise in the hold configuration plus the input's kT/C

* ngspice has no periodic noise analysis and its devices are silent in a transient, so this bench adds the
* sampled kT/C of the input to the OTA and switch noise of one hold phase, integrated from .noise, and refers
* each phase's share to the input through the gain of two per phase: v_in^2 = 2kT/Cs + v_out^2 / 3.

.param ibo=5u ibx=2.5u
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vref vref 0 {vcm} ac 1
ibo1 vdd ibo {ibo}
ibx1 vdd ibx {ibx}

* hold: P1 static, C1 across, C2 to the reference, the other array sampling through its switches
xota inp inn op on op on nsp nsn vcm ibo ibx vdd 0 vdd 0 0 0 0 0 0 ncmd ncmg vdd 0 vdd 0 ota
xc1p1 inn op sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1p2 inn op sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1p3 inn op sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1p4 inn op sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n1 inp on sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n2 inp on sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n3 inp on sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n4 inp on sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p1 inn vref sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p2 inn vref sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p3 inn vref sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p4 inn vref sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n1 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n2 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n3 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n4 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* sampling array: select and signal-plate switches on, summing plates at VCM
xselp_n op vdd sp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xselp_p op 0 sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xseln_n on vdd sn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xseln_p on 0 sn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsigp_n sp vdd bp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsigp_p sp 0 bp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsign_n sn vdd bn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsign_p sn 0 bn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsp1 bp vcm sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xsp2 bp vcm sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xsn1 bn vcm sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xsn2 bn vcm sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8

* DC only: storage nodes, summing nodes and the CMFB gate held through large inductors, which are silent
* The servo gains are low, since with the boosted gain a stiffer servo stops the operating point.
lhsp nsp vcm 1e15
lhsn nsn vcm 1e15
einp dp vcm vol='-0.02*v(op,on)'
einn dn vcm vol='0.02*v(op,on)'
ldp dp inp 1e15
ldn dn inn 1e15
ecm cs 0 vol='v(ibo) + 2*((v(op)+v(on))/2 - {vcm})'
lcm cs ncmg 1e15
rsense ncmd ncmg 1

* the simulation temperature in kelvin, for kT/C
bkelvin kelvin 0 v=temper+273.15
rkelvin kelvin 0 1meg

.control
set num_threads=1
op
let kelvin = v(kelvin)
noise v(bp,bn) vref dec 20 1k 10g
setplot noise2
let vout_rms = onoise_total
let vsample = sqrt(2 * 1.380649e-23 * op1.kelvin / 800f)
let vin_rms = sqrt(vsample^2 + vout_rms^2 / 3)
let input_lsb = vin_rms / (1.2 / 1024)
let vout_uv = vout_rms * 1e6
let vsample_uv = vsample * 1e6
print vout_uv vsample_uv input_lsb
rusage totalcputime
.endc
.end
