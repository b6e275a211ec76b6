==========================================
rowsieve 16 x 16 SRAM macro, datasheet
==========================================

1. Description
==============

rowsieve is a single-port 16-word by 16-bit static RAM hard macro in SKY130
for 50 MHz operation from 1.62 to 1.98 V and -40 to 125 C, with a March C-
self-test. The array holds 256 six-transistor cells on the kit's 1.8 V
devices under logic design rules. Each column has a PMOS precharge and
equalizer, an NMOS write driver and a StrongARM latch sense amplifier, and
each bit has an input latch, an output latch and a dout buffer. A static
NAND row decoder with inverter wordline drivers selects one of 16 rows. A
second set of inputs (the test port) is selected inside the input latches
and is driven by the self-test sequencer rowsieve_bist, which is
synthesisable SystemVerilog hardened on sky130hd.

The column, the bank of 16 columns side by side with a vss shield along
every column edge, the row decoder and the data path are drawn, and the
macro is simulated with their capacitance-only extractions at each
corner's wire capacitance. The control and delay chain are simulated from
their schematics, and the routes between the blocks from estimates. A Python model (rowsieve.model) gives
the access time, the bitline split, the offset, a noise estimate and the
bit-failure probability from block runs at each corner.

2. Pins
=======

The pins of the IP, the macro with its sequencer, are listed below. Inputs
are sampled at the rising clock edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - Clock, 50 MHz, 45 to 55% duty cycle
   * - addr
     - in
     - 4
     - Word address (macro pins a0 to a3)
   * - we
     - in
     - 1
     - 1 writes din, 0 reads
   * - din
     - in
     - 16
     - Write data (macro pins d0 to d15)
   * - bist_start
     - in
     - 1
     - Low holds the sequencer idle and clears it, a sampled low then high starts a test
   * - dout
     - out
     - 16
     - Read data (macro pins q0 to q15), held through writes until the next read
   * - bist_done
     - out
     - 1
     - High when the test has finished, until bist_start is sampled low
   * - bist_fail
     - out
     - 1
     - High with bist_done if any read miscompared
   * - vdd, vss
     - supply
     -
     - 1.62 to 1.98 V

The macro's SPICE subcircuit rowsieve_macro has the ports `clk ten a0..a3 we
d0..d15 ta0..ta3 twe td0..td15 q0..q15 vdd vss`. When ten is high, every
input latch takes the test port (ta, twe, td) in place of the pins. ten, ta,
twe and td come from flip-flops of the sequencer.

3. Timing
=========

The timing of the pins is listed below. Read access, dout hold and read
energy are given with each dout pin loaded by 20 fF and a flop input stage.
The limits are the specification's and the design's budgets. The measured
figures are named in section 5.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Input setup to the rising edge (addr, we, din, bist_start)
     - 1.5 ns
   * - Input hold after the rising edge
     - 0.5 ns
   * - Read access, rising edge to dout
     - at most 5 ns
   * - dout hold after the next rising edge
     - at least 0.5 ns (0.99 ns measured at ff_cold, section 5)
   * - bist_start sampled low to pin ownership
     - one cycle: the pins own the macro from the edge after the one that samples bist_start low, also after power-up
   * - bist_start sampled high to bist_done
     - 801 cycles with the five data backgrounds (160 operations each and one cycle for the last compare), 161 with one
   * - Skew of the macro's clk pin against the sequencer's registers
     - within 0.15 ns of the mean clock arrival at the sequencer's registers, at every corner

The sequencer has no reset pin, so bist_start must be sampled low once after
power-up. While it is held high from power-up, the sequencer's state is
unknown.

4. Operation
============

Every rising clock edge starts one access. At the edge the input latches
close, precharge ends and the decoded wordline rises. In a read, a
two-inverter delay chain that starts from a copy of the wordline enable cuts
wl_en, and the wordline falls through the decoder's own gates. Sense enable
(se) fires only once a copy of that fall path has fallen through half the
supply. The copy repeats every gate of the path at half its width, with half
of the decoder's drawn wire and of the wl_en route at the kit's high
capacitance as gate loads, into a dummy row of half a real row's 53.5 fF, so
it falls 36 to 62 ps after the real far end at every corner. The wordline is
therefore below 10% of the supply before the amplifiers' input pairs pull
the floating bitlines down as their tail nodes fall (kickback, 0.4 to
0.75 V), and no cell sees that disturbance. The sense amplifiers then set the
output latches. In a write, wen rises only after pch_b, which enters its
gate, so the write drivers never fight the precharge and equalizer. The
drivers hold one bitline of each column low for the high phase, and q keeps
the last word read.

The din latches open in the open phase only while the we latch holds a
write, and the write data lines wd and wdb are NOR gates with rdq, which
the control holds high except in the high phase of a write. In a read
neither wd nor wdb moves, whatever the d pins do, and rdq rises at a
write's falling edge, so in a read that follows a write wd and wdb are low
long before the wordline opens.

At the falling edge the wordline and the write enable fall first.
Precharge and every input latch reopen only from a delayed copy of the
falling edge, so no new address or data can reach an open row. The latches
open 634 ps after the last wordline falls below 10% at ff_cold, in a block
run of control, delay chain and decoder with gate loads (schematic, a
scratch deck that is not committed, run on the earlier control, whose
falling-edge path is unchanged).

The change from ending the wordline with se to ending it ahead of se moved
the read figures as listed below. Both columns come from the present read
bench (rows 15, 0, 8 and 7 from set states, worst over every column and
read, extracted column) through `signoff sim`, one run at each corner, the
earlier column with the control and delay chain of the earlier design. The
access grew by the copy of the fall path, and the split grew because the
bitlines keep discharging through the wordline's own fall.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, earlier
     - tt, present
     - ss_cold, earlier
     - ss_cold, present
   * - Read access (ns)
     - 1.053
     - 1.496
     - 1.551
     - 2.211
   * - Worst signed split (mV)
     - 355
     - 877
     - 159
     - 547
   * - Read energy, costliest read (pJ)
     - 6.21
     - 6.52
     - 4.80
     - 5.04
   * - Wordline at the kickback (% of vdd)
     - 85.1
     - 0.0
     - 82.9
     - 0.0
   * - wen after pch_b at 90% (ps)
     - -82
     - 143
     - -107
     - 230

Drawing the bank moved the read figures as listed below, all from the
present read bench through `signoff sim`, one run at each corner. The
column alone is the clean-clone CI run of commit f095dbf, in which every
column of the macro was the drawn column's extraction with no neighbour.
The two bank columns are on the nominal extraction, first without shields
and the column's earlier matching, then as drawn now. The last column is
the bank at the corner's own wire capacitance, as the sign-off run
simulates it.

.. list-table::
   :header-rows: 1

   * - Figure at ss_cold
     - Column alone
     - Bank, no shields
     - Bank as drawn
     - Bank, corner capacitance
   * - Read access (ns)
     - 2.211
     - 2.214
     - 2.232
     - 2.327
   * - Worst signed split (mV)
     - 547
     - 524
     - 528
     - 280
   * - Read energy, costliest read (pJ)
     - 5.04
     - 5.09
     - 5.45
     - 5.59
   * - Far-end wordline (ns)
     - 0.398
     - 0.388
     - 0.391
     - 0.427

On the column's earlier matching the shields raised the worst split from
524 to 544 mV, and the mirrored rails and the amplifier's dummies (section
8) then took it to 528 mV and the costliest read from 5.13 to 5.45 pJ. At tt
the bank
as drawn gives 1.515 ns, 822 mV and 7.00 pJ against the column's 1.496 ns,
877 mV and 6.52 pJ.

Drawing the decoder and the data path and reworking the read path moved
the read figures as listed below. Both columns come from the present read
bench through `signoff sim`, one run at each corner: before is the design
at the start of that work (bank extracted, decoder, control and data path
as schematics with wire estimates), after is the design as built (bank,
decoder and data path extracted at the corner's capacitance, the routes
between blocks estimated). Energy is the costliest of the four reads, with
its blocks on their own supplies.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_cold, before
     - ff_cold, after
   * - Read access (ns)
     - 1.515
     - 1.475
     - 2.327
     - 2.219
     - 1.068
     - 1.037
   * - Worst signed split (mV)
     - 822
     - 916
     - 279
     - 311
     - 1087
     - 1139
   * - Far-end wordline at 10% to se (ps)
     - 218
     - 148
     - 374
     - 215
     - 176
     - 123
   * - Read energy (pJ)
     - 7.00
     - 7.69
     - 5.59
     - 6.23
     - 8.14
     - 8.89
   * - Control and delay chain (pJ)
     - 1.89
     - 2.55
     - 1.54
     - 2.12
     - 2.23
     - 3.02
   * - Decoder (pJ)
     - 0.33
     - 0.66
     - 0.26
     - 0.56
     - 0.38
     - 0.75
   * - Bank (pJ)
     - 2.58
     - 2.65
     - 2.03
     - 2.09
     - 2.92
     - 2.98
   * - Data path (pJ)
     - 2.20
     - 1.83
     - 1.76
     - 1.46
     - 2.61
     - 2.14

The aim of 5.5 pJ at tt and 7 pJ at ff_cold was not reached. The drawn
decoder's wire and larger drivers and the estimated routes between the
blocks added about 0.6 pJ to the control and decoder, and gating wd and
wdb saved about 0.4 pJ in the data path. The read bench's d and we pins
carry their complement outside the setup and hold window, so the we pin
reads "write" for most of every read's open phase and the din latches still
open there, which costs din and the latches themselves but no longer wd and
wdb. The bank's energy is mostly the amplifiers' reset after the falling
edge and hardly follows the split. The wait from the far end to se is 123 to
226 ps over the corners (section 5) and is not trimmed further, because the
copy of the fall path must never be the faster at any corner.

The pattern prints the peak of every unselected wordline (section 5). It
comes from the selected wordline's rise and fall coupled into its mirrored
partner row, which shares the cells' contacts. In a scratch run of the read
deck at tt (extracted column), row 7, the partner of row 8, rose to 44 mV
while row 8 was written or read, row 9 on the other side to 23 mV, and no
storage node of row 7 moved by more than 11 mV.

The read of bit 15 at tt is shown below, from benches/read_waveform.sp, the
read bench with its waveforms written out (doc/plots/read_waveform.py,
extracted bank at nominal wire capacitance, transistors, design of commit
fee2b65). Rows 15 and 0 are read in turn. The
wordline is down before se rises, and the kickback that follows moves only
the floating bitlines, which precharge restores in the low phase.

.. image:: read_waveform.png

5. Characteristics
==================

The figures below are the worst over the five sign-off corners (tt 1.80 V
27 C, ss_cold 1.62 V -40 C, ff_cold 1.98 V -40 C, sf_cold 1.62 V -40 C, fs_hot
1.62 V 125 C) of the sign-off run in a clean-clone CI run of commit 6e94e42.
Every macro run simulates the drawn bank's, decoder's and data paths'
extractions at the corner's own wire capacitance (Magic's ngspice(hrhc)
style at ss_cold, ngspice(lrlc) at ff_cold), the control and delay chain as
schematics, and the routes between the blocks as estimates. The offset rows
simulate the drawn column's extraction, the bitcell rows the bitcell's
schematic, and the model rows the model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst
     - Corner
     - Limit
     - Source
   * - Checkerboard and inverse, 512 bits
     - 512 correct
     - every corner
     - 512
     - extracted bank
   * - Read access from clk, latest bit of four reads
     - 2.22 ns
     - ss_cold
     - 5.0 ns
     - extracted bank
   * - Read access, typical
     - 1.47 ns
     - tt
     - 3.0 ns (stretch)
     - extracted bank
   * - Bitline split at sense enable, signed by the stored bit, worst column of four reads
     - 311 mV
     - ss_cold
     - 100 mV
     - extracted bank
   * - Bitline split at sense enable, window bench, rows 8 and 7 of the drawn column
     - 475 mV
     - ss_cold
     - 100 mV (own row)
     - extracted column
   * - Wordline rise at bit 15 from wl_en
     - 0.522 ns
     - ss_cold
     - 0.6 ns (own row)
     - extracted bank
   * - Read wordline when the high bitline has fallen 20 mV after se
     - -0.03% of vdd
     - fs_hot
     - 10% (own row)
     - extracted bank
   * - se at half supply after the far-end wordline at 10% of vdd, least of four reads
     - 122.8 ps
     - ff_cold
     - 50 ps (own row)
     - extracted bank
   * - wen at half supply after pch_b at 90%
     - 89.3 ps
     - ff_cold
     - 0 ps (own row)
     - extracted bank
   * - Read energy, costliest of four reads
     - 7.69 pJ
     - tt
     - 8.0 pJ
     - extracted bank
   * - Read static noise margin, mean - 3 sigma of 30
     - 173.7 mV
     - sf process, 125 C, 1.62 V
     - 80 mV
     - schematic
   * - Bitline write margin, mean - 3 sigma of 30
     - 366.6 mV
     - fs process, 125 C, 1.62 V
     - 200 mV
     - schematic
   * - Sense amplifier offset inside the column, sigma of 40
     - 8.93 mV, a low draw of 40 (200 samples of the column before its dummies gave 11.27 mV, section 7)
     - tt
     - 15 mV
     - extracted column
   * - Sense amplifier offset inside the column, mean -+ 3 sigma of 40
     - -27.2 to 27.2 mV
     - tt
     - within 45 mV (own row, column configuration)
     - extracted column
   * - Inner column's split, neighbours on the worse data over the better
     - 0.962
     - ff_cold
     - 0.35 (own row, bank configuration)
     - extracted bank, nominal wire capacitance
   * - Model access against the transistor read
     - 1.31%
     - ff_cold
     - 10%
     - model and extracted bank
   * - Offset sigma from the model's sensitivities
     - 9.91 mV
     - tt
     - 15 mV (own row)
     - model
   * - Bit-failure probability, 1.62 V, 125 C
     - 5.0e-19
     - sf process
     - 1e-6 (stretch)
     - model
   * - Standby current, clock stopped, 125 C
     - 42.3 uA
     - ff process, 1.98 V
     - reported
     - extracted bank
   * - Self-test bench failures, reset test unknown outputs
     - 0 and 0
     - Icarus
     - 0 and 0
     - RTL
   * - Flow violations, worst setup and hold slack with a 5% derate
     - 0, 0.253 ns, 0.111 ns
     - ss_n40C_1v60 setup, ff_n40C_1v95 hold
     - 0, 0 ns, 0 ns
     - routed sequencer

The figures of the read bench, the model and the leakage bench at each
corner are listed below, from the same run. The standby column is the
leakage bench at 125 C and each corner's process and supply. The dout hold
is the earliest change of any dout bit after the edge that ends a read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access (ns)
     - Model access (ns)
     - Split (mV)
     - Far-end wordline (ns)
     - wen after pch_b (ps)
     - dout hold (ns)
     - Energy (pJ)
     - Standby at 125 C (uA)
   * - tt
     - 1.475
     - 1.466
     - 916
     - 0.321
     - 135
     - 1.342
     - 7.69
     - 5.85
   * - ss_cold
     - 2.219
     - 2.201
     - 311
     - 0.522
     - 221
     - 1.988
     - 6.23
     - 1.18
   * - ff_cold
     - 1.037
     - 1.034
     - 1139
     - 0.220
     - 89
     - 0.943
     - 8.89
     - 42.25
   * - sf_cold
     - 1.861
     - 1.844
     - 516
     - 0.421
     - 173
     - 1.655
     - 5.72
     - 1.53
   * - fs_hot
     - 1.864
     - 1.848
     - 740
     - 0.403
     - 180
     - 1.708
     - 7.06
     - 15.41

The read energy row is set at tt. At ff_cold the costliest read takes
8.89 pJ, above the 8 pJ that the specification sets at tt, and the read at
ss_cold with the kit's high wire capacitance takes 6.23 pJ. The wordline at
the kickback lay between -0.08 and -0.03% of vdd at every corner, and se
rose 123 to 226 ps after the far end of the read row was below 10% of vdd.
The pattern's peak on any unselected wordline was 18.5 to 46.1 mV over the
corners, and every word's own wordline was the only one above half supply in
its write and read cycles. The worst split lies on an inner row (7, or 8 at
fs_hot) in the columns whose neighbours hold the same data, 2 to 3% below
the worst column with alternating neighbours. The read bench's access is
taken on its own 8-cycle run and the model's transistor read on a separate
two-cycle run of row 15, so the two transistor figures differ slightly.

6. Self-test
============

rowsieve_bist (rtl/rowsieve_bist.sv) runs March C- over the 16 words:
up(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0), up(r0). Each row of
the array is one word, so neighbouring cells of a row are bits of the same
word, and a single background cannot write two bits of a word to different
values. The test is therefore repeated for each of five data backgrounds,
0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF. A 0 in the algorithm writes or
expects the background and a 1 its complement. Every pair of bits in a word
is written equal by the all-zero background and unequal by at least one of
the other four. The number of backgrounds is the module parameter
BACKGROUNDS (1 to 5, default 5), which takes the first entries of that list.

The sequencer issues one operation each cycle on the test port. A read
launched at edge k is taken by the macro at edge k+1, and q is compared at
the falling edge of that cycle, so the macro's dout hold never enters the
sequencer's timing. The test length, from the edge that first samples
bist_start high to the edge that raises bist_done, is given below.

.. list-table::
   :header-rows: 1

   * - Backgrounds
     - Cycles
     - Time at 50 MHz
   * - 1
     - 161
     - 3.22 us
   * - 5 (default)
     - 801
     - 16.02 us

ten is a flip-flop output. It rises at the edge that first samples
bist_start high, falls at the edge where bist_done rises and at any edge
that samples bist_start low, and stays low until bist_start is sampled low
and then high again. The pins therefore own the macro from the next edge,
while bist_done and bist_fail stay readable. Only ten and a registered copy
of bist_start are loaded by the bist_start pin. Every other register is
cleared from the registered copy, and the outputs other than ten are gated
with it, so every output is known after one edge that samples bist_start
low, also after power-up.

The bist bench injects 63 memory faults into the behavioural macro, one per
test. For each fault the bench states what March C- with the five
backgrounds is guaranteed to detect. A guaranteed fault that is missed fails
the bench, and a missed fault without that guarantee is listed. The
detection per fault class is listed below, from the bist bench of the
sign-off run of section 5 (RTL in Icarus around
rowsieve/model/behaviour.py).

.. list-table::
   :header-rows: 1

   * - Fault class
     - Injected
     - Detected
     - Guaranteed
     - Missed
   * - Stuck-at
     - 2
     - 2
     - 2
     - none
   * - Transition
     - 2
     - 2
     - 2
     - none
   * - Idempotent coupling between words
     - 8
     - 8
     - 8
     - none
   * - Inversion coupling between words
     - 4
     - 4
     - 4
     - none
   * - Idempotent coupling within a word
     - 8
     - 8
     - 8
     - none
   * - Inversion coupling within a word
     - 4
     - 4
     - 4
     - none
   * - State coupling between words
     - 4
     - 4
     - 4
     - none
   * - State coupling within a word
     - 4
     - 4
     - 4
     - none
   * - Bridge within a word (wired AND and OR)
     - 4
     - 4
     - 4
     - none
   * - Stuck-open cell
     - 4
     - 4
     - 4
     - none
   * - Address decoder (alias, two words, no word)
     - 5
     - 5
     - 5
     - none
   * - Incorrect read
     - 2
     - 2
     - 2
     - none
   * - Destructive read
     - 4
     - 2
     - 2
     - deceptive_read_flips_0, deceptive_read_flips_1
   * - Read disturb of the next word
     - 4
     - 4
     - 4
     - none
   * - Retention
     - 4
     - 2
     - 2
     - retention_1_slow, retention_0_slow

A read of an address that opens no row, or of a stuck-open cell, leaves the
bitlines of the column at the precharge level. Each amplifier then resolves
on its own offset, so the read returns a fixed word that does not depend on
the word read before (0xAD96 and 0xDE7C in two mismatch samples of the
transistor macro). The behavioural macro models it so, with a fixed word
chosen per fault and both polarities among the cases. March C- reads every
word expecting 0 and then 1, so both faults are detected at every address.

March C- cannot see two kinds of fault. A deceptive destructive read returns
the right value, and every read is followed by a write of the same word
before that cell is read again, so it needs a test with two reads in a row.
March C- has no wait, and the longest gap from a write of a cell to the next
read of it is 31 cycles for the complement of the background and 61 cycles
for the background itself (word 0, 28 cycles at word 9), which is 1.22 us at
50 MHz. A cell that loses its data more slowly than that is missed.

With one background (`make bist_one_background`, runs/bist_one_background/),
March C- cannot write two bits of a word to different values. It then also
misses four of the eight idempotent couplings within a word (<rise;1> and
<fall;0>), state coupling <0;0> and <1;1> within a word, and all four bridges,
and detects 49 of the 63 faults.

The edge that raises bist_done still takes one read of word 15 from the test
port, because ten falls only at that edge. That read is never compared and
does not change bist_fail.

The sequencer's other checks are listed below, from the same run. The bist
and reset benches are Icarus runs of the RTL, and the flow's figures come
from the routed layout timed on its own RC extraction, which the kit's ORFS
platform gives at one setting for every corner.

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - Clean memory, every access against the March C- order of five backgrounds, bist_done after 801 cycles
     - bist bench, benches/bist/
     - passed, bist_done high and bist_fail low
   * - bist_start dropped in the middle of a test, and after a failing test
     - bist bench
     - ten low from that edge, bist_done and bist_fail cleared
   * - Writes and reads through the pins with bist_start still high after bist_done
     - bist bench
     - correct data, bist_done and bist_fail readable
   * - Unknown outputs after one cycle of bist_start low, from unknown state
     - reset test, benches/reset/
     - 0 unknown outputs
   * - Routing and DRC violations, antenna violations
     - flow bench, flow/run_flow.sh (stock ORFS, sky130hd)
     - 0
   * - Setup and hold slack, ss_100C_1v60 with a 5% derate
     - flow bench
     - setup 0.382 ns, hold 0.688 ns
   * - Setup and hold slack, ss_n40C_1v60 with a 5% derate
     - flow bench
     - setup 0.253 ns, hold 0.709 ns
   * - Setup and hold slack, ff_n40C_1v95 with a 5% derate
     - flow bench
     - setup 1.033 ns, hold 0.111 ns

The kit's logic libraries stop at 100 C and 1.95 V, so ss_100C_1v60 stands
in for 125 C and ff_n40C_1v95 for 1.98 V, and ss_n40C_1v60 is the cold slow
corner. The slow rows take the worse of the two slow libraries. The
constraints give clk a 20 ns period, bist_start an input delay that leaves
it 1.5 ns of setup, q a maximum input delay of 5 ns, and every output to the
macro a maximum output delay of 1.5 ns and a minimum of -0.5 ns. Each of
these budgets counts from the mean clock arrival at the sequencer's
registers and is widened by 0.15 ns on both sides for the skew between those
registers and the macro's clk pin. The sequencer's own tree delivers the
clock 0.23 to 0.26 ns after its clk port at ff_n40C_1v95 and 0.62 to 0.70 ns
at ss_n40C_1v60, so the macro's clk pin must be balanced to that tree's mean
arrival within 0.15 ns at every corner.

In a run of the flow bench through `signoff sim` on the same RTL, the routed
block held 343 cells besides fill and taps (53 flip-flops) in
3,582 um2 of cell area on a 90.2 um square die. Hold repair placed delay
cells and an output buffer after the ten flip-flop, with no logic gate. The
thinnest setup margin is the bist_start pin into the ten flip-flop at
ss_n40C_1v60, and the thinnest hold margin the td outputs at ff_n40C_1v95.

The whole March C- was run on the transistor macro with the extracted
column, from the sequencer in Icarus through ngspice's d_cosim model (`make
bist_cosim`, runs/bist_cosim/), with one background because five would take
about 3.3 hours a corner. The sequencer's outputs change 0.5 ns after the
clock, the earliest that its output constraint allows, and reach the macro
through 1 kOhm. The results on commit f095dbf, with every column of the
macro the drawn column's extraction before the bank was drawn, are listed
below. The run was not repeated on the bank.

.. list-table::
   :header-rows: 1

   * - Corner
     - bist_done
     - bist_fail
     - ten falls
   * - ss_cold, 1.62 V, -40 C
     - high at 3,265.6 ns
     - low
     - with bist_done
   * - ff_cold, 1.98 V, -40 C
     - high at 3,265.6 ns
     - low
     - with bist_done

7. Model
========

The model (rowsieve.model) takes every parameter from short block runs at
the corner, which its command bench `model` makes through the corner's
header and netlists, with the column's extraction. Sense enable is timed by
the delay chain from the clock buffer, in parallel with the decoder, so the
access time is

    t_access = t_clock + t_chain + t_se_buffer + t_sense(V_split) + t_output

where t_clock runs from the clk pin to the chain input and t_se_buffer from
the chain output through the copy of the wordline's fall path to se. The
wordline path enters only through the split. The chain ends the wordline
before se fires, so the bitline pair discharges for the window in which the
far-end wordline stands above half supply,

    V_split = I_cell (t_wordline_end - t_wordline) / C_BL

with t_wordline and t_wordline_end from the chain input to the rise and the
fall of the far-end wordline at bit 15, I_cell the mean cell current over
that window, and C_BL the charge taken
from the falling line over its drop, from a ramp of the line on the
extracted column (wire and devices together). t_sense and t_output are
interpolated from runs of the column and its data path at 0.6, 1.0 and 1.4
times the window.

The offset sigma is the root sum of squares of each amplifier device's
threshold sensitivity times its mismatch sigma, from the kit's own mismatch
expression at the drawn, unfolded device size. The noise is an estimate from
.noise of the input pair at its sampling bias with the outputs held at vdd,
so that the latch's loop is open, integrated from 1 MHz to 1/(2 t_sense). It
is not a measured figure, because ngspice has no periodic noise analysis and
the StrongARM's loop gain exceeds one once it resolves.

The bench also runs a two-cycle read of the whole macro on transistors with
the extracted bank and prints the error of the model's access time against
it. The figures at each corner are listed below, from the sign-off run of
section 5 (model, with the extracted column in every block run, each at its
corner's wire capacitance).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_cold
     - sf_cold
     - fs_hot
   * - Access, model (ns)
     - 1.466
     - 2.201
     - 1.034
     - 1.844
     - 1.848
   * - Access, transistor read (ns)
     - 1.477
     - 2.214
     - 1.048
     - 1.858
     - 1.857
   * - Error (%), row model_access at most 10
     - 0.73
     - 0.60
     - 1.31
     - 0.72
     - 0.49
   * - t_clock, clk pin to chain input (ns)
     - 0.189
     - 0.262
     - 0.140
     - 0.226
     - 0.237
   * - t_chain (ns)
     - 0.134
     - 0.179
     - 0.093
     - 0.149
     - 0.176
   * - t_se_buffer, through the copy of the fall path (ns)
     - 0.653
     - 0.944
     - 0.469
     - 0.815
     - 0.809
   * - t_wordline, chain input to far-end rise (ns)
     - 0.387
     - 0.629
     - 0.275
     - 0.517
     - 0.471
   * - t_wordline_end, chain input to far-end fall (ns)
     - 0.589
     - 0.838
     - 0.408
     - 0.685
     - 0.759
   * - Window (ns)
     - 0.202
     - 0.209
     - 0.133
     - 0.168
     - 0.288
   * - I_cell (uA)
     - 96.3
     - 35.5
     - 167.3
     - 67.8
     - 55.9
   * - C_BL, wire and devices (fF)
     - 16.9
     - 19.7
     - 14.9
     - 16.3
     - 17.8
   * - Split, model (mV)
     - 1152
     - 376
     - 1494
     - 701
     - 905
   * - Split, transistor read (mV)
     - 974
     - 321
     - 1207
     - 603
     - 766
   * - t_sense (ns)
     - 0.142
     - 0.220
     - 0.087
     - 0.152
     - 0.227
   * - t_output (ns)
     - 0.348
     - 0.594
     - 0.244
     - 0.502
     - 0.398
   * - Offset sigma (mV)
     - 9.91
     - 8.85
     - 9.73
     - 9.06
     - 9.51
   * - Noise, estimate, input-referred rms (uV)
     - 608
     - 442
     - 537
     - 459
     - 706
   * - Noise bandwidth of the estimate (GHz)
     - 3.51
     - 2.27
     - 5.72
     - 3.29
     - 2.20

The model's split runs 16 to 24% above the transistor read's, because the
cell current falls as its bitline falls while the model holds the mean
current of the window's start, and because the model's block runs take the
column alone, whose bitlines carry 8.3 fF of wire against 10.1 fF in the
bank with its shields. The error enters the access only through t_sense,
which changes little above a few hundred millivolts, so the access agrees
within 1.31%.

On the column as drawn now the model's offset sigma at tt is 9.91 mV and
the 40-sample row 8.93 mV (sign-off run of section 5). The figures that
follow come from the column before its mirrored rails and dummies. The
model's offset sigma of 10.75 mV at tt then agreed with the extracted Monte
Carlo. A 200-sample run of the sense_offset bench at tt (benches/offset.sp
on the drawn column's extraction, seeds 1 to 200, a scratch run through
`signoff sim`) gives 11.27 mV with a standard error of 0.56 mV. Its first 40
samples, those of the sign-off row, give 8.76 mV, and its five blocks of 40
give 8.8, 13.0, 11.4, 10.2 and 12.5 mV, so the row's 40 samples were a low
draw. On the same 200 samples the model's offset search with the kit's own
draws gives 10.73 mV, and the model's sensitivities applied to the drawn
thresholds give 10.72 mV. The Monte Carlo bench reads about 5% above the
static search on the same draws, which covers the devices outside the
amplifier and the bench's history from cycle to cycle. The offset limit of
15 mV is therefore held with about 3.7 mV of margin, not the 6.2 mV that the
40-sample row suggests.

The bit-failure probability at 1.62 V and 125 C (bench `failure`, model)
adds the tails of each read SNM lobe, of the write margin on each side and
of the sense margin, which sets the split against the offset and the noise
estimate. Each tail is Gaussian, with its sigma from the sensitivities of
the six bitcell devices. The figures are listed below, from the same run.

.. list-table::
   :header-rows: 1

   * - Process at 1.62 V, 125 C
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Bit-failure probability
     - 4.5e-28
     - 3.7e-33
     - 3.7e-24
     - 5.0e-19
     - 2.5e-27
   * - Read SNM, each lobe, nominal and sigma (mV)
     - 313, 28.5
     - 341, 28.4
     - 284, 28.0
     - 246, 27.6
     - 370, 28.8
   * - Write margin, nominal and sigma (mV)
     - 608, 41.8
     - 561, 41.9
     - 642, 42.1
     - 739, 42.2
     - 483, 44.6
   * - Worst split (mV)
     - 1019
     - 1010
     - 974
     - 1145
     - 889
   * - Sense tail
     - below 1e-300
     - below 1e-300
     - below 1e-300
     - below 1e-300
     - below 1e-300

Every probability lies far below the stretch row's 1e-6, and the read SNM
tail leads at every process but fs, where the write tail leads. Each shifted
cell of the write tail is swept in a deck of its own. The model's write
sigma agrees with the write_margin row's Monte Carlo at the same condition,
41.7 mV at tt and 40.7 mV at ff (30 samples of benches/write_margin.sp,
schematic, scratch runs through `signoff sim`), within the 13% standard
error of a 30-sample sigma. The earlier 17.3 mV at ff came from a multi-cell
sweep (failure log, entry 11). The sense tail never matters, since the worst
split lies far above an offset sigma near 11 mV.

The tail model was checked where failures can be counted (`make
failure_tail`, runs/failure/tail_check.csv). At tt, 0.28 V and 125 C, 85 of
2,000 transistor Monte Carlo samples of the butterfly lost a lobe (0.0425),
and the model gave 0.0424 with a sampling error of 0.0045. The write and
sense tails have no condition near the design where failures can be counted
cheaply, so they were not checked this way.

The shmoo below sweeps supply and temperature at the tt process. Each cell is
the model's `failure` bench at that point (doc/plots/shmoo.py), green where
the access stays within 5 ns, the split at or above 100 mV and the
bit-failure probability at or below 1e-6. The black squares mark the
512-bit pattern on transistors with the extracted column, at three points.
The grey cell at 1.1 V and -40 C gave no read, because in the model's sense
run dout did not change within the simulated time, and the bench stopped
there.

.. image:: shmoo.png

8. Drawn blocks
===============

8.1 Column and bank
-------------------

The column is drawn by one gdstk script, layout/rowsieve_column.py, and the
bank of 16 columns side by side by layout/rowsieve_bank.py (`make layout`,
GDS in build/gds). Sixteen cells of 4.6 by 1.92 um are stacked along the
bitlines and mirrored in pairs, so neighbours share their bitline, ground
and tap contacts. The wordline crosses each cell in poly, which stops
0.105 um inside the column's edges, and is strapped by a 0.28 um metal-1
line across the whole pitch, with a poly contact in every cell. The
bitlines run the whole column on metal 2 with vdd as two trunks at 1.75 and
2.85 um and vss on the centre line, so each rail is a mirror image about
the bitline pair. Below the array sit the precharge and equalizer, the
write driver and the sense amplifier. Each of the amplifier's matched pairs
is drawn as mirror images about the centre line with a dummy gate at its
outer edge, and the tail's gate runs along the centre line, with its drain
meeting the input pair's shared source there. Every amplifier device is one
unfolded finger, so the drawn mismatch is that of the sized device.

In the bank the columns are stepped, every one drawn the same way up, and a
0.14 um vss shield on metal 2 runs along every column edge between one
column's bl and the next column's blb, tied to the array's vss rail at every
pair of rows. 0.4 um of each strap at every column edge is marked as the
kit's metal-1 resistor, so the extraction keeps one wordline node in every
column (wl<row>_<bit>). The tap rails of the periphery are joined across the
column edges. The picture below shows the whole column, the bank's left
edge with columns 0 and 1, and the column's periphery.

.. image:: column_layout.png

The figures of the column and the bank are listed below. DRC, LVS, area and
the two rows come from signoff/rowsieve_column.toml and
signoff/rowsieve_bank.toml in the CI run of section 5, the wiring and the
pair imbalances from `make layout` on the same layout (signoff extract and
layout/pair_imbalance.py), and the strap resistance from the script's own
geometry.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Column
     - Bank
   * - Width by height, bounding box
     - 4.60 by 53.29 um
     - 73.86 by 53.29 um
   * - Area
     - 245.1 um2
     - 3935.6 um2
   * - Area per bit, with the column periphery
     - 15.3 um2
     - 15.37 um2
   * - DRC, KLayout deck and Magic full rules
     - no error
     - no error
   * - LVS
     - match, 120 devices, 27 ports
     - match, 2176 devices (256 of them strap resistors), 85 ports
   * - Extracted wiring, bl and blb of one column
     - 8.27 and 8.31 fF
     - 10.13 and 10.17 fF (column 7), 13.05 and 13.07 fF with the kit's high capacitance
   * - Coupling of bl to the next column's blb
     - none (column alone)
     - 0.26 fF across the shield, 2.11 fF without it
   * - Strap resistance across one column
     - 2.37 Ohm typical at 27 C, 4.00 Ohm high at 125 C, 1.43 Ohm low at -40 C
     - 0.2 Ohm marked at each edge, the rest extracted as wire
   * - Own row
     - column_offset, mean plus and minus 3 sigma of 40 at tt, within -45 and 45 mV
     - bank_coupling, worse over better split of an inner column, at least 0.35

The column's pair imbalances, each side's total in the extraction, are
listed below before and after the rails were mirrored and the dummies added.

.. list-table::
   :header-rows: 1

   * - Pair
     - Before (fF)
     - Imbalance
     - Now (fF)
     - Imbalance
   * - bl, blb to vdd
     - 0.332 / 1.952
     - -141.9%
     - 1.987 / 1.989
     - -0.1%
   * - bl, blb to vss
     - 4.675 / 3.068
     - +41.5%
     - 3.035 / 3.043
     - -0.3%
   * - bl, blb to the tail
     - 0.057 / 0.076
     - -28.1%
     - 0.087 / 0.087
     - 0.0%
   * - bl, blb total
     - 8.152 / 8.213
     - -0.8%
     - 8.269 / 8.309
     - -0.5%
   * - outp, outn total
     - 2.850 / 2.845
     - +0.2%
     - 2.757 / 2.752
     - +0.2%
   * - outp, outn to vdd
     - 0.744 / 0.740
     - +0.6%
     - 0.915 / 0.937
     - -2.3%
   * - outp, outn to vss
     - 0.443 / 0.449
     - -1.3%
     - 0.307 / 0.291
     - +5.7%
   * - n1, n2 total
     - 1.499 / 1.495
     - +0.3%
     - 2.508 / 2.505
     - +0.1%

The bitlines' difference to each rail fell from about 1.6 fF to under
0.01 fF, so supply bounce no longer becomes a bitline differential. outp
and outn stay balanced in total but differ by 0.02 fF to each rail, because
the crossed latch wires pass the NMOS dummies' ends on one side and the
PMOS dummies' ends on the other. The dummies and the metal-1 routes of n1
and n2 add about 1 fF to each inner node, which raised the read energy at tt
by about 0.35 pJ and the amplifier's resolve time at tt from 105 to 113 ps
(column bench, signoff sim).

The kit's 1 kbyte OpenRAM macro takes 23.3 um2 per bit with its periphery.
The 15.37 um2 of the bank covers the cells, precharge, write driver and
sense amplifier, but not the decoder, control and data path, so the two
figures are not alike. The strap resistance of a whole column is what the
kit's metal-1 resistor card gives in ngspice, which the layout script reads
from the kit. Only 0.4 um of it is marked, because Magic puts a marked
body's capacitance on a floating net of its own (doc/failures.rst, entry
18), and the 38 Ohm of a whole row against its 33 fF moves the far end by
about 1 ps.

8.2 Row decoder
---------------

The row decoder is drawn by layout/rowsieve_row_decoder.py in the bank's
coordinates, its right edge against the bank's left edge, so each driver's
metal-1 output meets its row's strap at the strap's own height with no jog.
The 16 drivers (row NAND2 and inverter) sit at the bitcell's 1.92 um row
pitch, mirrored in pairs as the rows are. The eight predecoded lines run
vertically in metal 2 at 0.55 um pitch beside the drivers, and the
predecoders, the address inverters and the wl_en inputs sit below them,
beside the column periphery. Each driver's pfet is four fingers of 1.0 um
and its nfet two, and the pa inverters, the row NAND2's pa pfet and the
NAND3's wl_en pfet are doubled, so the wordline falls about as fast as it
rises and the read window ends at the cut (doc/failures.rst, entry 26).

.. image:: row_decoder_layout.png

8.3 Data path
-------------

One rowsieve_data_io is drawn at the column's 4.6 um pitch by
layout/rowsieve_data_io.py, and rowsieve_data_path places 16 of them side by
side below the bank's amplifiers. outn, wdb, wd and outp leave its top edge
at the x where the column's trunks reach its bottom edge, so each column
meets its own data path. lt, lt_b, tsel, tsel_b, rdq and the rails run
across in metal 1 and abut from one data path to the next, and d, td and q
are labelled at the bottom edge.

.. image:: data_io_layout.png

The drawn decoder and data path are listed below. DRC, LVS and each block's
own row come from its configuration in the CI run of section 5.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Row decoder
     - Data path
   * - Width by height
     - 15.03 by 53.22 um
     - 4.60 by 27.80 um (73.60 by 27.80 um for 16)
   * - Area
     - 799.8 um2
     - 127.9 um2 (2046 um2 for 16)
   * - Own row
     - decoder_far_end, wl_en to the far end of a ladder of the bank's extracted wordline at each corner's wire capacitance, with 9 fF of wl_en route, at most 0.6 ns
     - data_out, outp or outn falling as the schematic amplifier drives them to q at half supply into 20 fF and a flop input, at most 0.6 ns
   * - Own row at tt, ss_cold, ff_cold
     - 0.319, 0.499 and 0.227 ns (fall 0.277, 0.417 and 0.199 ns, printed, not a row)
     - 0.352, 0.563 and 0.254 ns (q rising the slower)

Both configurations extract their cell once, at nominal wire capacitance,
for every corner (signoff/pending, analog_corners). The models configuration
simulates both at each corner's own capacitance in every macro run.

9. Bitcell and sense amplifier
==============================

The bitcell and sense amplifier sizes were chosen by the yield optimizer
(rowsieve.sizing), which runs NSGA-II over twelve device sizes with yield and
active area as objectives. Only the smallest-area member of each k-means
cluster of feasible candidates gets a Monte Carlo run of 56 samples, and the
cluster count falls from 6 to 1 over 20 generations. The recorded run needed
62 Monte Carlo runs where every candidate would need 400, a saving of 84.5%.
Its front is shown below (runs/sizing, schematic).

.. image:: ../runs/sizing/front.png

The chosen cell has a 0.68/0.15 pull-down, a 0.48/0.15 access device and a
0.42/0.18 pull-up (W/L in um). The sense amplifier has a 3.27/0.25 input
pair, a 1.24/0.18 tail and a 2.91/0.15 latch. With 200 samples at every
process and both temperatures at 1.62 V (`make sizing_confirm`, schematic,
runs/sizing/confirmation.csv), its read SNM kept mean minus 3.8 sigma at
150 mV or more and its write margin at 327 mV or more.

The offset part of that confirmation was repeated on the present output
latch (`make sizing_confirm_offset`, schematic,
runs/sizing/confirmation_offset.csv). Its sigma stayed between 8.19 and
11.51 mV over the five processes at -40 and 125 C and 1.62 V, the largest at
sf and 125 C, and its mean between 0.4 and 2.3 mV.

The butterfly of the chosen cell at the read SNM's worst condition, sf at
1.62 V and 125 C, is shown below with 30 mismatch samples around the nominal
curves (doc/plots/butterfly.py, bitcell schematic). The samples' SNM ranged
from 182.9 to 251.9 mV with a sigma of 17.2 mV, and the nominal SNM is
245.7 mV.

.. image:: butterfly.png

The offset of the sense amplifier inside the extracted column at tt is shown
below, from 40 fixed-seed samples of the sign-off offset bench
(doc/plots/offset_histogram.py, extracted column, design of commit
fee2b65). Their mean is 0.05 mV and their sigma 8.97 mV, the same draw as
the sense_offset row. Before the rails were mirrored and the dummies added
the same draw gave a mean of 2.07 mV and a sigma of 8.76 mV (clean-clone CI
run of commit f095dbf, with the ramp's 1 mV steps of that time).

.. image:: offset_histogram.png

The clustered Monte Carlo was compared with full Monte Carlo on the first
generation's 20 candidates (`make sizing_compare`, schematic,
runs/sizing/comparison.csv). Full Monte Carlo ran 500 samples of each figure
for each of the 19 feasible candidates. The table below gives the result.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Clustered
     - Full Monte Carlo
   * - Monte Carlo runs
     - 6
     - 19
   * - Samples
     - 336
     - 9,500
   * - Average distance between the fronts (equation 4 of the yield paper)
     - 0.043 points of yield
     -

On that population the clustered run saved 68.4% of the Monte Carlo runs
and 96.5% of the samples, and over the whole sizing run 84.5% of the runs.

10. Crossings
=============

Each block's shortest bench was run once at the crossings of the
specification's ranges (`make crossings`, runs/crossings). These are ss at
-40 C and 1.62 V, ff at 125 C and 1.62 V, and the passives set against the
transistors. The bitcell benches ran on the schematic and the column's
benches on its extraction. Every block worked, and every figure stayed
within the limit that it has at the sign-off corners. ss at -40 C gave the
longest access (1.59 ns) and the smallest split (266 mV), and ff at 125 C
and 1.62 V the smallest read SNM (210 mV, mean minus 3 sigma of 30). Those
read figures come from the read deck at its earlier 0.1 ns step. The passive
crossings gave the same figures as the transistor crossings, because the
extracted wire capacitance does not follow the corner.

The column's and the bank's wire capacitors were then scaled to the kit's
high and low capacitance corners (x1.37 and x0.79, the envelope of the
changes that the kit's Magic extraction styles give) and the column and
read benches run again at each crossing and at ss_hot and ff_cold (`make
wirecap`, runs/crossings/wirecap/, drawn bank and column scaled, the present
control and read bench). The read figures are listed below. The crossings'
read runs of `make crossings` predate the present control, read bench and
bank, and this record stands in for them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wire factor
     - Access (ns)
     - Split (mV)
     - Far-end wordline (ns)
     - Read energy (pJ)
   * - ff 1.62 V 125 C, res and cap high
     - 1.37
     - 1.615
     - 455.6
     - 0.301
     - 6.61
   * - ss 1.98 V -40 C, res and cap low
     - 0.79
     - 1.443
     - 1206.7
     - 0.237
     - 7.92
   * - ss 1.62 V -40 C, res and cap high (ss_cold)
     - 1.37
     - 2.339
     - 237.5
     - 0.432
     - 5.64
   * - ff 1.62 V 125 C, res and cap low
     - 0.79
     - 1.536
     - 939.5
     - 0.260
     - 6.18
   * - ss 1.62 V 125 C, res and cap high
     - 1.37
     - 2.276
     - 504.5
     - 0.393
     - 6.14
   * - ff_cold
     - 0.79
     - 1.059
     - 1146.9
     - 0.187
     - 7.99

Every read was correct and every figure stayed within its sign-off limit.
The smallest margin is the split at ss_cold with high wire capacitance,
237.5 mV against 100 mV, where the column alone gave 232.3 mV in the
earlier record. The sign-off rows at ss_cold and ff_cold now simulate the
column and the bank at their corner's own Magic style, which is milder than
the x1.37 and x0.79 envelope, so this record is the harsher of the two. The
costliest reads at ff_cold and at ss 1.98 V -40 C, 7.99 and 7.92 pJ, lie just
under 8 pJ, although the specification sets read energy at tt only.
