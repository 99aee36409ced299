Timing of the routed block
==========================

The block's timing is taken by OpenSTA 3.1.0 on the final netlist and the SPEF of the routed block (doc/block.rst), one corner a run, with block/block.sdc. ``make timing`` runs block/timing.tcl at typ_1p20V_25C and slow_1p08V_125C and then block/hold_rule.tcl, and it fails the build when any path into a P-clocked D breaks the hold rule. The reports are written to build/timing/.

Constraints
-----------

Each chain clock is an 8 ns clock (125 MHz) at its port. Each PGEN_DE output carries two generated clocks, one for the pulse after the rising CLK edge (``-edges {1 1 3}``) and one for the pulse after the falling edge (``-edges {2 2 4}``), both propagated. Neither has an edge shift. Their rise and fall come from the rising_edge and falling_edge arcs of PGEN_DE's Liberty at the P net's extracted load, so the width that OpenSTA uses is the characterised pulse width at that load. "Liberty form of the pulse clocks" gives the reasons for this form, and shows that an edge shift counts the width twice. The serial inputs change 1 to 2 ns after the rising edge of their chain clock, and the outputs are taken 1 ns before it.

The two corners run separately. With both defined in one run, OpenSTA 3.1.0 took the late clock path of a hold check at the typical corner from the slow one (P at 4.79 ns in place of 4.49 ns), and then removed the difference again as clock reconvergence pessimism.

Setup and hold
--------------

The worst slacks of ``make timing`` on commit 92dffa4, from report_worst_slack:

.. list-table::
   :header-rows: 1

   * - corner
     - setup (ns)
     - hold (ns)
     - setup violations
   * - typical
     - 2.37
     - 0.09
     - none
   * - slow
     - 2.25
     - 0.13
     - none

The hold slacks are OpenSTA's latch checks against the library's hold times. A rising D is checked against the fall of the pulse that launched the previous bit, and a falling D against its rise. OpenSTA checks a falling D's setup against the fall of the next pulse instead of its rise ("Liberty form of the pulse clocks", Results), so the setup figures of falling-D paths are optimistic by the pulse width plus the setup time. With 3.9 ns between pulses this does not change the verdict.

Hold rule
---------

A pulsed latch holds only if its D cannot change while its own pulse is high. For every path into a P-clocked D, the least delay from the rise of the launching pulse must therefore exceed the longest capturing pulse plus the skew of the capturing generator after the launching one. block/hold_rule.tcl takes the paths of OpenSTA's hold report into every latch D (JSON), and for each D and capturing pulse clock it keeps the least data arrival. It then takes the rise and fall of the capturing pulse at the latch's P pin, and the rise of the launching pulse. The slack is the least delay less the pulse and the skew, which equals the least arrival less the fall of the capturing pulse. OpenSTA's JSON gives times to four significant digits, so figures near 4 ns, for the pulse after the falling edge, are rounded to 1 ps.

With one INV_1 pair between consecutive bits, as first planned, the rule failed on the routed block by up to 12 ps at the typical corner and 23 ps at the slow corner. block/generate.tcl therefore puts two pairs between consecutive bits. The table gives, for each D, the capturing pulse with the smaller slack, from ``make timing`` on commit 92dffa4. The first bit of a chain is fed from its port and has no launching pulse.

.. list-table::
   :header-rows: 1

   * - D
     - launching pulse
     - delay, typical (ps)
     - pulse, typical (ps)
     - skew, typical (ps)
     - slack, typical (ps)
     - delay, slow (ps)
     - pulse, slow (ps)
     - skew, slow (ps)
     - slack, slow (ps)
   * - bit_cd_0
     - port d_cd
     -
     - 139.4
     -
     - 422.2
     -
     - 235.3
     -
     - 59.2
   * - bit_cd_1 to bit_cd_3
     - gen_cd_0
     - 200.6 to 202.3
     - 139.4 to 139.5
     - 0.3 to 1.0
     - 60.6 to 61.8
     - 327.9 to 330.5
     - 235.3
     - 0.3 to 1.0
     - 92.3 to 94.2
   * - bit_cd_4
     - gen_cd_0
     - 243.5
     - 139.2
     - -0.9
     - 105.2
     - 398.6
     - 235.0
     - -0.2
     - 163.8
   * - bit_cd_5 to bit_cd_7
     - gen_cd_1
     - 201.0 to 203.2
     - 139.2
     - 0.3 to 1.1
     - 61.2 to 63.7
     - 328.9 to 332.2
     - 235.0 to 235.1
     - 0.3 to 0.9
     - 93.2 to 96.9
   * - bit_cd_8
     - gen_cd_1
     - 252.2
     - 138.5
     - 0.0
     - 113.7
     - 412.9
     - 234.4
     - 1.2
     - 177.3
   * - bit_cd_9 to bit_cd_11
     - gen_cd_2
     - 201.9 to 205.0
     - 138.5 to 138.6
     - 0.3 to 1.1
     - 62.6 to 65.3
     - 330.6 to 335.7
     - 234.3 to 234.4
     - 0.3 to 1.1
     - 95.5 to 100.3
   * - bit_cd_12
     - gen_cd_2
     - 234.3
     - 139.4
     - -5.2
     - 100.1
     - 383.6
     - 235.3
     - -7.0
     - 155.3
   * - bit_cd_13 to bit_cd_15
     - gen_cd_3
     - 200.6 to 201.3
     - 139.5
     - 0.3 to 1.0
     - 60.5 to 61.5
     - 327.6 to 329.0
     - 235.3 to 235.4
     - 0.3 to 1.0
     - 91.6 to 93.3
   * - bit_ep_0
     - port d_ep
     -
     - 138.5
     -
     - 418.3
     -
     - 234.5
     -
     - 52.6
   * - bit_ep_1 to bit_ep_3
     - gen_ep_0
     - 187.6 to 191.1
     - 138.5
     - 0.1 to 0.6
     - 48.6 to 52.0
     - 307.6 to 313.1
     - 234.5 to 234.6
     - 0.0 to 0.6
     - 72.5 to 78.0
   * - bit_ep_4
     - gen_ep_0
     - 238.3
     - 137.1
     - 3.0
     - 98.2
     - 392.0
     - 233.2
     - 5.1
     - 153.7
   * - bit_ep_5 to bit_ep_7
     - gen_ep_1
     - 189.8 to 190.8
     - 137.1
     - 0.1 to 0.2
     - 52.6 to 53.6
     - 311.8 to 313.7
     - 233.2
     - 0.1 to 0.2
     - 78.5 to 80.3
   * - bit_ep_8
     - gen_ep_1
     - 240.3
     - 138.3
     - -3.9
     - 105.9
     - 395.5
     - 234.4
     - -5.9
     - 167.0
   * - bit_ep_9 to bit_ep_11
     - gen_ep_2
     - 189.7 to 191.2
     - 138.3
     - 0.1 to 0.2
     - 51.3 to 52.7
     - 311.2 to 313.4
     - 234.3 to 234.4
     - 0.0 to 0.2
     - 76.8 to 78.9
   * - bit_ep_12
     - gen_ep_2
     - 237.1
     - 138.8
     - -2.0
     - 100.3
     - 390.1
     - 234.9
     - -2.8
     - 158.0
   * - bit_ep_13 to bit_ep_15
     - gen_ep_3
     - 188.8 to 190.2
     - 138.8
     - 0.1 to 0.2
     - 49.9 to 51.2
     - 309.7 to 311.9
     - 234.8 to 234.9
     - 0.0 to 0.2
     - 74.8 to 76.9

The least slack is 48.6 ps at the typical corner (bit_ep_2) and 52.6 ps at the slow corner (bit_ep_0, from its port). The least slack of a path from a latch at the slow corner is 72.5 ps. These are nominal figures. The rule of the plan also asks for three sigma of the combined mismatch of pulse width, generator delay, P to Q and the hold delay, which is not built yet and stands in signoff/pending (second review case 4).

Open items
----------

The P nets carry more than PGEN_DE's max_capacitance of 30.0 fF (typical) and 28.9 fF (slow). OpenSTA's max_capacitance check reports six of the eight P pins at the typical corner and five at the slow one, and doc/block.rst gives every P net's load. The delay tables of PGEN_DE end at max_capacitance, so OpenSTA extrapolates the pulses on those nets. This stands in signoff/pending with the block's placement.

Every generator CLK pin is driven by its own INV_1, and its slew is below the 300 ps max_transition at both corners (doc/block.rst). No max_slew or min_pulse_width check is violated.
