* cap_array: one flip-around capacitor array with its 1.5-bit DAC, switches and decision latches

.subckt cap_array INP INN OUTP OUTN SUMP SUMN BUSP BUSN VCM VREFP VREFN P1 P2 P1E P2E SAMP1 SAMP2 HOLD1 HOLD2 RST1 RST2 INSEL PRE UOP UON LOP LON CKC HI LO DVDD DVSS VDD VSS

* capacitors, four 100 fF units each (200 um2 per capacitor for the ratio budget)
xc1p1 TP B1P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1p2 TP B1P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1p3 TP B1P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1p4 TP B1P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p1 TP B2P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p2 TP B2P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p3 TP B2P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2p4 TP B2P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n1 TN B1N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n2 TN B1N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n3 TN B1N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc1n4 TN B1N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n1 TN B2N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n2 TN B2N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n3 TN B2N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2n4 TN B2N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* input select, the bus carries 800 fF per side
xselip_n INP INSQ BUSP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xselip_p INP INSQB BUSP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xselin_n INN INSQ BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xselin_p INN INSQB BUSN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xselop_n OUTP INSQB BUSP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xselop_p OUTP INSQ BUSP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xselon_n OUTN INSQB BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xselon_p OUTN INSQ BUSN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* signal-plate sampling switches, RC under 5 ns with 400 fF at ss_cold
xs1p_n BUSP SIG B1P VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1p_p BUSP SIGB B1P VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2p_n BUSP SIG B2P VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2p_p BUSP SIGB B2P VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1n_n BUSN SIG B1N VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1n_p BUSN SIGB B1N VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2n_n BUSN SIG B2N VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2n_p BUSN SIGB B2N VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* summing plates to VCM, opened on the early edge; the charge they inject is common mode
* Kept small: their charge moves the signal plates through the input's source impedance just as the input is
* sampled, and at w=6 it left a -0.03% gain error in every phase (schematic, tt).
xtp_n TP TOP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtp_p TP TOPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn_n TN TOP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn_p TN TOPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* summing plates to the OTA inputs in hold, inside the loop, in one diffusion chain with the switches above
xxp_n TP HLD SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxp_p TP HLDB SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxn_n TN HLD SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxn_p TN HLDB SUMN VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* C1 flipped around the OTA in hold
xfp_n B1P HLD OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfp_p B1P HLDB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfn_n B1N HLD OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfn_p B1N HLDB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* C1 to VCM in reset, 750 ns to settle so small
xrp_n B1P RSTQ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp_p B1P RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn_n B1N RSTQ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn_p B1N RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC, C2 to VREFP, VCM or VREFN by the decision (mirrored on the n side)
xdpp_n B2P DP VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdpp_p B2P DPB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmp_n B2P DM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmp_p B2P DMB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdnp_n B2P DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdnp_p B2P DNB VREFN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdpn_n B2N DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdpn_p B2N DPB VREFN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmn_n B2N DM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmn_p B2N DMB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdnn_n B2N DN VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdnn_p B2N DNB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* phase qualification
xgrst P1 RST1 P2 RST2 PRE DVSS VSS DVDD DVDD RSTQ sky130_fd_sc_hd__a221o_1
xgsig P1 SAMP1 P2 SAMP2 DVSS VSS DVDD DVDD SIG sky130_fd_sc_hd__a22o_1
xgtop P1E SAMP1 P2E SAMP2 RSTQ DVSS VSS DVDD DVDD TOP sky130_fd_sc_hd__a221o_1
xghld P1 HOLD1 P2 HOLD2 DVSS VSS DVDD DVDD HLD sky130_fd_sc_hd__a22o_1

* comparators reset while the summing plates sample and latch on the early edge
* Two delay cells hold the latch back about 1 ns, so that its kickback, tens of millivolts on the bus for a
* large input, reaches the signal plates only after the summing plates have opened.
xgck P1E SAMP1 P2E SAMP2 DVSS VSS DVDD DVDD CKS sky130_fd_sc_hd__a22o_1
xck1 CKS DVSS VSS DVDD DVDD CKD1 sky130_fd_sc_hd__dlygate4sd3_1
xck2 CKD1 DVSS VSS DVDD DVDD CKD2 sky130_fd_sc_hd__dlygate4sd3_1
xck3 CKD2 DVSS VSS DVDD DVDD CKC sky130_fd_sc_hd__clkinv_2

* decision latches, set by the falling comparator output
xhl1 UOP HB DVSS VSS DVDD DVDD H sky130_fd_sc_hd__nand2_1
xhl2 UON H DVSS VSS DVDD DVDD HB sky130_fd_sc_hd__nand2_1
xll1 LOP LB DVSS VSS DVDD DVDD L sky130_fd_sc_hd__nand2_1
xll2 LON L DVSS VSS DVDD DVDD LB sky130_fd_sc_hd__nand2_1
xhib H DVSS VSS DVDD DVDD HI sky130_fd_sc_hd__buf_1
xlob L DVSS VSS DVDD DVDD LO sky130_fd_sc_hd__buf_1

* DAC level select, straight from the latches
xgdp HLD H DVSS VSS DVDD DVDD DP sky130_fd_sc_hd__and2_1
xgdn HLD LB DVSS VSS DVDD DVDD DN sky130_fd_sc_hd__and2_1
xgdm HLD HB L RSTQ DVSS VSS DVDD DVDD DM sky130_fd_sc_hd__a31o_1

* input select, passed on only while P2 is high
* The select changes on the CLK edge that ends phase 1, before the other array's summing plates open, and
* the bus still at VIN then pulled the output that it was sampling by up to 18 mV. The latch holds the
* change back until P2 rises, after those plates have opened.
xgsq P2 PRE DVSS VSS DVDD DVDD INSG sky130_fd_sc_hd__or2_1
xlsq INSEL INSG DVSS VSS DVDD DVDD INSQ sky130_fd_sc_hd__dlxtp_1

* complements for the transmission gates
xisel INSQ DVSS VSS DVDD DVDD INSQB sky130_fd_sc_hd__inv_1
xisig SIG DVSS VSS DVDD DVDD SIGB sky130_fd_sc_hd__inv_1
xitop TOP DVSS VSS DVDD DVDD TOPB sky130_fd_sc_hd__inv_4
xihld HLD DVSS VSS DVDD DVDD HLDB sky130_fd_sc_hd__inv_1
xirst RSTQ DVSS VSS DVDD DVDD RSTB sky130_fd_sc_hd__inv_1
xidp DP DVSS VSS DVDD DVDD DPB sky130_fd_sc_hd__inv_1
xidn DN DVSS VSS DVDD DVDD DNB sky130_fd_sc_hd__inv_1
xidm DM DVSS VSS DVDD DVDD DMB sky130_fd_sc_hd__inv_1

.ends cap_array
