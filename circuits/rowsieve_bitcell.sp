**************************************************************************
* rowsieve_bitcell.sp  6T SRAM bitcell, logic design rules
**************************************************************************

.include rowsieve_sizes.sp

* q is the true node on bl. The inner drains are half-shared diffusions,
* so their areas take a 0.29 um contacted extension and the outer ones 0.29 um too.

.subckt rowsieve_bitcell bl blb wl vdd vss

* pull-down pair
xpdl   q    qb   vss  vss  sky130_fd_pr__nfet_01v8  w={pd_w} l={pd_l} ad={0.29*pd_w} as={0.29*pd_w} pd={2*pd_w+0.58} ps={2*pd_w+0.58}  $ beta over access sets read SNM
xpdr   qb   q    vss  vss  sky130_fd_pr__nfet_01v8  w={pd_w} l={pd_l} ad={0.29*pd_w} as={0.29*pd_w} pd={2*pd_w+0.58} ps={2*pd_w+0.58}

* access pair
xpgl   bl   wl   q    vss  sky130_fd_pr__nfet_01v8  w={pg_w} l={pg_l} ad={0.29*pg_w} as={0.29*pg_w} pd={2*pg_w+0.58} ps={2*pg_w+0.58}  $ read current against write margin and SNM
xpgr   blb  wl   qb   vss  sky130_fd_pr__nfet_01v8  w={pg_w} l={pg_l} ad={0.29*pg_w} as={0.29*pg_w} pd={2*pg_w+0.58} ps={2*pg_w+0.58}

* pull-up pair
xpul   q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8  w={pu_w} l={pu_l} ad={0.29*pu_w} as={0.29*pu_w} pd={2*pu_w+0.58} ps={2*pu_w+0.58}  $ weak against access, for write margin
xpur   qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8  w={pu_w} l={pu_l} ad={0.29*pu_w} as={0.29*pu_w} pd={2*pu_w+0.58} ps={2*pu_w+0.58}

.ends rowsieve_bitcell
