**************************************************************************
* rowsieve_data_io.sp  din latch, output latch and dout buffer
**************************************************************************

* outp and outn each see one equal inverter, never a latch gate. A latch
* gate's input capacitance follows the data it holds, which gave the
* amplifier a mean offset of about 16 mV towards the last decision. The
* winning output sags to about 1.1 V at 1.62 V before it recovers, so the
* inverters have a low switching point.

.subckt rowsieve_data_io d td tsel tsel_b lt lt_b outp outn wd wdb q rdq vdd vss

* ------------------------------------------------------------------------
* pin/test select
* ------------------------------------------------------------------------
xmdn   d      tsel_b mux    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, drives one latch gate
xmdp   d      tsel   mux    vdd    sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn   td     tsel   mux    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp   td     tsel_b mux    vdd    sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* din latch, transparent while lt is high
* ------------------------------------------------------------------------
xlgn   mux    lt     din    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static input settled 1.5 ns before the edge
xlgp   mux    lt_b   din    vdd    sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* forward inverter
xlfn   din_b  din    vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, loads only the feedback and one output inverter
xlfp   din_b  din    vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the nfet for a mid-rail threshold

* clocked feedback, on while lt is low
xlbp1  fbp    din_b  vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, holds a node with no contention
xlbp2  din    lt     fbp    vdd    sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbn2  din    lt_b   fbn    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbn1  fbn    din_b  vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* write data drivers, both held low through a read by rdq
xwdbn1 wdb    din    vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ one write driver gate, released at the rising edge of a write
xwdbn2 wdb    rdq    vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwdbp1 wdb    rdq    wdbm   vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice the inverter's 0.84 pfet
xwdbp2 wdbm   din    vdd    vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xwdn1  wd     din_b  vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwdn2  wd     rdq    vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwdp1  wd     din_b  wdm    vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xwdp2  wdm    rdq    vdd    vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ------------------------------------------------------------------------
* output set-reset latch, set by outn low, reset by outp low
* ------------------------------------------------------------------------
xisn   set    outn   vss    vss    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ strong nfet, switching point near 0.7 V below the sag
xisp   set    outn   vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.21 as=0.21 pd=1.93 ps=1.93  $ switching point stays under the sag, set rises within the 0.6 ns data out at ss_cold
xirn   reset  outp   vss    vss    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ mirror of the set inverter
xirp   reset  outp   vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.21 as=0.21 pd=1.93 ps=1.93

* NOR pair
xsn1   data_b set    vss    vss    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ latch and dout buffer within 0.6 ns at ss_hot
xsn2   data_b data   vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp1   data_b set    sp     vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice the single device
xsp2   sp     data   vdd    vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

xrn1   data   reset  vss    vss    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn2   data   data_b vss    vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp1   data   reset  rp     vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrp2   rp     data_b vdd    vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ------------------------------------------------------------------------
* dout buffer
* ------------------------------------------------------------------------
xb1n   qpre   data   vss    vss    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fan-out of about 3 into the output stage
xb1p   qpre   data   vdd    vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xb2n   q      qpre   vss    vss    sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ edges under 0.3 ns into 22 fF at ss_hot
* The output pfet is drawn as two fingers of 2.0 um, the tallest device
* row of the drawn data path, on a shared drain.
xb2p1  q      qpre   vdd    vdd    sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet, 4.0 um in all
xb2p2  q      qpre   vdd    vdd    sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rowsieve_data_io
