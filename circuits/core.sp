* core: the OTA shared by arrays A and B (the drawn part of the converter)

.subckt core VINP VINN VCM VREFP VREFN IBO IBX P1 P2 P1E P2E AZ1 AZ2 CMI PRE
+ A_SAMP1 A_SAMP2 A_HOLD1 A_HOLD2 A_RST1 A_RST2 A_INSEL
+ B_SAMP1 B_SAMP2 B_HOLD1 B_HOLD2 B_RST1 B_RST2
+ A_UOP A_UON A_LOP A_LON A_CKC A_HI A_LO A_BUSP A_BUSN
+ B_UOP B_UON B_LOP B_LON B_CKC B_HI B_LO B_BUSP B_BUSN
+ OUTP OUTN CMG SUMP SUMN SP SN GAP DVDD DVSS VDD VSS

* amplifier; each array's p-side summing plate goes to the inverting input
* Its outputs feed the bus and its storage switches, and its CMFB drive is the sinks' gate, joined here so
* that LVS and the extraction see those wires.
xota SUMN SUMP OUTP OUTN OUTP OUTN SP SN VCM IBO IBX P1 P2 P1E P2E AZ1 AZ2 CMI PRE GAP CMG CMG DVDD DVSS
+ VDD VSS ota

* array A samples the input in phase 0
xa VINP VINN OUTP OUTN SUMP SUMN A_BUSP A_BUSN VCM VREFP VREFN P1 P2 P1E P2E
+ A_SAMP1 A_SAMP2 A_HOLD1 A_HOLD2 A_RST1 A_RST2 A_INSEL PRE
+ A_UOP A_UON A_LOP A_LON A_CKC A_HI A_LO DVDD DVSS VDD VSS cap_array

* array B only ever samples the OTA output
xb VCM VCM OUTP OUTN SUMP SUMN B_BUSP B_BUSN VCM VREFP VREFN P1 P2 P1E P2E
+ B_SAMP1 B_SAMP2 B_HOLD1 B_HOLD2 B_RST1 B_RST2 VSS PRE
+ B_UOP B_UON B_LOP B_LON B_CKC B_HI B_LO DVDD DVSS VDD VSS cap_array

.ends core
