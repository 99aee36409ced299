Run-time budget
===============

CI must finish within 60 minutes on a machine with 2 cores. Every step of `make` prints its elapsed time, and the times below are those of one run of .ci/run on a fresh clone with an empty HOME, limited to 2 cores with `taskset -c 0,1`, on commit 89a13d8. Other work ran on the machine's remaining cores meanwhile. Steps of the plan that are not built yet keep the plan's estimate.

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
     - 4 s
   * - characterisation, both corners (`make lib`)
     - 10 min
     - 888 s
   * - Verilog models (`make views`)
     -
     - 0 s
   * - block place and route, GDS (`make block`)
     - 6 min
     - 22 s
   * - block timing and hold rule (`make timing`)
     -
     - 3 s
   * - `signoff run`, template probe and library, without samples
     - 10 min
     - 129 s
   * - Monte Carlo rows, 16 samples at two corners
     - 20 min
     - not built yet
   * - faults
     - 5 min
     - 258 to 379 s
   * - whole .ci/run
     - 52 min, and at most 60
     - 1053 s

Characterisation is 3216 transient runs in 128 ngspice processes, almost all of them the constraint searches of DFFCD_1 and DFFEPDCO_1, and it is over the plan's 10 minutes, which signoff/pending lists. Two earlier runs of the same characterisation took 1112 s (commit 8f11161) and 929 s (commit d4fb471), so the step varies by about a fifth with the load of the machine. On this machine's 8 cores, with 7 processes at a time, it took 299 s. The signoff figure holds the drawn checks, the routed block, the logic, liberty and arcs checks and the pgen_de bench, with no fault yet.

Signoff's routed check of the block took 74 s of the signoff step, run beside its other checks.

The faults figure is not part of the .ci/run above. It comes from two runs of `taskset -c 0,1 signoff run signoff/flick.toml --only faults` after `make extract`, with the three faults of DFFCD_1 (swap_d_p, swap_d_p_layout and keeper_cut), which took 258 s on commit 449e7f3 and 379 s on commit af1050d. Other work ran on the same two cores, with a load average of about 6 on the machine, and both runs used about the same processor time (221 s and 247 s of user time), so the difference is most likely that load. Almost all of the time is the logic check, which runs once on the clean copy (116 s and 161 s) and once with swap_d_p (132 s and 207 s), while each lvs run takes under 10 s. On the machine's 8 cores the run on commit 449e7f3 took 116 s. The faults of the x_activity and retention benches are not in it yet. The signoff step of `make` now runs these faults as well, so its next measured time will include them.
