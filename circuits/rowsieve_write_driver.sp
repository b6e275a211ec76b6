**************************************************************************
* rowsieve_write_driver.sp  NMOS bitline write driver
**************************************************************************

* The data device sits on the bitline and wen below it, so the bitline
* that is not written never shares charge with a stack node when wen rises.

.subckt rowsieve_write_driver bl blb wen wd wdb vss

* write 0, bl side
xd0    bl   wdb  n0   vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ stack of 1.6 kOhm at fs_hot holds bl near 80 mV against a 50 uA cell pull-up
xe0    n0   wen  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* write 1, blb side
xd1    blb  wd   n1   vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xe1    n1   wen  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends rowsieve_write_driver
