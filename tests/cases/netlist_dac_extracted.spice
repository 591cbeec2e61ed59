X0 tpp dp0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 tpn dn0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 tpp bpp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 tpp dp1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 tpn dn1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 dp0 tpp 1.2e-15
