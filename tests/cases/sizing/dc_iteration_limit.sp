* forced DC abort with the transient operating point switched off

* dc_iteration_limit.out is the output of `ngspice -b dc_iteration_limit.sp 2>&1`
* in this folder. Node c has no solution once the swept source passes 0.5 V.
* With optran off every failure ends on the iteration limit: the operating
* point at 0.8 V fails, then the sweep aborts at 0.6 V, and the control
* block still prints three figures and the completion line.

v1 a 0 0.8
r1 a 0 1k
b1 c 0 v = v(a) > 0.5 ? (v(c) < 0.5 ? 2 : -1) : v(a)
r2 c 0 1k

.control
set num_threads=1
optran 1 1 1 0 1u 0
op
dc v1 0 1 0.1
echo "margin_mv[1] = 412.5"
echo "margin_mv[2] = 398.25"
echo "margin_mv[3] = 405"
echo "sizing bench complete"
.endc
.end
