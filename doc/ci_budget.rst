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

`make test` runs the five configurations side by side, each into its own
log under build/signoff_logs, with the unit tests beside them.
signoff/rowsieve.toml takes all cores but one (7 jobs on this machine),
and the configurations of the column, the bank, the row decoder and the
data path take one job each. Those four finish within 10 minutes, so the
macro's shares its cores with them only at the start.

The table below lists each run of `make test` with its count and its time,
from the clean-clone CI run of commit bb358c7. Every macro run simulates
the bank's, the decoder's and the data paths' extractions at the corner's
own wire capacitance, and the offset bench and the model's column runs the
column's. Each figure is the time from the run's deck to its log as
signoff wrote them, one ngspice thread a run. Runs that waited for a free
job count their wait too. The generated macro decks solve with KLU, and the
read deck sets trtol=1 (doc/failures.rst, entry 10).

.. list-table::
   :header-rows: 1

   * - Run
     - Count
     - Time a run
     - CPU in all
   * - pattern (64 cycles)
     - 5
     - 428 to 907 s (ff_cold the longest)
     - about 49 min
   * - read (8 cycles, four writes and four reads)
     - 5
     - 129 to 301 s
     - about 16 min
   * - leakage (125 C)
     - 5
     - 95 to 106 s
     - about 8 min
   * - model (block runs and a two-cycle macro read)
     - 5, and 1 more for the model fault at tt
     - 105 to 130 s
     - about 11 min
   * - failure (block runs and the bitcell's sensitivities)
     - 5
     - 56 to 61 s
     - about 5 min
   * - window (control, chain, decoder and one column, 4 cycles)
     - 5, and 5 more under the timing fault
     - 7 to 17 s
     - about 2 min
   * - butterfly and write_margin
     - 300 each
     - under 1 s
     - about 2 min
   * - offset inside the extracted column, macro configuration and its sizes fault
     - 40 and 40
     - 4 to 13 s
     - about 8 min
   * - offset inside the extracted column, column configuration and its layout fault
     - 40 and 40
     - 4 to 21 s
     - about 13 min
   * - bank bench, bank configuration
     - 3
     - 81 to 154 s
     - about 6 min
   * - decoder bench, decoder configuration and its fault
     - 3 and 3
     - 30 to 87 s
     - about 6 min
   * - data path bench, data path configuration
     - 3
     - 1 to 7 s
     - under 1 min
   * - flow of the sequencer (two cores, three timing corners), bist bench, reset test and the logic fault
     - 4
     - under 50 s
     - about 2 min
   * - DRC, LVS and extraction of the four drawn blocks, and each corner's extraction
     - once in the build and once in every fault that rebuilds the layout
     - under 60 s
     - about 5 min
   * - unit tests, with two short sizing runs in ngspice
     - 1
     - 70 s
     - about 1 min

The whole run is about 135 CPU minutes by these times, against about 225 in
the run before the decoder and data path were drawn. The offset ramp now
takes 98 decisions in place of 250, with the same 2 mV steps and the same
decision inputs within 60 mV of zero, which cut the four offset rows from
about 72 to about 21 CPU minutes and the sizes fault, which signoff runs at
one job after the rows, from 626 to 161 s. The pattern at ff_cold took
907 s against 1,367 s, with its decoder and data path drawn and its read
window ended by the faster wordline fall.

3. Measured CI duration
=======================

The whole of `.ci/run` on a clean clone of commit bb358c7, on the 8-core
machine of this session with an empty HOME and ../shared beside it, took
1,109 s (18.5 minutes) and exited 0, with SIGNOFF PASS for all five
configurations. It covers the Debian and Python installs, the rebuild of
the generated files, the drawing and extraction of the four drawn blocks,
the unit tests (349 passed in 70 s, beside the sign-off) and the five
sign-off runs side by side. signoff/rowsieve.toml's spec check took 909 s
and its faults 173 s. This is within the specification's aim of 30 minutes
and under the 200 CPU minutes that keep CI within 120 minutes on a 2-core
machine. The run was not repeated on a 2-core machine, where by the CPU
figures above it would take about 70 to 80 minutes. A second clean-clone
run, of commit 6e94e42 (the window bench's rdq wire taken from the data
path's extraction, the pictures' shared legend code and documents), took
1,139 s with the same figures.

Later clean-clone runs on the same kind of machine were slower. Commit
ba81b87 took 2,687 s and passed with the same figures, with every
simulation about 2.3 times as long (the pattern at ff_cold 2,119 s). Commit
d502211 stopped with SIGNOFF FAIL for the macro after 3,209 s, because the
read and the pattern at ff_cold had not finished within their time-outs of
15 and 45 minutes; its other four configurations passed. The read at
ff_cold alone then took 575 s in signoff sim, against 129 to 301 s in the
table above. signoff/rowsieve.toml therefore sets patience = 3, which
triples every bench's time-out and changes no figure or limit. Commit
383d6cb, which sets it, took 2,517 s on a clean clone and passed with the
same figures (the macro's spec check 2,114 s, its faults 353 s); the commit
after it changes only this document. All three runs are over the
specification's aim of 30 minutes. What stands in the way is the pattern
at ff_cold, one 64-cycle deck on one ngspice thread: in the 383d6cb run it
took about 35 minutes by its files' times (about 10 of them to the
operating point), more than the whole aim, so no division of the cores
brings the run within 30 minutes on this machine.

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
