* flat netlist of the form that the extraction gives, cut down to a few devices
.subckt tgate_1 a b en enb vdd vss
X0 a en b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
C0 a vss 0.61f
.ends
.subckt integ1 inp inn outp outn vdd vss
X0 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 xota_firstp xota_inp xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
+ ad=1.16 as=1.16
C0 tpp vss 21.3f
C1 sp xota_firstp 0.42f
.ends
