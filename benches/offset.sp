* slow-ramp input offset of the sense amplifier inside rowsieve_column, loaded by rowsieve_data_io
.include ../circuits/rowsieve_column.sp
.include ../circuits/rowsieve_data_io.sp

* Sense enable runs at 4 ns with its first rising edge at 1 ns. The
* differential input ramps from -250 mV to +250 mV, about a common mode
* 150 mV below vdd, in 98 decisions: 2 mV a decision within 60 mV of zero
* and 10 mV a decision beyond, where only a faulty amplifier decides. The
* fine part keeps the phase of a plain 500 mV ramp over 1001 ns, so that an
* amplifier within 60 mV decides at the same input as on that ramp. The
* ramp spans about 28 sigma of the sized pair and 5 sigma of one drawn at an
* eighth of its width, so an offset that large is still measured, not lost
* off the ends. The column is idle: every wordline low, precharge and write
* driver off, so the amplifier sees its own drawn bitlines and the sixteen
* cells' access drains.
.param period=4n first=1n common={vdd-0.15}
.param fine_start={first+19*period} fine_end={first+79*period} ramp_end={first+98*period}
.param fine_low={-0.25+0.5*(fine_start+76*period)/1001n} fine_high={-0.25+0.5*(fine_end+76*period)/1001n}

* supplies and sense enable
vdd    vdd   0    {vdd}
vse    sed   0    pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
rse    sed   se   1k

* static levels
rlo    lo    0    1k
rhi    hi    vdd  1k

* bitline pair through 1 kOhm sources
vp     pd    0    pwl(0 {common-0.125} {first} {common-0.125} {fine_start} {common+fine_low/2}
+                     {fine_end} {common+fine_high/2} {ramp_end} {common+0.125})
vn     nd    0    pwl(0 {common+0.125} {first} {common+0.125} {fine_start} {common-fine_low/2}
+                     {fine_end} {common-fine_high/2} {ramp_end} {common-0.125})
rp     pd    bl   1k
rn     nd    blb  1k

* column and its output latch, data inputs held low
xcol   lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+      bl blb hi lo se wd wdb outp outn vdd 0 rowsieve_column
xio    lo    lo   lo  hi  lo  hi  outp  outn  wd  wdb  q  lo  vdd  0  rowsieve_data_io
cq     q     0    20f

.save v(q) v(se) v(vdd)
.tran 0.1n 400n

.control
run
let half = v(vdd)[0]/2
set half = "$&half"

* The latch must first be set in a cycle after the second decision. A ramp
* that never sets it, or one that finds it set from the start, leaves this
* measure without a value and the run fails.
meas tran flip_s when v(q)=$half rise=1 from=9n

* offset is the ramp at the rising se edge of the deciding cycle, 19
* coarse steps, 60 fine and 19 coarse
let cycle = floor((flip_s - 1e-9)/4e-9)
let coarse_low = (cycle + 19 - abs(cycle - 19))/2
let above = (cycle - 19 + abs(cycle - 19))/2
let fine = (above + 60 - abs(above - 60))/2
let coarse_high = (cycle - 79 + abs(cycle - 79))/2
let fine_low = -250 + 500*(1 + 4*95)/1001
let fine_high = -250 + 500*(1 + 4*155)/1001
let offset_mv = -250 + (fine_low + 250)/19*coarse_low + 2000/1001*fine + (250 - fine_high)/19*coarse_high
print offset_mv
.endc
.end
