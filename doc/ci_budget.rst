=========================
rowsieve CI time budget
=========================

1. Pilot timings
================

Two runs were timed before the corner runs were sized. Both are on the
schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Note
   * - Macro read, 5 cycles, ss_hot, plain ngspice
     - 222 s
     - 194 s of it is netlist parsing and subcircuit expansion of the kit's devices, a fixed cost of every macro run. The transient took 7.5 s a cycle at a 1 ns print step and 12.5 s at 0.1 ns.
   * - One butterfly sample, signoff sim
     - 0.31 s
     - The write margin sample takes 0.37 s and the offset sample 4.3 s.

In ngspice the print step of .tran also caps the time step, so the long
benches print at 1 ns and let the truncation error choose the step. The read
bench keeps 0.1 ns because its energy integral moved by 7% at 1 ns. Every macro
bench saves only the nodes that it measures.

Each macro run holds about 2.5 GB of memory while ngspice expands the kit's
devices. Ten at once exceeded the 23 GB of this machine and one was ended by
the kernel, so `make test` never runs more macro jobs than memory holds.

2. Sign-off run
===============

`make test` runs the three configurations side by side, each into its own
log under build/signoff_logs. signoff/rowsieve.toml takes all cores but
one (7 jobs on this machine), and signoff/rowsieve_column.toml and
signoff/rowsieve_bank.toml take one job each. The bank's configuration
finishes within minutes, so the macro's shares its core with it only at
the start.

The table below lists each run of `make test` with its count and its time,
from the clean-clone CI run of commit 26b074d. Every macro run simulates
the bank's extraction at the corner's own wire capacitance, and the offset
bench and the model's column runs the column's. Each figure is the time
from the run's deck to its log as signoff wrote them, one ngspice thread a
run. Runs that waited for a free job count their wait too, so the fault
rows overstate their CPU time. The generated macro decks solve with KLU,
and the read deck sets trtol=1 (doc/failures.rst, entry 10).

.. list-table::
   :header-rows: 1

   * - Run
     - Count
     - Time a run
     - CPU in all
   * - pattern (64 cycles)
     - 5
     - 569 to 1,367 s (ff_cold the longest, tt 620 s)
     - about 67 min
   * - read (8 cycles, four writes and four reads)
     - 5
     - 173 to 407 s
     - about 22 min
   * - leakage (125 C)
     - 5
     - 158 to 205 s
     - about 14 min
   * - model (block runs and a two-cycle macro read)
     - 5, and 1 more for the model fault at tt
     - 164 to 209 s
     - about 18 min
   * - failure (block runs and the bitcell's sensitivities)
     - 5
     - 93 to 109 s
     - about 8 min
   * - window (control, chain, decoder and one column, 4 cycles)
     - 5, and 5 more under the timing fault
     - 11 to 63 s
     - about 4 min
   * - butterfly and write_margin
     - 300 each
     - under 1 s
     - about 3 min
   * - offset inside the extracted column, macro configuration and its sizes fault
     - 40 and 40
     - 15 to 40 s
     - about 30 min
   * - offset inside the extracted column, column configuration and its layout fault
     - 40 and 40
     - 15 to 58 s
     - about 42 min
   * - bank bench, bank configuration
     - 3
     - 95 to 234 s
     - about 9 min
   * - flow of the sequencer (two cores, three timing corners), bist bench, reset test and the logic fault
     - 4
     - under 100 s
     - about 4 min
   * - DRC, LVS and extraction of the column and the bank, and each corner's extraction
     - once in the build and once in every fault that rebuilds the layout
     - under 60 s
     - about 4 min
   * - unit tests, with two short sizing runs in ngspice
     - 1
     - 69 s
     - about 1 min

The whole run is about 225 CPU minutes by these times, which count a
run's wait for a loaded machine as well, so the offset rows overstate it. It
grew from about 199 CPU minutes because every macro run now simulates the
bank with its neighbours' coupling (the pattern from 62 to 67 CPU minutes),
the bank's configuration adds its own bench, and the offset bench is judged
four times, 160 samples, by the two offset rows and their faults. Aiming the
timing fault at the window bench took its five macro reads, about 35 CPU
minutes, out of the run.

3. Measured CI duration
=======================

The whole of `.ci/run` on a clean clone of commit 26b074d, on the 8-core
machine of this session with an empty HOME and ../shared beside it, took
2,122 s (35 minutes) and exited 0, with SIGNOFF PASS for all three
configurations. It covers the Debian and Python installs, the rebuild of
the generated files, the drawing and extraction of the column and the bank,
the unit tests (303 passed in 69 s) and the three sign-off runs side by
side. Two earlier clean-clone runs with the same design and figures took
2,384 s (commit daf8937, the macro's configuration on 6 jobs) and 2,233 s
(commit fee2b65), and a later one of commit 7bf0d17, in which two layout
scripts share scale_extraction.py's value reader, took 2,274 s with the
same figures. The spread of 2,122 to 2,384 s is the machine's, not the
design's.

This is above the specification's aim of 30 minutes and above the 200
CPU minutes that keep CI within 120 minutes on a 2-core machine. The run
was not repeated on a 2-core machine, where by the CPU figures above it
would take about 105 to 120 minutes. Three things stand in the way, and
none of them can be shortened without shortening a row:

- signoff/rowsieve.toml's spec check took 1,370 s and its faults 644 s,
  one after the other. The spec check is set by the pattern at ff_cold
  (1,367 s, section 4) and by the 145 CPU minutes of its runs on 7 jobs.
- signoff runs a fault's rows at one job. The sizes fault's 40 offset
  samples, about 16 s each, therefore took 626 s, and the layout fault's
  40 in the column's configuration 677 s.
- The offset bench is 250 decisions of 4 ns, and a coarser print step,
  which saved 26% of its time, moved 4 of 8 samples by one 2 mV decision
  (scratch run of 8 samples at tt), too much with the layout fault caught by
  2.6 mV. It is kept as it is.

4. The pattern at ff_cold
=========================

The pattern at ff_cold takes about twice as long as at tt, and the cause
was traced in short scratch runs (4 writes and 4 reads of rows 0 to 3,
170 ns, signoff sim, one run a corner on the column's extraction before the
bank was drawn). The times are listed below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - Total (s)
     - Operating point (s)
     - Transient (s)
     - Iterations a timepoint
   * - as committed
     - tt
     - 94.9
     - 20.5
     - 65.0
     - 4.87
   * - as committed
     - ff at 27 C
     - 90.9
     - 14.8
     - 68.5
     - 4.93
   * - as committed
     - tt at -40 C
     - 184.0
     - 91.6
     - 85.2
     - 5.96
   * - as committed
     - ff_cold
     - 303.3
     - 165.5
     - 128.5
     - 8.82
   * - as committed
     - ff at 1.80 V and -40 C
     - 223.5
     - 117.7
     - 99.5
     - 7.38
   * - as committed
     - sf_cold
     - 210.7
     - 104.1
     - 99.8
     - 6.76
   * - as committed
     - ss_cold
     - 89.9
     - 13.0
     - 69.9
     - 4.96
   * - rshunt=1e12
     - ff_cold
     - 325.3
     - 188.4
     - 128.7
     - 8.84
   * - sparse solver in place of KLU
     - ff_cold
     - 740.7
     - 500.1
     - 233.6
     - 8.82
   * - uic, with the decks' own cell states
     - ff_cold
     - 131.9
     - 0.1
     - 124.3
     - 8.82

The cost follows the nfet's strength at -40 C, not the process alone: ff at
27 C runs like tt, and the order at -40 C is ss, tt, sf, ff. The control
and delay chain alone show the same ratio (6.75 against 4.36 iterations a
timepoint), and the extra iterations fall in about 1 ns after the delayed
falling edge, where precharge turns on and the latches reopen. Five
transistors (a clock buffer, a NAND2 and an inverter into an unloaded node)
give 1.55 times the iterations at ff_cold and 1.03 times at ff 27 C. The
effect needs an nfet of L = 0.15 um and W of at least 0.84 um pulling down a
very lightly loaded node, and 5 fF on that node, gear or backward Euler
removes it. rshunt and the solver change nothing, and trtol=1 halves the
iterations but doubles the timepoints. Why the kit's device model needs so
many Newton steps on such edges at -40 C was not found.

Starting the transient from the decks' own cell states (uic) removes the
operating point, 168 s of the whole 64-cycle pattern at ff_cold, which then
took 1,058 s against 1,251 s with the same 512 bits and a peak within
0.02 mV. It was not adopted, because every wordline glitches to about
0.45 V at power-up without initial states on the decoder's drivers, and it
would need full runs of every macro deck at every corner first.
