**************************************************************************
* rowsieve_delay_chain.sp  wordline cut delay, two inverters
**************************************************************************

* The chain ends the read wordline, so it sets the read window. The gate
* load on the first stage is the whole delay margin: without it the inner
* rows' far ends are still rising at the cut, and their split falls to
* about 100 mV at ss_cold with the wire capacitance at the kit's high
* corner. The first stage's long nfet was dropped, which keeps 150 mV for a
* nominal cell and 100 mV for one 4 sigma weak in read current there.

.subckt rowsieve_delay_chain in out vdd vss

* stage 1
xn1    mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, sets the delay with the gate load below
xp1    mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ fast reset edge
xc1    vss  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ gate load

* stage 2, into the cut gate
xn2    out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2    out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ strong, keeps the pfet out of the delay

.ends rowsieve_delay_chain
