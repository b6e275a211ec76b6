===============================
rowsieve design review record
===============================

1. Scope
========

The plan of the macro was reviewed before any design work by reviewers who
had no part in it. They worked concrete cases through it by hand and reported
only faults that they could show. A second reading of the plan and the
specification added four cases (C1 to C4). After the first cut landed, a
second review of its clean-clone run and of the parts not yet built added
R10 to R17. A third review, of the built macro's waveforms, its drawn column
and the sequencer against faults written apart from the project, added R18
to R24, and a reading of the change that follows from them added R25 to R29.
A fourth review, of the read path's worst case, added R30 to R35, and a
reading of the plan for the drawn macro added R36 to R40. The table in
section 2 records each finding up to R33 and R35 to R38, its severity, the
fix now in the design, and the test or run that covers it. R39 and R40
belong to the macro's views and to a later mode, which are not built yet.

2. Findings
===========

The findings and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two reads of complementary words in a row: the address latch reopened on the edge that ended wl_en, so at ff_cold the next row's wordline could pulse while a bitline sat at 0 V and copy one word into the next.
     - Serious
     - Precharge and every input latch open only from a delayed falling edge, and wl_en enters the NAND3 predecoder group alone. lt opens 634 ps after the wordline falls below 10% at ff_cold (requirement 150 ps), in a block run of control, delay chain and decoder on the schematic.
     - Pattern bench at every corner, with its printed peak of the unselected wordlines (24 to 56 mV with the extracted column in the clean-clone CI run, against the 810 mV half supply at 1.62 V).
   * - R2
     - The pin/test mux stood outside every transistor run, and the interface budget was measured nowhere.
     - Serious
     - The mux sits in the macro's own input latches. Every bench drives inputs 1.5 ns before the edge and changes them 0.5 ns after it.
     - Pattern and read benches at every corner. The pattern writes and reads the inverse checkerboard through the test port (case C2). The mixed-signal March C- run (`make bist_cosim`, runs/bist_cosim/) drives the transistor macro with the extracted column from the sequencer in Icarus at ss_cold and ff_cold, with one data background and its outputs changing 0.5 ns after the clock.
   * - R3
     - The yield product could not represent the offset row, which limits a sigma.
     - Serious
     - Each sample is judged on a 3 sigma footing: SNM at least 80 mV, write margin at least 200 mV, offset magnitude at most 45 mV.
     - Unit tests of the yield function with known means and sigmas, in both orders (tests/test_sizing.py).
   * - R4
     - The kit's sf and fs sections were read by their header's text, so each figure was sized at its easiest corner.
     - Serious
     - A nominal sweep of a trial cell at every process and both temperatures sets each bench's worst condition (butterfly sf 125 C, write fs 125 C, read current ss 125 C).
     - runs/corner_sweep/ and the read_snm and write_margin rows at every process and both temperatures.
   * - R5
     - Read SNM and write margin ran each process at one temperature.
     - Serious
     - Both rows run every process at 1.62 V at -40 and 125 C with 30 samples.
     - The locked rows read_snm and write_margin.
   * - R6
     - A Monte Carlo sample that fails had no value, so the reader aborted or dropped the failing tail.
     - Serious
     - Every sample prints a signed figure. The reader requires exactly N values and a completion line.
     - Unit tests with a non-flipping sample, a short output, a garbled output, a missing completion line and an empty file (tests/cases/sizing/).
   * - R7
     - The cluster count was not bounded by the feasible set, f = G divided 0 by 0, and an empty set left empty clusters.
     - Serious
     - k = min(C_d, distinct feasible candidates), no Monte Carlo when k is 0, C_d = Cmax when f = G.
     - Unit tests for fewer points than clusters, f = G and an empty set.
   * - R8
     - The CI time budget did not close at the planned cost per cycle.
     - Serious
     - A 5-cycle read was timed at ss_hot first (222 CPU s, of which 194 s is netlist expansion). Only measured nodes are saved, and the long benches print at 1 ns so that the truncation error sets the step.
     - doc/ci_budget.rst and the CI run's own duration.
   * - R9
     - Mean minus 3 sigma from 30 or 40 samples has a standard error of about 0.4 sigma, so a cell accepted at 3 sigma passes its row half the time.
     - Serious
     - The optimizer accepts a design at mean minus 3.8 sigma, and the chosen cell was confirmed with 200 samples at every process and both temperatures.
     - runs/sizing/confirmation.csv (`make sizing_confirm`), and its offset part again on the present output latch, runs/sizing/confirmation_offset.csv (`make sizing_confirm_offset`, sigma at most 11.51 mV).
   * - C1
     - A wrong-row decoder or an address-hold failure passes a plain checkerboard, since addresses i and i+8 hold the same word.
     - Serious
     - A word's bits count as correct only if, in its write cycle and its read cycle, its own wordline is the only one to pass half supply.
     - Pattern bench (bits_correct) and its tests, in which an extra wordline in a write or a read cycle gives 496 and a missing wordline less than 512 (tests/test_make_benches.py).
   * - C2
     - The macro's test port was never exercised on transistors, so a test latch wired to the wrong pin would pass every row.
     - Serious
     - The pattern writes and reads the inverse checkerboard through the test port with ten high and the pins driven to the opposite values.
     - Pattern bench at every corner.
   * - C3
     - Offset samples clipped at the ramp's end shrink the judged sigma, and a column whose latch never flips passes with sigma 0.
     - Serious
     - The sign-off offset deck ramps +-125 mV (8.3 sigma of the 15 mV limit) and fails the run when a ramp ends without a flip or starts flipped. The end-value substitute is kept for the optimizer alone.
     - The sense_offset row (benches/offset.sp).
   * - C4
     - It was not defined who owns the macro after bist_done while bist_start stays high, so a write through the pins could be lost.
     - Serious
     - The test select must fall at the edge where bist_done rises, so the pins are sampled from the next rising edge. This rule is in section 3 of this record.
     - The bist bench (row bist_bench): test_pins_after_done writes and reads words through the pins with bist_start still high after bist_done and checks that bist_done and bist_fail stay readable, and test_start_dropped_mid_test checks that ten falls at the edge that samples bist_start low.
   * - R10
     - An ngspice transient that aborts ("Timestep too small", "simulation(s) aborted") still runs its control block and prints every figure and the completion line, so the sizing reader took numbers from a failed run. An "Error" line was ignored when the values were there.
     - Serious
     - The reader fails on any error, abort, time-step, singular-matrix or convergence line before it reads a value.
     - Unit tests on the output of a forced abort (tests/cases/sizing/write_aborted.sp and its output), on an error line followed by valid values, and on each failure line alone (tests/test_sizing.py).
   * - R11
     - The front comparison fitted each front over its own area range and combined the fits, which raises "Domains differ" for any two real fronts, so `make sizing_compare` failed after its simulations.
     - Serious
     - Both fits are converted to the power basis and integrated over the overlap of the two area ranges. Fronts that share no area fail.
     - Unit tests: yield = area on 0 to 2 against yield = area - 1 on 0.5 to 3 gives 1.0, and -1.0 exchanged. Equal quadratics give 0, and disjoint fronts raise. The recorded comparison run (runs/sizing/comparison.csv).
   * - R12
     - The read bench's split was abs(bl - blb), so a read that senses the wrong way (a read upset, crossed bitlines) still passed the split row.
     - Serious
     - The split is signed by the stored bit, positive when the bitline that should fall is the lower one, and the worst signed value is printed.
     - Stand-in runs of the read deck in ngspice (tests/test_make_benches.py). A good read gives the known smallest split, a read with the wrong line falling gives -150 mV, and crossed bitlines give -250 mV.
   * - R13
     - The model's access time put the decoder in series with the delay chain, 21 to 43% above the transistors.
     - Serious
     - access = t(clk to chain input) + t_chain + t_se_buffer + t_sense(split) + t_output. The wordline path enters only through the split, whose window now runs from the far-end wordline's rise to its fall. The rule is in section 3.
     - The model bench's row model_access at every corner, against a two-cycle transistor read of the macro with the extracted column, and the equation tests of tests/test_model.py (access sum, split window, known answers).
   * - R14
     - The CI budget did not close once the unbuilt parts were priced at measured costs (220 to 255 CPU-min).
     - Serious
     - Every new fault aims at a short bench. The layout fault aims at the column configuration's offset row, not at a macro row.
     - doc/ci_budget.rst, repriced from the clean-clone CI run. The circuit fault that moves the model aims at sense_offset and at the model's own offset row at tt, and the logic fault at bist_bench.
   * - R15
     - The test select was ANDed with the bist_start pin, a path with no slack left under the macro's 1.5 ns setup.
     - Serious
     - ten comes straight from a flip-flop of the sequencer. The rule is in section 3.
     - The flow bench's slack rows at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with every port constrained (an unconstrained endpoint fails the bench), the bist bench's test_start_dropped_mid_test, and the reset test (row bist_reset).
   * - R16
     - No row could catch a layout slip cheaply. Under a layout fault signoff names inner nets only from top-cell labels, and an asymmetric amplifier wire shifts the mean offset while its sigma stays near 10 mV.
     - Serious
     - Every port and every probed inner net is labelled on metal in the column's top cell, and the bitlines are ports of the column. The kind-analog configuration holds the column's offset to 3 sigma about the mean, within -45 and +45 mV, on 40 samples at tt.
     - The column_offset row of signoff/rowsieve_column.toml and its planted layout fault (tests/faults/).
   * - R17
     - Wordline resistance entered no simulation, so bit 15 was simulated like bit 0 and a missing strap would pass every row.
     - Serious
     - The layout script computes one column's metal-1 strap resistance from the drawn geometry and the kit's sheet resistance, and make_macro.py places it as a ladder between the columns, at the high sheet value and 125 C. The read bench prints the far-end rise at bit 15.
     - The project's own row wordline_far_end (at most 0.6 ns from wl_en) at every corner.

   * - R18
     - se reached half supply 68 to 213 ps before the read wordline fell, so the amplifier's kickback (0.35 to 0.73 V on the floating bitlines) reached a cell whose row was open. With the earlier control the read bench put the wordline at 82.9 to 85.1% of vdd when the high bitline had fallen 20 mV after se (tt and ss_cold, signoff sim, extracted column).
     - Serious
     - The delay chain ends the wordline, and se fires only once a copy of the wordline's fall path (wlen_b gate, wl_en inverter, predecoder NAND3 and inverter, row NAND2 and driver, each with its load, into a dummy row) has fallen below about a third of vdd. Isolating the amplifier was not chosen, because it adds two devices' charge injection and mismatch to the amplifier's input and a redraw of the column, where ending the row first costs only access time.
     - The project's own row wordline_at_kickback (at most 10% of vdd, every column of every read) at every corner, and read_energy.
   * - R19
     - Each bitline runs 0.8 um from the next column's opposite bitline on metal 2 with no shield (2.11 fF), and the macro simulated every column alone.
     - Serious
     - The 16 columns are drawn side by side as rowsieve_bank (layout/rowsieve_bank.py), with a vss shield on metal 2 along every column edge, and every macro run simulates the bank's extraction at the corner's wire capacitance. Unshielded, an inner column split 351 mV with its neighbours alike against 437 mV alternating at ss_cold, and 365 against 370 mV shielded (bank bench, signoff sim, nominal extraction).
     - The split row at every corner on the bank's extraction, with the worst over all 16 columns of four reads, and the bank's own row bank_coupling in signoff/rowsieve_bank.toml.
   * - R20
     - The read bench read rows 15 and 0 only, which have no mirrored partner wordline, and no cell had an initial condition, so 63 of 256 cells started metastable at tt and at ss 125 C the writes flipped nothing.
     - Serious
     - Every cell starts opposite to the first word written into it, and the output latches opposite to the first read. The bench writes and reads rows 15, 0, 8 and 7 with alternating words, takes the split as the worst signed value over all 16 columns and the access as the latest change of any bit, and fails when a written cell does not cross half supply in its write cycle or a read leaves a bit of q where it was. The pattern and leakage decks start from the same kind of set state.
     - Read bench at every corner, and the stand-in runs of tests/test_make_benches.py: known split, access, far-end, kickback, write-enable, energy and hold figures, the worst split and access in both orders, a negative split for a high line that falls, and a failed run for a read with no output edge and for a write that flips nothing.
   * - R21
     - At 1.62 V the macro is slower cold than hot (in the earlier design's read bench, 209 against 289 mV of split and 1.54 against 1.52 ns of access), but the locked slow corner was hot.
     - Serious
     - The locked slow corner is ss_cold (ss, 1.62 V, -40 C, resistance and capacitance high), and the column's configuration and the mixed-signal run follow it. Rows that need 125 C set it with at.
     - Every row at ss_cold. In the clean-clone CI run of commit 6e94e42 ss_cold, with the bank, decoder and data path at the kit's high wire capacitance, gave the worst split (310.5 mV), access (2.22 ns) and far-end rise (0.522 ns).
   * - R22
     - wen reached half supply before pch_b reached 90% of vdd, so the write drivers fought the precharge and equalizer. With the earlier control the read bench measured wen 82 to 107 ps ahead (tt and ss_cold, signoff sim, extracted column).
     - Serious
     - pch_b enters the wen NAND gate as its latest input, so the drivers turn on only once precharge is off.
     - The project's own row write_after_precharge (wen at half supply after pch_b at 90%, at least 0 ps) at every corner.
   * - R23
     - The column's supply rails were not mirrored about the bitline pair, the amplifier's pairs had no dummies, and its tail drain sat on one side.
     - Serious
     - vdd runs as two metal-2 trunks at 1.75 and 2.85 um and vss on the centre line, in every block. Every matched pair of the amplifier has a dummy gate at its outer edge, and the tail's gate runs along the centre line with its drain meeting the input pair's shared source there. layout/pair_imbalance.py prints each pair's capacitance from the extraction in every `make layout`: bl and blb now differ by 0.002 fF to vdd and 0.008 fF to vss, against 1.62 and 1.61 fF before.
     - The column's offset rows sense_offset and column_offset, and the imbalance table printed by `make layout` in the CI log.
   * - R24
     - Each row is one word, so with all-zero and all-one words March C- never writes two bits of a word differently and misses coupling and bridges between them. The bench's 17 faults were all between words.
     - Serious
     - March C- runs once for each of the backgrounds 0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF (module parameter, five by default). The behavioural memory models coupling and bridges within a word, stuck-open cells, addresses that open no word or two words, and destructive reads. The bench states for every fault whether March theory guarantees its detection, fails on a guaranteed miss and lists the others. One background (the bench on a copy of the RTL) failed 8 of its 49 tests.
     - The bist bench (row bist_bench) and its per-class table in the datasheet, section 6. The planted logic fault still fails it.
   * - R25
     - Abutted columns merge their metal-1 straps, so a drawn bank has one net a wordline and the far-end probe and the ladder lose their nodes.
     - Serious
     - 0.4 um of every column's strap at the column edge is drawn with the kit's metal-1 resistor marker (68/13), which Magic extracts as res_generic_m1, so the bank keeps a wordline node in every column (wl<row>_<bit>, labelled in the bank's top cell). Marking the whole strap left 40% of a row's load on floating nets (doc/failures.rst, entry 18). The wordline poly stops 0.105 um inside each column edge, so no poly joins two columns.
     - wordline_far_end at every corner on the bank's extraction, which probes bit 15's node; the bank's LVS.
   * - R26
     - Five backgrounds add state and reset loads to the thinnest setup path (bist_start through the synchronous reset), and the kit's ss_n40C_1v60 library, 5 to 24% slower on rising delays, was never timed.
     - Serious
     - The flow is timed at ss_n40C_1v60 as well as ss_100C_1v60, and the slow rows take the worse of the two. The bist_start pin loads only ten and a registered copy, and every other register is cleared from the copy. A clock-skew budget of 0.15 ns between the sequencer's registers and the macro's clk pin widens every port budget. Resetting from the pin gave -0.090 ns of setup slack at ss_n40C_1v60 (flow on a copy).
     - The flow bench's rows slow_setup, slow_hold, fast_setup and fast_hold.
   * - R27
     - With the bank the CI run cannot reach 25 minutes: the pattern at the fast corner alone takes about 960 s.
     - Serious
     - The configurations run side by side within the machine's memory, the macro's first with the most jobs, and the timing fault is aimed at the block-sized window bench in place of five macro reads. The run is repriced from the clean-clone CI run in doc/ci_budget.rst.
     - Met since the offset ramp's 98 decisions and the unit tests beside the sign-off. The clean-clone CI runs of commits bb358c7 and 6e94e42 took 18.5 and 19.0 minutes and about 135 CPU minutes, against the aim of 30 minutes and 200 CPU minutes (doc/ci_budget.rst, section 3); the run of commit 26b074d had taken 35 minutes and about 225 CPU minutes.
   * - R28
     - Closing the wordline before se does not lower the read energy by itself, and se moves later by about the wordline's fall time.
     - Moderate
     - The energy, split and access are reported before and after the change from one run each at tt and ss_cold, in the datasheet's section 4, with no direction predicted.
     - The present read bench with the earlier control against the present control, through signoff sim at tt and ss_cold (datasheet, section 4): access 1.05 to 1.50 ns and 1.55 to 2.21 ns, worst split 355 to 877 mV and 159 to 547 mV, costliest read 6.21 to 6.52 pJ and 4.80 to 5.04 pJ.
   * - R29
     - A row on the bank's absolute split cannot fail, because an inner column splits 400 mV or more with the bench's own se.
     - Moderate
     - The bank's row is the worse over the better of an inner column's split with its neighbours alike and alternating, at the same se, so it cannot pass on the easy pattern whichever way the columns are drawn. Its limit of 0.35 is derived in signoff/rowsieve_bank.toml from the macro's worst split (279.6 mV at ss_cold) and the specification's 100 mV.
     - bank_coupling at tt, ss_cold and ff_cold in signoff/rowsieve_bank.toml.

   * - R35
     - The read bench read only alternating data, which the neighbours' coupling spares, so an inner column's worst case was never read (435 against 537 mV on row 7 at ss_cold in the review's run).
     - Serious
     - Every read must move every bit of q, so all four reads take one word or its complement. That word carries both patterns, bits 0 to 7 alternating and 8 to 15 alike, so the inner rows 8 and 7 and the end rows 15 and 0 are each read with inner columns on both, and the split row takes the worst. With the shields the alike data stays the worse by about 1%.
     - The split row at every corner, the read bench's generator tests (tests/test_make_benches.py), and the wirecap record at the kit's high capacitance.
   * - R33
     - The self-test's stated misses rested on a read model that the transistors do not follow. On transistors a read of a row whose wordline never opens returns a fixed word set by the amplifiers' offsets (0xAD96 and 0xDE7C in two mismatch samples), not the output latches' last word.
     - Serious
     - The behavioural macro returns a fixed word for an address that opens no row and a fixed bit for a stuck-open cell, chosen per fault with both polarities among the cases. The bench also injects state coupling within and between words, incorrect reads, read disturb of the next word and retention. The datasheet's section 6 states what March C- cannot see (deceptive destructive reads, retention slower than 31 or 61 cycles) and every class that one background misses.
     - The bist bench (bist_bench row, 63 faults, its per-class table in the datasheet) and `make bist_one_background` (runs/bist_one_background/). The gaps of 31, 28 and 61 cycles are unit tests of the behavioural array under March C- (tests/test_bist_runner.py).
   * - R30
     - se waited 214 to 365 ps behind the far-end wordline at 10% of vdd, mostly in the detector's 0.42 um pull-up and the se driver.
     - Serious
     - The replica copies every gate of the fall path at half width with half of the decoder's drawn wire and the wl_en route, the detector switches near half supply and the se stage is stronger. The project's row se_after_wordline holds the far-end wordline at 10% to se at half supply, in every read, to at least 50 ps at every corner. The wait is still 150 to 235 ps, set by the copy being at least as slow as the real path at the kit's high capacitance, and is not trimmed further.
     - se_after_wordline and wordline_at_kickback at every corner (read bench, README section 2), and access.
   * - R31
     - The read window was two to five times longer than sensing needs, and the chain spread over the corners.
     - Serious
     - The window is set by a cell 4 sigma weak in read current on an inner row at ss_cold with the wire at the kit's high capacitance, on the drawn decoder's and bank's extractions: it must keep 100 mV, and a nominal cell 150 mV. The drawn decoder's faster fall makes the window end at the cut, and a first-stage nfet of 0.33 um is the shortest of 0.30, 0.33 and 0.36 um that keeps the weak cell at 100 mV (123 mV, 93 mV at 0.30 um). The earlier 90 mV against 295 mV was the wire capacitance, reproduced in the wirecap record.
     - `make wirecap_chains` (runs/crossings/wirecap/, the chains side by side, nominal and weak), the split row at every corner.
   * - R32
     - Read energy was spent in the periphery, and the fast corner was within 5% of the limit.
     - Serious
     - The read bench prints the energy by block (control with delay chain, decoder, bank, data path), each on its own supply. The din latches open only while the we latch holds a write, and wd and wdb are gated by rdq so that they stay low in a read. The replica is half size. The aim of 5.5 pJ at tt and 7 pJ at ff_cold is not reached: the drawn decoder and the routes between blocks added about 0.6 pJ, and the bench's d and we pins carry their complement outside the setup and hold window, so the din latches still follow them.
     - read_energy at tt, and the per-block figures at tt, ss_cold and ff_cold in the datasheet's section 4.
   * - R36
     - A dummy row drawn as a 17th array row would pull every bitline down; the lumped dummy row was lighter than a real row.
     - Serious
     - The dummy row stays a lumped gate load in the control, sized from the charge that row 7 of the bank's high-capacitance extraction draws (53.5 fF at ss_cold), at half scale with the rest of the copy.
     - dummy_lag_ps printed by the read bench at every corner (dummy row at half supply after the far end), and se_after_wordline.
   * - R37
     - Block rows could not fail for faults between blocks, and the macro level held ideal capacitors that LVS refuses.
     - Serious
     - The routes between blocks moved to circuits/rowsieve_routes.sp, which only the simulation decks include inside the macro level. Every route that carries a timing edge has one (wl_en, la0 to la3, dly_in, dly_out, pch_b, wen, se, ltw, ltw_b, tsel, tsel_b, rdq), and a route on a net that no block uses fails the deck generator. The macro's own row on the whole extraction waits for the macro's drawing.
     - tests/test_make_benches.py (every macro deck takes every route), and the rows of the models configuration.
   * - R38
     - CI could not close within 30 minutes with every block drawn.
     - Serious
     - The read bench keeps 8 cycles, every block row is block-sized, the timing fault is aimed at the window bench, and the offset ramp takes 98 decisions in place of 250 with the same 2 mV steps within 60 mV. The unit tests run beside the sign-off.
     - doc/ci_budget.rst, from the clean-clone runs of commits bb358c7 and 6e94e42: 18.5 and 19.0 minutes and about 135 CPU minutes.
   * - R30 to R32, minor
     - The dummy row was lighter than a real row and fell ahead of it, the unsafe direction, and a window cut for a nominal cell leaves a weak cell short.
     - Minor
     - The dummy row and the copy's wire loads are sized at the kit's high capacitance, so the copy falls after the real far end at every corner, and the window is cut against the weak cell.
     - dummy_lag_ps in the read bench, and the wirecap record's weak-cell reads.

3. Rules of the sequencer and the model
=======================================

The sequencer's test select (ten) comes straight from one of its flip-flops, with no gate after it, and bist_start is sampled at the rising edge with its low level as the synchronous reset. ten falls at the rising edge where the sequencer raises bist_done and at any edge that samples bist_start low, and stays low until bist_start falls and rises again. The pins then own the macro from the next rising edge while bist_done and bist_fail stay readable. Its cocotb bench writes and reads words through the pins with bist_start still high after bist_done, and drops bist_start in the middle of a test.

The model's access time is t(clk to chain input) + t_chain + t_se_buffer + t_sense(split) + t_output, each from its own block run, where t_se_buffer now runs through the copy of the wordline's fall path. The wordline path enters only through the split, I_cell (t_wordline_end - t_wordline) / C_BL, with both wordline times taken at half supply at bit 15's far end from the chain input and C_BL read from the extracted column, because the chain ends the wordline before se fires.

In a read the wordline must be below 10% of vdd before the amplifier's kickback reaches the bitlines, and in a write the write drivers must turn on only after precharge is off. Both are rows of the read bench at every corner.

4. Not a fault
==============

The kind-analog configuration of the drawn column needs no locked limits file of its own, because signoff's lock check fails only where a locked file of that configuration's name exists and is not included.
