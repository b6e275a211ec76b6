* sizes of a test case with no tail device
.param pd_w       = 0.70   pd_l       = 0.15
.param sa_in_w    = 3.00   sa_in_l    = 0.25
