* rowsieve_data_io output latch and dout buffer, driven by the sense amplifier
**************************************************************************
* data_io.sp  outp or outn falling to q, both edges of q
**************************************************************************

.include ../circuits/rowsieve_sense_amp.sp
.include ../circuits/rowsieve_data_io.sp

* The schematic amplifier fires on a fixed 300 mV split, about the read
* bench's worst at ss_cold, so its outputs fall at each corner's own rate
* and the winning side sags as in a read. Splits from 150 mV to the full
* supply move the figure by about 20 ps, the slowest lying between 300 and
* 550 mV. Read 1 drops outn and sets q, read 2 swaps the split, drops
* outp and resets q. The output latch starts reset, so both reads move q,
* and a read that leaves q still has no figure.

* The holding side's inverter output (reset in read 1, set in read 2) is
* printed as hold_glitch_mv, with the losing output's lowest point. Run at a
* small split (--at split=0.03) to see the losing output sag furthest.

* ------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------
vvdd   vdd    0  {vdd}

* ------------------------------------------------------------------------
* amplifier inputs, and se through 1 kOhm with 100 ps edges
* ------------------------------------------------------------------------
.param split=0.3
vinp   inp    0  pwl(0 {vdd}         7n {vdd}          7.1n {vdd-split})
vinn   inn    0  pwl(0 {vdd-split}  7n {vdd-split}   7.1n {vdd})
vse    se_s   0  pwl(0 0  2n 0  2.1n {vdd}  6n {vdd}  6.1n 0  10n 0  10.1n {vdd})
rse    se_s   se  1k

* latch closed, pins selected and rdq high, as in a read
vlt    lt_s   0  0
rlt    lt_s   lt      1k
vltb   ltb_s  0  {vdd}
rltb   ltb_s  lt_b    1k
vtsel  tsel_s 0  0
rtsel  tsel_s tsel    1k
vtselb tselb_s 0 {vdd}
rtselb tselb_s tsel_b 1k
vd     d_s    0  0
rd     d_s    d       1k
vtd    td_s   0  0
rtd    td_s   td      1k
vrdq   rdq_s  0  {vdd}
rrdq   rdq_s  rdq     1k

* ------------------------------------------------------------------------
* amplifier, data path and loads
* ------------------------------------------------------------------------
xsa    inp inn se outp outn vdd 0  rowsieve_sense_amp
xio    d td tsel tsel_b lt lt_b outp outn wd wdb q rdq vdd 0  rowsieve_data_io

* outp and outn wiring inside the drawn column (signoff extract of
* rowsieve_column at nominal, 2.75 fF a side, 0.77 fF of it between them)
cwp    outp   0     1.98f
cwn    outn   0     1.98f
cwpn   outp   outn  0.77f

* 20 fF of routing and a flip-flop input
cq     q      0  20f
xqn    qo     q  0    0    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp    qo     q  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ic v(xio.data)=0 v(xio.data_b)={vdd}

* ------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------
.save v(vdd) v(se) v(outp) v(outn) v(q) v(xio.set) v(xio.reset)
.tran 5p 14n

.control
run
meas tran vsup find v(vdd) at=1n
let half = vsup/2

* each edge of q from the amplifier output that causes it
meas tran q_rise_s trig v(outn) val=$&half fall=1 td=2n   targ v(q) val=$&half rise=1 td=2n
meas tran q_fall_s trig v(outp) val=$&half fall=1 td=10n  targ v(q) val=$&half fall=1 td=10n
let q_rise_ns = 1e9*q_rise_s
let q_fall_ns = 1e9*q_fall_s
let data_out_ns = (q_rise_ns + q_fall_ns + abs(q_rise_ns - q_fall_ns))/2
print q_rise_ns q_fall_ns data_out_ns

* holding side of each read
meas tran reset_peak max v(xio.reset) from=2n  to=6n
meas tran set_peak   max v(xio.set)   from=10n to=14n
meas tran outp_low   min v(outp)      from=2n  to=6n
meas tran outn_low   min v(outn)      from=10n to=14n
let hold_glitch_mv = 1e3*(reset_peak + set_peak + abs(reset_peak - set_peak))/2
let hold_low_v = (outp_low + outn_low - abs(outp_low - outn_low))/2
print hold_glitch_mv hold_low_v
.endc

.end
