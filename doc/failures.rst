===============================
rowsieve design failure log
===============================

Each entry gives the block, what failed, its cause and the fix. Figures name
the run that showed them and say whether they come from the schematic, an
extracted layout or the model.

1. Write driver too weak under mismatch
=======================================

rowsieve_write_driver, column scratch bench at fs_hot with the kit's mismatch
models (schematic, seeds 1 to 10). With stacks of 0.84 um, seed 5 held blb at
175 mV and the cell never flipped, so 2 of 8 reads were wrong. The cause was
the 3.4 kOhm stack against a cell pull-up of about 50 uA. The stacks are now
1.68 um (1.6 kOhm), and all 30 mismatch samples at fs_hot, ss_hot and sf_cold
read correctly.

2. Delay chain too long
=======================

rowsieve_delay_chain, macro read bench (schematic). The first chain had six
stages, about 0.67 ns, and fired se 0.7 to 1 ns after the wordline. By then a
bitline had discharged fully (1.73 V split at tt), which wastes read energy.
The cause was the plan's read current of 15 uA, where the cell gives 75 to
250 uA over the corners and develops 130 mV within 80 ps of the wordline. The
chain now has two stages, and the split at se is 297 to 538 mV (sim read at
each corner, earlier sizes).

3. Bench stimulus equal on both ports
=====================================

benches/make_benches.py. Before the first setup window the generator drove
the pin and the test port to the same level, so a latch that took the wrong
port could not be told apart in that window. Its unit test failed, and the
generator now drives the unselected port to the opposite value from time 0.

4. Multi-cell DC write sweep read high
======================================

Sizing write bench, 56 cells in one netlist (schematic). A sweep point at
which one cell flipped could fail to converge, and ngspice's gmin stepping
then flipped neighbouring cells near their own flip point. The mean margin
read 544 mV against 491 mV from single-cell runs. The sizing bench now ramps
bl in a 500 ns transient, which agrees with a single cell within a few mV,
and the whole sizing was run again with it (the sizing record under runs/sizing, section 4).

5. Offset sized at tt alone
===========================

Sizing, first run (schematic, 200-sample confirmation). The design chosen by
that run had an offset sigma of 10.9 mV at tt but 13.5 to 15.3 mV at ff (both
temperatures), sf at 125 C and fs at 125 C, above the 15 mV limit at ff and
-40 C. The cause was sizing the offset at tt only. The second run's design
has at most 11.5 mV at every condition, but the optimizer still sizes the
offset at tt, so a later sizing should judge it at its worst corner.

6. Trial sense amplifier offset
===============================

rowsieve_sense_amp trial sizes (schematic, sizing offset bench). The trial
latch of 0.5 um length was slow, and the amplifier showed about 60 mV of
offset. The optimizer moved the latch length to 0.15 um.

7. Sign-off decks printed no figure
===================================

benches/butterfly.sp and write_margin.sp, first cut. Under .save the vector
v(vdd) was not kept, and a $&vector is empty once the current plot has
changed, so no figure was printed and signoff saw the run fail. v(vdd) is now
saved and its value is carried in a shell variable.

8. Mean sense offset from the output latch
==========================================

rowsieve_data_io with rowsieve_sense_amp, sizing offset bench (schematic).
Every one of the 400 nominal offsets of the sizing run was positive (4.5 to
52 mV, median 16.4 mV). The first output latch was a NAND set-reset pair
driven straight from outp and outn, and a NAND input's capacitance follows
the data the latch holds, so the amplifier favoured the data it last decided.
Each amplifier output now drives one equal inverter, and the inverters set
and reset a NOR latch. The sign-off offset deck at tt then gave a nominal
offset of 0.12 mV, and 40 mismatch samples a mean of 1.5 mV and a sigma of
9.8 mV (sim offset tt, schematic), against a mean of about 14 mV before.

9. Periphery well and implant against the array's edge
======================================================

layout/rowsieve_column.py, first join of the periphery below the array. The
periphery was first drawn alone, with its precharge nwell top at y = -0.40
um and its p+ implant up to y = 0. The array's bottom cell reaches below
y = 0 with its bitline contacts, n+ implant to -0.27 um and n diffusion to
-0.145 um, and its nwell starts at y = 0. Joined as drawn, the two implants
would overlap and the two nwells would stand 0.40 um apart, where the rule
asks 1.27 um or a merge. The edge table of the array showed this before the
join was checked. The precharge nwell and p+ implant now start at -0.50 um,
0.355 um from the array's n diffusion (rule 0.34 um), and an nwell bridge
over the array's well width joins the two wells. The whole column then
passed DRC in the kit's KLayout deck and in Magic's full rules, and LVS
matched its schematic (signoff/rowsieve_column.toml, run with --only
drc,lvs,pex).

10. Read bench split read high at its default time step
========================================================

benches/read.sp, macro read at tt with the extracted column. The model's own
two-cycle read at a 20 ps step gave a split 30% below the read bench's, and
the read deck was rerun to find the cause (scratch runs through `signoff
sim` at tt, extracted column). At its 0.1 ns print step and the default
truncation-error tolerance the worst signed split was 555 mV and the access
1.076 ns. With every step capped at 20 ps they were 424 mV and 1.049 ns, and
with the tolerance trtol tightened from 7 to 1 at the 0.1 ns print step they
were 419 mV and 1.044 ns. The truncation error let the solver step over most
of the short wordline pulse that se cuts off. The read deck now sets trtol=1,
which costs 103 CPU s at tt against 240 s for the 20 ps cap and 80 s before.
The generated macro decks also solve with KLU (`.options klu`), which gives
the same figures as the sparse solver in about half the time: the pattern at
ff_cold took 903 CPU s against 1,832 s, with the same 512 correct bits.

11. Multi-cell DC write sweep in the model
===========================================

rowsieve.model failure bench, write tails (model). At ff, 1.62 V and 125 C
the write margin's sigma was 17.3 mV, against 40.1 to 40.8 mV at the other
processes and 40.7 mV from the write_margin row's Monte Carlo at the same
condition (30 samples, schematic). The model's write deck held all 26
shifted cells on one driver in a single DC sweep, the fault of entry 4
again. When a cell flipped, the sweep point failed to converge, and gmin
stepping restarted every node from zero, which took every other cell near
its trip point over at the same step. At ff, 24 of the 26 cells reported
between 650.6 and 651.7 mV. Among them was the cell with the access device
one sigma high, whose own margin is 602.0 mV, so the largest slope fell from
0.86 to 0.37. At tt the access cells happened to flip on their own steps.
Each shifted cell now has a deck of its own, and the sigma is 41.8 to
44.6 mV at every process (42.1 mV at ff), in scratch runs of the failure
bench through `signoff sim` (model). The worst bit-failure probability is
unchanged at 5.0e-19 (sf). At fs, where the write tail leads, it rose from
1.8e-34 to 2.5e-27. The sign-off bench benches/write_margin.sp holds one
cell and was right.

12. Amplifier kickback into an open row
========================================

rowsieve_control, read bench with every cell from a set state (`signoff
sim` at tt and ss_cold, extracted column). One gate both cut wl_en and
fired se, and se reached the amplifiers through three gates while the
wordline's fall went through six and the row's own capacitance. When the high
bitline had fallen 20 mV after se, the read row's wordline still stood at
85.1% of vdd at tt and 82.9% at ss_cold. The delay chain now ends the
wordline, and se fires from a copy of the wordline's fall path, so the
wordline is at most 0.18% of vdd at the kickback at every corner (sign-off
run in the clean-clone CI run of commit f095dbf).

13. Write drivers on before precharge was off
==============================================

rowsieve_control, the same runs as entry 12. wen rose from ck through four
gates, while pch_b drives 48 precharge gates and reaches 90% of vdd late,
so wen reached half supply 82 ps (tt) and 107 ps (ss_cold) before pch_b
reached 90%. pch_b now enters the wen NAND gate as its latest input, and wen
follows it by 96 to 230 ps over the five corners (the same CI run).

14. Inner rows split 90 mV with a short delay chain
====================================================

rowsieve_delay_chain. With the wordline ended from the chain and se moved
behind a copy of the wordline's fall path, the bitlines kept discharging
through the whole wordline fall, which se had cut short before. In
three-read scratch runs of the read deck at the five corners (extracted
column) the split grew to 650 mV at ss_cold and 990 mV at ff_cold, and the
read at tt took 6.37 pJ against 6.05 pJ. The chain's long first nfet and
gate load were therefore removed, which left 294 mV at ss_cold in the read
bench. The same chain, run with the column's wire capacitors scaled to the
kit's high capacitance corner (`make wirecap`, ss 1.62 V -40 C), split only
90 mV on the inner rows 8 and 7 and 148 mV on rows 15 and 0, below the
specification's 100 mV. The short wordline pulse closed the inner rows,
whose wordlines carry the most coupling, before their cells had discharged.
A scratch run of that condition gave 105 mV with the first nfet at
l = 0.2 um and a light load, 141 mV at l = 0.3 um with a light load and
232 mV with the chain's original stage (l = 0.3 um and a 0.84/0.5 um gate
load), which the chain keeps. At nominal wire capacitance the read bench's
worst split is then 547 mV at ss_cold, and a read at tt takes 6.52 pJ.

15. One data background misses faults inside a word
====================================================

rowsieve_bist, bist bench on a copy of the RTL with BACKGROUNDS set to 1
(Icarus around the behavioural macro). 8 of the 49 tests failed: four of
the eight idempotent couplings between two bits of one word and all four
bridges. Each row is one word, so an all-zero or all-one word never writes
two bits of a word differently. The sequencer runs five backgrounds by
default, and every guaranteed fault is detected.

16. Synchronous reset from the bist_start pin
==============================================

rowsieve_bist, stock ORFS flow on a copy with five backgrounds and every
register reset straight from the bist_start pin. Setup slack was -0.090 ns
at ss_n40C_1v60 and 0.075 ns at ss_100C_1v60 with the 5% derate and the
0.15 ns skew budget, because the pin fanned out to about 50 flip-flops
within its 1.5 ns setup. The pin now loads only ten and a registered copy,
every other register is cleared from the copy, and the worst setup slack is
0.253 ns at ss_n40C_1v60.

17. Supply lost on a bank instance of more than 100 nodes
==========================================================

rowsieve_bank, bank bench at tt and read bench at ss_cold (signoff sim,
extracted bank). With its bitlines as ports the bank had 117 ports. In
every run the bank's whole vdd net floated: precharge restored the
bitlines to only 1.16 V, stored ones decayed to 0.9 V, no read moved q and
the read split was -10 mV. ngspice 45 reads a node token beyond the 100th
node of an instance line as an expression when a .param of that name
exists, and signoff sets .param vdd, so the instance's vdd became a new
node {vdd}. A test subcircuit with 101 ports and a resistor on vdd drew no
current, and one with 100 ports did. The bank keeps its bitlines inside and
has 85 ports.

18. Whole straps marked as resistors float the wordline's wire
================================================================

rowsieve_bank, first drawing, with the metal-1 resistor marker over each
column's strap from one poly contact to the next. Magic put each marked
body's capacitance on a floating net of its own (0.85 fF a column, 217 fF
over the bank), so every wordline node kept 0.82 fF of its 1.76 fF of wire,
and a real row lost about 40% of its load. The read bench at ss_cold
(signoff sim, nominal extraction) gave a far-end wordline rise of
0.333 ns, where the same bank with short markers gives 0.388 ns. Only
0.4 um of strap at each column edge is now marked, which floats 0.06 fF a
column. The marked piece simulates 0.2 Ohm where the whole strap is
2.37 Ohm, which moves the far end by about 1 ps (38 Ohm across a 33 fF
row).

19. Neighbouring columns took 21% of an inner column's split
==============================================================

rowsieve_bank, stepped columns without shields, bank bench at ss_cold
(signoff sim, nominal extraction). An inner column split 351 mV with its
neighbours holding the same data and 437 mV with alternating data (ratio
0.79), because bl of each column faces blb of the next across 0.8 um of
metal 2 (2.1 fF), and with alike data the falling line sits beside the one
that must stay high. The macro's read at ss_cold gave 524 mV. A vss shield
on metal 2 along every column edge gave 365 and 370 mV (0.97) and 544 mV
on the macro, for 0.26 um of bank width. Mirroring every second column
would only move the worse case to alternating data.

20. Offset ramp too short for a narrow input pair
==================================================

benches/offset.sp on a copy with the input pair at 0.42 um (the sizes
slip), extracted column with the amplifier's dummies. 2 of 40 samples
had offsets beyond the ramp's -125 to +125 mV, so those runs gave no value
and the sense_offset row was not measured instead of failing on its sigma.
The ramp now spans -250 to +250 mV in the same 250 cycles (2 mV a
decision), about 5 sigma of that pair.

21. Drawing the column's matching
==================================

rowsieve_column, DRC and LVS in signoff/rowsieve_column.toml while the
rails were mirrored and the amplifier got its dummies. LVS first found the
dummies' sources floating, because the li from the vss rail stopped
0.01 um short of their contacts. DRC then found an input-gate pad 0.165 um
from the tail's drain li (li.3), three metal-1 pads with too little
enclosure of their mcon (m1.5), and small li notches beside the dummy pads
(li.3). The li was extended, the pad lowered by 0.02 um, the metal-1 pads
widened and each li join drawn at the pad's full height. The n1 and n2
routes to the resets, which crossed the latch dummies on li, moved to
metal 1.

22. Data path too slow at ss_cold once drawn
=============================================

rowsieve_data_io, row data_out in signoff/rowsieve_data_io.toml (outp or
outn falling as the schematic amplifier drives them, to q at half supply
into 20 fF and a flop input), extracted at nominal capacitance. The first
layout gave 0.667 ns at ss_cold against 0.6 ns, and the schematic 0.542 ns.
The slow edge was q rising. set and reset were pulled up by 0.42 um pfets,
about 40 ps a femtofarad of wire on set. Dropping set, reset and data on li
through gaps in the tap rows and moving wd and wdb out of the latch's
columns gave 0.625 ns, and no drawing of that topology came within the
limit (0.53 ns with every wire capacitance removed). The pfets of the set
and reset inverters were widened to 0.64 um, which gave 0.563 ns. The
holding side's set or reset glitches by 39 to 54 mV with a 30 mV split.
The first pass also failed DRC (a 0.10 um metal-2 neck at the top ports,
mcons not covered by li, li spacing) and LVS (one vss source strap without
its contact).

23. Drawing the row decoder
============================

rowsieve_row_decoder, DRC and LVS in signoff/rowsieve_row_decoder.toml.
Gate pads in the gaps between n and p diffusion broke Magic's licon.14 and
licon.9 with psdm.5a, and li.3 at the ends of contact columns, so the gaps
were widened to 0.60 and 0.66 um in the drivers and 0.74 um in the
predecoder rows. A 0.18 um poly notch beside a pad, trunk vias 0.11 um from
a wordline strap, and n diffusion too far from a p-tap (LU.2) were redrawn.
Placed against the bank, the predecoders' nwell stood 1.25 um from the
bank's (1.27 um needed), and a vss trunk 0.135 um from a shield via. The
first extraction gave 0.558 ns at ss_cold against 0.392 ns on the
schematic, because the predecode lines at minimum spacing coupled about
8 fF each and wl_en ran 0.14 um from static address lines. Lines at
0.55 um pitch and a 0.44 um gap at wl_en gave 0.539 ns.

With the bench's wordline ladder at each corner's own capacitance and 9 fF
of wl_en route, the far end took 0.597 ns at ss_cold, within 3 ps of the
decoder's 0.6 ns row. The four stages took 88 ps (NAND3), 157 ps (pa
inverter), 91 ps (row NAND2) and 260 ps (driver). The pa inverters were
doubled to two fingers a side and the drivers' pfets to four fingers of
1.0 um, which gave 0.450 ns. A first try with the pa nfets left at 0.42 um
and three driver fingers met the rise but moved the wordline's fall at
ss_cold from 567 to 672 ps, so the nfets were doubled as well (fall
620 ps).


24. The earlier read window failed a weak cell
===============================================

Read at ss_cold with the wire capacitance at the kit's high corner (`make
wirecap_chains`, runs/crossings/wirecap/), one cell of row 8 in column 12
made 4 sigma weak in read current (8.0% a sigma from 30 fixed-seed samples,
a threshold shift of 163.8 mV on its four devices in a copy of the deck).
With the decoder's schematic and its old 2 um drivers, the chain whose
first nfet is 0.3 um long gave that cell 74.8 mV, because the cut came
while the far end of the row was still rising, so the cell's raised
threshold cost far more than its 32% of current. A 0.36 um first nfet gave
104.0 mV. A series gate source on the access devices, the first way tried
to make the cell weak, gave no operating point after 8 minutes of gmin
stepping, so the threshold shift is set on the devices themselves.

25. se before the far end had fallen, once the decoder was drawn
=================================================================

Read bench on the drawn decoder's and bank's extractions, signoff sim at
every corner. The drawn decoder's four-finger drivers raise every row to
full height, where the schematic's rows never got there before the cut, and
its extracted wire (7.2 fF on wl_en, 15.7 fF on a pa line at the kit's high
capacitance) and the 9 fF metal-3 route of wl_en were not in the replica.
The far end fell 35 to 186 ps after the dummy row at half supply, and se
rose 88 ps before the far end was below 10% at ss_cold (-66 ps at fs_hot),
so the wordline stood at 26% of vdd at the amplifier's kickback. The replica
now copies every stage of the fall path at half width with half of the
drawn wire and the route at the high corner as gate loads, and its dummy
row carries half of a real row's 53.5 fF at ss_cold.

26. The wordline fell slower than it rose
==========================================

rowsieve_row_decoder, its own bench at ss_cold. With the drivers sped up for
the rise, the fall from wl_en to the far end took 620 ps against 450 ps
for the rise, because the NAND3's wl_en pfet (0.84 um) raised pa_b into
the doubled pa inverter, the row NAND2's pa pfet (0.84 um) raised wl_b
into the four-finger driver, and a 1.0 um nfet pulled the row down. The read
window therefore stayed open long after the cut, every column split 1.3 to
1.9 V, and the read at tt took 8.43 pJ against the 8 pJ limit. The three
groups were doubled (the fall now 417 ps at ss_cold, the rise 499 ps).
Drawing them met Magic's poly.4 where the widened diffusion touched the
next gate, then metal-2 spacing beside the a1_b inverter, both redrawn.
The decoder's planted strap fault was first stopped by the layout build's
own LVS before the bench ran, so its build now only draws the decoder.

27. Din latches that follow the pins in the read bench
=======================================================

Read bench at tt, energy by block. Keeping the din latches closed unless
the we latch holds a write saved nothing in the bench, because its pins
carry the complement of their value outside the setup and hold window, so
the we pin reads "write" for most of every read's open phase. din then
followed the d pins twice a cycle and drove wd and wdb into the bank's
write driver gates. A din latch pulsed open after the rising edge of a
write was rejected, because at ss_cold the pulse would close within a few
ps of the 0.5 ns hold. wd and wdb are now NOR gates with rdq, a read flag
that the control holds for the whole cycle, so they stay low in a read.

28. Energy by block divided by zero
====================================

Read bench, energy by block. The blocks' figures were taken from the read
whose total equalled the costliest, found by (a + b + |a - b|)/2, which can
round its last digit, so no read matched at tt and ff_cold and the deck
divided by zero. The match now allows a millionth. In the same change the
window bench's route lines ran a ten-character name into its net
(cr_dly_outdly_out), which ngspice ignored with a warning and signoff
refused as no figure. The columns were widened.

29. Write data falling inside the read after a write
=====================================================

Read bench at ss_cold, first read after the writes. The first gate of wd
and wdb was a latch that took the cycle's read flag while ck was high. It
rose about 1 ns after the edge into its 110 fF of NOR inputs and spine, so
wdb fell while row 15 was open, and its write driver's gate coupled the
high bitline down by 70 mV. The worst split fell from 274 to 204 mV. rdq is
now a NAND of ck and the we latch, low only in the high phase of a write,
so it rises at the write's falling edge and wd and wdb are low before the
next read begins (worst split 232 mV with the same chain).

30. A window at 0.3 um left the weak cell short once the decoder was drawn
===========================================================================

`make wirecap_chains` with the drawn decoder's and data path's extractions
at the kit's high capacitance. With the decoder's schematic the chain with a
0.3 um first nfet gave the weak cell 282 mV; with the decoder's extraction
it gave 93 mV, because the pa lines and wl_en carry 15.7 and 7.2 fF of
drawn wire and the row rises later. The first nfet is 0.33 um (123 mV,
277 mV for a nominal cell). The record now takes the decoder and the data
path from their extractions.

31. nsdm 0.12 um below the decoder's NAND nfets
================================================

Row decoder, nsd.5a (nsdm must enclose diffusion by 0.125 um), in a
KLayout run outside the project's configurations: 16 errors, one in each
driver row. The nsdm of the NAND2's n diffusion met the p-tap's psdm 0.12 um
below the diffusion. The decoder's configuration had passed DRC with it
(the kit's KLayout deck, which has no rule on implant enclosure of
diffusion, and Magic's full rules). The boundary now lies 0.125 um below
the diffusion and 0.145 um above the tap. A KLayout check of nsdm and psdm
enclosure of diffusion and tap at 0.125 um, written for this look and run
by hand on the four drawn blocks, then found none below 0.125 um except
where tap and diffusion are butted at the implant edge, in the column and
the bank.
