* a made-up device whose mobility also draws a mismatch sample
.subckt  made_up_fet  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_mm_vth0_made_up*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ swx_u0 = {1 + sw_mm_u0_made_up*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mmade_up  d g s b made_up_model l = {l} w = {w}
+ delvto = {swx_vth}
+ mulu0 = {swx_u0}
.ends made_up_fet
