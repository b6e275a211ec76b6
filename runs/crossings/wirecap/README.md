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

The present runs use the control in which the delay chain ends the read wordline and se fires behind a copy of the wordline's fall path, and the read bench that writes and reads rows 15, 0, 8 and 7 from set states and takes the worst over all 16 columns. The macro decks solve with KLU. wirecap.csv collects every figure of the logs. The runs of the earlier control and read bench (rows 15 and 0 of bit 15, the read deck at a 20 ps step) are kept in earlier/, as they were.

## 4. Results

### 4.1 Read path

The read bench runs an 8-cycle macro read through every column. Its figures are listed below (logs/read_CROSSING). The wordline at the kickback and wen after pch_b come from each run's ngspice log.

| Figure | ff_hot_rc_high | ss_cold_rc_low | ss_cold | ff_hot_low | ss_hot | ff_cold | Limit at the sign-off corners |
|---|---|---|---|---|---|---|---|
| Read access from clk, latest bit (ns) | 1.590 | 1.426 | 2.309 | 1.518 | 2.240 | 1.048 | at most 5.0 |
| Bitline split at se, worst column (mV) | 472.5 | 1272.3 | 232.3 | 1004.6 | 537.9 | 1198.1 | at least 100 |
| Wordline far end from wl_en (ns) | 0.307 | 0.240 | 0.442 | 0.263 | 0.400 | 0.190 | at most 0.6 (project row) |
| Wordline at the kickback (% of vdd) | 0.13 | -0.01 | -0.04 | -0.10 | 0.16 | -0.06 | at most 10 (project row) |
| wen after pch_b at 90% (ps) | 137.7 | 147.9 | 227.8 | 150.6 | 211.9 | 100.1 | at least 0 (project row) |
| Read energy, costliest read (pJ) | 6.21 | 7.40 | 5.21 | 5.81 | 5.70 | 7.35 | at most 8.0, at tt |
| Earliest dout change after the next edge (ns) | 1.479 | 1.318 | 2.129 | 1.407 | 2.083 | 0.969 | none |

### 4.2 Column

The column bench reads, writes and precharges one column with its data path, without mismatch, driving its control from sources, so the control's change leaves it as it was. A selection of its figures is listed below (logs/column_CROSSING.run.log, every figure in wirecap.csv). The bench has no row, so no limit applies.

| Figure | ff_hot_rc_high | ss_cold_rc_low | ss_cold | ff_hot_low | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Reads correct, of 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| Wordline to 130 mV split, read 0 (ps) | 34.7 | 20.7 | 51.3 | 25.7 | 56.7 | 9.9 |
| se to q (ps) | 466.5 | 408.4 | 646.4 | 450.5 | 676.0 | 314.0 |
| wen to bitline at 0.1 V (ps) | 210.8 | 129.2 | 193.7 | 174.3 | 277.1 | 106.0 |
| Wordline to cell flip (ps) | 179.1 | 124.7 | 195.8 | 146.2 | 251.1 | 89.4 |
| pch_b to bitline within 50 mV of vdd (ps) | 498.3 | 540.6 | 908.5 | 397.5 | 740.4 | 364.2 |

## 5. Findings

Every block worked at every crossing, and every figure kept within the limit that it has at the sign-off corners. The smallest margin is the split at ss_cold with high wire capacitance, 232.3 mV against the specification's 100 mV, on the inner rows 8 and 7. That condition is the sign-off corner ss_cold with its wire capacitance following its cap setting, where the sign-off row, on the nominal extraction, gives 547 mV. The split at ss_cold falls steeply with the wire capacitance: a run of `make wirecap` with the delay chain cut to two plain inverters, whose files were not kept, gave 90 mV there, below the limit, and the chain's long first stage and gate load were kept (doc/failures.rst, entry 14).

## 6. Files

The files of this folder are listed below.

| File | Contents |
|---|---|
| logs/BENCH_CROSSING.log | signoff's printed output of each bench at each crossing |
| logs/read_CROSSING.csv | signoff's spec/values.csv of the read bench |
| logs/column_CROSSING.run.log | ngspice log of the column bench, with every figure that it prints |
| wirecap.csv | every figure of the read and column benches at each crossing |
| earlier/ | the same files from the runs of the earlier control and read bench |
