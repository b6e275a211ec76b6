# Nominal corner sweep of the trial bitcell

## 1. Run

The trial cell of circuits/rowsieve_sizes.sp (pull-down 0.84/0.15, access 0.42/0.15, pull-up 0.42/0.15) was simulated without mismatch at every process (tt, ss, ff, sf, fs) and at -40 and 125 C, all at 1.62 V, on the sizing benches of benches/sizing/ (read butterfly, write sweep and read current of a cell holding a 0). Figures are from the schematic. The run was made before the first sizing with

    python3 -m rowsieve.sizing.corners

and its figures are in corner_sweep.csv. The write figures came from the DC form of the write bench, with one cell in each deck. The transient form now in benches/sizing/ reads about 6 mV lower on the same cell.

## 2. Results

The table below lists the three figures at each condition.

| Process | Temp (C) | Read SNM (mV) | Write margin (mV) | Read current (uA) |
|---|---|---|---|---|
| tt | -40 | 403.2 | 544.2 | 124.8 |
| tt | 125 | 368.4 | 526.4 | 98.6 |
| ss | -40 | 420.6 | 490.6 | 97.0 |
| ss | 125 | 398.1 | 462.0 | 74.9 |
| ff | -40 | 382.6 | 584.3 | 158.6 |
| ff | 125 | 342.4 | 571.7 | 125.5 |
| sf | -40 | 339.2 | 696.4 | 149.4 |
| sf | 125 | 305.1 | 679.4 | 117.8 |
| fs | -40 | 450.6 | 397.2 | 101.2 |
| fs | 125 | 417.6 | 382.3 | 80.5 |

## 3. Worst corners taken by the optimizer

The optimizer reads corner_sweep.csv and sizes each figure at the condition with its lowest value, as listed below.

| Figure | Worst condition | Note |
|---|---|---|
| Read SNM | sf, 125 C | The process agrees with the kit's sf shift (fast nfet, slow pfet). Hot is worse than cold at every process. |
| Write margin | fs, 125 C | As expected from the kit's fs shift. |
| Read current | ss, 125 C | Not fs_hot, where the read current is 80.5 uA against 74.9 uA at ss_hot. |

The read-current constraint (at least 15 uA) is therefore checked at ss_hot, where this sweep puts it, and not at fs_hot.
