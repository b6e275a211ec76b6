# rowsieve

rowsieve is a 16-word by 16-bit single-port 6T SRAM hard macro in SKY130 (sky130_fd_pr 1.8 V devices, logic design rules) with a March C- self-test, for an industrial motor-control chip. It writes or reads one word in every cycle of a 50 MHz clock, from 1.62 to 1.98 V and from -40 to 125 C. The bitcell and the StrongARM sense amplifier are sized by an in-loop Monte Carlo yield optimizer (`rowsieve.sizing`) that runs ngspice Monte Carlo only on the best-objective member of each k-means cluster of feasible candidates. Every analog block is a hand-written SPICE subcircuit on the kit's transistors. The column, the bank of 16 columns side by side, the row decoder and the data path are drawn by short gdstk scripts, and the macro is simulated whole at transistor level with those blocks taken from their extractions at each corner's wire capacitance. The self-test sequencer is synthesisable SystemVerilog, hardened with the kit's stock OpenROAD flow on sky130hd, and a Python model (`rowsieve.model`) gives the read timing, offset, a noise estimate and the bit-failure probability from block runs at each corner.

## 1. Block diagram

```
 clk addr[3:0] we din[15:0]      bist_start            dout[15:0]   bist_done bist_fail
  |     |      |     |               |                     ^            ^         ^
  |     |      |     |        +------v---------------------|------------+---------+--+
  |     |      |     |        | rowsieve_bist: March C- sequencer, compare on falling edge|
  |     |      |     |        +--ten---ta[3:0]--twe--td[15:0]----------^------------------+
  |     |      |     |             |      |      |     |               | q[15:0]
 +v-----v------v-----v-------------v------v------v-----v---------------|-----------------+
 | rowsieve_macro                                                      |                 |
 |  rowsieve_control: clock buffers, pin/test latches (address, we), pch_b, wl_en, wen,  |
 |                    se, delayed falling edge                                           |
 |  rowsieve_delay_chain: copy of wl_en to se                                            |
 |  rowsieve_row_decoder: 2 x (2 to 4) predecoders (wl_en in the NAND3 group),           |
 |                        16 NAND2 + inverter wordline drivers                           |
 |  rowsieve_bank: 16 x rowsieve_column (16 rowsieve_bitcell, rowsieve_precharge,        |
 |                 rowsieve_write_driver, rowsieve_sense_amp), vss shields, straps       |
 |  rowsieve_data_io x16: pin/test din latch, write data gated by rdq, output latch, dout |
 +---------------------------------------------------------------------------------------+
```

Inputs are sampled at the rising clock edge with 1.5 ns of setup and 0.5 ns of hold. At the rising edge the input latches close, precharge turns off and the decoded wordline rises. In a read the delay chain ends the wordline, and se fires only once a copy of the wordline's fall path has fallen, so the sense amplifiers' kickback never reaches an open row. The amplifiers then resolve into the output latches. In a write the write drivers turn on once precharge is off and pull one bitline of each column low for the high phase. Precharge and the input latches reopen only from a delayed copy of the falling edge, after every wordline and wen is low. The test port (ten, ta, twe, td) is selected inside the input latches and is driven by the sequencer, whose ten comes straight from a flip-flop. bist_start sampled low clears the sequencer, and the pins own the macro from the next edge. The sequencer runs March C- once for each of five data backgrounds (0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF), 801 cycles in all, so that every pair of bits in a word is written both equal and unequal. doc/datasheet.rst is the datasheet.

## 2. Results

The figures of the table below come from the sign-off run of `make test` in a run of `.ci/run` on a clean clone of commit 6e94e42 (the same figures as the run of bb358c7), which ended SIGNOFF PASS for signoff/rowsieve.toml, signoff/rowsieve_column.toml, signoff/rowsieve_bank.toml, signoff/rowsieve_row_decoder.toml and signoff/rowsieve_data_io.toml. Each is the worst over the corners and samples that its row names, with each dout pin loaded by 20 fF and a flop input stage. The column, the bank of 16 columns side by side, the row decoder and the data path are drawn. Every macro run simulates the bank's, the decoder's and the data paths' capacitance-only extractions at the corner's own wire capacitance (Magic's ngspice(hrhc) style at ss_cold, ngspice(lrlc) at ff_cold and ngspice() elsewhere, written by layout/extract_corners.py), and the offset bench and the model's column runs the column's. The control and the delay chain are simulated from their schematics, the routes between the blocks from the estimates of circuits/rowsieve_routes.sp, and the bitcell benches from the bitcell's schematic. signoff's own table calls the macro and offset rows "met on the schematic" because the control and delay chain are schematics, while each run's cells.spice includes the drawn blocks as their Magic extractions.

| Row | Figure | Worst | Where | Limit | Status |
|---|---|---|---|---|---|
| function_tt | pattern.bits_correct | 512 of 512 | tt | exactly 512 | met, extracted blocks |
| function | pattern.bits_correct | 512 of 512 | every corner | exactly 512 | met, extracted blocks |
| access | read.access_ns, latest bit of four reads | 2.22 ns | ss_cold | at most 5.0 ns | met, extracted blocks |
| split | read.split_mv, signed by the stored bit, worst column of four reads | 310.5 mV | ss_cold | at least 100 mV | met, extracted blocks |
| read_energy | read.energy_pj, costliest of four reads | 7.69 pJ | tt | at most 8.0 pJ | met, extracted blocks |
| read_snm | butterfly.snm_mv, mean - 3 sigma of 30 | 173.7 mV | sf process, 125 C, 1.62 V | at least 80 mV | met, schematic |
| write_margin | write_margin.margin_mv, mean - 3 sigma of 30 | 366.6 mV | fs process, 125 C, 1.62 V | at least 200 mV | met, schematic |
| sense_offset | offset.offset_mv, sigma of 40 | 8.93 mV, a low draw of 40 (200 samples of the column before its dummies gave 11.27 mV, datasheet, section 7) | tt | at most 15 mV | met, extracted column and data path |
| model_access | model.access_error_pct | 1.31% | ff_cold | at most 10% | met, model against the extracted blocks |
| access_tt (stretch) | read.access_ns | 1.47 ns | tt | at most 3.0 ns | met, extracted blocks |
| bit_fail (stretch) | failure.bit_fail_probability | 5.0e-19 | sf process, 1.62 V, 125 C | at most 1e-6 | met, model |
| standby_leakage (stretch) | leakage.standby_ua | 42.3 uA | ff process at 125 C, 1.98 V | reported | extracted blocks |
| column_area (stretch) | area of the drawn column | 245.1 um2 (15.3 um2 a bit) | bounding box | reported | drawn |
| bist_bench | bist.failures | 0 of 67 tests failed, 59 of 63 faults detected, 4 listed misses that March C- does not guarantee | Icarus | 0 | met, RTL |
| bist_reset | reset.unknown_outputs | 0 | Icarus | 0 | met, RTL |
| flow_violations | flow.violations | 0 | routed sequencer | 0 | met |
| slow_setup, slow_hold | flow slacks, 5% derate, worse of ss_100C_1v60 and ss_n40C_1v60 | 0.253 and 0.688 ns | ss_n40C_1v60 setup, ss_100C_1v60 hold | at least 0 | met, routed sequencer |
| fast_setup, fast_hold | flow slacks, 5% derate | 1.033 and 0.111 ns | ff_n40C_1v95 | at least 0 | met, routed sequencer |
| wordline_far_end (own) | read.wl_far_ns, wl_en to bit 15's wordline | 0.522 ns | ss_cold | at most 0.6 ns | met, extracted blocks |
| wordline_at_kickback (own) | read.wl_kick_pct, read wordline when the high bitline has fallen 20 mV after se | -0.03% of vdd | fs_hot | at most 10% | met, extracted blocks |
| se_after_wordline (own) | read.wl_se_ps, se at half supply after the far-end wordline at 10% of vdd | 122.8 ps | ff_cold | at least 50 ps | met, extracted blocks |
| write_after_precharge (own) | read.wen_margin_ps, wen at half supply after pch_b at 90% | 89.3 ps | ff_cold | at least 0 ps | met, extracted blocks |
| window_split (own) | window.split_mv, rows 8 and 7 of the drawn column on the control, chain and decoder | 474.6 mV | ss_cold | at least 100 mV | met, extracted column, decoder and data path |
| model_offset (own) | model.offset_sigma_mv | 9.91 mV | tt | at most 15 mV | met, model |
| column_offset (own, drawn column) | offset.offset_mv, mean -+ 3 sigma of 40 | -27.2 to 27.2 mV | tt | within -45 and 45 mV | met, extracted column |
| bank_coupling (own, drawn bank) | bank.coupling_ratio, worse over better split of an inner column | 0.962 | ff_cold | at least 0.35 | met, extracted bank at nominal wire capacitance |
| decoder_far_end (own, drawn decoder) | row_decoder.far_end_ns, wl_en to the far end of a ladder of the bank's extracted wordline | 0.499 ns | ss_cold | at most 0.6 ns | met, extracted decoder at nominal wire capacitance |
| data_out (own, drawn data path) | data_io.data_out_ns, outp or outn falling to q at half supply into 20 fF and a flop | 0.563 ns | ss_cold | at most 0.6 ns | met, extracted data path at nominal wire capacitance |

The drawn blocks measure 4.60 by 53.29 um for the column (245.1 um2), 73.86 by 53.29 um for the bank (3935.6 um2), 15.03 by 53.22 um for the row decoder (799.8 um2) and 4.60 by 27.80 um for one data path (127.9 um2, 2046 um2 for 16), the bounding boxes that their configurations report in the same run (datasheet, section 8).

The five planted faults (tests/faults/), held by six fault entries, were caught in the same run. The timing fault, the wordline cut gate fed from the delay chain's input, closes the read rows before they open. It is judged on the block-sized window bench, where it took the split to between -0.08 and 0.02 mV at every corner. The sizes fault, the input pair's width overwritten with 0.42 um in circuits/rowsieve_sizes.sp, raised the extracted Monte Carlo offset sigma to 55.0 mV and the model's to 53.9 mV. The logic fault, down(r0,w1) run upward, failed 5 of the bist bench's tests. The layout fault, a metal-3 spur on one amplifier output, moved the column's offset to -47.5 to 7.8 mV, 2.5 mV past the limit. The decoder's fault, row 7's strap left off its driver's pfets, left that row's far end without a rise at every corner.

The read path was reworked with the drawn decoder and data path (datasheet, section 4, before and after from one signoff sim run each). se now fires 123 to 226 ps after the far-end wordline is below 10% of vdd, where it waited 176 to 374 ps, and access fell by 30 to 110 ps. The copy of the wordline's fall path is half size with the decoder's drawn wire, wd and wdb stay low in a read, and the read window is set by a cell 4 sigma weak in read current (`make wirecap_chains`, runs/crossings/wirecap/, 123.1 mV for the weak cell and 276.7 mV for a nominal one at ss_cold with the kit's high wire capacitance). The costliest read rose from 7.00 to 7.69 pJ at tt and from 8.14 to 8.89 pJ at ff_cold, because the drawn decoder and the routes between the blocks add about 0.6 pJ, so the aim of 5.5 pJ at tt and 7 pJ at ff_cold was not reached.

The standby current at 125 C was 5.85 uA at tt, 1.18 uA at ss_cold, 1.53 uA at sf_cold and 15.41 uA at fs_hot. The pattern printed an unselected-wordline peak of 18.5 to 46.1 mV over the corners, and every word's own wordline was the only one above half supply in its write and read cycles. The model's access agreed with the two-cycle transistor read within 1.31% at every corner, and its noise figure is an estimate from .noise with the latch held open. The model's block runs take the column alone, so its split reads above the transistor read's (datasheet, section 7).

The column's and the bank's read with their wire capacitance scaled to the kit's high and low capacitance corners at the crossings (`make wirecap`, runs/crossings/wirecap/) was last run before the decoder and data path were drawn and kept every figure within its limit, with a smallest split of 237.5 mV at ss_cold with high capacitance. The pattern at ss_cold gave the same 512 bits and an unselected-wordline peak within 0.03 mV at trtol=1 as at the default tolerance (`make pattern_tolerance`, runs/pattern_tolerance/, run on the column alone before the bank was drawn).

The mixed-signal March C- (`make bist_cosim`, runs/bist_cosim/) drove the transistor macro with the extracted column from the sequencer in Icarus through d_cosim, with one data background, and passed at ss_cold and ff_cold with bist_done high and bist_fail low after 161 cycles (run on commit f095dbf, before the bank was drawn, and not rerun since).

The sizing run chose the bitcell and sense amplifier below (runs/sizing/, schematic). It evaluated 400 candidates in 20 generations and ran Monte Carlo 62 times (3,472 samples) where Monte Carlo on every candidate would take 400 runs (22,400 samples), which saves 84.5% of both. On the first generation's 20 candidates the clustered front lay 0.043 points of yield from full 500-sample Monte Carlo (equation 4 of the yield paper), with 6 Monte Carlo runs (336 samples) against 19 (9,500 samples), a saving of 68.4% of the runs and 96.5% of the samples (`make sizing_compare`, runs/sizing/comparison.csv, schematic).

| Device | W (um) | L (um) |
|---|---|---|
| Pull-down | 0.68 | 0.15 |
| Access | 0.48 | 0.15 |
| Pull-up | 0.42 | 0.18 |
| Sense input pair | 3.27 | 0.25 |
| Sense tail | 1.24 | 0.18 |
| Sense latch | 2.91 | 0.15 |

What signoff cannot judge, with the own check that stands in, is listed in signoff/pending, which CI prints.

## 3. Tools

The project needs these tools, all of which stand on the machine outside the repository.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. `signoff run signoff/rowsieve.toml` runs every bench at its corners and holds each figure to the specification's limits, `signoff run signoff/rowsieve_column.toml` holds the drawn column to DRC, LVS and its offset row, and the configurations of the bank, the row decoder and the data path (signoff/rowsieve_bank.toml, signoff/rowsieve_row_decoder.toml, signoff/rowsieve_data_io.toml) hold each of them to DRC, LVS and its own row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list. The flow's constraints source signoff's own sdc.tcl for the port reference. |
| ngspice 45 | Every circuit simulation, with XSPICE's d_cosim for the mixed-signal run |
| SKY130 PDK (sky130A in $PDK_ROOT) | Device models, from libs.tech/combined, the layers and rules of the drawn column, and the sky130_fd_sc_hd cells and Liberty of the sequencer |
| Magic, Netgen, KLayout | DRC, extraction and LVS of the drawn blocks, run by signoff, and their extraction at each corner's wire capacitance (layout/extract_corners.py, Magic's ngspice(hrhc) and ngspice(lrlc) styles) |
| Icarus Verilog 13 | The sequencer's cocotb bench, its reset test and the mixed-signal run |
| OpenROAD-flow-scripts ($FLOW_HOME), Yosys, OpenROAD | The stock flow of the sequencer on sky130hd, run by flow/run_flow.sh |
| Python 3.11 | numpy, scipy, scikit-learn (KMeans with k-means++), pymoo (NSGA-II), gdstk, matplotlib, pytest and cocotb, from requirements.txt |
| GNU make, git, patch | Build, generated-file check and planted faults |

## 4. Use

The two set-up commands are listed below.

| Command | Action |
|---|---|
| `make` | Draws the column, the bank, the row decoder and the data path (build/gds/), extracts them at each corner, then simulates the pattern (checkerboard and inverse at 50 MHz) at the typical corner and prints bits_correct |
| `make test` | Regenerates the generated netlists and decks and checks that they equal the committed ones, draws and extracts the drawn blocks, then runs the unit tests beside `signoff run` on every configuration in signoff/, side by side, each into build/signoff_logs/ |

`.ci/run` installs what these use (Debian packages after `apt-get update`, and a Python environment from requirements.txt) and runs `make test`.

Longer runs are make targets whose results are committed under runs/.

| Command | Action |
|---|---|
| `make tables` | gm/ID and delay tables of nfet_01v8 and pfet_01v8 (tables/) |
| `make corner_sweep` | Nominal butterfly, write sweep and read current of the sized cell at 5 processes and 2 temperatures |
| `make sizing` | The yield optimizer, 20 generations of 20 candidates, writing circuits/rowsieve_sizes.sp and runs/sizing/ |
| `make sizing_confirm` | 200 samples of the chosen sizes at 5 processes and 2 temperatures |
| `make sizing_confirm_offset` | The offset part of that confirmation, on the present output latch |
| `make sizing_compare` | The clustered front against 500-sample Monte Carlo on one population of 20 |
| `make crossings` | Each block's shortest bench at the crossings of the supply, temperature and process ranges (runs/crossings/) |
| `make wirecap` | The column and read benches with the column's and the bank's wire capacitance scaled to the kit's high and low corners, at the crossings (runs/crossings/wirecap/) |
| `make wirecap_chains` | The read at ss_cold with the wire at the kit's high capacitance for each delay chain of runs/crossings/wirecap/chains and the product's, every cell nominal and one cell 4 sigma weak in read current (runs/crossings/wirecap/chains.csv) |
| `make failure_tail` | The model's read SNM tail against counted Monte Carlo failures at 0.28 V (runs/failure/) |
| `make bist_cosim` | The whole March C-, with one data background, from the sequencer in Icarus into the transistor macro at ss_cold and ff_cold (runs/bist_cosim/) |
| `make pattern_tolerance` | The pattern at ss_cold at the default truncation tolerance and at trtol=1, side by side (runs/pattern_tolerance/) |
| `make bist`, `make reset`, `make flow` | The sequencer's cocotb bench, its reset test and its stock ORFS flow, as signoff runs them |
| `make bist_one_background` | The cocotb bench with one data background, its coverage table into runs/bist_one_background/ |
| `make column` | One column's read, write and precharge timing at tt |
| `make layout` | Draws the column, the bank, the row decoder and the data path into build/gds/, prints the column's pair imbalances, and writes each corner's extraction of the four into build/CORNER/ |
| `make layout_png` | Draws the column, the bank's edge and the amplifier, doc/column_layout.png |
| `make pair_imbalance` | The column's matched pairs, capacitance of each side from its extraction |
| `make netlists` | Rewrites the generated column, bank, macro and bench files |

The datasheet's other plots are drawn by the scripts in doc/plots/, each of which runs its own simulations first (`python3 doc/plots/NAME.py`, or `--plot-only` on an earlier run).

## 5. Contents

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block. rowsieve_column.sp, rowsieve_bank.sp, rowsieve_macro.sp and rowsieve_sizes.sp are generated, by make_column.py, make_bank.py, make_macro.py and `make sizing`. rowsieve_routes.sp holds the estimated routes between the blocks, which only the simulation decks include. |
| rtl/ | rowsieve_bist.sv, the March C- sequencer |
| benches/ | Sign-off decks. pattern.sp, read.sp, read_waveform.sp, window.sp, bank.sp, leakage.sp and bist_cosim.sp are generated by make_benches.py. benches/sizing/ holds the optimizer's N-instance decks, benches/bist/ and benches/reset/ the sequencer's cocotb bench and reset test, benches/bist_cosim/ the sequencer's wrapper for d_cosim. |
| flow/ | The ORFS configuration, constraints and script of the sequencer, and its report reader |
| layout/ | rowsieve_column.py, rowsieve_bank.py, rowsieve_row_decoder.py and rowsieve_data_io.py, the gdstk scripts of the drawn blocks, extract_corners.py for each corner's extraction, pair_imbalance.py for the column's matching, scale_extraction.py for the wire-capacitance record and weak_cell.py for its weak cell |
| rowsieve/ | Python: the kit's model sections (kit.py), the yield optimizer (sizing/) and the model (model/), with the behavioural macro of the cocotb bench |
| signoff/ | The macro's configuration, the drawn column's and the drawn bank's configurations, the locked limits and the pending list |
| tests/ | Unit tests, their inputs (cases/) and the planted faults (faults/) |
| runs/ | Recorded runs: the corner sweep, the sizing with its confirmation and comparison, the crossings with the wire-capacitance corners, the tail check, the mixed-signal March C- and the pattern's truncation tolerance. Records made on an earlier design are kept in an `earlier` folder beside the present ones. |
| doc/ | Datasheet with its plots and their scripts (plots/), design review record, failure log and CI budget |
| tables/ | Generated gm/ID tables |
