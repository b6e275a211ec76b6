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
from the clean-clone CI run of commit 8c7c324, in which every column of the
macro, the model's runs and the offset bench simulate the drawn column's
extraction. Each figure is the time from the run's deck to its log as
signoff wrote them, one ngspice thread a run, seven at once on 8 cores, so
it stands for the run's CPU time. The generated macro decks solve with KLU,
and the read deck sets trtol=1 (doc/failures.rst, entry 10).

.. list-table::
   :header-rows: 1

   * - Run
     - Count
     - Time a run
     - CPU in all
   * - pattern (64 cycles)
     - 5
     - 439 to 957 s
     - about 50 min
   * - read (5 cycles)
     - 5, and 5 more for the se fault
     - 104 to 232 s
     - about 26 min
   * - leakage (125 C)
     - 5
     - 108 to 118 s
     - about 9 min
   * - model (block runs and a two-cycle macro read)
     - 5, and 1 more for the model fault at tt
     - 130 to 156 s
     - about 14 min
   * - failure (block runs and the bitcell's sensitivities)
     - 5
     - 64 to 74 s
     - about 6 min
   * - butterfly and write_margin
     - 300 each
     - under 1 s
     - about 3 min
   * - offset inside the extracted column, macro configuration and its sizes fault
     - 40 and 40
     - 11 to 40 s
     - about 25 min
   * - offset inside the extracted column, column configuration and its layout fault
     - 40 and 40
     - about 12 s
     - about 16 min
   * - flow of the sequencer (two cores)
     - 1
     - 83 s
     - about 2 min
   * - bist bench, reset test and the logic fault
     - 3
     - a few seconds
     - under 1 min
   * - DRC, LVS and extraction of the column
     - 1, and 1 for the layout fault
     - under 10 s
     - under 1 min
   * - unit tests, with two short sizing runs in ngspice
     - 1
     - 58 s
     - about 1 min

The whole run is about 155 CPU minutes, within the 200 CPU minutes that keep
CI under 120 minutes on a 2-core machine. The offset runs of the sizes fault
overlapped the se fault's reads and ran up to three times slower than alone,
which the table's times include. KLU halved the pattern, which had taken
about 98 CPU minutes with the sparse solver in the previous landing, and the
model, failure, sequencer and new fault runs added about 35 CPU minutes. The
longest single run is the pattern at ff_cold, 957 s. The faults run one
after another, 536 s in all in the timed run of section 2.

3. Measured CI duration
=======================

The whole of `.ci/run` on a clean clone of commit f91beac, on the 8-core
machine of this session with an empty HOME, took 1,679 s (28 minutes), above
the 25 minutes aimed at. That covers the Debian and Python installs, the
rebuild of the generated files and the column's GDS, the unit tests (162
passed in 48 s) and both sign-off runs. In signoff/rowsieve.toml the spec
check took 957 s and the four faults 494 s, and signoff/rowsieve_column.toml
took about 155 s with its layout fault. The run before it, on commit
8c7c324, differed only in a shared path helper of the Python code and gave
the same figures in 1,745 s. An earlier run of the same checks,
on commit c524aba with the read deck's step capped at 20 ps, took 2,349 s,
1,145 s of it in the faults. The run was not repeated on a 2-core machine.
From the CPU figures of section 2 it would take about 80 minutes there,
within the 120-minute limit.
