.subckt cmfb outp outn vcm vb cmc p1 p1b p2 p2b vdd vss

* sense capacitors
xsnp cmc outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ small, ota2 carries it
xsnn cmc outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ small, ota2 carries it

* refresh pair a, across the sense pair in phi1
xcap cap_c cap_o sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ half the sense size
xcan can_c can_o sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ half the sense size
xsa1 cap_o outp p1 p1b vdd vss tgate_1
xsa2 cap_c cmc p1 p1b vdd vss tgate_1
xsa3 can_o outn p1 p1b vdd vss tgate_1
xsa4 can_c cmc p1 p1b vdd vss tgate_1
xsa5 cap_o vcm p2 p2b vdd vss tgate_1
xsa6 cap_c vb p2 p2b vdd vss tgate_1
xsa7 can_o vcm p2 p2b vdd vss tgate_1
xsa8 can_c vb p2 p2b vdd vss tgate_1

* refresh pair b, across the sense pair in phi2
xcbp cbp_c cbp_o sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ half the sense size
xcbn cbn_c cbn_o sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ half the sense size
xsb1 cbp_o outp p2 p2b vdd vss tgate_1
xsb2 cbp_c cmc p2 p2b vdd vss tgate_1
xsb3 cbn_o outn p2 p2b vdd vss tgate_1
xsb4 cbn_c cmc p2 p2b vdd vss tgate_1
xsb5 cbp_o vcm p1 p1b vdd vss tgate_1
xsb6 cbp_c vb p1 p1b vdd vss tgate_1
xsb7 cbn_o vcm p1 p1b vdd vss tgate_1
xsb8 cbn_c vb p1 p1b vdd vss tgate_1
.ends
