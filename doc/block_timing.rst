Timing of the routed block
==========================

The block's timing is taken by OpenSTA 3.1.0 on the final netlist and the SPEF of the routed block (doc/block.rst), one corner a run, with block/block.sdc. ``make timing`` runs block/timing.tcl at typ_1p20V_25C and slow_1p08V_125C and then block/hold_rule.tcl, and it fails the build when any path into a P-clocked D breaks the hold rule. The reports are written to build/timing/.

Constraints
-----------

Each chain clock is an 8 ns clock (125 MHz) at its port. Each PGEN_DE output carries two generated clocks, one for the pulse after the rising CLK edge (``-edges {1 1 3}``) and one for the pulse after the falling edge (``-edges {2 2 4}``), both propagated. Neither has an edge shift. Their rise and fall come from the rising_edge and falling_edge arcs of PGEN_DE's Liberty at the P net's extracted load, so the width that OpenSTA uses is the characterised pulse width at that load. "Liberty form of the pulse clocks" gives the reasons for this form, and shows that an edge shift counts the width twice. The serial inputs change 1 to 2 ns after the rising edge of their chain clock, and the outputs are taken 1 ns before it.

The two corners run separately. With both defined in one run, OpenSTA 3.1.0 took the late clock path of a hold check at the typical corner from the slow one (P at 4.79 ns in place of 4.49 ns), and then removed the difference again as clock reconvergence pessimism.

Setup and hold
--------------

The worst slacks of ``make timing`` on commit 8bb2935, from report_worst_slack:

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

With one INV_1 pair between consecutive bits, as first planned, the rule failed on the routed block by up to 12 ps at the typical corner and 23 ps at the slow corner. block/generate.tcl therefore puts two pairs between consecutive bits. The table gives, for each D, the capturing pulse with the smaller slack, from ``make timing`` on commit 8bb2935. The first bit of a chain is fed from its port and has no launching pulse.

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
     - 127.4
     -
     - 434.3
     -
     - 217.3
     -
     - 77.0
   * - bit_cd_1 to bit_cd_3
     - gen_cd_0
     - 200.0 to 202.0
     - 131.0 to 132.0
     - 0.0 to 1.0
     - 68.0 to 70.0
     - 327.6 to 331.3
     - 217.2 to 217.3
     - 0.3 to 1.0
     - 110.1 to 113.0
   * - bit_cd_4
     - gen_cd_0
     - 243.0
     - 131.0
     - -1.0
     - 113.0
     - 399.3
     - 216.8
     - -0.3
     - 182.8
   * - bit_cd_5 to bit_cd_7
     - gen_cd_1
     - 201.0 to 204.0
     - 131.0 to 132.0
     - 0.0 to 1.0
     - 69.0 to 72.0
     - 328.6 to 332.0
     - 216.8 to 216.9
     - 0.3 to 1.0
     - 111.1 to 114.8
   * - bit_cd_8
     - gen_cd_1
     - 252.0
     - 130.0
     - 0.0
     - 122.0
     - 413.7
     - 215.9
     - 1.2
     - 196.6
   * - bit_cd_9 to bit_cd_11
     - gen_cd_2
     - 202.0 to 205.0
     - 130.0
     - 0.0 to 1.0
     - 71.0 to 74.0
     - 330.4 to 335.5
     - 215.8 to 215.9
     - 0.3 to 1.1
     - 113.8 to 118.5
   * - bit_cd_12
     - gen_cd_2
     - 234.0
     - 131.0
     - -5.0
     - 108.0
     - 383.3
     - 217.3
     - -7.0
     - 173.0
   * - bit_cd_13 to bit_cd_15
     - gen_cd_3
     - 200.0 to 202.0
     - 131.0 to 132.0
     - 0.0 to 1.0
     - 68.0 to 70.0
     - 328.3 to 329.3
     - 217.3
     - 0.3 to 1.0
     - 110.4 to 111.1
   * - bit_ep_0
     - port d_ep
     -
     - 126.0
     -
     - 430.8
     -
     - 216.1
     -
     - 70.7
   * - bit_ep_1 to bit_ep_3
     - gen_ep_0
     - 187.0 to 191.0
     - 130.0 to 131.0
     - 0.0 to 1.0
     - 56.0 to 60.0
     - 308.3 to 313.8
     - 216.1
     - 0.1 to 0.5
     - 91.7 to 97.2
   * - bit_ep_4
     - gen_ep_0
     - 239.0
     - 129.0
     - 3.0
     - 107.0
     - 392.7
     - 214.1
     - 5.0
     - 173.6
   * - bit_ep_5 to bit_ep_7
     - gen_ep_1
     - 190.0 to 191.0
     - 129.0
     - 0.0 to 1.0
     - 61.0 to 62.0
     - 311.5 to 313.4
     - 214.1
     - 0.1 to 0.2
     - 97.3 to 99.2
   * - bit_ep_8
     - gen_ep_1
     - 240.0
     - 130.0
     - -4.0
     - 114.0
     - 396.3
     - 215.9
     - -5.8
     - 186.2
   * - bit_ep_9 to bit_ep_11
     - gen_ep_2
     - 190.0 to 191.0
     - 130.0
     - 0.0
     - 60.0 to 61.0
     - 311.0 to 314.1
     - 215.9
     - 0.1
     - 95.0 to 98.1
   * - bit_ep_12
     - gen_ep_2
     - 237.0
     - 131.0
     - -2.0
     - 108.0
     - 390.8
     - 216.6
     - -2.8
     - 177.0
   * - bit_ep_13 to bit_ep_15
     - gen_ep_3
     - 189.0 to 190.0
     - 130.0 to 131.0
     - 0.0 to 1.0
     - 58.0 to 59.0
     - 309.5 to 311.6
     - 216.6
     - 0.1
     - 92.8 to 94.9

The least slack is 56.0 ps at the typical corner (bit_ep_2) and 70.7 ps at the slow corner (bit_ep_0, from its port). The least slack of a path from a latch at the slow corner is 91.7 ps. These are nominal figures. The rule of the plan also asks for three sigma of the combined mismatch of pulse width, generator delay, P to Q and the hold delay, which is not built yet and stands in signoff/pending (second review case 4).

Open items
----------

The P nets carry more than PGEN_DE's max_capacitance of 30.0 fF (typical) and 28.9 fF (slow). OpenSTA's max_capacitance check reports six of the eight P pins at the typical corner and five at the slow one, and doc/block.rst gives every P net's load. The delay tables of PGEN_DE end at max_capacitance, so OpenSTA extrapolates the pulses on those nets. This stands in signoff/pending with the block's placement.

Every generator CLK pin is driven by its own INV_1, and its slew is below the 300 ps max_transition at both corners (doc/block.rst). No max_slew or min_pulse_width check is violated.
