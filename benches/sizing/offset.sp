* sizing slow-ramp offset of $count sense amplifiers
*@once
.include $models
.include $cells
.include $data_io

* supplies and sense enable
vdd    vdd  0  $vdd
vse    sed  0  pulse(0 $vdd $first 100p 100p $high $period)
rse    sed  se  1k

* differential ramp about the common mode
vp     pd   0  pwl(0 $p_start $ramp_end $p_end)
vn     nd   0  pwl(0 $n_start $ramp_end $n_end)

* static data_io inputs
rlo    lo   0    1k
rhi    hi   vdd  1k
*@each
rp$index   pd  inp$index  1k
rn$index   nd  inn$index  1k
cp$index   inp$index  0  20f
cn$index   inn$index  0  20f
x$index    inp$index  inn$index  se  outp$index  outn$index  vdd  0  $sense
xio$index  lo  lo  lo  hi  lo  hi  outp$index  outn$index  wd$index  wdb$index  q$index  lo  vdd  0  rowsieve_data_io
cq$index   q$index  0  20f
*@once
.save v(se)
*@each
.save v(q$index)
*@once
.control
set num_threads=1
tran 0.1n $stop

* The output latch is set in the cycle that first decides a 1. A sample
* that never flips reports the ramp's end, and one that is set from the
* start reports its beginning.
let late = time ge $settled
*@each
let flipped = (v(q$index) gt $half) and late
let when = vecmin(time*flipped + $stop*(1 - flipped))
let cycle = floor((when - $first)/$period)
let cycle = (cycle lt $cycles)*cycle + (cycle ge $cycles)*$cycles
let offset = 1000*($d_start + $d_rate*($first + cycle*$period))
echo "offset_mv[$index] = $$&offset"
*@once
echo "sizing bench complete"
.endc
.end
