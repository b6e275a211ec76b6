**************************************************************************
* rowsieve_row_decoder.sp  static NAND row decoder, 16 wordlines
**************************************************************************

* wl_en enters the a0/a1 predecoder alone, so every wordline stays low
* while the address latches are open and the a2/a3 outputs move.

.subckt rowsieve_row_decoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* ------------------------------------------------------------------------
* address complements
* ------------------------------------------------------------------------
xi0n   a0_b a0    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, settles in the low phase
xi0p   a0_b a0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n   a1_b a1    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p   a1_b a1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n   a2_b a2    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p   a2_b a2    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n   a3_b a3    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p   a3_b a3    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------
* a0/a1 predecoder, NAND3 with wl_en nearest the output
* ------------------------------------------------------------------------
xa0n1  pa0_b wl_en sa0  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, each three times the inverter nfet
xa0n2  sa0  a1_b  ta0  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa0n3  ta0  a0_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa0p1  pa0_b wl_en vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68 um, the wordline must fall as fast as it rises so the read window ends at the cut
xa0p2  pa0_b a1_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa0p3  pa0_b a0_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xa1n1  pa1_b wl_en sa1  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa1n2  sa1  a1_b  ta1  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa1n3  ta1  a0    vss  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa1p1  pa1_b wl_en vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xa1p2  pa1_b a1_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa1p3  pa1_b a0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xa2n1  pa2_b wl_en sa2  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa2n2  sa2  a1    ta2  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa2n3  ta2  a0_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa2p1  pa2_b wl_en vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xa2p2  pa2_b a1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2p3  pa2_b a0_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xa3n1  pa3_b wl_en sa3  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa3n2  sa3  a1    ta3  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa3n3  ta3  a0    vss  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xa3p1  pa3_b wl_en vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xa3p2  pa3_b a1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa3p3  pa3_b a0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* a0/a1 predecoder outputs, each device folded into two equal fingers
xpa0n1 pa0  pa0_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ half the pfet, since the falling pa ends the row
xpa0n2 pa0  pa0_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa0p1 pa0  pa0_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 3.36 um, four row NAND2 gates and about 13 fF of line
xpa0p2 pa0  pa0_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpa1n1 pa1  pa1_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa1n2 pa1  pa1_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa1p1 pa1  pa1_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpa1p2 pa1  pa1_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpa2n1 pa2  pa2_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa2n2 pa2  pa2_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa2p1 pa2  pa2_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpa2p2 pa2  pa2_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpa3n1 pa3  pa3_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa3n2 pa3  pa3_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa3p1 pa3  pa3_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpa3p2 pa3  pa3_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ------------------------------------------------------------------------
* a2/a3 predecoder, NAND2
* ------------------------------------------------------------------------
xb0n1  pb0_b a3_b  sb0  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ off the critical edge, settles in the low phase
xb0n2  sb0  a2_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb0p1  pb0_b a3_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb0p2  pb0_b a2_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xb1n1  pb1_b a3_b  sb1  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1n2  sb1  a2    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1p1  pb1_b a3_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1p2  pb1_b a2    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xb2n1  pb2_b a3    sb2  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2n2  sb2  a2_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2p1  pb2_b a3    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2p2  pb2_b a2_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xb3n1  pb3_b a3    sb3  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb3n2  sb3  a2    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb3p1  pb3_b a3    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb3p2  pb3_b a2    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* a2/a3 predecoder outputs
xpb0n  pb0  pb0_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four wordline NAND gates, not timing critical
xpb0p  pb0  pb0_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb1n  pb1  pb1_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb1p  pb1  pb1_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb2n  pb2  pb2_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb2p  pb2  pb2_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb3n  pb3  pb3_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb3p  pb3  pb3_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------
* wordline gates and drivers
* ------------------------------------------------------------------------
* Each row is a NAND2 of pa (late, nearest the output) and pb, then an
* inverter into the row. The driver is drawn as fingers of 1.0 um, the
* widest that fits the 1.92 um row, four for the pfet and two for the nfet.

xw0n1  wl0_b  pa0  sw0   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair into a 6 um driver
xw0n2  sw0    pb0  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw0p1a wl0_b  pa0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 1.68 um in two fingers, for the same fall
xw0p1b wl0_b  pa0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw0p2  wl0_b  pb0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd0n1  wl0    wl0_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 um in two fingers, for the same fall
xd0n2  wl0    wl0_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0p1  wl0    wl0_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 um, the 35 fF high-capacitance row to 50% in 0.45 ns from wl_en at ss_cold
xd0p2  wl0    wl0_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0p3  wl0    wl0_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0p4  wl0    wl0_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw1n1  wl1_b  pa1  sw1   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1n2  sw1    pb0  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1p1a wl1_b  pa1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw1p1b wl1_b  pa1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw1p2  wl1_b  pb0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1n1  wl1    wl1_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n2  wl1    wl1_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p1  wl1    wl1_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p2  wl1    wl1_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p3  wl1    wl1_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p4  wl1    wl1_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw2n1  wl2_b  pa2  sw2   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2n2  sw2    pb0  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2p1a wl2_b  pa2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw2p1b wl2_b  pa2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw2p2  wl2_b  pb0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n1  wl2    wl2_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n2  wl2    wl2_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p1  wl2    wl2_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p2  wl2    wl2_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p3  wl2    wl2_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p4  wl2    wl2_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw3n1  wl3_b  pa3  sw3   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw3n2  sw3    pb0  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw3p1a wl3_b  pa3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw3p1b wl3_b  pa3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw3p2  wl3_b  pb0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3n1  wl3    wl3_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n2  wl3    wl3_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p1  wl3    wl3_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p2  wl3    wl3_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p3  wl3    wl3_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p4  wl3    wl3_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw4n1  wl4_b  pa0  sw4   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw4n2  sw4    pb1  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw4p1a wl4_b  pa0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw4p1b wl4_b  pa0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw4p2  wl4_b  pb1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4n1  wl4    wl4_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n2  wl4    wl4_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4p1  wl4    wl4_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4p2  wl4    wl4_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4p3  wl4    wl4_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4p4  wl4    wl4_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw5n1  wl5_b  pa1  sw5   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw5n2  sw5    pb1  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw5p1a wl5_b  pa1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw5p1b wl5_b  pa1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw5p2  wl5_b  pb1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd5n1  wl5    wl5_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5n2  wl5    wl5_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5p1  wl5    wl5_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5p2  wl5    wl5_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5p3  wl5    wl5_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5p4  wl5    wl5_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw6n1  wl6_b  pa2  sw6   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw6n2  sw6    pb1  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw6p1a wl6_b  pa2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw6p1b wl6_b  pa2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw6p2  wl6_b  pb1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd6n1  wl6    wl6_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6n2  wl6    wl6_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6p1  wl6    wl6_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6p2  wl6    wl6_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6p3  wl6    wl6_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6p4  wl6    wl6_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw7n1  wl7_b  pa3  sw7   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw7n2  sw7    pb1  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw7p1a wl7_b  pa3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw7p1b wl7_b  pa3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw7p2  wl7_b  pb1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd7n1  wl7    wl7_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7n2  wl7    wl7_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7p1  wl7    wl7_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7p2  wl7    wl7_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7p3  wl7    wl7_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7p4  wl7    wl7_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw8n1  wl8_b  pa0  sw8   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw8n2  sw8    pb2  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw8p1a wl8_b  pa0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw8p1b wl8_b  pa0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw8p2  wl8_b  pb2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd8n1  wl8    wl8_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8n2  wl8    wl8_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8p1  wl8    wl8_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8p2  wl8    wl8_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8p3  wl8    wl8_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8p4  wl8    wl8_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw9n1  wl9_b  pa1  sw9   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw9n2  sw9    pb2  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw9p1a wl9_b  pa1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw9p1b wl9_b  pa1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw9p2  wl9_b  pb2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd9n1  wl9    wl9_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9n2  wl9    wl9_b vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9p1  wl9    wl9_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9p2  wl9    wl9_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9p3  wl9    wl9_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9p4  wl9    wl9_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw10n1 wl10_b pa2  sw10  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw10n2 sw10   pb2  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw10p1a wl10_b pa2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw10p1b wl10_b pa2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw10p2 wl10_b pb2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd10n1 wl10   wl10_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd10n2 wl10   wl10_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd10p1 wl10   wl10_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd10p2 wl10   wl10_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd10p3 wl10   wl10_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd10p4 wl10   wl10_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw11n1 wl11_b pa3  sw11  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw11n2 sw11   pb2  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw11p1a wl11_b pa3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw11p1b wl11_b pa3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw11p2 wl11_b pb2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd11n1 wl11   wl11_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd11n2 wl11   wl11_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd11p1 wl11   wl11_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd11p2 wl11   wl11_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd11p3 wl11   wl11_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd11p4 wl11   wl11_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw12n1 wl12_b pa0  sw12  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw12n2 sw12   pb3  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw12p1a wl12_b pa0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw12p1b wl12_b pa0  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw12p2 wl12_b pb3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd12n1 wl12   wl12_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12n2 wl12   wl12_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12p1 wl12   wl12_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12p2 wl12   wl12_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12p3 wl12   wl12_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12p4 wl12   wl12_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw13n1 wl13_b pa1  sw13  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw13n2 sw13   pb3  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw13p1a wl13_b pa1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw13p1b wl13_b pa1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw13p2 wl13_b pb3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd13n1 wl13   wl13_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd13n2 wl13   wl13_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd13p1 wl13   wl13_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd13p2 wl13   wl13_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd13p3 wl13   wl13_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd13p4 wl13   wl13_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw14n1 wl14_b pa2  sw14  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw14n2 sw14   pb3  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw14p1a wl14_b pa2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw14p1b wl14_b pa2  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw14p2 wl14_b pb3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd14n1 wl14   wl14_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd14n2 wl14   wl14_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd14p1 wl14   wl14_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd14p2 wl14   wl14_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd14p3 wl14   wl14_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd14p4 wl14   wl14_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xw15n1 wl15_b pa3  sw15  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw15n2 sw15   pb3  vss   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw15p1a wl15_b pa3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw15p1b wl15_b pa3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw15p2 wl15_b pb3  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd15n1 wl15   wl15_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd15n2 wl15   wl15_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd15p1 wl15   wl15_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd15p2 wl15   wl15_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd15p3 wl15   wl15_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd15p4 wl15   wl15_b vdd vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rowsieve_row_decoder
