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
the kernel, so `make test` runs at most seven jobs at once.

2. Sign-off run
===============

The table below lists each run of `make test` with its count and its time,
from the clean-clone CI run of commit f095dbf, in which every column of the
macro, the model's runs and the offset bench simulate the drawn column's
extraction. Each figure is the time from the run's deck to its log as
signoff wrote them, one ngspice thread a run, up to seven at once on 8
cores, so it stands for the run's CPU time. The generated macro decks solve
with KLU, and the read deck sets trtol=1 (doc/failures.rst, entry 10).

.. list-table::
   :header-rows: 1

   * - Run
     - Count
     - Time a run
     - CPU in all
   * - pattern (64 cycles)
     - 5
     - 501 to 1,211 s
     - about 62 min
   * - read (8 cycles, four writes and four reads)
     - 5
     - 167 to 356 s
     - about 20 min
   * - read under the timing fault
     - 5
     - 226 to 525 s
     - about 35 min
   * - leakage (125 C)
     - 5
     - 130 to 165 s
     - about 12 min
   * - model (block runs and a two-cycle macro read)
     - 5, and 1 more for the model fault at tt
     - 140 to 196 s
     - about 16 min
   * - failure (block runs and the bitcell's sensitivities)
     - 5
     - 73 to 78 s
     - about 6 min
   * - butterfly and write_margin
     - 300 each
     - under 1 s
     - about 3 min
   * - offset inside the extracted column, macro configuration and its sizes fault
     - 40 and 40
     - 11 to 41 s
     - about 24 min
   * - offset inside the extracted column, column configuration and its layout fault
     - 40 and 40
     - 11 to 17 s
     - about 17 min
   * - flow of the sequencer (two cores, three timing corners)
     - 1
     - 88 s
     - about 3 min
   * - bist bench, reset test and the logic fault
     - 3
     - under 10 s
     - under 1 min
   * - DRC, LVS and extraction of the column
     - 1, and 1 for the layout fault
     - under 10 s
     - under 1 min
   * - unit tests, with two short sizing runs in ngspice
     - 1
     - 48 s
     - about 1 min

The whole run is about 199 CPU minutes, at the 200 CPU minutes that keep CI
under 120 minutes on a 2-core machine. It grew from about 155 CPU minutes
because the read bench now writes and reads four rows from set states
(8 cycles against 5, with every column and bit measured), the timing fault
reruns that longer read at every corner, and the pattern at ff_cold, the
longest run, took 1,211 s against 957 s. The read under the timing fault
took longest at ff_cold (525 s), where the closed wordlines leave the inner
rows' far-end measure without a value.

3. Measured CI duration
=======================

The whole of `.ci/run` on a clean clone of commit f095dbf, on the 8-core
machine of this session with an empty HOME and ../shared beside it, took
2,599 s (43 minutes) and exited 0. That is above the specification's aim of
30 minutes. It covers the Debian and Python installs, the rebuild of the
generated files and the column's GDS, the unit tests (233 passed in 48 s)
and both sign-off runs. In signoff/rowsieve.toml the spec check took
1,213 s, set by the pattern at ff_cold, and the four faults 1,154 s, set by
the timing fault's five reads. signoff/rowsieve_column.toml took about
160 s with its layout fault, after the first configuration. The run was not
repeated on a 2-core machine. From the CPU figures of section 2 it would
take about 100 minutes there, close to the 120-minute limit.

The two configurations still run one after the other, and the timing fault
is judged on the read bench at all five corners. The column's configuration
could run beside the macro's within the machine's memory, and the timing
fault could be aimed at a cheaper bench, to bring the run back towards 30
minutes, since no row may be shortened.
