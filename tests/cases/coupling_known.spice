* Extracted netlist with known couplings
.subckt hilweigh_cdac topp topn bottom_p1 bottom_n1 vcm
X0 topp bottom_p1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 vcm vcm sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 bottom_p1 topp 0.02f
Cw1 topp bottom_p1 1e-17
Cw2 topn bottom_n1 7.5e-17
Cw3 bottom_n1 vcm
+ 2.5f
.ends hilweigh_cdac
