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

The critical column (bit 15, farthest from the decoder) is drawn, and every
column of the macro is simulated from its capacitance-only extraction. The
decoder, control, delay chain and data path are simulated from their
schematics with estimated wire loads. A Python model (rowsieve.model) gives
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

The timing of the pins is listed below. The limits are the specification's
and the design's budgets. The measured figures are named in section 5.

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
     - at least 0.5 ns (0.66 ns measured at ff_cold, section 5)
   * - bist_start sampled low to pin ownership
     - one cycle: the pins own the macro from the edge after the one that samples bist_start low, also after power-up
   * - bist_start sampled high to bist_done
     - 161 cycles (160 operations and one cycle for the last compare)

The sequencer has no reset pin, so bist_start must be sampled low once after
power-up. While it is held high from power-up, the sequencer's state is
unknown.

4. Operation
============

Every rising clock edge starts one access. At the edge the input latches
close, precharge ends and the decoded wordline rises. In a read, sense enable
fires after a two-stage delay chain that starts from a copy of the wordline
enable, the sense amplifiers set the output latches, and sense enable ends
the wordline, so the bitline swing stays at a few hundred millivolts. In a
write, the write drivers hold one bitline of each column low for the high
phase, and q keeps the last word read.

At the falling edge the wordline and the write enable fall first.
Precharge and every input latch reopen only from a delayed copy of the
falling edge, so no new address or data can reach an open row. The latches
open 634 ps after the last wordline falls below 10% at ff_cold, in a block
run of control, delay chain and decoder with gate loads (schematic, a
scratch deck that is not committed).

The read of bit 15 at tt is shown below, from benches/read_waveform.sp, the
read bench with its waveforms written out (doc/plots/read_waveform.py,
extracted column, transistors). Rows 15, 0 and 15 are read in turn. After se
rises, the amplifier's input pair pulls both floating bitlines down, by about
0.4 and 0.75 V, as its tail node falls (kickback). The wordline is already off by
then, so no cell sees it, and precharge restores both lines in the low phase.

.. image:: read_waveform.png

5. Characteristics
==================

The figures below are the worst over the five sign-off corners (tt 1.80 V
27 C, ss_hot 1.62 V 125 C, ff_cold 1.98 V -40 C, sf_cold 1.62 V -40 C, fs_hot
1.62 V 125 C) of the sign-off run in a clean-clone CI run of commit f91beac.
Every column of the macro is the drawn column's extraction, and the other
blocks are schematics with estimated wire loads. The bitcell rows come from
the bitcell's schematic, and the model rows from the model.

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
     - 1.52 ns
     - ss_hot
     - 5.0 ns
     - extracted column
   * - Read access, typical
     - 1.04 ns
     - tt
     - 3.0 ns (stretch)
     - extracted column
   * - Bitline split at sense enable, signed by the stored bit
     - 289 mV
     - fs_hot
     - 100 mV
     - extracted column
   * - Wordline rise at bit 15 from wl_en
     - 0.356 ns
     - ss_hot
     - 0.6 ns (own row)
     - extracted column
   * - Read energy per access
     - 6.04 pJ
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
   * - Model access against the transistor read
     - 1.98%
     - ff_cold
     - 10%
     - model and extracted column
   * - Offset sigma from the model's sensitivities
     - 10.75 mV
     - tt
     - 15 mV (own row)
     - model
   * - Bit-failure probability, 1.62 V, 125 C
     - 5.0e-19
     - sf process
     - 1e-6 (stretch)
     - model
   * - Standby current, clock stopped, 125 C
     - 30.6 uA
     - ff process, 1.98 V
     - reported
     - extracted column
   * - Self-test bench failures, reset test unknown outputs
     - 0 and 0
     - Icarus
     - 0 and 0
     - RTL
   * - Flow violations, worst setup and hold slack with a 5% derate
     - 0, 0.212 ns, 0.170 ns
     - ss_100C_1v60 setup, ff_n40C_1v95 hold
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
     - dout hold (ns)
     - Energy (pJ)
     - Standby at 125 C (uA)
   * - tt
     - 1.044
     - 1.044
     - 419
     - 0.256
     - 0.936
     - 6.04
     - 3.91
   * - ss_hot
     - 1.521
     - 1.519
     - 341
     - 0.356
     - 1.369
     - 5.10
     - 0.66
   * - ff_cold
     - 0.743
     - 0.741
     - 485
     - 0.196
     - 0.662
     - 7.11
     - 30.6
   * - sf_cold
     - 1.360
     - 1.359
     - 315
     - 0.355
     - 1.196
     - 4.50
     - 0.95
   * - fs_hot
     - 1.301
     - 1.300
     - 289
     - 0.301
     - 1.178
     - 5.52
     - 9.66

The read energy row is set at tt. At ff_cold one read takes 7.11 pJ. The
pattern's peak on any unselected wordline was 24 to 56 mV over the corners,
and every word's own wordline was the only one above half supply in its
write and read cycles. The read bench's access is taken on its own 5-cycle
run, the model's transistor read on a separate two-cycle run, so the two
transistor figures differ by less than 1%.

6. Self-test
============

rowsieve_bist (rtl/rowsieve_bist.sv) runs March C- over the 16 words with
all-zero and all-one words: up(w0), up(r0,w1), up(r1,w0), down(r0,w1),
down(r1,w0), up(r0). It issues one operation each cycle on the test port. A
read launched at edge k is taken by the macro at edge k+1, and q is
compared at the falling edge of that cycle, so the macro's dout hold never
enters the sequencer's timing. ten is a flip-flop output. It falls at the
edge where bist_done rises and at any edge that samples bist_start low, and
stays low until bist_start is sampled low and then high again. The pins
therefore own the macro from the next edge, while bist_done and bist_fail
stay readable.

The sequencer's checks are listed below, from the sign-off run of section 5.
The bist and reset benches are Icarus runs of the RTL, and the flow's
figures come from the routed layout timed on its own RC extraction, which
the kit's ORFS platform gives at one setting for both corners.

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - Clean memory, every access against the March C- order
     - bist bench, benches/bist/ (cocotb around rowsieve/model/behaviour.py)
     - passed, bist_done high and bist_fail low
   * - Injected memory faults: stuck-at 0 and 1, rising and falling transition, idempotent and inversion coupling with the aggressor above and below, and two addresses decoded to one row
     - bist bench
     - 17 of 17 detected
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
     - setup 0.212 ns, hold 0.807 ns
   * - Setup and hold slack, ff_n40C_1v95 with a 5% derate
     - flow bench
     - setup 1.086 ns, hold 0.170 ns

The kit's logic libraries stop at 100 C and 1.95 V, so ss_100C_1v60 stands
in for 125 C and ff_n40C_1v95 for 1.98 V. The constraints give clk a 20 ns
period, bist_start an input delay that leaves it 1.5 ns of setup, q a
maximum input delay of 5 ns, and every output to the macro a maximum output
delay of 1.5 ns and a minimum of -0.5 ns, so hold repair pads the ports.
The routed block holds 229 cells in 1,787 um2 of cell area on a 3,888 um2
die. Hold repair placed a delay cell and an output buffer after the ten
flip-flop, with no logic gate from bist_start. The thinnest margin is the
setup of bist_start at the slow corner, through the synchronous reset into
the td and ten flip-flops.

The whole March C- was also run on the transistor macro with the extracted
column, from the sequencer in Icarus through ngspice's d_cosim model (`make
bist_cosim`, runs/bist_cosim/). The sequencer's outputs change 0.5 ns after
the clock, the earliest that its output constraint allows, and reach the
macro through 1 kOhm. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - bist_done
     - bist_fail
     - ten falls
   * - ss_hot, 1.62 V, 125 C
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

where t_clock runs from the clk pin to the chain input. The wordline path
enters only through the split. The bitline pair discharges for the window
from the far-end wordline to se,

    V_split = I_cell ((t_chain + t_se_buffer) - t_wordline) / C_BL

with t_wordline from the chain input to the far-end wordline at bit 15,
I_cell the mean cell current over that window, and C_BL the charge taken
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
the extracted column and prints the error of the model's access time
against it. The figures at each corner are listed below, from the sign-off
run of section 5 (model, with the extracted column in every block run).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - Access, model (ns)
     - 1.044
     - 1.519
     - 0.741
     - 1.359
     - 1.300
   * - Access, transistor read (ns)
     - 1.057
     - 1.530
     - 0.756
     - 1.376
     - 1.310
   * - Error (%), row model_access at most 10
     - 1.24
     - 0.75
     - 1.98
     - 1.22
     - 0.73
   * - t_clock, clk pin to chain input (ns)
     - 0.164
     - 0.232
     - 0.122
     - 0.191
     - 0.209
   * - t_chain (ns)
     - 0.112
     - 0.175
     - 0.078
     - 0.122
     - 0.149
   * - t_se_buffer (ns)
     - 0.276
     - 0.382
     - 0.207
     - 0.371
     - 0.323
   * - t_wordline, chain input to far end (ns)
     - 0.279
     - 0.386
     - 0.215
     - 0.380
     - 0.326
   * - Window (ns)
     - 0.110
     - 0.171
     - 0.070
     - 0.113
     - 0.146
   * - I_cell (uA)
     - 61.8
     - 33.9
     - 107.8
     - 48.5
     - 34.6
   * - C_BL, wire and devices (fF)
     - 16.57
     - 17.09
     - 16.10
     - 16.05
     - 17.37
   * - Split, model (mV)
     - 411
     - 339
     - 467
     - 341
     - 289
   * - Split, transistor read (mV)
     - 440
     - 352
     - 532
     - 329
     - 302
   * - t_sense (ns)
     - 0.154
     - 0.248
     - 0.097
     - 0.175
     - 0.240
   * - t_output (ns)
     - 0.337
     - 0.482
     - 0.238
     - 0.500
     - 0.380
   * - Offset sigma (mV)
     - 10.75
     - 10.67
     - 10.29
     - 9.96
     - 10.24
   * - Noise, estimate, input-referred rms (uV)
     - 606
     - 750
     - 509
     - 437
     - 704
   * - Noise bandwidth of the estimate (GHz)
     - 3.24
     - 2.01
     - 5.16
     - 2.86
     - 2.08

The model's offset sigma lies above the extracted Monte Carlo sigma of the
sense_offset row (10.75 mV against 8.76 mV at tt, where 40 samples give the Monte Carlo figure a standard error of about 1 mV). The kit's mismatch sigma of the single
devices agreed with a 200-device Monte Carlo within 8% (scratch run), so the
difference lies in the sensitivities, which were not pursued further.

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
     - 1.8e-34
   * - Read SNM, each lobe, nominal and sigma (mV)
     - 313, 28.5
     - 341, 28.4
     - 284, 28.0
     - 246, 27.6
     - 370, 28.8
   * - Write margin, nominal and sigma (mV)
     - 618, 40.1
     - 561, 40.8
     - 651, 17.3
     - 739, 40.4
     - 492, 40.2
   * - Worst split (mV)
     - 360
     - 338
     - 365
     - 445
     - 288
   * - Sense tail
     - 1.9e-247
     - 5.7e-220
     - 1.3e-255
     - below 1e-300
     - 4.2e-174

Every probability lies far below the stretch row's 1e-6, and the read SNM
tail leads at every process but fs, where the write tail leads. At ff the
write margin's sigma came out at 17.3 mV against about 40 mV at the other
processes, which was not investigated. The sense tail never matters, since
the worst split is at least 288 mV against an offset sigma near 11 mV.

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

8. Critical column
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
(doc/plots/offset_histogram.py, extracted column). Their mean is 2.07 mV
and their sigma 8.76 mV, the same draw as the sense_offset row.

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

The column's wire capacitors were therefore scaled to the kit's high and low
capacitance corners (x1.37 and x0.79, from the Magic extraction styles of
the kit's tech file) and the column and read benches run again at each
crossing and at the sign-off corners ss_hot and ff_cold (`make wirecap`,
runs/crossings/wirecap/, extracted column scaled, read deck at 20 ps). The
read figures are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wire factor
     - Access (ns)
     - Split (mV)
     - Far-end wordline (ns)
   * - ff 1.62 V 125 C, res and cap high
     - 1.37
     - 1.138
     - 287.3
     - 0.296
   * - ss 1.98 V -40 C, res and cap low
     - 0.79
     - 0.983
     - 537.8
     - 0.235
   * - ss 1.62 V -40 C, res and cap high
     - 1.37
     - 1.637
     - 143.5
     - 0.421
   * - ff 1.62 V 125 C, res and cap low
     - 0.79
     - 1.065
     - 446.2
     - 0.257
   * - ss_hot
     - 1.37
     - 1.582
     - 252.7
     - 0.385
   * - ff_cold
     - 0.79
     - 0.730
     - 602.8
     - 0.185

Every read was correct and every figure stayed within its sign-off limit.
The smallest margin is the split at ss, -40 C and 1.62 V with high wire
capacitance, 143.5 mV against 100 mV. signoff takes one extraction a cell
for every corner, so the sign-off rows at ss_hot and ff_cold simulate the
nominal wire capacitance, and the pending list keeps that item with this run
standing in.
