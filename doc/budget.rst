Run-time budget
===============

CI must finish within 60 minutes on a machine with 2 cores. Every step of `make` prints its elapsed time, and the times below are those of one run of .ci/run on a fresh clone with an empty HOME, limited to 2 cores with `taskset -c 0,1`, on commit 8f11161. Other work ran on the machine's remaining cores meanwhile. Steps of the plan that are not built yet keep the plan's estimate.

.. list-table::
   :header-rows: 1

   * - step
     - plan's estimate (2 cores)
     - measured (2 cores)
   * - project tests (tests/all.tcl)
     - 1 min, with layout and extraction
     - 3 s
   * - layout and LEF of every cell, pin access
     -
     - 4 s
   * - extraction (`signoff extract`)
     -
     - 3 s
   * - characterisation, both corners (`make lib`)
     - 10 min
     - 1112 s
   * - Verilog models (`make views`)
     -
     - 0 s
   * - block place and route, GDS (`make block`)
     - 6 min
     - 25 s, in a run of its own
   * - `signoff run`, template probe and library, without samples
     - 10 min
     - 126 s
   * - Monte Carlo rows, 16 samples at two corners
     - 20 min
     - not built yet
   * - faults
     - 5 min
     - not built yet
   * - whole .ci/run
     - 52 min, and at most 60
     - 1248 s

Characterisation is 3216 transient runs in 128 ngspice processes, almost all of them the constraint searches of DFFCD_1 and DFFEPDCO_1, and it is over the plan's 10 minutes by more than 8 minutes, which signoff/pending lists. On this machine's 8 cores, with 7 processes at a time, the same work took 299 s. The signoff figure holds the drawn checks, the logic, liberty and arcs checks and the pgen_de bench, with no block or fault yet.

The block's time is that of `taskset -c 0,1 make block` on commit f08c362, run apart from the .ci/run above, and the whole .ci/run does not include it yet. Its routed database and GDS also add signoff's routed check to the signoff step, which took 15 to 19 s in `signoff run signoff/flick.toml --only routed` on the same commit.
