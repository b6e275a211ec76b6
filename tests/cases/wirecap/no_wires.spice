* small_cell, extracted by Magic
.subckt small_cell a b vdd vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
.ends
