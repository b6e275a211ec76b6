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
from the clean-clone CI run of commit 7798efc, in which every column of the
macro and the offset bench simulate the drawn column's extraction. Each
figure is the time from the run's deck to its log as signoff wrote them, one
ngspice thread a run, seven at once on 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Count
     - Time a run
     - CPU in all
   * - pattern (64 cycles)
     - 5
     - 859 to 1,832 s
     - about 98 min
   * - read (5 cycles)
     - 5, and 5 more for the se fault
     - 140 to 224 s
     - about 26 min
   * - leakage (125 C)
     - 5
     - 209 to 227 s
     - about 18 min
   * - butterfly and write_margin
     - 300 each
     - under 1 s
     - about 3 min
   * - offset inside the extracted column, macro configuration
     - 40
     - about 12 s
     - about 8 min
   * - offset inside the extracted column, column configuration and its layout fault
     - 40 and 40
     - about 12 s
     - about 17 min
   * - DRC, LVS and extraction of the column
     - 1, and 1 for the layout fault
     - under 10 s
     - under 1 min
   * - unit tests, with two short sizing runs in ngspice
     - 1
     - 40 s
     - about 1 min

The whole run is about 170 CPU minutes, within the 200 CPU minutes that keep
CI under 120 minutes on a 2-core machine. The drawn column made every macro
run slower, since its extraction adds coupling capacitors to every column:
the pattern went from about 71 to 98 CPU minutes. The longest single run is
the pattern at ff_cold, 1,832 s, and it sets the run's wall time on 8 cores.
Every macro bench already saves only the nodes that it measures, and no run
was shortened, because each one is judged by a row.

3. Measured CI duration
=======================

The whole of `.ci/run` on a clean clone of commit 7798efc, on the 8-core
machine of this session with an empty HOME, took 2,288 s (38 minutes), above
the 25 minutes aimed at. That covers the Debian and Python installs, the
rebuild of the generated files and the column's GDS, the unit tests (70
passed in 40 s) and both sign-off runs. In signoff/rowsieve.toml the spec
check took 1,834 s and the se fault 242 s, and signoff/rowsieve_column.toml
took about 160 s with its layout fault. The run was not repeated on a 2-core
machine. From the CPU figures of section 2 it would take about 90 minutes
there, within the 120-minute limit.
