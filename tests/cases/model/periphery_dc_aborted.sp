* forced DC abort: node c has no solution once the swept source passes 0.5 V

* periphery_dc_aborted.log is the output of `ngspice -b periphery_dc_aborted.sp 2>&1`
* in this folder. With optran off the operating point at 0.8 V fails on the
* iteration limit, then the sweep aborts at 0.6 V, and the control block
* still prints the periphery figures and the completion line.

v1 a 0 0.8
r1 a 0 1k
b1 c 0 v = v(a) > 0.5 ? (v(c) < 0.5 ? 2 : -1) : v(a)
r2 c 0 1k

.control
set num_threads=1
optran 1 1 1 0 1u 0
op
dc v1 0 1 0.1
echo "clock_s = 1.6444500000e-10"
echo "chain_s = 1.1244750000e-10"
echo "se_buffer_s = 2.7633910000e-10"
echo "wordline_s = 2.7867540000e-10"
echo "wordline_end_s = 4.1204000000e-10"
echo "start_s = 5.1676460000e-09"
echo "model deck complete"
.endc
.end
