.subckt jersigma vdd vss vinp vinn vrefp vrefn vcm clk rst t0 t1 t2 t3 t4 t5 t6 dclk
xbias ib1 ib2 ib3 vdd vss bias
xclk clk rst ib3 p1 p1b p1e p1eb p2 p2b strb rs rsb dclk c1 c1b c2 c2b vdd vss clockgen

xi1 vinp vinn v1p v1n vcm vrefp vrefn ib1 p1 p1b p1e p1eb p2 p2b c1 c1b c2 c2b rs rsb
+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3
+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 vdd vss integ1
xi2 v1p v1n v2p v2n vcm vrefp vrefn ib2 p1 p1b p1e p1eb p2 p2b c1 c1b c2 c2b rs rsb
+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3
+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 vdd vss integ2

xq v2p v2n vrefp vrefn strb t0 t1 t2 t3 t4 t5 t6 vdd vss quantizer

* one driver per bit serves both dacs
xd0 t0 p2 selp0 selpb0 seln0 selnb0 vdd vss dacdrv
xd1 t1 p2 selp1 selpb1 seln1 selnb1 vdd vss dacdrv
xd2 t2 p2 selp2 selpb2 seln2 selnb2 vdd vss dacdrv
xd3 t3 p2 selp3 selpb3 seln3 selnb3 vdd vss dacdrv
xd4 t4 p2 selp4 selpb4 seln4 selnb4 vdd vss dacdrv
xd5 t5 p2 selp5 selpb5 seln5 selnb5 vdd vss dacdrv
xd6 t6 p2 selp6 selpb6 seln6 selnb6 vdd vss dacdrv

* wire loads
* phase lines run the length of both integrators, about 1 mm of met1 each
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwp1e p1e vss 40f
cwp1eb p1eb vss 40f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
cwc1 c1 vss 30f
cwc1b c1b vss 30f
cwc2 c2 vss 30f
cwc2b c2b vss 30f
cwrs rs vss 30f
cwrsb rsb vss 30f
cwstrb strb vss 20f
cwv1p v1p vss 10f
cwv1n v1n vss 10f
cwv2p v2p vss 10f
cwv2n v2n vss 10f
* dac select lines cross both integrators
cwselp0 selp0 vss 15f
cwselpb0 selpb0 vss 15f
cwseln0 seln0 vss 15f
cwselnb0 selnb0 vss 15f
cwselp1 selp1 vss 15f
cwselpb1 selpb1 vss 15f
cwseln1 seln1 vss 15f
cwselnb1 selnb1 vss 15f
cwselp2 selp2 vss 15f
cwselpb2 selpb2 vss 15f
cwseln2 seln2 vss 15f
cwselnb2 selnb2 vss 15f
cwselp3 selp3 vss 15f
cwselpb3 selpb3 vss 15f
cwseln3 seln3 vss 15f
cwselnb3 selnb3 vss 15f
cwselp4 selp4 vss 15f
cwselpb4 selpb4 vss 15f
cwseln4 seln4 vss 15f
cwselnb4 selnb4 vss 15f
cwselp5 selp5 vss 15f
cwselpb5 selpb5 vss 15f
cwseln5 seln5 vss 15f
cwselnb5 selnb5 vss 15f
cwselp6 selp6 vss 15f
cwselpb6 selpb6 vss 15f
cwseln6 seln6 vss 15f
cwselnb6 selnb6 vss 15f
.ends
