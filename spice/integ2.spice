.subckt integ2 inp inn outp outn vcm vrefp vrefn ibn p1 p1b p1e p1eb p2 p2b c1 c1b c2 c2b rs rsb selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3 selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 vdd vss

* sampling capacitors, 14 units of 3.5 um a side (373 ff, b = 2)
xcsp0 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp1 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp2 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp3 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp4 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp5 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp6 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp7 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp8 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp9 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp10 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp11 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp12 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsp13 tpp bpp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn0 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn1 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn2 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn3 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn4 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn5 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn6 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn7 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn8 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn9 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn10 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn11 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn12 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsn13 tpn bpn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* feedback capacitors, 7 units a side (186 ff)
xcfp0 sp outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfp1 sp outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfp2 sp outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfp3 sp outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfp4 sp outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfp5 sp outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfp6 sp outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfn0 sn outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfn1 sn outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfn2 sn outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfn3 sn outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfn4 sn outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfn5 sn outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfn6 sn outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* dac units, one per thermometer bit, 2 unit(s) of 3.5 um each
xcdp0_0 tpp dp0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp0_1 tpp dp0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp1_0 tpp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp1_1 tpp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp2_0 tpp dp2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp2_1 tpp dp2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp3_0 tpp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp3_1 tpp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp4_0 tpp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp4_1 tpp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp5_0 tpp dp5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp5_1 tpp dp5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp6_0 tpp dp6 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdp6_1 tpp dp6 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn0_0 tpn dn0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn0_1 tpn dn0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn1_0 tpn dn1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn1_1 tpn dn1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn2_0 tpn dn2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn2_1 tpn dn2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn3_0 tpn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn3_1 tpn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn4_0 tpn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn4_1 tpn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn5_0 tpn dn5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn5_1 tpn dn5 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn6_0 tpn dn6 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdn6_1 tpn dn6 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* phase 1: bottom plates to the input, top plates to vcm (opens first), dac units to vcm
xsip inp bpp p1 p1b vdd vss tgate_1 ; 373 ff settles from v1 in tens of ns
xsin inn bpn p1 p1b vdd vss tgate_1 ; 373 ff settles from v1 in tens of ns
xstp tpp vcm p1e p1eb vdd vss tgate_1 ; 15 kohm on a 0.75 pf top node
xstn tpn vcm p1e p1eb vdd vss tgate_1 ; 15 kohm on a 0.75 pf top node
xsdcp0 dp0 vcm p1 p1b vdd vss tgate_1
xsdcp1 dp1 vcm p1 p1b vdd vss tgate_1
xsdcp2 dp2 vcm p1 p1b vdd vss tgate_1
xsdcp3 dp3 vcm p1 p1b vdd vss tgate_1
xsdcp4 dp4 vcm p1 p1b vdd vss tgate_1
xsdcp5 dp5 vcm p1 p1b vdd vss tgate_1
xsdcp6 dp6 vcm p1 p1b vdd vss tgate_1
xsdcn0 dn0 vcm p1 p1b vdd vss tgate_1
xsdcn1 dn1 vcm p1 p1b vdd vss tgate_1
xsdcn2 dn2 vcm p1 p1b vdd vss tgate_1
xsdcn3 dn3 vcm p1 p1b vdd vss tgate_1
xsdcn4 dn4 vcm p1 p1b vdd vss tgate_1
xsdcn5 dn5 vcm p1 p1b vdd vss tgate_1
xsdcn6 dn6 vcm p1 p1b vdd vss tgate_1

* phase 2: bottom plates shorted so the input common mode carries no charge, top plates to the summing nodes
xssh bpp bpn p2 p2b vdd vss tgate_2 ; about 4 kohm, tau near 3 ns
xsvp tpp sp p2 p2b vdd vss tgate_2 ; about 4 kohm, tau near 3 ns
xsvn tpn sn p2 p2b vdd vss tgate_2 ; about 4 kohm, tau near 3 ns

* phase 2: dac units to the references, the n side crossed
xsrpp0 dp0 vrefp selp0 selpb0 vdd vss tgate_1 ; 53 ff unit
xsrpn0 dp0 vrefn seln0 selnb0 vdd vss tgate_1
xsrnp0 dn0 vrefn selp0 selpb0 vdd vss tgate_1
xsrnn0 dn0 vrefp seln0 selnb0 vdd vss tgate_1
xsrpp1 dp1 vrefp selp1 selpb1 vdd vss tgate_1
xsrpn1 dp1 vrefn seln1 selnb1 vdd vss tgate_1
xsrnp1 dn1 vrefn selp1 selpb1 vdd vss tgate_1
xsrnn1 dn1 vrefp seln1 selnb1 vdd vss tgate_1
xsrpp2 dp2 vrefp selp2 selpb2 vdd vss tgate_1
xsrpn2 dp2 vrefn seln2 selnb2 vdd vss tgate_1
xsrnp2 dn2 vrefn selp2 selpb2 vdd vss tgate_1
xsrnn2 dn2 vrefp seln2 selnb2 vdd vss tgate_1
xsrpp3 dp3 vrefp selp3 selpb3 vdd vss tgate_1
xsrpn3 dp3 vrefn seln3 selnb3 vdd vss tgate_1
xsrnp3 dn3 vrefn selp3 selpb3 vdd vss tgate_1
xsrnn3 dn3 vrefp seln3 selnb3 vdd vss tgate_1
xsrpp4 dp4 vrefp selp4 selpb4 vdd vss tgate_1
xsrpn4 dp4 vrefn seln4 selnb4 vdd vss tgate_1
xsrnp4 dn4 vrefn selp4 selpb4 vdd vss tgate_1
xsrnn4 dn4 vrefp seln4 selnb4 vdd vss tgate_1
xsrpp5 dp5 vrefp selp5 selpb5 vdd vss tgate_1
xsrpn5 dp5 vrefn seln5 selnb5 vdd vss tgate_1
xsrnp5 dn5 vrefn selp5 selpb5 vdd vss tgate_1
xsrnn5 dn5 vrefp seln5 selnb5 vdd vss tgate_1
xsrpp6 dp6 vrefp selp6 selpb6 vdd vss tgate_1
xsrpn6 dp6 vrefn seln6 selnb6 vdd vss tgate_1
xsrnp6 dn6 vrefn selp6 selpb6 vdd vss tgate_1
xsrnn6 dn6 vrefp seln6 selnb6 vdd vss tgate_1

* reset: feedback capacitors shorted, summing nodes tied to the top-plate level
xsrfp sp outp rs rsb vdd vss tgate_1 ; only static in reset
xsrfn sn outn rs rsb vdd vss tgate_1
xsrvp sp vcm rs rsb vdd vss tgate_1
xsrvn sn vcm rs rsb vdd vss tgate_1

* amplifier and its common-mode feedback; the p-side summing node is the inverting input
xota sn sp outp outn cmc vb ibn vdd vss ota2
xcm outp outn vcm vb cmc c1 c1b c2 c2b vdd vss cmfb

* wire loads
* mim bottom plates on met3 add about 0.04 fF/um2 to substrate, plus routing
cwbp bpp vss 16.9f
cwtp tpp vss 10.0f
cwsp sp vss 5.0f
cwop outp vss 13.4f
cwdp0 dp0 vss 4.0f
cwdp1 dp1 vss 4.0f
cwdp2 dp2 vss 4.0f
cwdp3 dp3 vss 4.0f
cwdp4 dp4 vss 4.0f
cwdp5 dp5 vss 4.0f
cwdp6 dp6 vss 4.0f
cwbn bpn vss 16.9f
cwtn tpn vss 10.0f
cwsn sn vss 5.0f
cwon outn vss 13.4f
cwdn0 dn0 vss 4.0f
cwdn1 dn1 vss 4.0f
cwdn2 dn2 vss 4.0f
cwdn3 dn3 vss 4.0f
cwdn4 dn4 vss 4.0f
cwdn5 dn5 vss 4.0f
cwdn6 dn6 vss 4.0f
.ends
