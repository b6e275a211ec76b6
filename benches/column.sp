* column read, write and precharge timing, rowsieve_column with rowsieve_data_io
**************************************************************************
* column.sp  read, write and precharge timing of one column
**************************************************************************

.include ../circuits/rowsieve_column.sp
.include ../circuits/rowsieve_data_io.sp

* Cycles 1 and 2 fire se 1 ns after the wordline so that the bitline split
* is measured undisturbed. Later reads fire it 0.1 ns after the wordline.

* ------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0

* ------------------------------------------------------------------------
* control, each through 1 kOhm with 100 ps edges
* ------------------------------------------------------------------------
vpch   pch_s  0  pwl(0 0  20.1n 0  20.2n {vdd}  30.3n {vdd}  30.4n 0  40.1n 0  40.2n {vdd}  50.3n {vdd}  50.4n 0
+                 60.1n 0  60.2n {vdd}  70.3n {vdd}  70.4n 0  80.1n 0  80.2n {vdd}  90.3n {vdd}  90.4n 0
+                 100.1n 0  100.2n {vdd}  110.3n {vdd}  110.4n 0  120.1n 0  120.2n {vdd}  130.3n {vdd}  130.4n 0
+                 140.1n 0  140.2n {vdd}  150.3n {vdd}  150.4n 0  160.1n 0  160.2n {vdd}  170.3n {vdd}  170.4n 0)
rpch   pch_s  pch_b  1k

* x0 read in cycles 1, 6, 7 and written 1 in cycle 5, x1 read in 2, 4, 8 and written 0 in 3
vwl0   wl0_s  0  pwl(0 0  20.5n 0  20.6n {vdd}  21.8n {vdd}  21.9n 0  100.5n 0  100.6n {vdd}  110.0n {vdd}  110.1n 0
+                 120.5n 0  120.6n {vdd}  120.9n {vdd}  121.0n 0  140.5n 0  140.6n {vdd}  140.9n {vdd}  141.0n 0)
rwl0   wl0_s  wl0  1k
vwl1   wl1_s  0  pwl(0 0  40.5n 0  40.6n {vdd}  41.8n {vdd}  41.9n 0  60.5n 0  60.6n {vdd}  70.0n {vdd}  70.1n 0
+                 80.5n 0  80.6n {vdd}  80.9n {vdd}  81.0n 0  160.5n 0  160.6n {vdd}  160.9n {vdd}  161.0n 0)
rwl1   wl1_s  wl1  1k

vse    se_s   0  pwl(0 0  21.5n 0  21.6n {vdd}  30.0n {vdd}  30.1n 0  41.5n 0  41.6n {vdd}  50.0n {vdd}  50.1n 0
+                 80.6n 0  80.7n {vdd}  90.0n {vdd}  90.1n 0  120.6n 0  120.7n {vdd}  130.0n {vdd}  130.1n 0
+                 140.6n 0  140.7n {vdd}  150.0n {vdd}  150.1n 0  160.6n 0  160.7n {vdd}  170.0n {vdd}  170.1n 0)
rse    se_s   se   1k

vwen   wen_s  0  pwl(0 0  60.5n 0  60.6n {vdd}  70.0n {vdd}  70.1n 0  100.5n 0  100.6n {vdd}  110.0n {vdd}  110.1n 0)
rwen   wen_s  wen  1k

* din latch open in every low phase, closed at each rising edge
vlt    lt_s   0  pulse({vdd} 0 20n 0.1n 0.1n 10.2n 20n)
rlt    lt_s   lt   1k
vltb   ltb_s  0  pulse(0 {vdd} 20n 0.1n 0.1n 10.2n 20n)
rltb   ltb_s  lt_b 1k

* d and td change 0.5 ns after the edge that latches them
vd     d_s    0  pwl(0 0  60.5n 0  60.6n {vdd}  80.5n {vdd}  80.6n 0)
rd     d_s    d    1k
vtd    td_s   0  pwl(0 {vdd}  100.5n {vdd}  100.6n 0)
rtd    td_s   td   1k
vtsel  tsel_s  0  pwl(0 0  90.3n 0  90.4n {vdd})
rtsel  tsel_s  tsel    1k
vtselb tselb_s 0  pwl(0 {vdd}  90.3n {vdd}  90.4n 0)
rtselb tselb_s tsel_b  1k

* ------------------------------------------------------------------------
* column, data path and dout load
* ------------------------------------------------------------------------
xcol   wl0 wl1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl blb pch_b wen se wd wdb outp outn vdd vss  rowsieve_column
xio    d td tsel tsel_b lt lt_b outp outn wd wdb q vss vdd vss  rowsieve_data_io

* routing estimate and a flop input
cq     q      vss  20f
xldn   qload  q  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp   qload  q  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* x0 holds 0 and x1 holds 1, the other cells alternate the same way
.ic v(bl)={vdd} v(blb)={vdd}
+ v(xcol.x0.q)=0       v(xcol.x0.qb)={vdd}    v(xcol.x1.q)={vdd}    v(xcol.x1.qb)=0
+ v(xcol.x2.q)=0       v(xcol.x2.qb)={vdd}    v(xcol.x3.q)={vdd}    v(xcol.x3.qb)=0
+ v(xcol.x4.q)=0       v(xcol.x4.qb)={vdd}    v(xcol.x5.q)={vdd}    v(xcol.x5.qb)=0
+ v(xcol.x6.q)=0       v(xcol.x6.qb)={vdd}    v(xcol.x7.q)={vdd}    v(xcol.x7.qb)=0
+ v(xcol.x8.q)=0       v(xcol.x8.qb)={vdd}    v(xcol.x9.q)={vdd}    v(xcol.x9.qb)=0
+ v(xcol.x10.q)=0      v(xcol.x10.qb)={vdd}   v(xcol.x11.q)={vdd}   v(xcol.x11.qb)=0
+ v(xcol.x12.q)=0      v(xcol.x12.qb)={vdd}   v(xcol.x13.q)={vdd}   v(xcol.x13.qb)=0
+ v(xcol.x14.q)=0      v(xcol.x14.qb)={vdd}   v(xcol.x15.q)={vdd}   v(xcol.x15.qb)=0

.save v(vdd) v(wl0) v(wl1) v(se) v(pch_b) v(wen) v(outp) v(outn) v(q)
+ v(lt) v(wd) v(bl) v(blb) v(xcol.x0.q) v(xcol.x0.qb) v(xcol.x1.q) v(xcol.x1.qb)
.tran 0.1n 180n

.control
run
let supply = v(vdd)[0]
let half   = supply/2
let low    = supply/10
let high   = supply*0.9
let near   = supply-0.05
let split  = v(bl)-v(blb)
let cell0  = v(xcol.x0.q)-v(xcol.x0.qb)
let cell1  = v(xcol.x1.q)-v(xcol.x1.qb)

* read split, wordline at 50% to 130 mV
meas tran split_read0_s  trig v(wl0) val=$&half rise=1  targ split val=-0.13 fall=1
meas tran split_read1_s  trig v(wl1) val=$&half rise=1  targ split val=0.13 rise=1
meas tran split_se_read4 find split when v(se)=$&half rise=3
meas tran split_se_read6 find split when v(se)=$&half rise=4

* sense enable to the amplifier and to q
meas tran resolve_amp1_s trig v(se) val=$&half rise=2  targ v(outn) val=$&half fall=1 td=40n
meas tran resolve_amp4_s trig v(se) val=$&half rise=3  targ v(outp) val=$&half fall=1 td=80n
meas tran resolve_q2_s   trig v(se) val=$&half rise=2  targ v(q) val=$&half rise=1 td=40n
meas tran resolve_q4_s   trig v(se) val=$&half rise=3  targ v(q) val=$&half fall=1 td=80n
meas tran resolve_q6_s   trig v(se) val=$&half rise=4  targ v(q) val=$&half rise=1 td=120n
meas tran q_rise_s       trig v(q) val=$&low  rise=1 td=40n  targ v(q) val=$&high rise=1 td=40n
meas tran q_fall_s       trig v(q) val=$&high fall=1 td=80n  targ v(q) val=$&low  fall=1 td=80n

* din latch opening to wd, with d waiting since 60.5 ns
meas tran din_open_s   trig v(lt) val=$&half rise=1 td=70n  targ v(wd) val=$&half rise=1 td=70n

* writes, wen or wordline at 50% to the bitline at 0.1 V and the cell flip
meas tran write_bl_s     trig v(wen) val=$&half rise=1  targ v(bl)  val=0.1 fall=1 td=60n
meas tran write_blb_s    trig v(wen) val=$&half rise=2  targ v(blb) val=0.1 fall=1 td=100n
meas tran flip0_s        trig v(wl1) val=$&half rise=2  targ cell1 val=0 fall=1 td=60n
meas tran flip1_s        trig v(wl0) val=$&half rise=2  targ cell0 val=0 rise=1 td=100n

* precharge after each write, pch_b at 50% to within 50 mV of vdd and 10 mV of each other
meas tran restore_bl_s   trig v(pch_b) val=$&half fall=1 td=70.2n   targ v(bl)  val=$&near rise=1 td=70.2n
meas tran equal_bl_s     trig v(pch_b) val=$&half fall=1 td=70.2n   targ split val=-0.01 rise=1 td=70.2n
meas tran restore_blb_s  trig v(pch_b) val=$&half fall=1 td=110.2n  targ v(blb) val=$&near rise=1 td=110.2n
meas tran equal_blb_s    trig v(pch_b) val=$&half fall=1 td=110.2n  targ split val=0.01 fall=1 td=110.2n

* q at the end of each cycle against the expected word, held through the writes
compose expected values 0 1 1 0 0 1 1 0
let correct = 0
let cycle = 0
while cycle lt 8
  let sample = (39.5 + 20*cycle)*1e-9
  meas tran q_end find v(q) at=$&sample
  let got = q_end gt half
  if got eq expected[cycle]
    let correct = correct + 1
  end
  let cycle = cycle + 1
end
meas tran q_min_read7 min v(q) from=140n to=160n
let q_dip_mv = (supply - q_min_read7)*1e3
echo "reads_correct = $&correct"
echo "q_dip_read7_mv = $&q_dip_mv"

* figures in ps and mV
compose amp     values $&resolve_amp1_s $&resolve_amp4_s
compose to_q    values $&resolve_q2_s $&resolve_q4_s $&resolve_q6_s
compose edges   values $&q_rise_s $&q_fall_s
compose writes  values $&write_bl_s $&write_blb_s
compose flips   values $&flip0_s $&flip1_s
compose restore values $&restore_bl_s $&restore_blb_s
compose equal   values $&equal_bl_s $&equal_blb_s
let split_read0_ps    = split_read0_s*1e12
let split_read1_ps    = split_read1_s*1e12
let split_se_read4_mv = split_se_read4*1e3
let split_se_read6_mv = split_se_read6*1e3
let resolve_amp_ps    = maximum(amp)*1e12
let resolve_q_ps      = maximum(to_q)*1e12
let q_edge_ps         = maximum(edges)*1e12
let write_ps          = maximum(writes)*1e12
let flip_ps           = maximum(flips)*1e12
let restore_ps        = maximum(restore)*1e12
let equal_ps          = maximum(equal)*1e12
let din_open_ps       = din_open_s*1e12
echo "split_read0_ps = $&split_read0_ps"
echo "split_read1_ps = $&split_read1_ps"
echo "split_se_read4_mv = $&split_se_read4_mv"
echo "split_se_read6_mv = $&split_se_read6_mv"
echo "resolve_amp_ps = $&resolve_amp_ps"
echo "resolve_q_ps = $&resolve_q_ps"
echo "q_edge_ps = $&q_edge_ps"
echo "write_ps = $&write_ps"
echo "flip_ps = $&flip_ps"
echo "restore_ps = $&restore_ps"
echo "equal_ps = $&equal_ps"
echo "din_open_ps = $&din_open_ps"
.endc
.end
