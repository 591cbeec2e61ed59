first integrator input sampling
.include $ROOT/spice/integ2.spice

* supply and references, each behind its source impedance
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
rrefp refp_src vrefp 500
vrefn refn_src 0 0.5
rrefn refn_src vrefn 500
vcm cm_src 0 0.9
rcm cm_src vcm 500

* 640 khz master clock, 1 ns edges behind 100 ohm; rst released in the ninth phi1, once the
* common-mode feedback has settled
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 780.25n 1562.5n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 {vdd} 12.8u {vdd} 12.801u 0)
rrst rst_src rst 100

* input pair, set point by point in the control block
vinp inp_src 0 0.4
rinp inp_src vinp 1k
vinn inn_src 0 1.4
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

* the residual is read at the 10 uv level, far below the default tolerances
.option method=gear reltol=1e-6 vntol=1e-8 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1e) v(p1) v(vcm) v(inp_src) v(inn_src) v(xi1.tpp) v(xi1.bpp) v(xi1.tpn) v(xi1.bpn)

* one run per input level, each to the end of the second phi1 after release
foreach level 0.4 0.6 0.8 1.0 1.2 1.4
  let other = 1.8 - $level
  alter vinp dc = $level
  alter vinn dc = $&other
  tran 0.5n 15.1u 12.4u 2n
  wrdata sampling_{$level}.txt v(p1e) v(p1) v(vcm) v(inp_src) v(inn_src) v(xi1.tpp) v(xi1.bpp) v(xi1.tpn) v(xi1.bpn)
  destroy all
end
.endc
.end
