* sizing butterfly, read SNM of $count bitcells
*@once
.include $models
.include $cells

* supplies and read condition
vdd    vdd  0  $vdd
vwl    wld  0  $vdd
rwl    wld  wl 1k

* forced node, one sweep a half-cell
vx     fx   0  0
*@each
rbl$index   bl$index   vdd  1k
rblb$index  blb$index  vdd  1k
x$index     bl$index   blb$index  wl  vdd  0  $cell
rqa$index   fx  x$index.q   1m
rqb$index   fx  x$index.qb  1e12
*@once
.control
set num_threads=1

* q forced, qb read
dc vx 0 $vdd $step
*@each
let ua$index = (v(fx) - v(x$index.qb))/sqrt(2)
let va$index = (v(fx) + v(x$index.qb))/sqrt(2)
alter rqa$index 1e12
alter rqb$index 1m
*@once

* qb forced, q read
dc vx $vdd 0 -$step
*@each
let ub$index = (v(x$index.q) - v(fx))/sqrt(2)
let vb$index = (v(x$index.q) + v(fx))/sqrt(2)
*@once

* largest square of each lobe, in coordinates turned by 45 degrees
*@each
setplot dc2
setscale ub$index
setplot dc1
setscale ua$index
let d = va$index - interpolate(dc2.vb$index)
let inside = (ua$index gt vecmin(dc2.ub$index)) and (ua$index lt vecmax(dc2.ub$index))
let left = inside and (ua$index lt 0)
let right = inside and (ua$index gt 0)
let left_in = vecmax(d*left - 10*(1 - left))
let left_out = vecmax(-d*left - 10*(1 - left))
let right_in = vecmax(-d*right - 10*(1 - right))
let right_out = vecmax(d*right - 10*(1 - right))
let lobe_l = (left_in gt 0)*left_in - (left_in le 0)*left_out
let lobe_r = (right_in gt 0)*right_in - (right_in le 0)*right_out
let snm = 1000*(lobe_l + lobe_r - abs(lobe_l - lobe_r))/(2*sqrt(2))
echo "snm_mv[$index] = $$&snm"
*@once
echo "sizing bench complete"
.endc
.end
