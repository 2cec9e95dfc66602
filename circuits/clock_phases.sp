* Non-overlapping phase generator with early edges, cells and RC delays

.subckt clock_phases CLK EN P1 P1E P2 P2E GAP VDD VSS

* clock input, gated by EN
* With EN low nothing inside toggles, since the clock nets alone drew about 100 nA at 2 MHz in power-down.
xckin CLK EN VSS VSS VDD VDD clock_n sky130_fd_sc_hd__nand2_1
xckbuf clock_n VSS VSS VDD VDD clock sky130_fd_sc_hd__inv_1
xckbar clock VSS VSS VDD VDD clock_bar sky130_fd_sc_hd__inv_1

* enable synchroniser
* The flop takes any metastability and the latch passes its output on the next CLK low, so enable only
* moves just after a CLK edge and never starts a short phase. EN low clears both at once.
xsync clock EN EN VSS VSS VDD VDD enable_meta sky130_fd_sc_hd__dfrtp_1
xsyncl enable_meta clock EN VSS VSS VDD VDD enable sky130_fd_sc_hd__dlrtn_1

* phase 1
* The output inverters are clkinv_2 for their three 1 um pull-ups, which keep the edges near 0.35 ns into a
* dozen gate loads. Enable also gates the late edge directly, so EN low drops P1 without waiting out the gap.
xstart1 clock enable gone2_n VSS VSS VDD VDD start1_n sky130_fd_sc_hd__nand3_1
xbuf1 start1_n VSS VSS VDD VDD start1 sky130_fd_sc_hd__inv_1
xearly1 start1 VSS VSS VDD VDD early1_n sky130_fd_sc_hd__inv_1
xdrv1e early1_n VSS VSS VDD VDD P1E sky130_fd_sc_hd__clkinv_2
xlate1 held1 enable start1 VSS VSS VDD VDD late1_n sky130_fd_sc_hd__a21oi_1
xdrv1 late1_n VSS VSS VDD VDD P1 sky130_fd_sc_hd__clkinv_2

* phase 1 gap, about 44 kOhm into 100 fF for 3 ns
xrgap1 start1_n gap1 VSS sky130_fd_pr__res_high_po_0p35 l=40
xcgap1 gap1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xheld1 gap1 VSS VSS VDD VDD held1 sky130_fd_sc_hd__inv_1

* phase 1 non-overlap from the loaded output, about 41 kOhm into 100 fF for 4 ns
xrnov1 P1 nov1 VSS sky130_fd_pr__res_high_po_0p35 l=38
xcnov1 nov1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xgone1 nov1 VSS VSS VDD VDD gone1_n sky130_fd_sc_hd__inv_1

* phase 2
xstart2 clock_bar enable gone1_n VSS VSS VDD VDD start2_n sky130_fd_sc_hd__nand3_1
xbuf2 start2_n VSS VSS VDD VDD start2 sky130_fd_sc_hd__inv_1
xearly2 start2 VSS VSS VDD VDD early2_n sky130_fd_sc_hd__inv_1
xdrv2e early2_n VSS VSS VDD VDD P2E sky130_fd_sc_hd__clkinv_2
xlate2 held2 enable start2 VSS VSS VDD VDD late2_n sky130_fd_sc_hd__a21oi_1
xdrv2 late2_n VSS VSS VDD VDD P2 sky130_fd_sc_hd__clkinv_2

* phase 2 gap, about 44 kOhm into 100 fF for 3 ns
xrgap2 start2_n gap2 VSS sky130_fd_pr__res_high_po_0p35 l=40
xcgap2 gap2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xheld2 gap2 VSS VSS VDD VDD held2 sky130_fd_sc_hd__inv_1

* phase 2 non-overlap from the loaded output, about 41 kOhm into 100 fF for 4 ns
xrnov2 P2 nov2 VSS sky130_fd_pr__res_high_po_0p35 l=38
xcnov2 nov2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xgone2 nov2 VSS VSS VDD VDD gone2_n sky130_fd_sc_hd__inv_1

* summing-node tie, from the fall of one late edge to about 1 ns before the next phase starts
* Its own RC, shorter than the non-overlap one, ends GAP at least 1 ns before either phase rises. Taken from
* gone1_n and gone2_n it left only two gate delays, and a tie that still conducts when a hold switch closes
* joins the summing plates to VCM.
xrgd1 P1 gd1 VSS sky130_fd_pr__res_high_po_0p35 l=26
xcgd1 gd1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xigd1 gd1 VSS VSS VDD VDD gd1_n sky130_fd_sc_hd__inv_1
xrgd2 P2 gd2 VSS sky130_fd_pr__res_high_po_0p35 l=26
xcgd2 gd2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xigd2 gd2 VSS VSS VDD VDD gd2_n sky130_fd_sc_hd__inv_1
xgap P1 gd1_n P2 gd2_n VSS VSS VDD VDD GAP sky130_fd_sc_hd__o22ai_1

* wire loads (estimate)
cwclock clock VSS 3f
cwclockbar clock_bar VSS 3f
cwenable enable VSS 4f
cwstart1 start1 VSS 1f
cwstart2 start2 VSS 1f

.ends clock_phases
