**************************************************************************
* rowsieve_sense_amp.sp  StrongARM latch sense amplifier
**************************************************************************

.include rowsieve_sizes.sp

* outp ends high when inp is above inn. Both outputs and both inner
* nodes are reset high while se is low.

.subckt rowsieve_sense_amp inp inn se outp outn vdd vss

* tail
xtail  tail se   vss  vss  sky130_fd_pr__nfet_01v8  w={sa_tail_w} l={sa_tail_l} ad={0.29*sa_tail_w} as={0.29*sa_tail_w} pd={2*sa_tail_w+0.58} ps={2*sa_tail_w+0.58}  $ resolve time at ss_hot

* input pair
xin1   n1   inp  tail vss  sky130_fd_pr__nfet_01v8  w={sa_in_w} l={sa_in_l} ad={0.29*sa_in_w} as={0.29*sa_in_w} pd={2*sa_in_w+0.58} ps={2*sa_in_w+0.58}  $ area for offset sigma under 12 mV
xin2   n2   inn  tail vss  sky130_fd_pr__nfet_01v8  w={sa_in_w} l={sa_in_l} ad={0.29*sa_in_w} as={0.29*sa_in_w} pd={2*sa_in_w+0.58} ps={2*sa_in_w+0.58}

* cross-coupled NMOS
xln1   outn outp n1   vss  sky130_fd_pr__nfet_01v8  w={sa_latch_w} l={sa_latch_l} ad={0.29*sa_latch_w} as={0.29*sa_latch_w} pd={2*sa_latch_w+0.58} ps={2*sa_latch_w+0.58}  $ second offset term, kept near the input pair's area
xln2   outp outn n2   vss  sky130_fd_pr__nfet_01v8  w={sa_latch_w} l={sa_latch_l} ad={0.29*sa_latch_w} as={0.29*sa_latch_w} pd={2*sa_latch_w+0.58} ps={2*sa_latch_w+0.58}

* cross-coupled PMOS
xlp1   outn outp vdd  vdd  sky130_fd_pr__pfet_01v8  w={sa_latch_w} l={sa_latch_l} ad={0.29*sa_latch_w} as={0.29*sa_latch_w} pd={2*sa_latch_w+0.58} ps={2*sa_latch_w+0.58}
xlp2   outp outn vdd  vdd  sky130_fd_pr__pfet_01v8  w={sa_latch_w} l={sa_latch_l} ad={0.29*sa_latch_w} as={0.29*sa_latch_w} pd={2*sa_latch_w+0.58} ps={2*sa_latch_w+0.58}

* reset
xrp1   outn se   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ restores in the 10 ns low phase
xrp2   outp se   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp3   n1   se   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inner nodes too, so no charge is left from the last read
xrp4   n2   se   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Dummy gates at the outer edges of the input pair, the NMOS latch and the
* resets share n1 or n2 with the device beside them, so each is a device of
* its own, held off. Its drain is that neighbour's diffusion, whose area the
* neighbour already carries. The PMOS latch's dummies have every terminal on
* vdd and are left out, as LVS drops them.
xdin1  n1   vss  vss  vss  sky130_fd_pr__nfet_01v8  w={sa_in_w} l={sa_in_l} ad=0 as={0.29*sa_in_w} pd=0 ps={2*sa_in_w+0.58}
xdin2  n2   vss  vss  vss  sky130_fd_pr__nfet_01v8  w={sa_in_w} l={sa_in_l} ad=0 as={0.29*sa_in_w} pd=0 ps={2*sa_in_w+0.58}
xdln1  n1   vss  vss  vss  sky130_fd_pr__nfet_01v8  w={sa_latch_w} l={sa_latch_l} ad=0 as={0.29*sa_latch_w} pd=0 ps={2*sa_latch_w+0.58}
xdln2  n2   vss  vss  vss  sky130_fd_pr__nfet_01v8  w={sa_latch_w} l={sa_latch_l} ad=0 as={0.29*sa_latch_w} pd=0 ps={2*sa_latch_w+0.58}
xdrp1  n1   vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42
xdrp2  n2   vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0 as=0.12 pd=0 ps=1.42

.ends rowsieve_sense_amp
