* small_cell, extracted by Magic
.subckt small_cell a b vdd vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 b a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X2 a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
R0 b vss 1k
Cw0 a vss 2e-15
Cw1 b a 0.5f
C2 b vdd 300a
.ends
