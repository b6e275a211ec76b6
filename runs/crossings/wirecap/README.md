# rowsieve column wire capacitance at the crossings

## 1. Wire loads

The critical column is simulated from Magic's capacitance-only extraction, whose values are the same at every corner. For these runs every wire capacitor of that extraction was multiplied by a factor for the corner's cap setting by layout/scale_extraction.py, and the column bench and the macro read bench were run from the scaled copy. Transistor junction and gate capacitance stays in the models and is not scaled. The factors are listed below.

| cap | Factor | Column wiring (fF) |
|---|---|---|
| nominal | 1.00 | 90.52 |
| high | 1.37 | 124.01 |
| low | 0.79 | 71.51 |

The factors come from the PDK's own Magic extraction styles. sky130A.tech (libs.tech/magic) holds minimum and maximum corner capacitances per layer in its ngspice(lrlc) and ngspice(hrhc) variants. Extracting the column with those styles in place of ngspice() moves every net above 1 fF by +21 to +37% and by -7 to -21%, and the column's total by +26% and -14%. The flat netlist lumps every layer of a net pair into one capacitor, so one factor is used for each corner, the envelope of the per-net changes. The SPICE corner files of the PDK (libs.tech/combined/rescap, res_*__cap_*__lin.spice) give spreads of the same order for the metal finger capacitors, from 0.79 to 1.21 for local interconnect, metal 1 and metal 2 without shield, and 0.79 to 1.35 for local interconnect to substrate.

## 2. Conditions

Every crossing pairs the transistors with the wire factor of its cap setting, as listed below (wirecap.toml).

| Crossing | Process | Supply (V) | Temp (C) | res, cap | Wire factor |
|---|---|---|---|---|---|
| ff_hot_rc_high | ff | 1.62 | 125 | high | 1.37 |
| ss_cold_rc_low | ss | 1.98 | -40 | low | 0.79 |
| ss_cold | ss | 1.62 | -40 | high | 1.37 |
| ff_hot_low | ff | 1.62 | 125 | low | 0.79 |
| ss_hot | ss | 1.62 | 125 | high | 1.37 |
| ff_cold | ff | 1.98 | -40 | low | 0.79 |

The first two set the passives against the transistors. ss_cold and ff_hot_low are the slow and fast crossings of runs/crossings with their wire loads now following their passives. ss_hot and ff_cold are the sign-off corners, whose rows in signoff/rowsieve.toml simulate the nominal extraction because signoff takes one extracted netlist a cell for every corner. The rest of the macro, the decoder, control, delay chain and data path, is simulated from the schematics, whose wiring is not scaled. Note that signoff's values.csv calls every row "schematic", and that each run's cells.spice heads the column with "extracted by the project".

## 3. Runs

Every figure of this folder was made by `make wirecap`, which extracts the column, writes the scaled copies and runs the column and read benches at each crossing, three crossings after another on each of two cores.

    signoff extract runs/crossings/crossings.toml rowsieve_column --to build/wirecap/extracted
    python3 layout/scale_extraction.py
    signoff sim runs/crossings/wirecap.toml BENCH --corner CROSSING -D wirecap=CAP -j 1 --out build/wirecap/sim/BENCH/CROSSING

These runs used the read deck with every step capped at 20 ps, the first form of the fix of entry 10 of doc/failures.rst, which the committed deck replaced by a tighter truncation tolerance (trtol=1). At tt the two forms gave splits of 424 and 419 mV and accesses of 1.049 and 1.044 ns. The macro decks solve with KLU. wirecap.csv collects every figure of the logs.

## 4. Results

### 4.1 Read path

The read bench runs a 5-cycle macro read through every column. Its figures are listed below (logs/read_CROSSING).

| Figure | ff_hot_rc_high | ss_cold_rc_low | ss_cold | ff_hot_low | ss_hot | ff_cold | Limit at the sign-off corners |
|---|---|---|---|---|---|---|---|
| Read access from clk (ns) | 1.138 | 0.983 | 1.637 | 1.065 | 1.582 | 0.730 | at most 5.0 |
| Bitline split at se, bit 15 (mV) | 287.3 | 537.8 | 143.5 | 446.2 | 252.7 | 602.8 | at least 100 |
| Wordline far end from wl_en (ns) | 0.296 | 0.235 | 0.421 | 0.257 | 0.385 | 0.185 | at most 0.6 (project row) |
| Read energy (pJ) | 5.80 | 6.87 | 4.86 | 5.44 | 5.31 | 6.80 | at most 8.0, at tt |
| Earliest dout change after the next edge (ns) | 1.028 | 0.872 | 1.461 | 0.955 | 1.431 | 0.649 | none |

### 4.2 Column

The column bench reads, writes and precharges one column with its data path, without mismatch. A selection of its figures is listed below (logs/column_CROSSING.run.log, every figure in wirecap.csv). The bench has no row, so no limit applies.

| Figure | ff_hot_rc_high | ss_cold_rc_low | ss_cold | ff_hot_low | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Reads correct, of 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| Wordline to 130 mV split, read 0 (ps) | 34.7 | 20.7 | 51.3 | 25.7 | 56.7 | 9.9 |
| se to q (ps) | 466.5 | 408.4 | 646.4 | 450.5 | 676.0 | 314.0 |
| wen to bitline at 0.1 V (ps) | 210.8 | 129.2 | 193.7 | 174.3 | 277.1 | 106.0 |
| Wordline to cell flip (ps) | 179.1 | 124.7 | 195.8 | 146.2 | 251.1 | 89.4 |
| pch_b to bitline within 50 mV of vdd (ps) | 498.3 | 540.6 | 908.5 | 397.5 | 740.4 | 364.2 |

## 5. Findings

Every block worked at every crossing, and every figure kept within the limit that it has at the sign-off corners. The passive crossings now differ from the transistor crossings. The smallest margin is the split at ss_cold with high wire capacitance, 143.5 mV against the specification's 100 mV. At the sign-off corner ss_hot the high wire capacitance gives a split of 252.7 mV, and every other read figure stays within its limit.

## 6. Files

The files of this folder are listed below.

| File | Contents |
|---|---|
| logs/BENCH_CROSSING.log | signoff's printed output of each bench at each crossing |
| logs/read_CROSSING.csv | signoff's spec/values.csv of the read bench |
| logs/column_CROSSING.run.log | ngspice log of the column bench, with every figure that it prints |
| wirecap.csv | every figure of the read and column benches at each crossing |
