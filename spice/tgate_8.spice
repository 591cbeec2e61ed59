.subckt tgate_8 a b en enb vdd vss
* low-vt pair because at ss, 1.62 V, -40 C standard devices have no overdrive near mid-rail
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
