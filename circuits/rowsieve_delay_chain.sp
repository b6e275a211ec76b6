**************************************************************************
* rowsieve_delay_chain.sp  wordline cut delay, two inverters
**************************************************************************

* The chain ends the read wordline, so it sets the read window. The rising
* edge is carried by the long nfet of the first stage with its gate load,
* so the delay grows with the cell's at the slow nfet corners. The window
* is set by a cell 4 sigma weak in read current on an inner row at ss_cold
* with the wire capacitance at the kit's high corner, which must still
* split 100 mV (123 mV at 0.33 um, 93 mV at 0.3 um). Its raised threshold
* costs it far more than its share of current, because the cut comes soon
* after the far end of the row has risen.

.subckt rowsieve_delay_chain in out vdd vss

* stage 1
xn1    mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.33 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, sets the delay with the gate load below
xp1    mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ fast reset edge
xc1    vss  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ gate load

* stage 2, into the cut gate
xn2    out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2    out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ strong, keeps the pfet out of the delay

.ends rowsieve_delay_chain
