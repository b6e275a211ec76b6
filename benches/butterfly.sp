* read static noise margin, rowsieve_bitcell, butterfly with the loop broken

* supplies and read condition, bitlines held at vdd through 1 kOhm
vdd    vdd   0    {vdd}
vwl    wld   0    {vdd}
rwl    wld   wl   1k
rbl    bl    vdd  1k
rblb   blb   vdd  1k
xcell  bl    blb  wl  vdd  0  rowsieve_bitcell

* Loop break: the sweep source forces q through 1 mOhm while qb is free, then
* the two resistors swap, so both half-cell curves come from the same cell
* and the same mismatch draw.
vx     fx    0    0
rqa    fx    xcell.q   1m
rqb    fx    xcell.qb  1e12

.control
op
let top = v(vdd)
set top = "$&top"

* q forced, qb read
dc vx 0 $top 0.005
let ua = (v(fx) - v(xcell.qb))/sqrt(2)
let va = (v(fx) + v(xcell.qb))/sqrt(2)
alter rqa 1e12
alter rqb 1m

* qb forced, q read
dc vx $top 0 -0.005
let ub = (v(xcell.q) - v(fx))/sqrt(2)
let vb = (v(xcell.q) + v(fx))/sqrt(2)

* largest square of each lobe, in coordinates turned by 45 degrees
setplot dc2
setscale ub
setplot dc1
setscale ua
let d = va - interpolate(dc2.vb)
let inside = (ua gt vecmin(dc2.ub)) and (ua lt vecmax(dc2.ub))
let left = inside and (ua lt 0)
let right = inside and (ua gt 0)
let left_in = vecmax(d*left - 10*(1 - left))
let left_out = vecmax(-d*left - 10*(1 - left))
let right_in = vecmax(-d*right - 10*(1 - right))
let right_out = vecmax(d*right - 10*(1 - right))

* A missing lobe leaves only curves on the wrong side of each other. Its
* figure is then minus the largest square between them, so it stays signed.
let lobe_l = (left_in gt 0)*left_in - (left_in le 0)*left_out
let lobe_r = (right_in gt 0)*right_in - (right_in le 0)*right_out
let snm_mv = 1000*(lobe_l + lobe_r - abs(lobe_l - lobe_r))/(2*sqrt(2))
print snm_mv
.endc
.end
