* adc_core: the analog top, with the sequencer's controls and decisions as pins

.subckt adc_core VINP VINN VREFP VREFN VCM CLK EN FAST RDY
+ A_SAMP1 A_SAMP2 A_HOLD1 A_HOLD2 A_RST1 A_RST2 A_INSEL
+ B_SAMP1 B_SAMP2 B_HOLD1 B_HOLD2 B_RST1 B_RST2
+ ZERO AZ1 AZ2 CMI PRE A_HI A_LO B_HI B_LO OUTP OUTN VDD VSS

* The core's standard cells share the analog supplies, and this line can give them supplies of their own.
xcore VINP VINN VCM VREFP VREFN IBO IBX P1 P2 P1E P2E AZ1 AZ2 CMI PRE
+ A_SAMP1 A_SAMP2 A_HOLD1 A_HOLD2 A_RST1 A_RST2 A_INSEL
+ B_SAMP1 B_SAMP2 B_HOLD1 B_HOLD2 B_RST1 B_RST2
+ A_UOP A_UON A_LOP A_LON A_CKC A_HI A_LO A_BUSP A_BUSN
+ B_UOP B_UON B_LOP B_LON B_CKC B_HI B_LO B_BUSP B_BUSN
+ OUTP OUTN CMFB SUMP SUMN SP SN GAP VDD VSS VDD VSS core

* comparators, two per array
xcau A_BUSP A_BUSN THH THL A_CKC A_UOP A_UON VDD VSS comparator
xcal A_BUSP A_BUSN THL THH A_CKC A_LOP A_LON VDD VSS comparator
xcbu B_BUSP B_BUSN BUP BUN B_CKC B_UOP B_UON VDD VSS comparator
xcbl B_BUSP B_BUSN THL THH B_CKC B_LOP B_LON VDD VSS comparator

xth VREFP VREFN VCM ZERO THH THL BUP BUN VDD VSS thresholds
xbias EN FAST IBO IBX RDY VDD VSS bias
xclk CLK EN P1 P1E P2 P2E GAP VDD VSS clock_phases

* wire loads (estimate)
cwp1 P1 VSS 20f
cwp2 P2 VSS 20f
cwp1e P1E VSS 20f
cwp2e P2E VSS 20f
cwthh THH VSS 10f
cwthl THL VSS 10f
cwibo IBO VSS 10f
cwibx IBX VSS 10f
.ends adc_core
