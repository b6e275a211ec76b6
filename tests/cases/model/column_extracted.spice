* Written for the model's tests in the form of a capacitance-only
* extraction of rowsieve_column: flat devices named X<n>, inner nets with
* their instance prefix, and wire capacitors. Only the sense amplifier, one
* cell's access pair and a few capacitors are present.
.subckt rowsieve_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb pch_b wen se wd wdb outp outn vdd vss
X1 blb wl15 x15_qb vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
X2 x15_q wl15 bl vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
X3 xsense_n2 blb xsense_tail vss sky130_fd_pr__nfet_01v8 w=3.27 l=0.25
X4 outn se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 vdd se outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 xsense_n2 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 xsense_tail bl xsense_n1 vss sky130_fd_pr__nfet_01v8 w=3.27 l=0.25
X8 outn outp xsense_n1 vss sky130_fd_pr__nfet_01v8 w=2.91 l=0.15
X9 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.91 l=0.15
X10 xsense_tail se vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.18
X11 xsense_n2 outn outp vss sky130_fd_pr__nfet_01v8 w=2.91 l=0.15
X12 vdd outn outp vdd sky130_fd_pr__pfet_01v8 w=2.91 l=0.15
X13 vdd se xsense_n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 bl blb 1.5e-16
Cw1 bl vss 4.5e-15
Cw2 blb vss 3.0e-15
Cw3 blb vdd 2.0e-15
Cw4 se vss 2.0e-15
.ends rowsieve_column
