comparator trip points on a slow differential ramp
.include $ROOT/spice/quantizer.spice

vsup vdd 0 {vdd}

* references behind 500 ohm
vrefp_src refp_s 0 1.3
rrefp refp_s refp 500
vrefn_src refn_s 0 0.5
rrefn refn_s refn 500

* the loop's strobe, 640 khz; inside a window each decision sees the ramp 2 mv further on, slow enough
* for the tap decoupling to recover from each kick as it does in the loop
vstrb strb_s 0 pulse(0 {vdd} 1u 1n 1n 480n 1562.5n)
rstrb strb_s strb 100

* 80 strobes across +-80 mv about each nominal threshold, two strobes between windows
vvp vp_s 0 pwl(
+ 0 0.9 1.0000u 0.517143 126.0000u 0.597143 129.1250u 0.631429
+ 254.1250u 0.711429 257.2500u 0.745714 382.2500u 0.825714 385.3750u 0.860000
+ 510.3750u 0.940000 513.5000u 0.974286 638.5000u 1.054286 641.6250u 1.088571
+ 766.6250u 1.168571 769.7500u 1.202857 894.7500u 1.282857)
rvp vp_s vp 3k
vvn vn_s 0 pwl(
+ 0 0.9 1.0000u 1.282857 126.0000u 1.202857 129.1250u 1.168571
+ 254.1250u 1.088571 257.2500u 1.054286 382.2500u 0.974286 385.3750u 0.940000
+ 510.3750u 0.860000 513.5000u 0.825714 638.5000u 0.745714 641.6250u 0.711429
+ 766.6250u 0.631429 769.7500u 0.597143 894.7500u 0.517143)
rvn vn_s vn 3k
* v2's own load in phi1, an estimate: cf2 and the ota2 output
cvp vp 0 0.5p
cvn vn 0 0.5p

xq vp vn refp refn strb t0 t1 t2 t3 t4 t5 t6 vdd 0 quantizer

* dac driver inputs
xln0 tl0 t0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp0 tl0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 tl1 t1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp1 tl1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln2 tl2 t2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp2 tl2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln3 tl3 t3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp3 tl3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln4 tl4 t4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp4 tl4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln5 tl5 t5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp5 tl5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln6 tl6 t6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp6 tl6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.option method=gear
.control
set num_threads=1
save strb refp refn vp_s vn_s t0 t1 t2 t3 t4 t5 t6
tran 1n 897.9u 0 20n
let vin = v(vp_s) - v(vn_s)
set wr_singlescale
set wr_vecnames
wrdata trips.txt v(strb) v(refp) v(refn) vin v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
