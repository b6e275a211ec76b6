* sizing read current of $count bitcells holding a 0
*@once
.include $models
.include $cells

* supplies, wordline high, bitlines held at vdd
vdd    vdd  0  $vdd
vwl    wld  0  $vdd
rwl    wld  wl 1k
*@each
vbl$index   vdd  bl$index   0
rblb$index  blb$index  vdd  1k
x$index     bl$index   blb$index  wl  vdd  0  $cell
.nodeset v(x$index.q)=0 v(x$index.qb)=$vdd
*@once
.control
set num_threads=1
op
*@each
let current = 1e6*i(vbl$index)
echo "read_ua[$index] = $$&current"
*@once
echo "sizing bench complete"
.endc
.end
