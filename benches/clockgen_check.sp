clock generator, dac driver and bias with their loads

* supplies, split to read each block's current
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}

* master clock and reset behind 100 ohm, 640 kHz, 1 ns edges
vclk clks 0 pulse(0 {vdd} 0 1n 1n 780.25n 1562.5n)
rclk clks clk 100
vrst rsts 0 pwl(0 {vdd} 5.2u {vdd} 5.201u 0)
rrst rsts rst 100

* comparator output, changes 450 ns into phase 1 of every other clock
vt ts 0 pulse(0 {vdd} 2012.5n 1n 1n 1561.5n 3125n)
rt ts t 100

* bias, two outputs into ota-like diodes and one into the clock generator
xb ib1 ib2 ib3 vddb 0 bias
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib ib3 ib 0

xclk clk rst ib p1 p1b p1e p1eb p2 p2b strb rs rsb dclk c1 c1b c2 c2b vddc 0 clockgen
* common-mode feedback phase loads, 32 switch gates each
cc1 c1 0 80f
cc1b c1b 0 80f
cc2 c2 0 80f
cc2b c2b 0 80f
xdac t p2 selp selpb seln selnb vddd 0 dacdrv

* loads: switch gates of the integrators, comparator clocks, output pin
xl1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xl2 p1b 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xl3 p1e 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xl4 p1eb 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xl5 p2 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xl6 p2b 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xl7 dclk 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xl8 strb 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xl9 rs 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xl10 rsb 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xl11 selp 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xl12 selpb 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xl13 seln 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xl14 selnb 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(strb) v(rs) v(t) v(selp) v(seln) v(ib)
.save v(vddc) i(vddb) i(vddc) i(vddd) i(vib)

.control
set num_threads=1
option method=gear
tran 0.2n 13u

meas tran vs find v(vddc) at=1u
let vh = vs/2
let vlo = 0.1*vs
let vhi = 0.9*vs

* reset held from the start to 5.2 us
meas tran p2max max v(p2) from=0.1u to=5.1u
meas tran p1min min v(p1) from=0.1u to=5.1u
meas tran p1emin min v(p1e) from=0.1u to=5.1u
meas tran strbmax max v(strb) from=0.1u to=5.1u
meas tran selmax max v(selp) from=0.1u to=5.1u
meas tran selnmax max v(seln) from=0.1u to=5.1u
meas tran rsmin min v(rs) from=0.1u to=5.1u
let rst_ok = (p2max lt vlo) * (p1min gt vhi) * (p1emin gt vhi) * (strbmax lt vlo) * (selmax lt vlo) * (selnmax lt vlo) * (rsmin gt vhi)

* seventh clock, phase 1 from about 10.94 us
meas tran tp2f when v(p2)=$&vh fall=1 td=10.9u
meas tran tp2br when v(p2b)=$&vh rise=1 td=10.9u
meas tran tp1er when v(p1e)=$&vh rise=1 td=10.9u
meas tran tp1ebf when v(p1eb)=$&vh fall=1 td=10.9u
meas tran tp1r when v(p1)=$&vh rise=1 td=10.9u
meas tran tp1bf when v(p1b)=$&vh fall=1 td=10.9u
meas tran tp1ef when v(p1e)=$&vh fall=1 td=10.9u
meas tran tp1ebr when v(p1eb)=$&vh rise=1 td=10.9u
meas tran tp1f when v(p1)=$&vh fall=1 td=10.9u
meas tran tp1br when v(p1b)=$&vh rise=1 td=10.9u
meas tran tp2r when v(p2)=$&vh rise=1 td=10.9u
meas tran tp2bf when v(p2b)=$&vh fall=1 td=10.9u
meas tran tp2f2 when v(p2)=$&vh fall=2 td=10.9u
meas tran tsr when v(strb)=$&vh rise=1 td=10.9u
meas tran tsf when v(strb)=$&vh fall=1 td=10.9u
meas tran tlo1 when v(p1)=$&vlo fall=1 td=10.9u
meas tran tlo2 when v(p2)=$&vlo rise=1 td=10.9u
meas tran tlo3 when v(p2)=$&vlo fall=1 td=10.9u
meas tran tlo4 when v(p1e)=$&vlo rise=1 td=10.9u

* edges, 10 to 90%
meas tran e1 trig v(p1) val=$&vlo rise=1 td=10.9u targ v(p1) val=$&vhi rise=1 td=10.9u
meas tran e2 trig v(p1) val=$&vhi fall=1 td=10.9u targ v(p1) val=$&vlo fall=1 td=10.9u
meas tran e3 trig v(p2) val=$&vlo rise=1 td=10.9u targ v(p2) val=$&vhi rise=1 td=10.9u
meas tran e4 trig v(p2) val=$&vhi fall=1 td=10.9u targ v(p2) val=$&vlo fall=1 td=10.9u
meas tran e5 trig v(p1e) val=$&vhi fall=1 td=10.9u targ v(p1e) val=$&vlo fall=1 td=10.9u
meas tran e6 trig v(p1b) val=$&vlo rise=1 td=10.9u targ v(p1b) val=$&vhi rise=1 td=10.9u
meas tran e7 trig v(strb) val=$&vlo rise=1 td=10.9u targ v(strb) val=$&vhi rise=1 td=10.9u

* dac selects in phase 2 of clocks 6 (t low) and 7 (t high)
meas tran sp6 find v(selp) at=10.547u
meas tran sn6 find v(seln) at=10.547u
meas tran sp7 find v(selp) at=12.109u
meas tran sn7 find v(seln) at=12.109u
let both = v(selp)*v(seln)
meas tran bothmax max both from=5.3u to=13u

* supply currents over two clocks
meas tran sup_b avg i(vddb) from=9.375u to=12.5u
meas tran sup_c avg i(vddc) from=9.375u to=12.5u
meas tran sup_d avg i(vddd) from=9.375u to=12.5u
meas tran ibias avg i(vib) from=9.375u to=12.5u
meas tran vbias avg v(ib) from=9.375u to=12.5u

let gap_a = min(vecmin(tp2r), vecmin(tp2bf)) - max(vecmax(tp1f), vecmax(tp1br))
let gap_b = min(min(tp1er, tp1ebf), min(tp1r, tp1bf)) - max(tp2f, tp2br)
let nonoverlap_ns = min(gap_a, gap_b)*1e9
let nonoverlap_10pct_ns = min(tlo2 - tlo1, tlo4 - tlo3)*1e9
let early_ns = (min(tp1f, tp1br) - max(tp1ef, tp1ebr))*1e9
let strb_delay_ns = (tsr - tp1r)*1e9
let strb_fall_ns = (tsf - tp1f)*1e9
let p2_width_ns = (tp2f2 - tp2r)*1e9
let edge_ns = max(max(max(e1, e2), max(e3, e4)), max(max(e5, e6), e7))*1e9
let dac_ok = (sp6 lt vlo) * (sn6 gt vhi) * (sp7 gt vhi) * (sn7 lt vlo) * (bothmax lt 0.01*vs*vs)
let idd_ua = -(sup_b + sup_c + sup_d)*1e6
let clock_uw = -sup_c*vs*1e6
let dac_uw = -sup_d*vs*1e6
let bias_uw = -sup_b*vs*1e6
let ib3_ua = ibias*1e6
let vib3 = vbias

print nonoverlap_ns nonoverlap_10pct_ns early_ns strb_delay_ns strb_fall_ns p2_width_ns edge_ns
print rst_ok dac_ok idd_ua clock_uw dac_uw bias_uw ib3_ua vib3
.endc
.end
