.subckt ota1 inp inn outp outn cmc vb ibn vdd vss

* bias
xref ibn vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, 1 uA
xrfl ibn vb vss sky130_fd_pr__res_high_po w=0.35 l=10 $ gate line filter, carries no dc
xctl pbias cmc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 1 uA at cmc = vb
xpdi pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ ratio 2.8 with the loads' lower vsd puts cmc at vb

* first stage
xtail tail vb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 4 uA
xinp firstp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ large area for flicker, gm about 49 uS
xinn firstn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ large area for flicker, gm about 49 uS
xldp firstp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, low vdsat, long for gain
xldn firstn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, low vdsat, long for gain

* second stage
xdrp outp firstp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, vsg keeps the loads saturated at ff
xdrn outn firstn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, vsg keeps the loads saturated at ff
xskp outp vb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five units, sets the falling slew
xskn outn vb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five units, sets the falling slew

* compensation
xrzp firstp zp vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 37 kohm, zero near the second pole
xrzn firstn zn vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 37 kohm, zero near the second pole
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.6 pF, 5 MHz crossover at beta 0.49
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.6 pF, 5 MHz crossover at beta 0.49

* common-mode control
xcmf cmc vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ halves the common-mode loop gain
.ends
