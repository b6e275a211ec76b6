* sizes of a test case, in um
.param pd_w       = 0.70   pd_l       = 0.15
.param sa_in_w    = 3.00   sa_in_l    = 0.25
.param sa_tail_w  = 2.00   sa_tail_l  = 0.20
