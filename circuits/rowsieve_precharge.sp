**************************************************************************
* rowsieve_precharge.sp  bitline precharge and equalizer
**************************************************************************

.subckt rowsieve_precharge bl blb pch_b vdd

* precharge
xpbl   bl   pch_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ 40 fF from 0 V to vdd - 50 mV in 1.6 ns at 1.62 V and -40 C, half of the 3 ns budget
xpblb  blb  pch_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* equalizer
xeq    bl   pch_b blb  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, the pair is within 10 mV before either line is within 50 mV of vdd

.ends rowsieve_precharge
