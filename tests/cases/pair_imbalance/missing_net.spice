* column extraction without the tail node, hand-written
.subckt rowsieve_column bl blb se outp outn vdd vss
Cw0 bl vdd 2e-15
Cw1 blb vdd 1e-15
Cw2 bl vss 1.5f
Cw3 blb vss 3f
Cw4 bl blb 0.5f
Cw7 outp vdd 1f
Cw8 outn vdd 1f
Cw9 outp vss 0.4f
Cw10 outn vss 0.6f
Cw11 outp outn 0.3f
Cw14 xsense_n1 vss 1f
Cw15 xsense_n2 vss 1.1f
Cw16 vss bl 5e-16
.ends rowsieve_column
