first integrator step settling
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

* +0.3857 v differential against code 3 (-0.1143 v) steps v1 by a (x - y) = 0.25 v a clock
vinp inp_src 0 1.09286
rinp inp_src vinp 1k
vinn inn_src 0 0.70714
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

.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(p2) v(p1e) v(v1p) v(v1n) v(v2p) v(v2n)
tran 0.5n 16.5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(p2) v(p1e) v(v1p) v(v1n) v(v2p) v(v2n)
.endc
.end
