* integ1 as the schematic gives it, calling the project's own cells
.subckt integ1 inp inn outp outn vdd vss
xcsp0 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsip inp bpp p1 p1b vdd vss tgate_2 ; <= 8 kohm
xota sn sp outp outn cmc vb ibn vdd vss ota1
.ends
