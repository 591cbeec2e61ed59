X17 tpn dn1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw3 dp0 tpp 1.2e-15
X9 tpp dp1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X40 tpp bpp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 tpn dn0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 tpp dp0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
