.subckt bias ib1 ib2 ib3 vdd vss

* constant-gm core
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching and low lambda
xn2a pg nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four copies of xn1, ratio 4
xn2b pg nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2c pg nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2d pg nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr ns vss vss sky130_fd_pr__res_high_po w=0.35 l=78 $ about 80 kohm, 1.1 uA at tt
xp1 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low vdsat, long for matching
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xp1

* cascode gate
xn3 pc nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of xn1, 0.27 uA
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, leaves 0.2 V or more across the mirror

* outputs
xo1 c1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xp1
xc1 ib1 pc c1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, low vdsat
xo2 c2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xp1
xc2 ib2 pc c2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, low vdsat
xo3 c3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xp1
xc3 ib3 pc c3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, low vdsat

* start-up
* the pull-up gate sits on nb, so it is nearly off once the core runs (under 0.1 uA at ff_hot)
xs2a sm nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series
xs2b su nb sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 su nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once nb is up
xs1 pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick, low leakage when off
xs4 pc su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the cascodes at start

* wire loads
cw1 nb vss 2f
cw2 pg vss 5f
cw3 pc vss 5f
cw4 su vss 2f
cw5 ns vss 2f
cw6 sm vss 1f
cw7 c1 vss 1f
cw8 c2 vss 1f
cw9 c3 vss 1f
.ends
