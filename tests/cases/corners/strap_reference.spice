* strap, extracted by Magic
.subckt strap a b vss
R0 a b sky130_fd_pr__res_generic_m1 w=0.28 l=0.4
X0 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 a vss 2e-16
Cw1 net_0_15_0_27_m1 vss 3e-17
Cw2 net_0_15_0_27_m1 a 1e-18
Rfloat0 net_0_15_0_27_m1 0 1e15
.ends strap
