* core, extracted, with known wiring capacitance
.subckt core SUMP SUMN OUTP OUTN SP SN VCM VSS
X0 SUMN xota_tie VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 SN xota_store VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Cw0 SUMP OUTP 0.15f
Cw1 OUTP SUMP
+ 50a
Cw2 SUMP OUTN 5e-16
Cw3 SUMN OUTN 3.5e-4p
Cw4 OUTP SUMN 0.1fF
Cw5 SP OUTP 0.4f
Cw6 OUTN SP 1.5E-16
Cw7 SN OUTN 0.45f
Cw8 SN OUTP 0.25f
Cw9 SUMP VSS 1.5f
Cw10 VSS SUMP 0.5f
Cw11 SUMN VSS 3f
Cw12 SUMN xota_tie 0.25f
Cw13 SP SN 0.3f
Cw14 OUTP OUTN 1f
.ends core
