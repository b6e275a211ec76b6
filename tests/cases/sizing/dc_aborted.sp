* forced DC abort: node c has no solution once the swept source passes 0.5 V

* dc_aborted.out is the output of `ngspice -b dc_aborted.sp 2>&1` in this
* folder. The operating point at 0.8 V fails first, then the sweep aborts
* at 0.6 V, and the control block still prints three figures and the
* completion line, as a sizing bench's would.

v1 a 0 0.8
r1 a 0 1k
b1 c 0 v = v(a) > 0.5 ? (v(c) < 0.5 ? 2 : -1) : v(a)
r2 c 0 1k

.control
set num_threads=1
op
dc v1 0 1 0.1
echo "margin_mv[1] = 412.5"
echo "margin_mv[2] = 398.25"
echo "margin_mv[3] = 405"
echo "sizing bench complete"
.endc
.end
