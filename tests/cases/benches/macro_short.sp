* part of a macro level for the line copy
.subckt rowsieve_macro vdd vss
rwl3_0    wl3     wl3_0    sky130_fd_pr__res_generic_m1 w=0.28 l=2.3
rwl3_1    wl3_0   wl3_1   sky130_fd_pr__res_generic_m1 w=0.28 l=4.6
cw_se      se      vss  1.5f
cw_lt      lt      vss  10f
.ends rowsieve_macro
