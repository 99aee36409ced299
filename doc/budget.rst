Run-time budget
===============

CI must finish within 60 minutes on a machine with 2 cores. Every step of `make` prints its elapsed time, and the times below are those of one run of .ci/run on a fresh clone with an empty HOME, limited to 2 cores with `taskset -c 0,1`, on commit 8f11161. Other work ran on the machine's remaining cores meanwhile. Steps of the plan that are not built yet keep the plan's estimate.

.. list-table::
   :header-rows: 1

   * - step
     - plan's estimate (2 cores)
     - measured (2 cores)
   * - project tests (tests/all.tcl)
     - 2 min
     - 3 s
   * - layout and LEF of every cell, pin access
     - 2 min
     - 4 s
   * - extraction (`signoff extract`)
     - 2 min
     - 3 s
   * - characterisation, both corners (`make lib`)
     - 12 min
     - 1112 s
   * - Verilog models (`make views`)
     -
     - 0 s
   * - block place and route, GDS
     - 8 min
     - not built yet
   * - `signoff run`, template probe and library
     - 25 min
     - 126 s
   * - whole .ci/run
     - 60 min
     - 1248 s

Characterisation is 3216 transient runs in 128 ngspice processes, almost all of them the constraint searches of DFFCD_1 and DFFEPDCO_1, and it is over the plan's 12 minutes by about half. On this machine's 8 cores, with 7 processes at a time, the same work took 299 s. The signoff figure holds the drawn checks, the logic, liberty and arcs checks and the pgen_de bench, with no block or fault yet.
