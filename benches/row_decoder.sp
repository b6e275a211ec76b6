* far-end wordline rise and fall from wl_en, rowsieve_row_decoder into the bank's wordline load
.include ../circuits/rowsieve_row_decoder.sp

* Rows 7, 8, 0 and 15 are selected in turn, one access every 5 ns, and the
* figure is the slowest of the four. Rows 7 and 8 are an inner pair, one of
* each mirrored orientation, with the heaviest wordline; 0 and 15 are the
* end rows, at the ends of the predecode lines. The fall from the wl_en
* edge that ends each access is printed as far_end_fall_ns, and is no row.

* ------------------------------------------------------------------------
* wordline of the bank, decoder end to column 15
* ------------------------------------------------------------------------
* Each section is one column: the strap resistor that rowsieve_bank.sp puts
* at every column edge, the column's wire capacitance and the gates of its
* two access devices, whose bitlines are precharged to vdd. The wire per
* column follows the corner as the macro sees it: the configuration's
* corner params give wl_wire on rows 1 to 14 and wl_wire_row0 and
* wl_wire_row15 on the end rows, which have no neighbour strap beyond them.
.subckt wordline_ladder near far vdd vss cw={wl_wire}
r0   near n0  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r1   n0   n1  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r2   n1   n2  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r3   n2   n3  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r4   n3   n4  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r5   n4   n5  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r6   n5   n6  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r7   n6   n7  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r8   n7   n8  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r9   n8   n9  sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r10  n9   n10 sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r11  n10  n11 sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r12  n11  n12 sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r13  n12  n13 sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r14  n13  n14 sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
r15  n14  far sky130_fd_pr__res_generic_m1 w=0.28 l=0.400
c0   n0   vss {cw}
c1   n1   vss {cw}
c2   n2   vss {cw}
c3   n3   vss {cw}
c4   n4   vss {cw}
c5   n5   vss {cw}
c6   n6   vss {cw}
c7   n7   vss {cw}
c8   n8   vss {cw}
c9   n9   vss {cw}
c10  n10  vss {cw}
c11  n11  vss {cw}
c12  n12  vss {cw}
c13  n13  vss {cw}
c14  n14  vss {cw}
c15  far  vss {cw}
xl0  vdd n0  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr0  vdd n0  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl1  vdd n1  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr1  vdd n1  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl2  vdd n2  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr2  vdd n2  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl3  vdd n3  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr3  vdd n3  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl4  vdd n4  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr4  vdd n4  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl5  vdd n5  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr5  vdd n5  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl6  vdd n6  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr6  vdd n6  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl7  vdd n7  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr7  vdd n7  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl8  vdd n8  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr8  vdd n8  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl9  vdd n9  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr9  vdd n9  vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl10 vdd n10 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr10 vdd n10 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl11 vdd n11 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr11 vdd n11 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl12 vdd n12 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr12 vdd n12 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl13 vdd n13 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr13 vdd n13 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl14 vdd n14 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr14 vdd n14 vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xl15 vdd far vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
xr15 vdd far vdd vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.14 as=0.14 pd=1.54 ps=1.54
.ends wordline_ladder

* ------------------------------------------------------------------------
* supplies and stimulus
* ------------------------------------------------------------------------
vdd    vdd   0  {vdd}

* address through 1 kOhm, settled 1.5 ns before each rising edge: rows 7, 8, 0, 15
va0    a0_s  0  pwl(0n {vdd} 5.5n {vdd} 5.6n 0 10.5n 0 10.6n 0 15.5n 0 15.6n {vdd})
ra0    a0_s  a0   1k
va1    a1_s  0  pwl(0n {vdd} 5.5n {vdd} 5.6n 0 10.5n 0 10.6n 0 15.5n 0 15.6n {vdd})
ra1    a1_s  a1   1k
va2    a2_s  0  pwl(0n {vdd} 5.5n {vdd} 5.6n 0 10.5n 0 10.6n 0 15.5n 0 15.6n {vdd})
ra2    a2_s  a2   1k
va3    a3_s  0  pwl(0n 0 5.5n 0 5.6n {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd})
ra3    a3_s  a3   1k

* clock high for 2.5 ns of every 5 ns, through 1 kOhm
vck    ck_s  0  pwl(0n 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 7n 0 7.1n {vdd} 9.5n {vdd} 9.6n 0 12n 0 12.1n {vdd} 14.5n {vdd} 14.6n 0 17n 0 17.1n {vdd} 19.5n {vdd} 19.6n 0)
rck    ck_s  ck   1k

* ------------------------------------------------------------------------
* wl_en gate and driver as in rowsieve_control.sp, the cut held off
* ------------------------------------------------------------------------
xwln1  wlen_b ck  wln  0    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwln2  wln  vdd   0    0    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwlp1  wlen_b ck  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwlp2  wlen_b vdd vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwlin  wl_en wlen_b 0  0    sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwlip  wl_en wlen_b vdd vdd sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* metal-3 route of wl_en to the predecoders, the macro's estimate
cwlen  wl_en 0  9f

* ------------------------------------------------------------------------
* decoder and its sixteen wordlines
* ------------------------------------------------------------------------
xdec   a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+      vdd 0 rowsieve_row_decoder
xrow0  wl0  far0  vdd 0 wordline_ladder cw={wl_wire_row0}
xrow1  wl1  far1  vdd 0 wordline_ladder
xrow2  wl2  far2  vdd 0 wordline_ladder
xrow3  wl3  far3  vdd 0 wordline_ladder
xrow4  wl4  far4  vdd 0 wordline_ladder
xrow5  wl5  far5  vdd 0 wordline_ladder
xrow6  wl6  far6  vdd 0 wordline_ladder
xrow7  wl7  far7  vdd 0 wordline_ladder
xrow8  wl8  far8  vdd 0 wordline_ladder
xrow9  wl9  far9  vdd 0 wordline_ladder
xrow10 wl10 far10 vdd 0 wordline_ladder
xrow11 wl11 far11 vdd 0 wordline_ladder
xrow12 wl12 far12 vdd 0 wordline_ladder
xrow13 wl13 far13 vdd 0 wordline_ladder
xrow14 wl14 far14 vdd 0 wordline_ladder
xrow15 wl15 far15 vdd 0 wordline_ladder cw={wl_wire_row15}

.save v(vdd) v(wl_en) v(far0) v(far7) v(far8) v(far15)
.tran 2p 21n

.control
run

meas tran vsup find v(vdd) at=1n
let half = vsup/2

* each row's far end after its own wl_en edge; a row that never rises
* leaves its measure empty and voids the run
meas tran rise7  trig v(wl_en) val=$&half rise=1 targ v(far7)  val=$&half rise=1 td=2n
meas tran rise8  trig v(wl_en) val=$&half rise=2 targ v(far8)  val=$&half rise=1 td=7n
meas tran rise0  trig v(wl_en) val=$&half rise=3 targ v(far0)  val=$&half rise=1 td=12n
meas tran rise15 trig v(wl_en) val=$&half rise=4 targ v(far15) val=$&half rise=1 td=17n

let inner = (rise7 + rise8 + abs(rise7 - rise8))/2
let ends = (rise0 + rise15 + abs(rise0 - rise15))/2
let far_end_ns = 1e9*(inner + ends + abs(inner - ends))/2
let row7_ns = 1e9*rise7
let row8_ns = 1e9*rise8
let row0_ns = 1e9*rise0
let row15_ns = 1e9*rise15
print far_end_ns
print row7_ns
print row8_ns
print row0_ns
print row15_ns

* wordline fall, each row's far end after the wl_en edge that ends its read
meas tran fall7  trig v(wl_en) val=$&half fall=1 targ v(far7)  val=$&half fall=1 td=2n
meas tran fall8  trig v(wl_en) val=$&half fall=2 targ v(far8)  val=$&half fall=1 td=7n
meas tran fall0  trig v(wl_en) val=$&half fall=3 targ v(far0)  val=$&half fall=1 td=12n
meas tran fall15 trig v(wl_en) val=$&half fall=4 targ v(far15) val=$&half fall=1 td=17n

let inner_fall = (fall7 + fall8 + abs(fall7 - fall8))/2
let ends_fall = (fall0 + fall15 + abs(fall0 - fall15))/2
let far_end_fall_ns = 1e9*(inner_fall + ends_fall + abs(inner_fall - ends_fall))/2
print far_end_fall_ns
.endc

.end
