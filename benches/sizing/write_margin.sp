* sizing write sweep, bitline write margin of $count bitcells
*@once
.include $models
.include $cells

* supplies, wordline high, blb at vdd
vdd    vdd  0  $vdd
vwl    wld  0  $vdd
rwl    wld  wl 1k

* The driver ramps bl down in 500 ns, slow enough to be quasi-static, and
* continues to -0.8 V so that a cell which still holds at bl = 0 reports a
* negative margin. A slow transient, not a DC sweep, because a DC point
* where one of many cells flips can fail to converge, and ngspice's gmin
* stepping then drops neighbouring cells that are close to flipping.
vbl    drv  0  pwl(0 $vdd 10n $vdd 510n $bottom)
*@each
rbl$index   drv  bl$index   1k
rblb$index  blb$index  vdd  1k
x$index     bl$index   blb$index  wl  vdd  0  $cell
.ic v(x$index.q)=$vdd v(x$index.qb)=0
*@once
.save v(drv)
*@each
.save v(bl$index) v(x$index.q) v(x$index.qb)
*@once
.control
set num_threads=1
tran 1n 510n

* margin is bl at the last point that still holds the 1. A cell that has
* already flipped at the first point gets bl at that point, near vdd.
*@each
let held = v(x$index.q) gt v(x$index.qb)
let margin = 1000*vecmin(v(bl$index)*held + v(bl$index)[0]*(1 - held))
echo "margin_mv[$index] = $$&margin"
*@once
echo "sizing bench complete"
.endc
.end
