**************************************************************************
* long_first_stage.sp  delay chain with a long first nfet
**************************************************************************

* The chain with its first nfet 0.3 um long and a gate load, as the macro
* had it before its weak-cell window. Kept for the wire capacitance record
* only.

.subckt rowsieve_delay_chain in out vdd vss

* stage 1
xn1    mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1    mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xc1    vss  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26

* stage 2, into the cut gate
xn2    out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2    out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends rowsieve_delay_chain
