.subckt quantizer vp vn vrefp vrefn clk t0 t1 t2 t3 t4 t5 t6 vdd vss

* reference ladder
xr1 vrefn tap1 vss sky130_fd_pr__res_high_po w=0.35 l=27 $ about 28 kohm, 2 uA from 0.8 V
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr11 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr12 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr13 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr14 tap13 vrefp vss sky130_fd_pr__res_high_po w=0.35 l=27

* tap decoupling against comparator kickback
xd1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, keeps the tap within a few mV at the strobe
xd3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xd5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xd7 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xd9 tap9 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xd11 tap11 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xd13 tap13 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* comparators, threshold (i-3)*0.2286 V on v(vp)-v(vn)
xc0 vp vn tap1 tap13 clk t0 tb0 vdd vss comparator
xc1 vp vn tap3 tap11 clk t1 tb1 vdd vss comparator
xc2 vp vn tap5 tap9 clk t2 tb2 vdd vss comparator
xc3 vp vn tap7 tap7 clk t3 tb3 vdd vss comparator
xc4 vp vn tap9 tap5 clk t4 tb4 vdd vss comparator
xc5 vp vn tap11 tap3 clk t5 tb5 vdd vss comparator
xc6 vp vn tap13 tap1 clk t6 tb6 vdd vss comparator

* wire loads
cwtap1 tap1 vss 2f
cwtap2 tap2 vss 2f
cwtap3 tap3 vss 2f
cwtap4 tap4 vss 2f
cwtap5 tap5 vss 2f
cwtap6 tap6 vss 2f
cwtap7 tap7 vss 2f
cwtap8 tap8 vss 2f
cwtap9 tap9 vss 2f
cwtap10 tap10 vss 2f
cwtap11 tap11 vss 2f
cwtap12 tap12 vss 2f
cwtap13 tap13 vss 2f
cwvp vp vss 10f
cwvn vn vss 10f
cwclk clk vss 10f
.ends
