.subckt integ1 inp inn outp outn vcm vrefp vrefn ibn p1 p1b p1e p1eb p2 p2b c1 c1b c2 c2b rs rsb selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3 selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 vdd vss

* sampling capacitors, 7 units of 10 um a side (1.44 pf, kT/C and dac matching set the unit)
xcsp0 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp1 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp2 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp3 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp4 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp5 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsp6 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn0 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn1 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn2 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn3 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn4 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn5 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn6 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feedback capacitors, 14 units a side (2.88 pf, a = 1/2)
xcfp0 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp1 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp2 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp3 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp4 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp5 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp6 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp7 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp8 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp9 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp10 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp11 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp12 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp13 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn0 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn1 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn2 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn3 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn4 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn5 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn6 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn7 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn8 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn9 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn10 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn11 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn12 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn13 sn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* dac units, one per thermometer bit, 1 unit(s) of 10 um each
xcdp0_0 tpp dp0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdp1_0 tpp dp1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdp2_0 tpp dp2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdp3_0 tpp dp3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdp4_0 tpp dp4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdp5_0 tpp dp5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdp6_0 tpp dp6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn0_0 tpn dn0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn1_0 tpn dn1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn2_0 tpn dn2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn3_0 tpn dn3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn4_0 tpn dn4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn5_0 tpn dn5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn6_0 tpn dn6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* phase 1: bottom plates to the input, top plates to vcm (opens first), dac units to vcm
xsip inp bpp p1 p1b vdd vss tgate_2 ; <= 8 kohm at ss_cold over 0.4 to 1.4 v
xsin inn bpn p1 p1b vdd vss tgate_2 ; <= 8 kohm at ss_cold over 0.4 to 1.4 v
xstp tpp vcm p1e p1eb vdd vss tgate_2 ; <= 8 kohm at the top-plate level
xstn tpn vcm p1e p1eb vdd vss tgate_2 ; <= 8 kohm at the top-plate level
xsdcp0 dp0 vcm p1 p1b vdd vss tgate_1 ; 200 ff unit settles in a few ns at 15 kohm
xsdcp1 dp1 vcm p1 p1b vdd vss tgate_1
xsdcp2 dp2 vcm p1 p1b vdd vss tgate_1
xsdcp3 dp3 vcm p1 p1b vdd vss tgate_1
xsdcp4 dp4 vcm p1 p1b vdd vss tgate_1
xsdcp5 dp5 vcm p1 p1b vdd vss tgate_1
xsdcp6 dp6 vcm p1 p1b vdd vss tgate_1
xsdcn0 dn0 vcm p1 p1b vdd vss tgate_1 ; 200 ff unit settles in a few ns at 15 kohm
xsdcn1 dn1 vcm p1 p1b vdd vss tgate_1
xsdcn2 dn2 vcm p1 p1b vdd vss tgate_1
xsdcn3 dn3 vcm p1 p1b vdd vss tgate_1
xsdcn4 dn4 vcm p1 p1b vdd vss tgate_1
xsdcn5 dn5 vcm p1 p1b vdd vss tgate_1
xsdcn6 dn6 vcm p1 p1b vdd vss tgate_1

* phase 2: bottom plates shorted so the input common mode carries no charge, top plates to the summing nodes
xssh bpp bpn p2 p2b vdd vss tgate_8 ; <= 2 kohm in the integration path
xsvp tpp sp p2 p2b vdd vss tgate_8 ; <= 2 kohm in the integration path
xsvn tpn sn p2 p2b vdd vss tgate_8 ; <= 2 kohm in the integration path

* phase 2: dac units to the references, the n side crossed
xsrpp0 dp0 vrefp selp0 selpb0 vdd vss tgate_2 ; <= 2 kohm at either reference
xsrpn0 dp0 vrefn seln0 selnb0 vdd vss tgate_2
xsrnp0 dn0 vrefn selp0 selpb0 vdd vss tgate_2
xsrnn0 dn0 vrefp seln0 selnb0 vdd vss tgate_2
xsrpp1 dp1 vrefp selp1 selpb1 vdd vss tgate_2
xsrpn1 dp1 vrefn seln1 selnb1 vdd vss tgate_2
xsrnp1 dn1 vrefn selp1 selpb1 vdd vss tgate_2
xsrnn1 dn1 vrefp seln1 selnb1 vdd vss tgate_2
xsrpp2 dp2 vrefp selp2 selpb2 vdd vss tgate_2
xsrpn2 dp2 vrefn seln2 selnb2 vdd vss tgate_2
xsrnp2 dn2 vrefn selp2 selpb2 vdd vss tgate_2
xsrnn2 dn2 vrefp seln2 selnb2 vdd vss tgate_2
xsrpp3 dp3 vrefp selp3 selpb3 vdd vss tgate_2
xsrpn3 dp3 vrefn seln3 selnb3 vdd vss tgate_2
xsrnp3 dn3 vrefn selp3 selpb3 vdd vss tgate_2
xsrnn3 dn3 vrefp seln3 selnb3 vdd vss tgate_2
xsrpp4 dp4 vrefp selp4 selpb4 vdd vss tgate_2
xsrpn4 dp4 vrefn seln4 selnb4 vdd vss tgate_2
xsrnp4 dn4 vrefn selp4 selpb4 vdd vss tgate_2
xsrnn4 dn4 vrefp seln4 selnb4 vdd vss tgate_2
xsrpp5 dp5 vrefp selp5 selpb5 vdd vss tgate_2
xsrpn5 dp5 vrefn seln5 selnb5 vdd vss tgate_2
xsrnp5 dn5 vrefn selp5 selpb5 vdd vss tgate_2
xsrnn5 dn5 vrefp seln5 selnb5 vdd vss tgate_2
xsrpp6 dp6 vrefp selp6 selpb6 vdd vss tgate_2
xsrpn6 dp6 vrefn seln6 selnb6 vdd vss tgate_2
xsrnp6 dn6 vrefn selp6 selpb6 vdd vss tgate_2
xsrnn6 dn6 vrefp seln6 selnb6 vdd vss tgate_2

* reset: feedback capacitors shorted, summing nodes tied to the top-plate level
xsrfp sp outp rs rsb vdd vss tgate_1 ; only static in reset
xsrfn sn outn rs rsb vdd vss tgate_1
xsrvp sp vcm rs rsb vdd vss tgate_1
xsrvn sn vcm rs rsb vdd vss tgate_1

* amplifier and its common-mode feedback; the p-side summing node is the inverting input
xota sn sp outp outn cmc vb ibn vdd vss ota1
xcm outp outn vcm vb cmc c1 c1b c2 c2b vdd vss cmfb

.ends
