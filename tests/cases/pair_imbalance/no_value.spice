* column extraction cut down to the matched pairs, hand-written
.subckt rowsieve_column bl blb se outp outn vdd vss
X0 xsense_n1 bl xsense_tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.25
X1 xsense_n2 blb xsense_tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.25
Cw0 bl vdd 2e-15
Cw1 blb vdd 1e-15
Cw2 bl vss 1.5f
Cw3 blb vss
Cw4 bl blb 0.5f
Cw5 bl xsense_tail 2e-16
Cw6 blb xsense_tail 1e-16
Cw7 outp vdd 1f
Cw8 outn vdd 1f
Cw9 outp vss 0.4f
Cw10 outn vss 0.6f
Cw11 outp outn 0.3f
Cw12 xsense_n1 xsense_tail 0.25f
Cw13 xsense_tail xsense_n2 0.2f
Cw14 xsense_n1 vss 1f
Cw15 xsense_n2 vss 1.1f
Cw16 vss bl 5e-16
.ends rowsieve_column
