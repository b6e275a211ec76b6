* sizes of a test case with a garbled value
.param sa_tail_w  = 2.0O   sa_tail_l  = 0.20
