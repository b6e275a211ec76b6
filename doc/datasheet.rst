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

This first cut is simulated at transistor level on the schematic with
estimated wire loads. The critical column is not drawn yet, and the model and
the self-test logic are not built yet.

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
1.62 V 125 C) of this landing's CI sign-off run, on the schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst
     - Corner
     - Limit
   * - Checkerboard and inverse, 512 bits
     - 512 correct
     - every corner
     - 512
   * - Read access from clk
     - 1.41 ns
     - ss_hot
     - 5.0 ns
   * - Read access, typical
     - 0.98 ns
     - tt
     - 3.0 ns (stretch)
   * - Bitline split at sense enable
     - 382 mV
     - fs_hot
     - 100 mV
   * - Read energy per access
     - 5.34 pJ
     - tt
     - 8.0 pJ
   * - Read static noise margin, mean - 3 sigma of 30
     - 173.7 mV
     - sf process, 125 C, 1.62 V
     - 80 mV
   * - Bitline write margin, mean - 3 sigma of 30
     - 366.6 mV
     - fs process, 125 C, 1.62 V
     - 200 mV
   * - Sense amplifier offset, sigma of 40
     - 9.80 mV
     - tt
     - 15 mV
   * - Standby current, clock stopped
     - 28.1 uA
     - ff process, 1.98 V, 125 C
     - reported

5. Bitcell and sense amplifier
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
