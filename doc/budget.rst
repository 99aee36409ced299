Run-time budget
===============

CI must finish within 60 minutes on a machine with 2 cores. Every step of `make` prints its elapsed time, and the times below are those of one run of .ci/run on a fresh clone with an empty HOME, limited to 2 cores with `taskset -c 0,1`, on commit 070588b, with no other simulation running. Steps of the plan that are not built yet keep the plan's estimate.

.. list-table::
   :header-rows: 1

   * - step
     - plan's estimate (2 cores)
     - measured (2 cores)
   * - project tests (tests/all.tcl)
     - 2 min
     - 0 s
   * - layout and LEF of every cell, pin access
     - 2 min
     - 4 s
   * - extraction (`signoff extract`)
     - 2 min
     - 4 s
   * - characterisation, both corners
     - 12 min
     - not built yet
   * - block place and route, GDS
     - 8 min
     - not built yet
   * - `signoff run`, template probe and library
     - 25 min
     - 66 s
   * - whole .ci/run
     - 60 min
     - 74 s

The signoff figure holds only the drawn checks of the five batch 1 cells, because no Liberty, bench, block or fault exists yet.
