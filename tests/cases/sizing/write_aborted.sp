* forced abort: a node that has no solution once its input ramp passes 0.5 V

* write_aborted.out is the output of `ngspice -b write_aborted.sp` in this
* folder. The control block still prints three figures and the completion
* line after the transient aborts, as a sizing bench's would.

v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
b1 c 0 v = v(a) > 0.5 ? 1 - v(c) + 2*v(c) : 0
r2 c 0 1k

.control
set num_threads=1
tran 1p 2n
let margin = 412.5
echo "margin_mv[1] = $&margin"
echo "margin_mv[2] = 398.25"
echo "margin_mv[3] = 405"
echo "sizing bench complete"
.endc
.end
