**************************************************************************
* rowsieve_control.sp  clocking, input latches and access timing
**************************************************************************

* Precharge and every input latch open only from the delayed falling
* edge (ckd), so the wordline and wen are off before a new address or
* new data can arrive. se is gated by ck itself, which keeps it low in
* the low phase whatever the open we latch carries.
*
* In a read the delay chain ends the wordline, and se fires only once a
* copy of the wordline's fall path has fallen, so the amplifier's kickback
* (0.35 to 0.73 V on the bitlines) never reaches a cell whose row is open.
* Isolating the amplifier instead would put two devices' charge injection
* and mismatch on its inputs and redraw the column; ending the row first
* keeps the amplifier as sized and costs only access time.

.subckt rowsieve_control clk ten a0 a1 a2 a3 we ta0 ta1 ta2 ta3 twe
+ la0 la1 la2 la3 tsel tsel_b ltw ltw_b pch_b wl_en wen se dly_in dly_out rdq vdd vss

* ------------------------------------------------------------------------
* clock buffers
* ------------------------------------------------------------------------
xckan  ckn  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ light pin load
xckap  ckn  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xckbn  ck   ckn  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ five gates and the ckd chain
xckbp  ck   ckn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30

* ------------------------------------------------------------------------
* delayed clock, five inverters to ckdn
* ------------------------------------------------------------------------
xd1n   d1   ck   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long devices, ordering margin over the wordline fall
xd1p   d1   ck   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1c   vss  d1   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate load
xd2n   d2   d1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p   d2   d1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2c   vss  d2   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n   d3   d2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p   d3   d2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3c   vss  d3   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n   d4   d3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p   d4   d3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4c   vss  d4   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5n   ckdn d4   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5p   ckdn d4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------
* open phase, high from the delayed falling edge to the rising edge
* ------------------------------------------------------------------------
* nd is high while ck or ckd is high: it rises straight from the clock
* pin at the rising edge and falls only after ckd has fallen.

xndn1  nd   ckn  ndm  vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, drives three inverters
xndn2  ndm  ckdn vss  vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xndp1  nd   ckn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ closes the latches at the rising edge
xndp2  nd   ckdn vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* address and we latch clocks
xltn   lt   nd   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ five latches, closes within the 0.5 ns hold
xltp   lt   nd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xlbn   lt_b lt   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbp   lt_b lt   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* din latch clocks, open only while the we latch holds a write, so the data
* paths stay closed whatever the d pins do in a read
xlwn1  ltw  nd   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 16 latches and the spine, closes with lt
xlwn2  ltw  rd   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlwp1  lwm  nd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62  $ series pair, opens well within the 1.5 ns setup
xlwp2  ltw  rd   lwm  vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xlwbn  ltw_b ltw vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlwbp  ltw_b ltw vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* write data gate, low only in the high phase of a write
* rdq holds the data paths' wd and wdb low except while a write drives the
* bitlines. It rises at the write's falling edge, so in a read that follows
* a write wd and wdb have settled long before the wordline opens.
xrqn1  rqx  ck   rqm  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NAND2 of ck and the we latch
xrqn2  rqm  wel  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrqp1  rqx  ck   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrqp2  rqx  wel  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrqin  rqx_b rqx vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrqip  rqx_b rqx vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrqdn  rdq  rqx_b vss vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 32 NOR inputs and the spine, about 110 fF, only in writes
xrqdp  rdq  rqx_b vdd vdd  sky130_fd_pr__pfet_01v8  w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
xpcan  pn   nd   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpcap  pn   nd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpcbn  pch_b pn  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 48 precharge gates, about 60 fF with the spine
xpcbp  pch_b pn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ off before the wordline rises

* ------------------------------------------------------------------------
* test select
* ------------------------------------------------------------------------
xtsan  tsel_b ten  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 21 muxes, static within a test
xtsap  tsel_b ten  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xtsbn  tsel tsel_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsbp  tsel tsel_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ------------------------------------------------------------------------
* pin/test latches, transparent while lt is high
* ------------------------------------------------------------------------
* a0
x0mpn  a0   tsel_b m0   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, drives one inverter
x0mpp  a0   tsel   m0   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x0mtn  ta0  tsel   m0   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x0mtp  ta0  tsel_b m0   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x0in   m0_b m0     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x0ip   m0_b m0     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
x0gn   m0_b lt     s0   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x0gp   m0_b lt_b   s0   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x0on   la0  s0     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ one inverter and two NAND gates in the decoder
x0op   la0  s0     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
x0fp1  f0p  la0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clocked feedback, off while transparent
x0fp2  s0   lt     f0p  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x0fn2  s0   lt_b   f0n  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x0fn1  f0n  la0    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* a1
x1mpn  a1   tsel_b m1   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1mpp  a1   tsel   m1   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1mtn  ta1  tsel   m1   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1mtp  ta1  tsel_b m1   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1in   m1_b m1     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1ip   m1_b m1     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
x1gn   m1_b lt     s1   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1gp   m1_b lt_b   s1   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1on   la1  s1     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
x1op   la1  s1     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
x1fp1  f1p  la1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1fp2  s1   lt     f1p  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1fn2  s1   lt_b   f1n  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x1fn1  f1n  la1    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* a2
x2mpn  a2   tsel_b m2   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2mpp  a2   tsel   m2   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2mtn  ta2  tsel   m2   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2mtp  ta2  tsel_b m2   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2in   m2_b m2     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2ip   m2_b m2     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
x2gn   m2_b lt     s2   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2gp   m2_b lt_b   s2   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2on   la2  s2     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
x2op   la2  s2     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
x2fp1  f2p  la2    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2fp2  s2   lt     f2p  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2fn2  s2   lt_b   f2n  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x2fn1  f2n  la2    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* a3
x3mpn  a3   tsel_b m3   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3mpp  a3   tsel   m3   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3mtn  ta3  tsel   m3   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3mtp  ta3  tsel_b m3   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3in   m3_b m3     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3ip   m3_b m3     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
x3gn   m3_b lt     s3   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3gp   m3_b lt_b   s3   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3on   la3  s3     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
x3op   la3  s3     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
x3fp1  f3p  la3    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3fp2  s3   lt     f3p  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3fn2  s3   lt_b   f3n  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x3fn1  f3n  la3    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* we
x4mpn  we   tsel_b m4   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4mpp  we   tsel   m4   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4mtn  twe  tsel   m4   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4mtp  twe  tsel_b m4   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4in   m4_b m4     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4ip   m4_b m4     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
x4gn   m4_b lt     s4   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4gp   m4_b lt_b   s4   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4on   wel  s4     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ one NAND gate and one inverter
x4op   wel  s4     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
x4fp1  f4p  wel    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4fp2  s4   lt     f4p  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4fn2  s4   lt_b   f4n  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x4fn1  f4n  wel    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* read select
xrdn   rd   wel  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ the cut gate and the din latch clock
xrdp   rd   wel  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ------------------------------------------------------------------------
* wordline cut, ck and rd and the delayed wl_en edge
* ------------------------------------------------------------------------
xcut1  cut_b dly_out cm1 vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ latest input nearest the output
xcut2  cm1  rd   cm2  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xcut3  cm2  ck   vss  vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xcutp1 cut_b dly_out vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcutp2 cut_b rd   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcutp3 cut_b ck   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------
* copy of the wordline fall path, from the cut to a dummy row
* ------------------------------------------------------------------------
* Each stage copies a gate of the real path at half its width with half
* its load, so the dummy row falls with the wordlines at every corner for
* half the energy. The loads copy the decoder's drawn wire and the metal-3
* route of wl_en at the kit's high capacitance, so the copy is never the
* faster of the two. It falls only at the cut and rises at the falling
* edge after it, never at the rising edge.
*
* The dummy row carries half a real row's load at ss_cold: row 7 of the
* bank's high-capacitance extraction draws the charge of 53.5 fF, and
* xr6c with the detector's gates draws half of it.

* wlen_b gate
xr1n1  r1   cut_b rm1  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1n2  rm1  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1p   r1   cut_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wl_en inverter with four NAND3 inputs, the route and the decoder's wl_en wire
xr2n   r2   r1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr2p   r2   r1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2cn  vss  r2   vss  vss  sky130_fd_pr__nfet_01v8  w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xr2cp  vdd  r2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xr2cw  vss  r2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.95 l=1.0  ad=0.28 as=0.28 pd=2.48 ps=2.48  $ about 8 fF, half of 9 fF of route and 7.2 fF of decoder wire

* predecoder NAND3
xr3n1  r3   r2   rm3  vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xr3n2  rm3  vdd  rm4  vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xr3n3  rm4  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
xr3p   r3   r2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr3cw  vss  r3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half the pa_b wire

* predecoder output with four row NAND2 inputs and its line
xr4n   r4   r3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr4p   r4   r3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xr4cn  vss  r4   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4cp  vdd  r4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xr4cw  vss  r4   vss  vss  sky130_fd_pr__nfet_01v8  w=0.95 l=1.0  ad=0.28 as=0.28 pd=2.48 ps=2.48  $ half the 15.7 fF pa line

* row NAND2
xr5n1  r5   r4   rm5  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr5n2  rm5  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr5p   r5   r4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr5cw  vss  r5   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half the wl_b wire

* row driver into the dummy row
xr6n   rwl  r5   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr6p   rwl  r5   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr6c   vss  rwl  vss  vss  sky130_fd_pr__nfet_01v8  w=2.6  l=1.0  ad=0.75 as=0.75 pd=5.78 ps=5.78  $ with the detector's gates, half of 53.5 fF

* ------------------------------------------------------------------------
* sense enable, ck and the fallen dummy row
* ------------------------------------------------------------------------
xdetn  rwl_b rwl  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ switches near half supply, after the far end is below 10%
xdetp  rwl_b rwl  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

xsen1  sen  rwl_b sn1  vss  sky130_fd_pr__nfet_01v8  w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the se inverter directly
xsen2  sn1  ck   vss  vss  sky130_fd_pr__nfet_01v8  w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsep1  sen  rwl_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xsep2  sen  ck   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

* se driver
xse3n  se   sen  vss  vss  sky130_fd_pr__nfet_01v8  w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 16 sense amplifiers and the spine, about 150 fF
xse3p  se   sen  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ se 100 to 250 ps after the far end is below 10%, with the half-size copy

* ------------------------------------------------------------------------
* wordline enable, ended by the cut in a read
* ------------------------------------------------------------------------
xwln1  wlen_b ck  wln  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwln2  wln  cut_b vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwlp1  wlen_b ck  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwlp2  wlen_b cut_b vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwlin  wl_en wlen_b vss vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four NAND3 gates in the decoder
xwlip  wl_en wlen_b vdd vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay chain start, a copy of the wl_en gate that the cut does not end
xdin1  dlyin_b ck  dim  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdin2  dim  vdd   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdip1  dlyin_b ck  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdiin  dly_in dlyin_b vss vss sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiip  dly_in dlyin_b vdd vdd sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* write enable, ck and the we latch, once precharge is off
* ------------------------------------------------------------------------
* pch_b enters the NAND so that the drivers never fight the precharge and
* equalizer, which pch_b reaches 90% of vdd only about 100 ps after ck.
xwen1  wenn pch_b wem  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ latest input nearest the output
xwen2  wem  ck   wem2 vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwen3  wem2 wel  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwep1  wenn pch_b vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwep2  wenn ck   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwep3  wenn wel  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe1n  we1  wenn vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwe1p  we1  wenn vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe2n  we2  we1  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwe2p  we2  we1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwe3n  wen  we2  vss  vss  sky130_fd_pr__nfet_01v8  w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 32 write driver gates and the spine, about 50 fF
xwe3p  wen  we2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.0  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends rowsieve_control
