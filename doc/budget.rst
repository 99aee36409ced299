Run-time budget
===============

CI must finish within 60 minutes on a machine with 2 cores. Every step of `make` prints its elapsed time, and the times below are those of one run of .ci/run on a fresh clone with an empty HOME, limited to 2 cores with `taskset -c 0,1`, on commit c15af36. Other work ran on the machine's remaining cores meanwhile. Steps of the plan that are not built yet keep the plan's estimate.

.. list-table::
   :header-rows: 1

   * - step
     - plan's estimate (2 cores)
     - measured (2 cores)
   * - project tests (tests/all.tcl)
     - 1 min, with layout and extraction
     - 6 s
   * - layout and LEF of every cell, pin access
     -
     - 4 s
   * - extraction (`signoff extract`)
     -
     - 4 s
   * - characterisation, both corners (`make lib`)
     - 10 min
     - 902 s
   * - Verilog models (`make views`)
     -
     - 0 s
   * - block place and route, GDS (`make block`)
     - 6 min
     - 29 s
   * - block timing and hold rule (`make timing`)
     -
     - 4 s
   * - `signoff run`, template probe and library, without samples, with the faults
     - 10 min and 5 min
     - 1052 s
   * - Monte Carlo rows, 16 samples at two corners
     - 20 min
     - not built yet
   * - faults, within the signoff step
     - 5 min
     - 269 s
   * - whole .ci/run
     - 52 min, and at most 60
     - 2001 s

Characterisation is 3216 transient runs in 128 ngspice processes, almost all of them the constraint searches of DFFCD_1 and DFFEPDCO_1, and it is over the plan's 10 minutes, which signoff/pending lists. Earlier runs of the same characterisation took 888 to 1112 s, so the step varies by about a fifth with the load of the machine. On this machine's 8 cores, with 7 processes at a time, it took 299 s. The signoff figure holds the drawn checks, the routed block, the logic, liberty and arcs checks, the pgen_de, x_activity, q_dip, retention, precharge and capture benches and the five faults of DFFCD_1, which run side by side. Its faults check took 269 s of it, and the spec check with the benches 766 s.

Signoff's routed check of the block took 80 s of the signoff step, run beside its other checks.

The faults check runs the logic check twice (on the clean copy and with swap_d_p), the lvs check for the two drawing faults, and the x_activity and retention benches for no_n5 and keeper_cut_design. Run alone with `taskset -c 4-7` on commit 42265f5, it took 904 s while the CI runs used the other cores.
