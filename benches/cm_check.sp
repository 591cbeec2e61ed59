first integrator common mode and reset release
.include $ROOT/spice/integ2.spice

* supply and references, each behind its source impedance
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
rrefp refp_src vrefp 500
vrefn refn_src 0 0.5
rrefn refn_src vrefn 500
vcm cm_src 0 0.9
rcm cm_src vcm 500

* 640 khz master clock, 1 ns edges behind 100 ohm; the dc values hold phi2 for the operating point
* rst released in the ninth phi1, raised again in the fourteenth for two clocks, released in phi1
vclk clk_src 0 dc 0 pulse(0 {vdd} 0 1n 1n 780.25n 1562.5n)
rclk clk_src clk 100
vrst rst_src 0 dc 0 pwl(0 {vdd} 12.8u {vdd} 12.801u 0 20.45u 0 20.451u {vdd} 23.575u {vdd} 23.576u 0)
rrst rst_src rst 100

* input common mode set run by run; +0.2 v differential step in the eleventh phi2
vicm icm 0 0.8
vdp inp_src icm dc 0 pwl(0 0 16.8u 0 16.801u 0.1)
vdn inn_src icm dc 0 pwl(0 0 16.8u 0 16.801u -0.1)
rinp inp_src vinp 1k
rinn inn_src vinn 1k

xbias ib1 ib2 ib3 vdd 0 bias
xclk clk rst ib3 p1 p1b p1e p1eb p2 p2b strb rs rsb dclk c1 c1b c2 c2b vdd 0 clockgen

* thermometer held at code 3
xd0 vdd p2 selp0 selpb0 seln0 selnb0 vdd 0 dacdrv
xd1 vdd p2 selp1 selpb1 seln1 selnb1 vdd 0 dacdrv
xd2 vdd p2 selp2 selpb2 seln2 selnb2 vdd 0 dacdrv
xd3 0 p2 selp3 selpb3 seln3 selnb3 vdd 0 dacdrv
xd4 0 p2 selp4 selpb4 seln4 selnb4 vdd 0 dacdrv
xd5 0 p2 selp5 selpb5 seln5 selnb5 vdd 0 dacdrv
xd6 0 p2 selp6 selpb6 seln6 selnb6 vdd 0 dacdrv

xi1 vinp vinn v1p v1n vcm vrefp vrefn ib1 p1 p1b p1e p1eb p2 p2b c1 c1b c2 c2b rs rsb
+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3
+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 vdd 0 integ1

* next stage as load
xi2 v1p v1n v2p v2n vcm vrefp vrefn ib2 p1 p1b p1e p1eb p2 p2b c1 c1b c2 c2b rs rsb
+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3
+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 vdd 0 integ2

* dc paths for nodes that only capacitors reach with phi2 held, 1 tohm and noiseless so the
* transients do not see them
* the summing nodes go to vcm, not to the outputs: tied to the outputs, the held operating point
* has a second solution with both at ground and the input pair off
rdcsp1 xi1.sp vcm 1e12 noisy=0
rdcsn1 xi1.sn vcm 1e12 noisy=0
rdcbp1 xi1.bpp vcm 1e12 noisy=0
rdcbn1 xi1.bpn vcm 1e12 noisy=0
rdcsp2 xi2.sp vcm 1e12 noisy=0
rdcsn2 xi2.sn vcm 1e12 noisy=0
rdcbp2 xi2.bpp vcm 1e12 noisy=0
rdcbn2 xi2.bpn vcm 1e12 noisy=0

* cmc holds the switched steady state vb + (output common mode - vcm), which no resistor to an
* existing node gives, so a controlled source sets that level through 1 tohm
ecm1 cmset1 0 vol='v(xi1.vb) + 0.5 * (v(v1p) + v(v1n)) - v(vcm)'
rcm1 cmset1 xi1.cmc 1e12 noisy=0
ecm2 cmset2 0 vol='v(xi2.vb) + 0.5 * (v(v2p) + v(v2n)) - v(vcm)'
rcm2 cmset2 xi2.cmc 1e12 noisy=0

.option method=gear reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* phi2 held: saturation margins of ota1
* the 1 tohm paths are no stronger than the 1e-12 s gmin across each switch junction, so they
* are lowered for the operating point and put back before the transients
foreach path rdcsp1 rdcsn1 rdcbp1 rdcbn1 rdcsp2 rdcsn2 rdcbp2 rdcbn2 rcm1 rcm2
  alter $path = 1e6
end
op
let ref_vds = @m.xi1.xota.xref.msky130_fd_pr__nfet_01v8[vds]
let ref_vdsat = @m.xi1.xota.xref.msky130_fd_pr__nfet_01v8[vdsat]
let ctl_vds = @m.xi1.xota.xctl.msky130_fd_pr__nfet_01v8[vds]
let ctl_vdsat = @m.xi1.xota.xctl.msky130_fd_pr__nfet_01v8[vdsat]
let pdi_vds = @m.xi1.xota.xpdi.msky130_fd_pr__pfet_01v8[vds]
let pdi_vdsat = @m.xi1.xota.xpdi.msky130_fd_pr__pfet_01v8[vdsat]
let tail_vds = @m.xi1.xota.xtail.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xi1.xota.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let inp_vds = @m.xi1.xota.xinp.msky130_fd_pr__nfet_01v8_lvt[vds]
let inp_vdsat = @m.xi1.xota.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let inn_vds = @m.xi1.xota.xinn.msky130_fd_pr__nfet_01v8_lvt[vds]
let inn_vdsat = @m.xi1.xota.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ldp_vds = @m.xi1.xota.xldp.msky130_fd_pr__pfet_01v8[vds]
let ldp_vdsat = @m.xi1.xota.xldp.msky130_fd_pr__pfet_01v8[vdsat]
let ldn_vds = @m.xi1.xota.xldn.msky130_fd_pr__pfet_01v8[vds]
let ldn_vdsat = @m.xi1.xota.xldn.msky130_fd_pr__pfet_01v8[vdsat]
let drp_vds = @m.xi1.xota.xdrp.msky130_fd_pr__pfet_01v8_lvt[vds]
let drp_vdsat = @m.xi1.xota.xdrp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let drn_vds = @m.xi1.xota.xdrn.msky130_fd_pr__pfet_01v8_lvt[vds]
let drn_vdsat = @m.xi1.xota.xdrn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let skp_vds = @m.xi1.xota.xskp.msky130_fd_pr__nfet_01v8[vds]
let skp_vdsat = @m.xi1.xota.xskp.msky130_fd_pr__nfet_01v8[vdsat]
let skn_vds = @m.xi1.xota.xskn.msky130_fd_pr__nfet_01v8[vds]
let skn_vdsat = @m.xi1.xota.xskn.msky130_fd_pr__nfet_01v8[vdsat]
wrdata hold_op.txt v(p1) v(p2) v(rs) v(c1) v(c2) v(v1p) v(v1n) v(xi1.sp) v(xi1.sn)
+ ref_vds ref_vdsat ctl_vds ctl_vdsat pdi_vds pdi_vdsat tail_vds tail_vdsat inp_vds inp_vdsat
+ inn_vds inn_vdsat ldp_vds ldp_vdsat ldn_vds ldn_vdsat drp_vds drp_vdsat drn_vds drn_vdsat
+ skp_vds skp_vdsat skn_vds skn_vdsat
destroy all
foreach path rdcsp1 rdcsn1 rdcbp1 rdcbn1 rdcsp2 rdcsn2 rdcbp2 rdcbn2 rcm1 rcm2
  alter $path = 1e12
end

* clocks running, one run per input common mode
save v(p2) v(rs) v(v1p) v(v1n) v(xi1.sp) v(xi1.sn)
foreach level 0.8 1.0
  alter vicm dc = $level
  tran 1n 24.5u 12.4u 2n
  wrdata cm_{$level}.txt v(p2) v(rs) v(v1p) v(v1n) v(xi1.sp) v(xi1.sn)
  destroy all
end
.endc
.end
