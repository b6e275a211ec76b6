===============================
rowsieve design review record
===============================

1. Scope
========

The plan of the macro was reviewed before any design work by reviewers who
had no part in it. They worked concrete cases through it by hand and reported
only faults that they could show. A second reading of the plan and the
specification added four cases (C1 to C4). The table in section 2 records each
serious finding, its severity, the fix now in the design, and the test or run
that covers it. Where nothing covers a finding yet, the table says so and
names the part that will.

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
     - Pattern bench at every corner, with its printed peak of the unselected wordlines (about 5 to 12 mV in the sim runs).
   * - R2
     - The pin/test mux stood outside every transistor run, and the interface budget was measured nowhere.
     - Serious
     - The mux sits in the macro's own input latches. Every bench drives inputs 1.5 ns before the edge and changes them 0.5 ns after it.
     - Pattern and read benches at every corner. The pattern writes and reads the inverse checkerboard through the test port (case C2). The mixed-signal March C- run waits for the sequencer and is on the pending list.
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
     - runs/sizing/confirmation.csv (`make sizing_confirm`). Its offset figures were made with the earlier output latch, so the offset part is on the pending list until it is run again.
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
     - Not covered yet. The sequencer and its cocotb bench are not built, and a test that accesses the memory with bist_start still high is on the pending list.

3. Rules carried to parts not yet built
=======================================

The sequencer must lower the test select (ten) at the rising edge where it raises bist_done, and hold it low until bist_start falls and rises again. The pins then own the macro from the next rising edge while bist_done and bist_fail stay readable. Its cocotb bench must write and read a word through the pins with bist_start still high after bist_done.

4. Not a fault
==============

The kind-analog configuration of the drawn column needs no locked limits file of its own, because signoff's lock check fails only where a locked file of that configuration's name exists and is not included.
