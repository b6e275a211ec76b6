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

The table below lists each bench of the sign-off run with its count and its
CPU time a run, measured with signoff sim on the schematic. Some of the macro
times were taken with the sizes of the first sizing run, which left the
netlist's size unchanged.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU in all
   * - pattern (64 cycles)
     - 5
     - 640 to 1,210 s
     - about 71 min
   * - read (5 cycles)
     - 5, and 5 more for the planted fault
     - 180 to 270 s
     - about 38 min
   * - leakage (125 C)
     - 5
     - 225 to 280 s
     - about 22 min
   * - butterfly and write_margin
     - 300 each
     - under 1 s with the model load
     - about 10 min
   * - offset
     - 40
     - 4.3 s
     - about 3 min
   * - unit tests, with two short sizing runs in ngspice
     - 1
     - about 1 min
     - about 1 min

The whole run is about 145 CPU minutes, within the 200 CPU minutes that keep
CI under 120 minutes on a 2-core machine. The longest single run is the
pattern at ff_cold, about 20 minutes.

3. Measured CI duration
=======================

The whole of `.ci/run` on a clean clone of this landing, on the 8-core
machine of this session with an empty HOME, took 1,289 s (21.5 minutes). That
covers the Debian and Python installs, the rebuild of the generated files, the
unit tests (52 passed in 53 s) and the sign-off run, whose spec check took
1,034 s and whose planted fault took 174 s with seven jobs at once. The run was
not repeated on a 2-core machine. From the CPU figures of section 2 it would
take about 75 to 85 minutes there, within the 120-minute limit.
