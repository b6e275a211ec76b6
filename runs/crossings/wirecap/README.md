# rowsieve column and bank wire capacitance at the crossings

## 1. Wire loads

The column and the bank are simulated from Magic's capacitance-only extraction, whose values are the same at every corner. For these runs every wire capacitor of both extractions was multiplied by a factor for the corner's cap setting by layout/scale_extraction.py, and the column bench and the macro read bench were run from the scaled copies. Transistor junction and gate capacitance stays in the models and is not scaled. The factors are listed below.

| cap | Factor | Column wiring (fF) | Bank wiring (fF) |
|---|---|---|---|
| nominal | 1.00 | 99.43 | 1648.19 |
| high | 1.37 | 136.22 | 2258.03 |
| low | 0.79 | 78.55 | 1302.07 |

The factors come from the PDK's own Magic extraction styles. sky130A.tech (libs.tech/magic) holds minimum and maximum corner capacitances per layer in its ngspice(lrlc) and ngspice(hrhc) variants. Extracting the column with those styles in place of ngspice() moves every net above 1 fF by +21 to +37% and by -7 to -21%, and the flat netlist lumps every layer of a net pair into one capacitor, so one factor is used for each corner, the envelope of the per-net changes. The sign-off configuration now simulates both cells at each corner's own style (layout/extract_corners.py), which gives the bank 2104.86 fF at hrhc and 1437.95 fF at lrlc, so this record is the harsher of the two.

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

The first two set the passives against the transistors. ss_cold and ff_hot_low are the slow and fast crossings of runs/crossings with their wire loads following their passives, and ss_hot and ff_cold two more corners. The rest of the macro, the decoder, control, delay chain and data path, is simulated from the schematics, whose wiring is not scaled. Note that signoff's values.csv calls every row "schematic".

## 3. Runs

Every figure of this folder was made by `make wirecap` on the drawn bank with its vss shields, the matched column and the read bench whose word holds alternating data in bits 0 to 7 and alike data in bits 8 to 15. It extracts the column and the bank, writes the scaled copies and runs the column and read benches at each crossing, three crossings after another on each of two cores.

    signoff extract runs/crossings/crossings.toml rowsieve_column rowsieve_bank --to build/wirecap/extracted
    python3 layout/scale_extraction.py
    python3 layout/scale_extraction.py --source build/wirecap/extracted/rowsieve_bank.spice
    signoff sim runs/crossings/wirecap.toml BENCH --corner CROSSING -D wirecap=CAP -j 1 --out build/wirecap/sim/BENCH/CROSSING

The macro decks solve with KLU. wirecap.csv collects every figure of the logs. The runs on the column alone, before the bank was drawn, are kept in earlier/column_alone/, and those of the earlier control and read bench in earlier/, as they were. The crossing runs of sections 4.1 and 4.2 predate the drawn decoder and data path, the present control and the delay chain of section 4.3, whose figures come from `make wirecap_chains`.

`make wirecap_chains` runs the read at ss_cold with high wire capacitance once for each delay chain of chains/ and the product's chain, with every cell nominal (bench read) and with one cell 4 sigma weak in read current (bench read_weak). layout/weak_cell.py measures the read current's sigma and writes the weak deck.

    python3 layout/weak_cell.py --row 8 --bit 12
    signoff sim runs/crossings/wirecap.toml BENCH --corner ss_cold -D wirecap=high -D chain=CHAIN -j 1 --out build/wirecap/sim/chains/BENCH_NAME

## 4. Results

### 4.1 Read path

The read bench runs an 8-cycle macro read through every column of the bank. Its figures are listed below (logs/read_CROSSING).

| Figure | ff_hot_rc_high | ss_cold_rc_low | ss_cold | ff_hot_low | ss_hot | ff_cold | Limit at the sign-off corners |
|---|---|---|---|---|---|---|---|
| Read access from clk, latest bit (ns) | 1.615 | 1.443 | 2.339 | 1.536 | 2.276 | 1.059 | at most 5.0 |
| Bitline split at se, worst column (mV) | 455.6 | 1206.7 | 237.5 | 939.5 | 504.5 | 1146.9 | at least 100 |
| Wordline far end from wl_en (ns) | 0.301 | 0.237 | 0.432 | 0.260 | 0.393 | 0.187 | at most 0.6 (project row) |
| Read energy, costliest read (pJ) | 6.61 | 7.92 | 5.64 | 6.18 | 6.14 | 7.99 | at most 8.0, at tt |
| Earliest dout change after the next edge (ns) | 1.502 | 1.331 | 2.164 | 1.422 | 2.114 | 0.979 | none |

### 4.2 Column

The column bench reads, writes and precharges one column with its data path, without mismatch, driving its control from sources. A selection of its figures is listed below (logs/column_CROSSING.run.log, every figure in wirecap.csv). The bench has no row, so no limit applies.

| Figure | ff_hot_rc_high | ss_cold_rc_low | ss_cold | ff_hot_low | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Reads correct, of 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| Wordline to 130 mV split, read 0 (ps) | 35.0 | 20.8 | 51.6 | 25.9 | 57.0 | 10.0 |
| se to q (ps) | 481.1 | 414.6 | 678.7 | 471.5 | 696.1 | 313.4 |
| wen to bitline at 0.1 V (ps) | 207.8 | 129.4 | 194.8 | 172.5 | 278.3 | 106.2 |
| Wordline to cell flip (ps) | 181.1 | 124.9 | 197.5 | 144.4 | 252.8 | 90.4 |
| pch_b to bitline within 50 mV of vdd (ps) | 501.6 | 544.5 | 915.3 | 399.0 | 743.5 | 358.5 |

### 4.3 Read window

The read window is set by the delay chain, and its worst case is an inner row at ss_cold with the wire capacitance at the high corner, its neighbours on the alike data. Four chains were run there on the present design, with the drawn decoder and data path from their extractions at the kit's high capacitance (ngspice(hrhc)), each with every cell nominal and with the cell of row 8, column 12 (the inner column with the least split) 4 sigma weak in read current. Their figures are listed below (chains.csv, logs/read_CHAIN and logs/read_weak_CHAIN, `make wirecap_chains`, extracted bank, column, decoder and data path, schematic control and chain).

| Chain | First stage | Split, nominal (mV) | Split, weak cell (mV) | Access, nominal (ns) | Access, weak cell (ns) |
|---|---|---|---|---|---|
| long_first_stage, the chain before the weak-cell window | nfet 0.42/0.3 um, 0.84/0.5 um gate load | 204.7 | 92.6 | 2.225 | 2.225 |
| product | nfet 0.42/0.33 um, 0.84/0.5 um gate load | 276.7 | 123.1 | 2.231 | 2.230 |
| longer_first_stage | nfet 0.42/0.36 um, 0.84/0.5 um gate load | 326.1 | 154.0 | 2.233 | 2.235 |
| plain, two inverters | nfet 0.42/0.15 um, no load | no figure, split -0.5 mV | no figure, split -0.5 mV | no output edge | no output edge |

The product's chain is the shortest of the first-stage lengths tried (0.3, 0.33 and 0.36 um) that keeps 150 mV for a nominal cell and 100 mV for the weak one. With two plain inverters the cut comes before the drawn decoder has raised the row at all, every split stays within 6 mV of zero and the reads return no output edge, so those two runs give no figure and `make wirecap_chains` exits with an error for them. The weak cell loses far more split than its 32% of read current, because the cut comes soon after the far end of the inner rows has risen: its raised threshold delays and shortens the time that it conducts. With the decoder's schematic, before the decoder was drawn and with the earlier replica, the same runs gave 244.2 and 74.8 mV for the 0.3 um chain and 288.1 and 104.0 mV for 0.36 um; the decoder's drawn wire slows the row's rise.

### 4.4 Weak cell

The read current's sigma was taken from 30 fixed-seed samples (seed 17) of the bitcell under the kit's mismatch at ss, 1.62 V, -40 C, with the wordline and the bitline at vdd (read_current.csv, schematic bitcell). The weak cell is the nominal cell with the threshold of its two access and two pull-down devices raised until its read current is 4 sigma low. The figures are listed below.

| Figure | Value |
|---|---|
| Nominal read current | 101.4 uA |
| Mean of the samples | 102.4 uA |
| Sigma | 8.14 uA (8.0%) |
| Read current 4 sigma low | 68.9 uA |
| Threshold shift of the four devices | 163.8 mV |

The shift is applied by altering the four devices' delvto in a copy of the read deck (build/wirecap/read_weak.sp), never in the product. A copy of the extraction with a series gate source on each device, which needs 190 mV for the same current, did not reach an operating point in 8 minutes of gmin stepping, so the threshold form was used.

### 4.5 The plain chain's 90 mV

The failure log gives two plain inverters 90 mV on the inner rows at ss_cold with the column's wire capacitance at the high factor, on the column alone and an older control, while the review of the worst read measured 295 mV for the same chain on the nominal extraction. The plain chain was run again on the control and the drawn bank at ss_cold with three wire loads, before the decoder was drawn (decoder's schematic). The figures are listed below (scratch runs of the read bench under wirecap.toml with -D wirecap naming each extraction, extracted bank and column, schematic periphery).

| Bank wiring | Bank wire capacitance (fF) | Split (mV) | Access (ns) |
|---|---|---|---|
| Magic's nominal extraction, ngspice() | 1648.19 | 304.9 | 1.917 |
| The sign-off ss_cold netlist, ngspice(hrhc) | 2104.86 | 120.1 | 1.957 |
| Nominal scaled by 1.37 (high) | 2258.03 | 101.9 | 1.964 |

The difference is the wire capacitance, not the column or the control. With two plain inverters the cut comes before the far end of the inner rows has finished rising, so the split falls steeply with the wordline's RC: 305 mV at nominal wiring, 120 mV at the sign-off corner's own extraction and 102 mV at the high factor, near the failure log's 90 mV. The remaining 12 mV is the older control and the column alone, which were not rerun.

## 5. Findings

Every block worked at every crossing, and every figure kept within the limit that it has at the sign-off corners. The smallest margin is the split at ss_cold with high wire capacitance, 237.5 mV against the specification's 100 mV, where the column alone gave 232.3 mV in the earlier record. The bank's shields add wire capacitance to every bitline and take away the neighbour's coupling, and the two nearly cancel at this crossing. The costliest read at ff_cold and at ss_cold_rc_low, 7.99 and 7.92 pJ, lies just under 8 pJ, although the specification sets read energy at tt only. On the present design the thinnest margin is the weak cell's 123.1 mV with the product's chain (section 4.3), against its own 100 mV.

## 6. Files

The files of this folder are listed below.

| File | Contents |
|---|---|
| logs/BENCH_CROSSING.log | signoff's printed output of each bench at each crossing |
| logs/read_CROSSING.csv | signoff's spec/values.csv of the read bench |
| logs/column_CROSSING.run.log | the column bench's ngspice log, whose figures signoff cuts short |
| wirecap.csv | every figure of sections 4.1 and 4.2, collected by `make wirecap` |
| chains.csv | every figure of section 4.3, collected by `make wirecap_chains` |
| logs/read_CHAIN.log, logs/read_weak_CHAIN.log | signoff's printed output of each chain's read, nominal and weak cell |
| read_current.csv | the bitcell's read current, its sigma and the weak cell's threshold shift |
| chains/ | the delay chains compared with the product's |
| earlier/column_alone/ | the same record on the column alone, before the bank |
| earlier/ | the record of the earlier control and read bench |
