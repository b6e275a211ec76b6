# rowsieve

rowsieve is a 16-word by 16-bit single-port 6T SRAM hard macro in SKY130 (sky130_fd_pr 1.8 V devices, logic design rules) for an industrial motor-control chip. It writes or reads one word in every cycle of a 50 MHz clock, from 1.62 to 1.98 V and from -40 to 125 C. The bitcell and the StrongARM sense amplifier are sized by an in-loop Monte Carlo yield optimizer (`rowsieve.sizing`) that runs ngspice Monte Carlo only on the best-objective member of each k-means cluster of feasible candidates. Every block is a hand-written SPICE subcircuit on the kit's transistors, the critical column is drawn by a short gdstk script, and the macro is simulated whole at transistor level with every column taken from that column's extraction.

## 1. Block diagram

```
 clk  addr[3:0]  we  din[15:0]     ten  taddr[3:0]  twe  tdin[15:0]        dout[15:0]
  |      |       |      |           |       |        |       |                ^
 +v------v-------v------v-----------v-------v--------v-------v----------------|--+
 | rowsieve_macro                                                              |  |
 |  rowsieve_control: clock buffers, pin/test latches (address, we),           |  |
 |                    pch_b, wl_en, wen, se, delayed falling edge              |  |
 |  rowsieve_delay_chain: wl_en to se                                          |  |
 |  rowsieve_row_decoder: 2 x (2 to 4) predecoders (wl_en in the NAND3 group), |  |
 |                        16 NAND2 + inverter wordline drivers                 |  |
 |  rowsieve_column x16: 16 rowsieve_bitcell, rowsieve_precharge,              |  |
 |                       rowsieve_write_driver, rowsieve_sense_amp             |  |
 |  rowsieve_data_io x16: pin/test din latch, output set-reset latch, dout ----+  |
 +---------------------------------------------------------------------------------+
```

Inputs are sampled at the rising clock edge with 1.5 ns of setup and 0.5 ns of hold. At the rising edge the input latches close, precharge turns off and the decoded wordline rises. In a read the delay chain fires se, the sense amplifiers resolve into the output latches and se ends the wordline. In a write the write drivers pull one bitline of each column low for the high phase. Precharge and the input latches reopen only from a delayed copy of the falling edge, after every wordline and wen is low. The test port (ten, ta, twe, td) is selected inside the input latches and serves the March C- self-test, which is not built yet.

## 2. Results

The critical column (bit 15) is drawn (layout/rowsieve_column.py), passes DRC in the kit's KLayout deck and Magic's full rules and matches its schematic in LVS, and every one of the 16 columns of the macro simulates its capacitance-only extraction. The decoder, control, delay chain and data path are simulated from their schematics with estimated wire loads, and the bitcell benches (read SNM and write margin) from the bitcell's schematic. No figure comes from the model, which is not built yet. The figures of the table below come from the sign-off run of `make test` in a run of `.ci/run` on a clean clone of commit 7798efc, which ended SIGNOFF OPEN for signoff/rowsieve.toml with every miss on the pending list and SIGNOFF PASS for signoff/rowsieve_column.toml. Each is the worst over the corners and samples that its row names. Later commits change only documents. signoff's own table calls the macro and offset rows "met on the schematic" because the blocks around the column are schematics; the run's cells.spice holds the column as its Magic extraction.

The binding and stretch rows of the specification, and the project's own rows, are listed below.

| Row | Figure | Worst | Where | Limit | Status |
|---|---|---|---|---|---|
| function_tt | pattern.bits_correct | 512 of 512 | tt | exactly 512 | met, extracted column |
| function | pattern.bits_correct | 512 of 512 | every corner | exactly 512 | met, extracted column |
| access | read.access_ns | 1.57 ns | ss_hot | at most 5.0 ns | met, extracted column |
| split | read.split_mv, signed by the stored bit | 302 mV | fs_hot | at least 100 mV | met, extracted column |
| read_energy | read.energy_pj | 6.12 pJ | tt | at most 8.0 pJ | met, extracted column |
| read_snm | butterfly.snm_mv, mean - 3 sigma of 30 | 173.7 mV | sf_cold process, 125 C, 1.62 V | at least 80 mV | met, schematic |
| write_margin | write_margin.margin_mv, mean - 3 sigma of 30 | 366.6 mV | fs_hot process, 125 C, 1.62 V | at least 200 mV | met, schematic |
| sense_offset | offset.offset_mv, sigma of 40 | 8.76 mV | tt | at most 15 mV | met, extracted column |
| model_access | model.access_error_pct | | | at most 10% | model not built yet |
| access_tt (stretch) | read.access_ns | 1.08 ns | tt | at most 3.0 ns | met, extracted column |
| bit_fail (stretch) | failure.bit_fail_probability | | 1.62 V, 125 C | at most 1e-6 | model not built yet |
| standby_leakage (stretch) | leakage.standby_ua | 32.6 uA | ff_cold process at 125 C, 1.98 V | reported | extracted column |
| column_area (stretch) | area of the drawn column | 246.4 um2 (15.4 um2 a bit) | bounding box | reported | drawn |
| wordline_far_end (own) | read.wl_far_ns, wl_en to bit 15's wordline | 0.364 ns | sf_cold | at most 0.6 ns | met, extracted column |
| column_offset (own, drawn column) | offset.offset_mv, mean -+ 3 sigma of 40 | -24.2 to 28.4 mV | tt | within -45 and 45 mV | met, extracted column |
| bist_bench, bist_reset | sequencer bench and reset test | | | 0 failures, 0 unknown outputs | logic not built yet |
| flow rows | violations and slack of the sequencer | | slow and fast, 5% derate | 0 violations, slack at least 0 | logic not built yet |

In the same CI run the standby current at 125 C was 4.0 uA at tt, 0.64 uA at ss_hot, 0.95 uA at sf_cold and 9.7 uA at fs_hot. The pattern printed an unselected-wordline peak of 24 to 56 mV over the corners (5.8 to 12.8 mV on the schematic before the column was drawn; the rise came with the extracted column's coupling capacitance and was not analysed further), and every word's own wordline was the only one above half supply in its write and read cycles. Both planted faults were caught: the se fault took the split to 7.4 mV at fs_hot, and the layout fault, a metal-3 spur on one amplifier output, moved the column's offset to -59.7 to -6.8 mV.

The sizing run chose the bitcell and sense amplifier below (runs/sizing/, schematic). It evaluated 400 candidates in 20 generations and ran Monte Carlo 62 times (3,472 samples) where Monte Carlo on every candidate would take 400 runs (22,400 samples), which saves 84.5% of both. On the first generation's 20 candidates the clustered front lay 0.043 points of yield from full 500-sample Monte Carlo (equation 4 of the yield paper), with 6 Monte Carlo runs (336 samples) against 19 (9,500 samples), a saving of 68.4% of the runs and 96.5% of the samples (`make sizing_compare`, runs/sizing/comparison.csv, schematic). The offset sigma of the chosen amplifier on the present output latch is at most 11.51 mV over 200 samples at every process at -40 and 125 C (`make sizing_confirm_offset`, schematic).

| Device | W (um) | L (um) |
|---|---|---|
| Pull-down | 0.68 | 0.15 |
| Access | 0.48 | 0.15 |
| Pull-up | 0.42 | 0.18 |
| Sense input pair | 3.27 | 0.25 |
| Sense tail | 1.24 | 0.18 |
| Sense latch | 2.91 | 0.15 |

Each block's shortest bench was also run at the crossings of the specification's ranges (`make crossings`, runs/crossings/), and every figure stayed within its sign-off limit.

What is not met or not built yet is listed, each with its reason, in signoff/pending, which CI prints.

## 3. Tools

The project needs these tools, all of which stand on the machine outside the repository.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. `signoff run signoff/rowsieve.toml` runs every bench at its corners and holds each figure to the specification's limits, and `signoff run signoff/rowsieve_column.toml` holds the drawn column to DRC, LVS and its offset row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list. |
| ngspice 45 | Every simulation |
| SKY130 PDK (sky130A in $PDK_ROOT) | Device models, from libs.tech/combined, and the layers and rules of the drawn column |
| Magic, Netgen, KLayout | DRC, extraction and LVS of the drawn column, run by signoff |
| Python 3.11 | numpy, scipy, scikit-learn (KMeans with k-means++), pymoo (NSGA-II), gdstk, matplotlib, pytest, from requirements.txt |
| GNU make, git, patch | Build, generated-file check and planted faults |

## 4. Use

The two set-up commands are listed below.

| Command | Action |
|---|---|
| `make` | Draws the critical column (build/gds/rowsieve_column.gds), then simulates the pattern (checkerboard and inverse at 50 MHz) at the typical corner on its extraction and prints bits_correct |
| `make test` | Regenerates the generated netlists and decks and checks that they equal the committed ones, draws the column, runs the unit tests, then `signoff run` on every configuration in signoff/ |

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
| `make column` | One column's read, write and precharge timing at tt |
| `make layout` | Draws the critical column into build/gds/ |
| `make layout_png` | Draws the column and its picture, doc/column_layout.png |
| `make netlists` | Rewrites the generated column, macro and bench files |

## 5. Contents

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block. rowsieve_column.sp, rowsieve_macro.sp and rowsieve_sizes.sp are generated, by make_column.py, make_macro.py and `make sizing`. |
| benches/ | Sign-off decks. pattern.sp, read.sp and leakage.sp are generated by make_benches.py. benches/sizing/ holds the optimizer's N-instance decks. |
| layout/ | rowsieve_column.py, the gdstk script of the critical column |
| rowsieve/ | Python: the kit's model sections (kit.py) and the yield optimizer (sizing/) |
| signoff/ | The macro's configuration, the drawn column's configuration, the locked limits and the pending list |
| tests/ | Unit tests, their inputs (cases/) and the planted faults (faults/) |
| runs/ | Recorded runs: the corner sweep, the sizing with its confirmation and comparison, and the crossings |
| doc/ | Design review record, failure log and CI budget |
| tables/ | Generated gm/ID tables |
