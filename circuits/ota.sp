* Gain-boosted folded-cascode OTA with switched-capacitor CMFB and offset nulling pair
.subckt ota INP INN OUTP OUTN AZP AZN SP SN VCM IBO IBX P1 P2 P1E P2E AZ1 AZ2 CMI PRE GAP CMD CMG DVDD DVSS VDD VSS

* bias from IBO
* IBO diode and its mirrors, 5 uA per unit at FAST=1, L=2 for matching
xmbo IBO IBO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos reference, one folding unit cascoded so that its drain pm sits at the folding level
xmrp pb IBO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrpu pm pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrpc pb pc pm VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* folding level ref, a follower on pb at a thirtieth of the units' current density
* VDD - ref is the units' Vsg less the follower's, 0.15 to 0.22 V at every corner and both speeds.
* A stacked pair gives only 0.07 V at FAST=0, since its drop shrinks with the current in weak inversion.
xmvs ref pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvf ref pb VSS VDD sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* cascode gate, one Vsg below ref at the current density of xmrpc, eighth-unit sink
xmvc pc pc ref VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrc pc IBO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, low-Vt 9/0.3 for gm/Id near 18 with under 20 fF of input capacitance
xm1 foldn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm2 foldp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58
* tail, ten fingers of the 2/2 mirror unit
xmt tail IBO VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8

* folding sources, ten fingers of 8/1 a side
* The boosters supply the output resistance, so the units are kept short to halve the start-up time of pb.
xmsp foldp pb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8
xmsn foldn pb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=23.2 as=23.2 pd=165.8 ps=165.8

* cascodes and sinks
* pmos cascodes low-Vt, so that their gate stays inside the booster's output range at ss_cold
xmpcp OUTP pcp foldp VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=5 ad=23.2 as=23.2 pd=162.9 ps=162.9
xmncp OUTP ncp sinkp VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmkp sinkp CMG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xmpcn OUTN pcn foldn VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=5 ad=23.2 as=23.2 pd=162.9 ps=162.9
xmncn OUTN ncn sinkn VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmkn sinkn CMG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9

* nmos cascode boosters, one common-source stage a side, about 0.5 uA at FAST=1
* The wide low-Vt stage sets the sinks at 0.36 to 0.5 V, which keeps them saturated. At the bottom of
* the swing that leaves the cascode only 0.1 V at ss_cold, where its gain comes from the booster.
xmbnp ncp sinkp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmblp ncp pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbnn ncn sinkn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbln ncn pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascode boosters, folded single-ended amplifiers that hold each folding node at ref
* 1 uA tail and 1 uA sources at FAST=1. The folding node drives the input on the output side, so the
* stage inverts, and the internal cascodes share pc so their sources sit at the folding level too.
xmfpr fpa ref fpt VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfpi fpb foldp fpt VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfpt fpt IBO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfpsa fpa pb VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=4.78 ps=4.78
xmfpsb fpb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=4.78 ps=4.78
xmfpca fpx pc fpa VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=4.78 ps=4.78
xmfpcb pcp pc fpb VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=4.78 ps=4.78
xmfpma fpx fpx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfpmb pcp fpx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfnr fna ref fnt VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfni fnb foldn fnt VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfnt fnt IBO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfnsa fna pb VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=4.78 ps=4.78
xmfnsb fnb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=4.78 ps=4.78
xmfnca fnx pc fna VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=4.78 ps=4.78
xmfncb pcn pc fnb VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=4.78 ps=4.78
xmfnma fnx fnx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfnmb pcn fnx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nulling pair from IBX, 4/0.5 degenerated by about 23 kOhm to near a tenth of the main gm
xmxd IBX IBX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxr xb IBX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxp xb xb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn1 foldp SP nsp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 foldn SN nsn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdeg nsp nsn VSS sky130_fd_pr__res_high_po_0p35 l=21
xmsxp nsp IBX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* IBX current returned to foldp so the cascode current does not depend on IBX
xmap foldp xb VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xmsxn nsn IBX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* IBX current returned to foldn so the cascode current does not depend on IBX
xman foldn xb VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16

* storage, 0.6 pF each, bottom plate on VSS
xcsp SP VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsn SN VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* switch drives
xgpre PRE DVSS VSS DVDD DVDD pre_b sky130_fd_sc_hd__inv_1
xglink PRE DVSS VSS DVDD DVDD link sky130_fd_sc_hd__inv_1
* The inputs are also tied in every non-overlap gap, so that no charge left on the summing nodes by the
* array that has just held reaches the array that holds next.
xgtie AZ1 P1 AZ2 P2 GAP DVSS VSS DVDD DVDD tie sky130_fd_sc_hd__a221o_1
xgtieb tie DVSS VSS DVDD DVDD tie_b sky130_fd_sc_hd__inv_1
xgsto AZ1 P1E AZ2 P2E PRE DVSS VSS DVDD DVDD store sky130_fd_sc_hd__a221o_1
xgstob store DVSS VSS DVDD DVDD store_b sky130_fd_sc_hd__inv_1
xgcm CMI P2 PRE DVSS VSS DVDD DVDD cmtie sky130_fd_sc_hd__a21o_1
xgcmb cmtie DVSS VSS DVDD DVDD cmtie_b sky130_fd_sc_hd__inv_1
xgca P1 PRE DVSS VSS DVDD DVDD chga sky130_fd_sc_hd__or2_1
xgcab chga DVSS VSS DVDD DVDD chga_b sky130_fd_sc_hd__inv_1
xgcb P2 PRE DVSS VSS DVDD DVDD chgb sky130_fd_sc_hd__or2_1
xgcbb chgb DVSS VSS DVDD DVDD chgb_b sky130_fd_sc_hd__inv_1
xgp1 P1 DVSS VSS DVDD DVDD p1_b sky130_fd_sc_hd__inv_1
xgp2 P2 DVSS VSS DVDD DVDD p2_b sky130_fd_sc_hd__inv_1

* input tie, small to keep the summing-node capacitance low
xsipn INP tie VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsipp INP tie_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinn INN tie VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinp INN tie_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* storage switches, about 1.5 kOhm at ss_cold
xsspn AZP store SP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspp AZP store_b SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssnn AZN store SN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssnp AZN store_b SN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cmfb, 100 fF sense capacitors and two 50 fF sets that take turns between precharge and sense
* The link opens during PRE so the sinks stay off while the sense node is preset to its operating charge.
xccp OUTP sense sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xccn OUTN sense sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsap capo caps sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xsoapn OUTP P2 capo VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoapp OUTP p2_b capo VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvapn VCM chga capo VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvapp VCM chga_b capo VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskap sense P2 caps VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrap IBO chga caps VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsan cano cans sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xsoann OUTN P2 cano VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoanp OUTN p2_b cano VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvann VCM chga cano VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvanp VCM chga_b cano VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskan sense P2 cans VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsran IBO chga cans VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsbp cbpo cbps sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xsobpn OUTP P1 cbpo VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsobpp OUTP p1_b cbpo VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvbpn VCM chgb cbpo VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvbpp VCM chgb_b cbpo VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskbp sense P1 cbps VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrbp IBO chgb cbps VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsbn cbno cbns sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xsobnn OUTN P1 cbno VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsobnp OUTN p1_b cbno VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvbnn VCM chgb cbno VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvbnp VCM chgb_b cbno VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskbn sense P1 cbns VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrbn IBO chgb cbns VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslink sense link CMD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsref sense cmtie IBO VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsopn OUTP cmtie VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsopp OUTP cmtie_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsonn OUTN cmtie VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsonp OUTN cmtie_b VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pulls, minimum size
xpdk CMG PRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb pb pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdc pc pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS booster outputs are preset low, near their working level, so they need not slew at wake-up.
* NMOS booster outputs are held low too. Held high, they turned the cascodes on from the outputs, which PRE
* ties to VCM, and the boosters, whose gates sit on the sinks, then drew 270 uA from VDD in power-down.
xpdcp pcp PRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcn pcn PRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnp ncp PRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnn ncn PRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdx xb pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
