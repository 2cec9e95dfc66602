* converter harness: references, clock, enable, the analog top and the sequencer through d_cosim

.option klu method=gear
* needs .param tclk (clock period), fastpin (0 or 1), ten (EN rising) and tdis (EN falling, or beyond the run),
* and a supply source vsup on node vdd; a deck that sets tren after this file raises EN again then
.param tren=1

vss vss 0 0

* references from the chip's buffer, 20 Ohm with 100 pF at the pins
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
vcm vcm_src 0 {vcm}
rrp vrefp_src vrefp 20
rrn vrefn_src vrefn 20
rcm vcm_src vcm 20
crp vrefp 0 100p
crn vrefn 0 100p
ccm vcm 0 100p

* input through 1 kOhm per side
rinp srcp vinp 1k
rinn srcn vinn 1k

* clock, enable and speed pins with real edges through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
* EN follows the supply, so that it can also be tied high while the supply ramps
ben en_src 0 v=v(vdd)*min(max((time-{ten})/1n,0),1)
+ *max(min(max(({tdis}+1n-time)/1n,0),1), min(max((time-{tren})/1n,0),1))
vfast fast_src 0 {fastpin*vdd}
rclk clk_src clk 50
ren en_src en 50
rfast fast_src fast 50

xadc vinp vinn vrefp vrefn vcm clk en fast rdy
+ a_samp1 a_samp2 a_hold1 a_hold2 a_rst1 a_rst2 a_insel
+ b_samp1 b_samp2 b_hold1 b_hold2 b_rst1 b_rst2
+ zero az1 az2 cmi pre a_hi a_lo b_hi b_lo outp outn vdd vss adc_core

* sequencer, bridged at its own pins only
abin [clk en rdy a_hi a_lo b_hi b_lo] [dclk den drdy dahi dalo dbhi dblo] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [dclk den drdy dahi dalo dbhi dblo]
+ [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid da_samp1 da_samp2 da_hold1 da_hold2 da_rst1 da_rst2 da_insel
+ db_samp1 db_samp2 db_hold1 db_hold2 db_rst1 db_rst2 dzero daz1 daz2 dcmi dpre] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
about [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid da_samp1 da_samp2 da_hold1 da_hold2 da_rst1 da_rst2 da_insel
+ db_samp1 db_samp2 db_hold1 db_hold2 db_rst1 db_rst2 dzero daz1 daz2 dcmi dpre]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid a_samp1 a_samp2 a_hold1 a_hold2 a_rst1 a_rst2 a_insel
+ b_samp1 b_samp2 b_hold1 b_hold2 b_rst1 b_rst2 zero az1 az2 cmi pre] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
