* strap at one style
.subckt strap a_10_20# a_30_40# vss
R0 a_10_20# a_30_40# sky130_fd_pr__res_generic_m1 w=0.28 l=0.4
X0 a_30_40# a_10_20# vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 a_10_20# vss 0.25f
C1 m1_30_54# vss 0.04f
C2 m1_30_54# a_10_20# 0.002f
.ends strap
