* bitline write margin, rowsieve_bitcell, bl swept down with wl high

* supplies, wordline high, blb held at vdd through 1 kOhm
vdd    vdd   0    {vdd}
vwl    wld   0    {vdd}
rwl    wld   wl   1k
vbl    drv   0    {vdd}
rbl    drv   bl   1k
rblb   blb   vdd  1k
xcell  bl    blb  wl  vdd  0  rowsieve_bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
op
let top = v(vdd)
set top = "$&top"

* The driver continues to -0.8 V so that a cell which still holds at
* bl = 0 reports a negative margin, the bl voltage at which it flips below
* ground, or the sweep's last bl voltage if it never flips.
dc vbl $top -0.8 -0.005

* margin is bl at the last point that still holds the 1. A cell that has
* already flipped at the first point gets bl at that point, near vdd.
let held = v(xcell.q) gt v(xcell.qb)
let margin_mv = 1000*vecmin(v(bl)*held + v(bl)[0]*(1 - held))
print margin_mv
.endc
.end
