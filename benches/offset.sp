* slow-ramp input offset of the sense amplifier inside rowsieve_column, loaded by rowsieve_data_io
.include ../circuits/rowsieve_column.sp
.include ../circuits/rowsieve_data_io.sp

* Sense enable runs at 4 ns with its first rising edge at 1 ns. The
* differential input ramps from -250 mV to +250 mV over 250 cycles, 2 mV a
* decision, about a common mode 150 mV below vdd. The ramp spans about 28
* sigma of the sized pair and 5 sigma of one drawn at an eighth of its
* width, so an offset that large is still measured, not lost off the ends. The column is idle:
* every wordline low, precharge and write driver off, so the amplifier sees
* its own drawn bitlines and the sixteen cells' access drains.
.param period=4n first=1n cycles=250 span=0.25 common={vdd-0.15}
.param ramp_end={first+cycles*period}

* supplies and sense enable
vdd    vdd   0    {vdd}
vse    sed   0    pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
rse    sed   se   1k

* static levels
rlo    lo    0    1k
rhi    hi    vdd  1k

* bitline pair through 1 kOhm sources
vp     pd    0    pwl(0 {common-span/2} {ramp_end} {common+span/2})
vn     nd    0    pwl(0 {common+span/2} {ramp_end} {common-span/2})
rp     pd    bl   1k
rn     nd    blb  1k

* column and its output latch, data inputs held low
xcol   lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+      bl blb hi lo se wd wdb outp outn vdd 0 rowsieve_column
xio    lo    lo   lo  hi  lo  hi  outp  outn  wd  wdb  q  vdd  0  rowsieve_data_io
cq     q     0    20f

.save v(q) v(se) v(vdd)
.tran 0.1n 1005n

.control
run
let half = v(vdd)[0]/2
set half = "$&half"

* The latch must first be set in a cycle after the second decision. A ramp
* that never sets it, or one that finds it set from the start, leaves this
* measure without a value and the run fails.
meas tran flip_s when v(q)=$half rise=1 from=9n

* offset is the ramp at the rising se edge of the deciding cycle
let cycle = floor((flip_s - 1e-9)/4e-9)
let offset_mv = 1000*(-0.25 + 0.5*(1e-9 + cycle*4e-9)/1001e-9)
print offset_mv
.endc
.end
