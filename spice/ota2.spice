.subckt ota2 inp inn outp outn cmc vb ibn vdd vss

* bias
xref ibn vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, 1 uA
xrfl ibn vb vss sky130_fd_pr__res_high_po w=0.35 l=10 $ gate line filter, carries no dc
xctl pbias cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit, 0.5 uA at cmc = vb
xpdi pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=2 ad=0.9 as=0.9 pd=6.78 ps=6.78 $ ratio 1.3 with the loads' lower vsd puts cmc at vb

* first stage
xtail tail vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 1 uA
xinp firstp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion, gm about 11 uS
xinn firstn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion, gm about 11 uS
xldp firstp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA, low vdsat, long for gain
xldn firstn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA, low vdsat, long for gain

* second stage
xdrp outp firstp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ moderate inversion, vsg keeps the loads saturated at ff
xdrn outn firstn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ moderate inversion, vsg keeps the loads saturated at ff
xskp outp vb vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 units, 1.5 uA
xskn outn vb vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 units, 1.5 uA

* compensation
xrzp firstp zp vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 140 kohm, keeps the hold-phase margin
xrzn firstn zn vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 140 kohm, keeps the hold-phase margin
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.14 pF, 2.3 MHz crossover at beta 0.19
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.14 pF, 2.3 MHz crossover at beta 0.19

* common-mode control
xcmf cmc vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ keeps the common-mode crossover below the pbias pole

* wire loads
cwtail tail vss 2f
cwfp firstp vss 3f
cwfn firstn vss 3f
cwzp zp vss 5f
cwzn zn vss 5f
cwop outp vss 10f
cwon outn vss 10f
cwpb pbias vss 2f
cwvb vb vss 5f
cwcm cmc vss 2f
.ends
