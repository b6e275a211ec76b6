# rowsieve at the crossings of its ranges

## 1. Conditions

The five sign-off corners pair slow transistors with a hot, low supply and fast transistors with a cold, high supply. The crossings below place every block at the combinations of process, supply, temperature and passives that those corners leave out, and each block's shortest bench was run once at each of them. The crossing corners are listed below (crossings.toml).

| Crossing | Process | Supply (V) | Temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot_low | ff | 1.62 | 125 | low |
| ff_hot_rc_high | ff | 1.62 | 125 | high |
| ss_cold_rc_low | ss | 1.98 | -40 | low |

The first two are slow and cold, and fast and hot at low supply, each with the passives of its process as at ss_hot and ff_cold. The last two set the passives against the transistors. Every bench runs at its crossing's own supply and temperature.

## 2. Runs

Every figure of this folder was made by

    make crossings CROSSINGS_CORES=3

in a clean export of commit 7e6b8b1 with this folder's configuration. The target runs `signoff sim runs/crossings/crossings.toml BENCH --corner CROSSING` for the benches butterfly, write_margin, offset, column and read at each crossing, one run after another, and copies signoff's printed output to logs/BENCH_CROSSING.log and its spec/values.csv to logs/BENCH_CROSSING.csv. The column's printed line is cut short by signoff, so its ngspice log is kept as logs/column_CROSSING.run.log. The whole set took 19 minutes and 2,382 s of CPU.

The configuration holds the cells and bench decks of signoff/rowsieve.toml, the crossing corners and no limits. Its rows carry no limit and only make signoff compute the sign-off rows' statistics (mean minus and plus 3 sigma for the bitcell, sigma for the offset). The bitcell benches and every block other than the critical column are simulated from their schematics. The critical column is simulated from the capacitance-only extraction of its drawn layout (`make layout`), in the offset and column benches and in every column of the macro's read bench. Note that signoff's output and values.csv call every row "schematic" even where the column is extracted. The header of each run's cells.spice ("rowsieve_column, extracted by Magic") and signoff's last line, which names only the other cells as schematics, show the netlist actually used.

## 3. Results

### 3.1 Bitcell

The butterfly and write benches were run without mismatch and with the 30 fixed-seed samples of their rows, with the results below (logs/butterfly_CROSSING and logs/write_margin_CROSSING). The sign-off rows hold mean minus 3 sigma of 30 samples at every process at 1.62 V and at -40 and 125 C.

| Crossing | Read SNM nominal (mV) | Read SNM mean - 3 sigma (mV) | Read SNM sigma (mV) | Write margin nominal (mV) | Write margin mean - 3 sigma (mV) | Write margin sigma (mV) |
|---|---|---|---|---|---|---|
| ss_cold | 363.8 | 292.2 | 17.4 | 560.7 | 445.9 | 40.9 |
| ff_hot_low | 283.7 | 210.2 | 17.6 | 642.0 | 529.1 | 40.7 |
| ff_hot_rc_high | 283.7 | 210.2 | 17.6 | 642.0 | 529.1 | 40.7 |
| ss_cold_rc_low | 418.6 | 345.5 | 17.4 | 785.3 | 667.5 | 42.4 |
| Locked limit | | at least 80 | | | at least 200 | |

### 3.2 Sense amplifier

The offset bench measures the amplifier inside the extracted column with 40 fixed-seed samples, with the results below (logs/offset_CROSSING). The locked sense_offset row holds the sigma at tt.

| Crossing | Offset sigma (mV) | Least sample (mV) | Greatest sample (mV) |
|---|---|---|---|
| ss_cold | 6.90 | -10.86 | 20.11 |
| ff_hot_low | 7.69 | -12.86 | 21.10 |
| ff_hot_rc_high | 7.69 | -12.86 | 21.10 |
| ss_cold_rc_low | 8.06 | -12.86 | 23.10 |
| Locked limit | at most 15 | | |

### 3.3 Column

The column bench reads, writes and precharges one column with its data path, without mismatch. Its figures are listed below (logs/column_CROSSING.run.log). The bench has no row, so no limit applies.

| Figure | ss_cold | ff_hot_low | ff_hot_rc_high | ss_cold_rc_low |
|---|---|---|---|---|
| Reads correct, of 8 | 8 | 8 | 8 | 8 |
| Dip of a held q in read 7 (mV) | 0.005 | 0.010 | 0.010 | 0.004 |
| Wordline to 130 mV split, read 0 (ps) | 47.2 | 28.9 | 28.9 | 23.1 |
| Wordline to 130 mV split, read 1 (ps) | 48.3 | 30.7 | 30.7 | 23.8 |
| Split at se 0.1 ns after the wordline, read 4 (mV) | -442.3 | -589.4 | -589.4 | -781.9 |
| Split at se 0.1 ns after the wordline, read 6 (mV) | 446.1 | 593.7 | 593.7 | 785.4 |
| se to amplifier output (ps) | 120.9 | 122.1 | 122.1 | 88.4 |
| se to q (ps) | 648.2 | 459.7 | 459.7 | 408.3 |
| q edge, 10 to 90% (ps) | 131.5 | 98.8 | 98.8 | 82.4 |
| wen to bitline at 0.1 V (ps) | 177.3 | 185.2 | 185.2 | 138.8 |
| Wordline to cell flip (ps) | 180.9 | 156.9 | 156.9 | 130.1 |
| pch_b to bitline within 50 mV of vdd (ps) | 796.7 | 436.7 | 436.7 | 586.9 |
| pch_b to bitlines within 10 mV of each other (ps) | 737.1 | 367.7 | 367.7 | 488.0 |
| din latch opening to wd (ps) | 409.5 | 221.7 | 221.7 | 265.1 |

### 3.4 Read path

The read bench runs a 5-cycle macro read through the decoder, control, delay chain, every column and the data path, without mismatch, with the results below (logs/read_CROSSING). The wordline far-end row is the project's own row in signoff/rowsieve.toml, and the read energy row holds at tt alone.

| Figure | ss_cold | ff_hot_low | ff_hot_rc_high | ss_cold_rc_low | Limit at the sign-off corners |
|---|---|---|---|---|---|
| Read access from clk (ns) | 1.592 | 1.138 | 1.138 | 1.042 | at most 5.0 (locked) |
| Bitline split at se, bit 15 (mV) | 265.8 | 402.4 | 402.4 | 479.5 | at least 100 (locked) |
| Wordline far end from wl_en (ns) | 0.388 | 0.277 | 0.277 | 0.257 | at most 0.6 (project row) |
| Read energy (pJ) | 4.61 | 5.70 | 5.70 | 7.33 | at most 8.0 at tt (locked) |
| Earliest dout change after the next edge (ns) | 1.381 | 0.999 | 0.999 | 0.902 | none |

## 4. Findings

Every block worked at every crossing, and every figure kept within the limit that it has at the sign-off corners. The slowest crossing is ss_cold, which sets the longest access (1.59 ns), the smallest split (266 mV) and the slowest far-end wordline (0.39 ns). The lowest read SNM is at ff_hot_low (210 mV, mean minus 3 sigma). The highest read energy is 7.33 pJ at ss_cold_rc_low, because that crossing runs at 1.98 V. It stays under the 8.0 pJ that the specification sets at tt alone.

ff_hot_rc_high gave exactly the figures of ff_hot_low, which differs from it only in its passives, because no netlist holds a kit resistor or capacitor. ss_cold_rc_low is likewise ss at 1.98 V and -40 C. The wire loads come from the capacitance-only extraction, whose values do not follow the corner, and in this run the wordline straps were fixed resistors at the 125 C sheet resistance. After this run the straps moved to the kit's metal-1 resistor model, which follows the corner's sheet resistance and the temperature, but a strap of 2 to 3 Ohm a column moves no figure of this folder. The spread of the extracted wire capacitance is not simulated at any corner, and stays on the pending list.

## 5. Files

The files of this folder are listed below.

| File | Contents |
|---|---|
| crossings.toml | signoff configuration with the crossing corners, the cells and benches of signoff/rowsieve.toml and rows without limits |
| logs/BENCH_CROSSING.log | signoff's printed output of each bench at each crossing |
| logs/BENCH_CROSSING.csv | signoff's spec/values.csv of the same run, for the benches with rows |
| logs/column_CROSSING.run.log | ngspice log of the column bench, with every figure that it prints |

The read runs of this record were made on the earlier control, in which se ended the wordline, and the earlier read bench (rows 15 and 0 of bit 15). The present control and read bench were run at the same crossings with the wire capacitance following each corner in wirecap/ (`make wirecap`), which stands in for them. The bitcell, offset and column runs here do not depend on the control.
