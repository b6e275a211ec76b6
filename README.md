# rowsieve

rowsieve is a 16-word by 16-bit single-port 6T SRAM hard macro in SKY130 (sky130_fd_pr 1.8 V devices, logic design rules) for an industrial motor-control chip. It writes or reads one word in every cycle of a 50 MHz clock, from 1.62 to 1.98 V and from -40 to 125 C. The bitcell and the StrongARM sense amplifier are sized by an in-loop Monte Carlo yield optimizer (`rowsieve.sizing`) that runs ngspice Monte Carlo only on the best-objective member of each k-means cluster of feasible candidates. Every block is a hand-written SPICE subcircuit on the kit's transistors, and the macro is simulated whole at transistor level.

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

Every figure below comes from a transistor-level simulation of the schematic with estimated wire loads. The critical column is not drawn yet, so no figure comes from an extracted layout, and none comes from the model, which is not built yet. The figures of the table below come from the sign-off run of `make test` in this landing's CI run on a clean clone (`signoff run signoff/rowsieve.toml`, which ended SIGNOFF OPEN with every miss on the pending list), and each is the worst over the corners and samples that its row names.

The binding and stretch rows of the specification are listed below.

| Row | Figure | Worst | Where | Limit | Status |
|---|---|---|---|---|---|
| function_tt | pattern.bits_correct | 512 of 512 | tt | exactly 512 | met, schematic |
| function | pattern.bits_correct | 512 of 512 | every corner | exactly 512 | met, schematic |
| access | read.access_ns | 1.41 ns | ss_hot | at most 5.0 ns | met, schematic |
| split | read.split_mv | 382 mV | fs_hot | at least 100 mV | met, schematic |
| read_energy | read.energy_pj | 5.34 pJ | tt | at most 8.0 pJ | met, schematic |
| read_snm | butterfly.snm_mv, mean - 3 sigma of 30 | 173.7 mV | sf_cold process, 125 C, 1.62 V | at least 80 mV | met, schematic |
| write_margin | write_margin.margin_mv, mean - 3 sigma of 30 | 366.6 mV | fs_hot process, 125 C, 1.62 V | at least 200 mV | met, schematic |
| sense_offset | offset.offset_mv, sigma of 40 | 9.80 mV | tt | at most 15 mV | met, schematic |
| model_access | model.access_error_pct | | | at most 10% | model not built yet |
| access_tt (stretch) | read.access_ns | 0.98 ns | tt | at most 3.0 ns | met, schematic |
| bit_fail (stretch) | failure.bit_fail_probability | | 1.62 V, 125 C | at most 1e-6 | model not built yet |
| standby_leakage (stretch) | leakage.standby_ua | 28.1 uA | ff_cold process at 125 C, 1.98 V | reported | schematic |
| column_area (stretch) | area of the drawn column | | | reported | layout not drawn yet |
| bist_bench, bist_reset | sequencer bench and reset test | | | 0 failures, 0 unknown outputs | logic not built yet |
| flow rows | violations and slack of the sequencer | | slow and fast, 5% derate | 0 violations, slack at least 0 | logic not built yet |

In the same CI run the standby current at 125 C was 3.75 uA at tt, 0.74 uA at ss_hot, 0.96 uA at sf_cold and 9.5 uA at fs_hot (schematic). The pattern printed an unselected-wordline peak of 5.8 to 12.8 mV over the corners, and every word's own wordline was the only one above half supply in its write and read cycles (`signoff sim` of the pattern at each corner, schematic).

The sizing run chose the bitcell and sense amplifier below (runs/sizing/, schematic). It evaluated 400 candidates in 20 generations and ran Monte Carlo 62 times (3,472 samples) where Monte Carlo on every candidate would take 400 runs (22,400 samples), which saves 84.5% of both.

| Device | W (um) | L (um) |
|---|---|---|
| Pull-down | 0.68 | 0.15 |
| Access | 0.48 | 0.15 |
| Pull-up | 0.42 | 0.18 |
| Sense input pair | 3.27 | 0.25 |
| Sense tail | 1.24 | 0.18 |
| Sense latch | 2.91 | 0.15 |

What is not met or not built yet is listed, each with its reason, in signoff/pending, which CI prints.

## 3. Tools

The project needs these tools, all of which stand on the machine outside the repository.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. `signoff run signoff/rowsieve.toml` runs every bench at its corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list. |
| ngspice 45 | Every simulation |
| SKY130 PDK (sky130A in $PDK_ROOT) | Device models, from libs.tech/combined |
| Python 3.11 | numpy, scipy, scikit-learn (KMeans with k-means++), pymoo (NSGA-II), matplotlib, pytest, from requirements.txt |
| GNU make, git, patch | Build, generated-file check and planted faults |

## 4. Use

The two set-up commands are listed below.

| Command | Action |
|---|---|
| `make` | Simulates the pattern (checkerboard and inverse at 50 MHz) at the typical corner and prints bits_correct |
| `make test` | Regenerates the generated netlists and decks and checks that they equal the committed ones, runs the unit tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these use (Debian packages after `apt-get update`, and a Python environment from requirements.txt) and runs `make test`.

Longer runs are make targets whose results are committed under runs/.

| Command | Action |
|---|---|
| `make tables` | gm/ID and delay tables of nfet_01v8 and pfet_01v8 (tables/) |
| `make corner_sweep` | Nominal butterfly, write sweep and read current of the sized cell at 5 processes and 2 temperatures |
| `make sizing` | The yield optimizer, 20 generations of 20 candidates, writing circuits/rowsieve_sizes.sp and runs/sizing/ |
| `make sizing_confirm` | 200 samples of the chosen sizes at 5 processes and 2 temperatures |
| `make sizing_compare` | The clustered front against 500-sample Monte Carlo on one population (not run yet) |
| `make column` | One column's read, write and precharge timing at tt |
| `make netlists` | Rewrites the generated column, macro and bench files |

## 5. Contents

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block. rowsieve_column.sp, rowsieve_macro.sp and rowsieve_sizes.sp are generated, by make_column.py, make_macro.py and `make sizing`. |
| benches/ | Sign-off decks. pattern.sp, read.sp and leakage.sp are generated by make_benches.py. benches/sizing/ holds the optimizer's N-instance decks. |
| rowsieve/ | Python: the kit's model sections (kit.py) and the yield optimizer (sizing/) |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Unit tests, their inputs (cases/) and the planted faults (faults/) |
| runs/ | Recorded runs: the corner sweep and the sizing |
| doc/ | Design review record, failure log and CI budget |
| tables/ | Generated gm/ID tables |
