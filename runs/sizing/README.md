# Yield sizing of the bitcell and sense amplifier

## 1. Design

The twelve sizes of circuits/rowsieve_sizes.sp (W and L of the pull-down, access and pull-up devices, and of the sense amplifier's input pair, tail and latch) are chosen by NSGA-II (pymoo) over 20 generations of 20 candidates with a fixed seed. The two objectives are the yield per sample, maximised, and the active area (sum of W*L) of 16 bitcells and one sense amplifier, minimised. The run is made by

    make sizing        (python3 -m rowsieve.sizing --workers 4)

and writes this folder and circuits/rowsieve_sizes.sp. The recorded run took 1950 s on the shared machine, and its simulations used 6847 s of CPU in 472 ngspice runs. Every figure below is from the schematic.

## 2. Operation

### 2.1 Candidates from the tables

The first population comes from the gm/ID and delay tables in tables/ (`make tables`, ngspice DC sweeps of nfet_01v8 and pfet_01v8 at tt, 27 C, |vds| = 0.81 V). A Latin hypercube draws design ratios, and the tables turn them into widths. The access width and all lengths are drawn directly. The pull-down and pull-up widths follow from a cell ratio of 1.3 to 3.0 and a pull-up ratio of 0.1 to 0.45, both as ratios of drain current at full gate drive taken from the tables. The sense amplifier's tail current at full drive is split over the input pair at a drawn gm/ID of 2.5 to 7 V^-1, which sets the input width through the table's current per width at that gm/ID. The latch takes the longest table length whose intrinsic delay (cgg vdd / id) is within a drawn multiple of the fastest one. Crossover and mutation then work on the widths and lengths themselves, snapped to a 0.01 um grid.

### 2.2 Phase one, nominal benches

Every candidate is first simulated without mismatch at 1.62 V on the sizing benches of benches/sizing/, each at the worst condition found by the nominal corner sweep of the trial cell (runs/corner_sweep/).

| Bench | Figure | Condition | Constraint |
|---|---|---|---|
| butterfly.sp | read SNM | sf, 125 C | at least 80 mV |
| write_margin.sp | bitline write margin | fs, 125 C | at least 200 mV |
| offset.sp | slow-ramp offset | tt, 27 C | magnitude at most 45 mV |
| read_current.sp | read current | ss, 125 C | at least 15 uA |

A candidate that misses a constraint gets a negative yield, minus the sum of its normalised misses ((limit - value) / limit for each figure missed). pymoo ranks it by that miss, below every feasible candidate.

### 2.3 Phase two, Monte Carlo on cluster representatives

The feasible candidates of a generation, duplicates removed, are clustered by k-means++ (scikit-learn, random_state 1) in variable space normalised to the bounds. The cluster count is k = min(C_d(i), distinct feasible candidates), with C_d(i) = ceil(6 exp(-2 (i - f)/(20 - f))) and f the first generation with a feasible candidate. The smallest-area member of each cluster (area is the one objective known before Monte Carlo, and equal areas go to the lower candidate id) gets a Monte Carlo run of N = ceil((3/0.04)^2 0.99 (1 - 0.99)) = 56 samples. Every member of the cluster takes its yield.

A Monte Carlo run uses the kit's mismatch section of its condition and fixed seeds. The butterfly and the write sweep each hold the 56 samples as 56 instances of one netlist (seed 11). The sizing write bench ramps bl in a 500 ns transient rather than a DC sweep (section 4). Separate instances draw separate mismatch, which was confirmed before the run (three instances of the trial cell at sf, -40 C gave 302.1, 318.3 and 321.8 mV against 339.2 mV nominal) and is kept as a test. The offset's 56 instances are spread over four netlists of 14 (seeds 11 to 14), because ngspice's subcircuit expansion grows with the square of the instance count. One netlist of 56 sense amplifiers with their output latches took 382 s, and the four of 14 take about 25 s each.

### 2.4 Yield

Each sample is judged on a 3 sigma footing: read SNM at least 80 mV, write margin at least 200 mV and offset magnitude at most 45 mV. The yield is the product of the three normal probabilities from each figure's sample mean and sigma, so a design exactly on the three rows scores about 0.995. Candidates are ranked by the sum of the log probabilities, which keeps designs beyond 8 sigma apart. The counted pass fraction of the 56 samples is recorded beside it.

### 2.5 Choice

The chosen design is the smallest-area member of the final front whose read SNM and write margin have mean minus 3.8 sigma within their limits and whose offset sigma is at most 12 mV. A front member without its own Monte Carlo run would get one first. In the recorded run every front member had its own.

## 3. Results

### 3.1 Run

The table below summarises the run (summary.csv). Per-generation counts are in generations.csv.

| Quantity | Value |
|---|---|
| Candidates simulated | 400 |
| First generation with a feasible candidate | 1 |
| Monte Carlo runs | 62 (3472 samples) |
| Monte Carlo on every candidate | 400 runs (22400 samples) |
| Saved | 84.5% of runs and of samples |
| Clusters per generation | 6, 6, 5, 5, 4, 4, 4, 3, 3, 3, 3, 2, 2, 2, 2, 2, 2, 2, 1, 1 |

### 3.2 Front

The final front is listed in front.csv and drawn in front.png with every feasible candidate. The five front members smaller than the chosen one (9.67 to 10.22 um2) were refused for offset sigmas of 14.5 to 19.8 mV.

### 3.3 Chosen design

Candidate 12 (generation 1, 11.84 um2) was chosen. Its sizes, in um, are listed below.

| Device | W | L |
|---|---|---|
| Pull-down | 0.68 | 0.15 |
| Access | 0.48 | 0.15 |
| Pull-up | 0.42 | 0.18 |
| Sense input pair | 3.27 | 0.25 |
| Sense tail | 1.24 | 0.18 |
| Sense latch | 2.91 | 0.15 |

Its own 56-sample figures at the sizing conditions (chosen_figures.csv) are given below.

| Figure | Condition | Mean | Sigma | Mean - 3.8 sigma | Target |
|---|---|---|---|---|---|
| Read SNM (mV) | sf, 125 C, 1.62 V | 222.79 | 17.92 | 154.68 | at least 80 |
| Write margin (mV) | fs, 125 C, 1.62 V | 485.10 | 50.34 | 293.80 | at least 200 |
| Offset (mV) | tt, 27 C, 1.62 V | 13.79 | 9.99 | | sigma at most 12 |

### 3.4 Confirmation

The chosen sizes were confirmed with 200 mismatch samples of each figure at every process and at -40 and 125 C, all at 1.62 V, on the sizing benches (seeds from 101, at most 50 cells or 14 amplifiers a deck) by

    make sizing_confirm        (python3 -m rowsieve.sizing.confirm --workers 4)

Every condition met its target, as listed below (confirmation.csv, 230 ngspice runs, 3168 s of CPU).

| Process | Temp (C) | SNM mean - 3.8 sigma (mV) | Write margin mean - 3.8 sigma (mV) | Offset sigma (mV) |
|---|---|---|---|---|
| tt | -40 | 253.74 | 452.05 | 9.27 |
| tt | 125 | 215.12 | 452.06 | 11.48 |
| ss | -40 | 272.77 | 403.41 | 9.97 |
| ss | 125 | 243.44 | 403.65 | 10.55 |
| ff | -40 | 229.11 | 498.12 | 9.19 |
| ff | 125 | 187.56 | 486.52 | 11.47 |
| sf | -40 | 192.50 | 592.42 | 9.19 |
| sf | 125 | 150.11 | 591.17 | 11.50 |
| fs | -40 | 305.82 | 326.72 | 9.75 |
| fs | 125 | 271.13 | 330.15 | 10.03 |

The worst conditions are sf at 125 C for SNM (150.1 mV against 80 mV), fs at -40 C for the write margin (326.7 mV against 200 mV) and tt, ff and sf at 125 C for the offset sigma (11.5 mV against 12 mV).

### 3.5 Sign-off benches

With these sizes in circuits/rowsieve_sizes.sp, `signoff sim signoff/rowsieve.toml BENCH` of the three sign-off decks met each row on the schematic, as listed below.

| Row | Statistic | Worst condition | Figure | Limit |
|---|---|---|---|---|
| read_snm | mean - 3 sigma of 30 | sf_cold process, 125 C, 1.62 V | 173.7 mV | at least 80 mV |
| write_margin | mean - 3 sigma of 30 | fs_hot process, 125 C, 1.62 V | 366.6 mV | at least 200 mV |
| sense_offset | sigma of 40 | tt, 27 C, 1.80 V | 9.56 mV | at most 15 mV |

### 3.6 Offset on the present output latch

The offset part of the confirmation was repeated on the present circuits, in which each amplifier output drives one equal inverter of the output latch, by

    make sizing_confirm_offset        (python3 -m rowsieve.sizing.confirm --figures offset_mv --workers 2 --out runs/sizing/confirmation_offset.csv)

The run used the sizing offset bench with 200 samples at every process and at -40 and 125 C, all at 1.62 V, with seeds from 101 (confirmation_offset.csv, 150 ngspice runs, 2722 s of CPU, schematic). The amplifier's devices are drawn unfolded, so the bench's widths are the drawn finger widths. Its figures are listed below.

| Process | Temp (C) | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| tt | -40 | 2.15 | 10.03 |
| tt | 125 | 0.40 | 11.06 |
| ss | -40 | 1.99 | 9.61 |
| ss | 125 | 1.87 | 10.04 |
| ff | -40 | 2.31 | 10.09 |
| ff | 125 | 1.59 | 11.21 |
| sf | -40 | 1.97 | 8.19 |
| sf | 125 | 1.83 | 11.51 |
| fs | -40 | 2.05 | 9.52 |
| fs | 125 | 1.87 | 9.32 |

The largest sigma is 11.51 mV at sf and 125 C, within the 12 mV design target and the specification's 15 mV. The sigmas are close to those of the earlier latch in section 3.4 (9.19 to 11.50 mV). The mean now stays between 0.4 and 2.3 mV, where the same sizes with the earlier latch gave 13.79 mV at tt and 27 C (section 3.3).

### 3.7 Clustered front against full Monte Carlo

The first generation's population of 20 candidates was simulated again with full Monte Carlo, 500 samples of each figure for each of its 19 feasible candidates at the same conditions and with seeds from 501, by

    make sizing_compare        (python3 -m rowsieve.sizing.compare --workers 4)

which wrote comparison.csv (schematic, 13,208 s of simulator CPU). The front of these full yields is compared with the front of the yields that the clustered run gave the same candidates, by the average distance between the two fronts' second-order fits over their shared area range (equation 4 of the yield paper, full minus clustered). The figures are listed below.

| Quantity | Clustered | Full Monte Carlo |
|---|---|---|
| Monte Carlo runs | 6 | 19 |
| Samples | 336 | 9,500 |
| Saving of the clustered run | 68.4% of the runs | 96.5% of the samples |
| Average distance between the fronts | 0.043 percentage points of yield | |

The clustered front lies within 0.05 percentage points of yield of the full one, while this generation, the first with feasible candidates and so the one with the most clusters, needed a third of the Monte Carlo runs. Over the whole recorded run the saving is 84.5% of the runs (section 3.1).

## 4. Special cases

The optimizer's offset ramp spans +-100 mV in 4 mV decisions with sense enable at 4 ns. A sample that never sets the output latch reports +100 mV, and one that is set from the start reports about -100 mV. The step adds about 1.2 mV rms to the sigma. The sign-off deck benches/offset.sp ramps +-125 mV in 1 mV decisions and fails the run instead.

Every nominal offset in the run was positive (4.5 to 52 mV, median 16.4 mV). The output latch of rowsieve_data_io loads outp and outn unequally depending on the data it holds, so an amplifier whose latch last held a 0 needs a larger input to decide a 1. With the output latch replaced by equal 5 fF loads, the nominal offset of an amplifier with a 2.0/0.15 latch fell from 18 mV to 2 to 3 mV. The sense_offset row judges only the sigma and does not see this mean. After this run the output latch was changed so that each amplifier output drives one equal inverter. The offset figures of sections 3.2 to 3.4 were made with the earlier latch, and those of section 3.6 with the new one. The sign-off offset deck with the new latch gives a mean of 1.5 mV and a sigma of 9.8 mV over 40 samples at tt (schematic).

The write benches drive bl through 1 kOhm down to -0.8 V. A cell that still holds at bl = 0 reports the bl voltage at which it flips below ground, or the last bl voltage of the sweep (about -0.6 V, where the access device's drain junction clamps it).

The sizing write bench was first a DC sweep, like the sign-off deck, and a first run with it chose a 10.28 um2 design (pull-down 0.52/0.16, access 0.48/0.15, pull-up 0.42/0.16). With 56 cells in one netlist, a sweep point where one cell flipped could fail to converge, and ngspice's gmin stepping then flipped neighbouring cells that were close to their own flip point. For that earlier design at fs, 125 C, the 56-instance deck gave a mean margin of 544 mV against 491 mV from 30 single-cell sign-off runs, and its first sample read 506 mV among 56 against 443 mV alone. The sizing bench now ramps bl in a 500 ns transient, in which every cell flips on its own (the same sample reads 438 mV among 56 and 437 mV alone), and the run recorded here used it. The single-cell sign-off deck keeps the DC sweep. The earlier design's 200-sample confirmation also found offset sigmas of 13.5 to 15.3 mV at ff (both temperatures), sf at 125 C and fs at 125 C, although its offset sigma at the sizing condition (tt, 27 C) was 10.9 mV, so the offset's 12 mV target is not assured at the other corners by sizing at tt alone.

## 5. Files

The files of this folder are listed below.

| File | Contents |
|---|---|
| generations.csv | Per generation: candidates, feasible, cluster count, Monte Carlo runs and samples, cumulative simulator runs and CPU |
| candidates.csv | Every candidate: sizes, area, nominal figures, miss, cluster, Monte Carlo statistics (own or inherited), yield and pass fraction |
| front.csv, front.png | Final front |
| chosen.csv, chosen_figures.csv | Chosen design and its figures |
| confirmation.csv | 200-sample confirmation at 5 processes and 2 temperatures |
| confirmation_offset.csv | Offset part of the confirmation, repeated on the present output latch |
| comparison.csv | Clustered front against full 500-sample Monte Carlo on the first generation |
| summary.csv | Counts, saving, CPU and the conditions used |
