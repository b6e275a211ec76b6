==========================================
rowsieve 16 x 16 SRAM macro, datasheet
==========================================

1. Description
==============

rowsieve is a single-port 16-word by 16-bit static RAM hard macro in SKY130
for 50 MHz operation from 1.62 to 1.98 V and -40 to 125 C. The array holds
256 six-transistor cells on the kit's 1.8 V devices under logic design rules.
Each column has a PMOS precharge and equalizer, an NMOS write driver and a
StrongARM latch sense amplifier, and each bit has an input latch, an output
latch and a dout buffer. A static NAND row decoder with inverter wordline
drivers selects one of 16 rows. A second set of inputs (the test port) is
selected inside the input latches and serves a March C- self-test sequencer.

The critical column (bit 15, farthest from the decoder) is drawn, and every
column of the macro is simulated from its capacitance-only extraction. The
decoder, control, delay chain and data path are simulated from their
schematics with estimated wire loads. The model and the self-test logic are
not built yet.

2. Pins
=======

The pins of the macro's SPICE subcircuit rowsieve_macro are listed below.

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
   * - a0 to a3
     - in
     - 4
     - Word address
   * - we
     - in
     - 1
     - 1 writes, 0 reads
   * - d0 to d15
     - in
     - 16
     - Write data
   * - ten
     - in
     - 1
     - Test select. 1 takes ta, twe and td in place of a, we and d
   * - ta0 to ta3, twe, td0 to td15
     - in
     - 21
     - Test port, sampled like the functional pins
   * - q0 to q15
     - out
     - 16
     - Read data, held through writes until the next read
   * - vdd, vss
     - supply
     -
     - 1.62 to 1.98 V

3. Operation
============

Every rising clock edge starts one access. The address, write enable and
write data must be stable from 1.5 ns before the edge to 0.5 ns after it. At
the edge the input latches close, precharge ends and the decoded wordline
rises. In a read, sense enable fires after a two-stage delay chain, the sense
amplifiers set the output latches and sense enable ends the wordline, so the
bitline swing stays at a few hundred millivolts. In a write, the write
drivers hold one bitline of each column low for the high phase, and q keeps
the last word read.

At the falling edge the wordline and the write enable fall first.
Precharge and every input latch reopen only from a delayed copy of the
falling edge, so no new address or data can reach an open row. The latches
open 634 ps after the last wordline falls below 10% at ff_cold, in a block
run of control, delay chain and decoder with gate loads (schematic, a
scratch deck that is not committed).

4. Characteristics
==================

The figures below are the worst over the five sign-off corners (tt 1.80 V
27 C, ss_hot 1.62 V 125 C, ff_cold 1.98 V -40 C, sf_cold 1.62 V -40 C, fs_hot
1.62 V 125 C) of the sign-off run in a clean-clone CI run of commit 7798efc.
Every column of the macro is the drawn column's extraction, and the other
blocks are schematics with estimated wire loads. The bitcell rows come from
the bitcell's schematic.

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
     - extracted column
   * - Read access from clk
     - 1.57 ns
     - ss_hot
     - 5.0 ns
     - extracted column
   * - Read access, typical
     - 1.08 ns
     - tt
     - 3.0 ns (stretch)
     - extracted column
   * - Bitline split at sense enable, signed by the stored bit
     - 302 mV
     - fs_hot
     - 100 mV
     - extracted column
   * - Wordline rise at bit 15 from wl_en
     - 0.364 ns
     - sf_cold
     - 0.6 ns (own row)
     - extracted column
   * - Read energy per access
     - 6.12 pJ
     - tt
     - 8.0 pJ
     - extracted column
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
     - 8.76 mV
     - tt
     - 15 mV
     - extracted column
   * - Standby current, clock stopped
     - 32.6 uA
     - ff process, 1.98 V, 125 C
     - reported
     - extracted column

The figures of the read bench at each corner are listed below, from the same
run. The standby column is the leakage bench at 125 C and each corner's
process and supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access (ns)
     - Split (mV)
     - Far-end wordline (ns)
     - Standby at 125 C (uA)
   * - tt
     - 1.08
     - 555
     - 0.258
     - 4.0
   * - ss_hot
     - 1.57
     - 343
     - 0.364
     - 0.64
   * - ff_cold
     - 0.75
     - 496
     - 0.200
     - 32.6
   * - sf_cold
     - 1.39
     - 348
     - 0.364
     - 0.95
   * - fs_hot
     - 1.33
     - 302
     - 0.318
     - 9.7

5. Critical column
==================

The critical column is drawn by one gdstk script, layout/rowsieve_column.py
(`make layout`, GDS in build/gds). Sixteen cells of 4.6 by 1.92 um are
stacked along the bitlines and mirrored in pairs, so neighbours share their
bitline, ground and tap contacts. Each pair of cells has its own well and
substrate taps. The wordline crosses each cell in poly and is strapped by a
0.28 um metal-1 line across the whole pitch, with a poly contact in every
cell. The bitlines, vdd and vss run the whole column on metal 2. Below the
array sit the precharge and equalizer, the write driver and the sense
amplifier, whose pairs are mirror images about the column's centre line.
Every amplifier device is one unfolded finger with its width along the
column, so the drawn mismatch is that of the sized device.

.. image:: column_layout.png

The column's figures are listed below. DRC, LVS, area and offset come from
signoff/rowsieve_column.toml in the same CI run, the device and port counts
and the bitline wiring from `signoff extract` of the same layout, and the
strap resistance from the script's own geometry.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Width by height
     - 4.60 by 53.57 um, bounding box (array 30.72 um and periphery 22.58 um at their pitches)
   * - Area of the drawn column
     - 246.4 um2
   * - Area per bit, column with its periphery
     - 15.4 um2
   * - DRC, KLayout deck and Magic full rules
     - no error
   * - LVS against circuits/rowsieve_column.sp
     - match, 114 devices, 27 ports
   * - Extracted wiring, bl and blb
     - 8.15 and 8.21 fF
   * - Wordline strap, one column
     - 2.03 Ohm typical at 27 C, 2.98 Ohm at the high sheet value and 125 C
   * - Offset inside the extracted column, mean plus and minus 3 sigma of 40 at tt
     - -24.2 to 28.4 mV (limit within -45 to 45 mV)

The kit's 1 kbyte OpenRAM macro takes 23.3 um2 per bit with its periphery.
The 15.4 um2 of this column covers the cells, precharge, write driver and
sense amplifier, but not the decoder, control and data path, so the two
figures are not alike. The strap resistance uses the kit's metal-1 sheet
resistance and its temperature coefficients. The macro places each column's strap on
the kit's metal-1 resistor model between the columns, because the extraction
carries no resistance.

6. Bitcell and sense amplifier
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

7. Crossings
============

Each block's shortest bench was run once at the crossings of the
specification's ranges (`make crossings`, runs/crossings). These are ss at
-40 C and 1.62 V, ff at 125 C and 1.62 V, and the passives set against the
transistors. The bitcell benches ran on the schematic and the column's
benches on its extraction. Every block worked, and every figure stayed
within the limit that it has at the sign-off corners. ss at -40 C gave the
longest access (1.59 ns) and the smallest split (266 mV), and ff at 125 C
and 1.62 V the smallest read SNM (210 mV, mean minus 3 sigma of 30). The
passive crossings gave the same figures as the transistor crossings, because
the extracted wire capacitance does not follow the corner. The spread of the
wire capacitance is therefore not judged, which the pending list states.
