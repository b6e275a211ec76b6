* tiny, extracted by Magic
.subckt tiny in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.84 l=0.15
X2 x1_n out vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Cw0 in out 2e-16
Cw1 in vss 1.5e-15
Cw2 out vss 2e-15
Cw3 out x1_n 4e-16
Cw4 vdd vss 3e-15
.ends tiny
