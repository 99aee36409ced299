Design review findings
======================

The first design review of the plan found the faults below before any design work, and a second set of cases was raised later by reading the plan and the specification. Each finding is listed here with the failing case, its severity, the change that answers it and the test or run that covers it. A finding whose part is not built yet names the issue that will build it, and its part stands in signoff/pending until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - P of a pulse generator is 0 in every settled state, so signoff's logic and arcs checks can read no output change and cannot simulate the CLK to P tables.
     - blocks batch 1
     - PGEN_DE's logic and arcs stand on the pgen_de bench, whose locked rows bound width, pulse count per edge and quiet level at both corners. The CLK to P tables are compared with the same bench by an own test.
     - not built yet: the pgen_de bench and the table comparison come with the Liberty work (issue 3)
   * - 2
     - Under precharge = "!P" a falling D is stored or lost at the rising edge of P, so a falling-D setup and hold written against the falling edge fails the arcs check.
     - blocks batch 1
     - Rising D is constrained against the falling edge of P and falling D against the rising edge. The hold of a falling D is at least the pulse width.
     - not built yet: the arcs check of DFFCD_1 and DFFEPDCO_1 after characterisation (issue 3)
   * - 3
     - 31 INV_1 and a NAND2_1 make 32 inversions, so the ring latches.
     - shuttle dead
     - 30 INV_1 and NAND2_1 (31 inversions).
     - not built yet: ring bench (batch 3)
   * - 4
     - A divider stage's D returns through one inverter while its own pulse is still high, so the divider races.
     - shuttle dead
     - The hold rule covers every path ending on a P-clocked D, divider feedback included. A stage is PGEN_SE, DFFCD_1, INV_1 and BUF_2 delay.
     - not built yet: ring bench, divide ratio (batch 3); the block's hold report (issue 4)
   * - 5
     - With bond pads outboard and 140 um edge spacing, a 0.8 mm die holds 8 pads against the 17 or more planned.
     - shuttle cannot be framed
     - Die of 1.1 by 1.1 mm, five slots a side, core about 460 um square.
     - not built yet: make chip
   * - 6
     - The routed block left out INV_4 and TIELO, and signoff's routed check requires every row cell. The first block named batch 2 cells.
     - CI fails
     - INV_4 buffers each clock pad and TIELO holds the CD low chain. The first block uses batch 1 cells only, with INV_1 pairs as hold delay.
     - not built yet: routed check on the first block (issue 4)
   * - 7
     - Characterisation as first planned was about 3,800 transients a corner, and 30 samples at two corners about 38 minutes, against a CI budget of 60 minutes on 2 cores.
     - CI time-out
     - Smaller grids for storage cells and generators, warm-started bisections of 8 steps, the four DFFCD4 bits in one transient, 16 samples a corner in CI and the full Monte Carlo run in make mc.
     - doc/budget.rst, with the step times printed by every CI run
   * - 8
     - A generator loaded with 150 fF gives runt pulses, so the shared 1 to 150 fF load grid cannot be measured.
     - blocks make lib
     - Each generator has a rated P load of four storage bits and 20 um of wire, stated as max_capacitance, and its own load axis up to it.
     - not built yet: PGEN_DE characterisation (issue 3); the pgen_de bench at rated load (issue 3)
   * - 9
     - 0.28 um rails leave 0.175 um from a Via1 landing on track 1 or 7 to the rail, and M1.b needs 0.18.
     - pin access false
     - 0.26 um rails. TEMPLATE_PROBE carries a Via1 landing on every pin track and is signed off for DRC in signoff/template.toml.
     - drc of TEMPLATE_PROBE in signoff/template.toml, run by every CI run; tech/pin_access.tcl finds an on-grid landing on every signal pin of every cell
   * - 10
     - With P low the latch settles on Q = D, so a capture-width trial can pass at zero width, and a search that finds no boundary returns its bracket end.
     - Monte Carlo invariant hollow
     - Each trial first stores the opposite value, a capture needs every Q to cross rail to rail, the bracket is checked at both ends, and every sample prints a number.
     - not built yet: pulse_margin bench and its test with a bracket that holds no boundary (batch 2)
   * - 11
     - 30 passing samples show only 90.5% at 95% confidence, 3 failures in 1000 let a 99.5% design through a quarter of the time, and a sample with no value voided its run.
     - target not shown
     - CI gates on mean less three sigma of margin over 16 samples. The full run's target is no failure in 1000 at each corner, printed with its Clopper-Pearson bound. Runts and non-captures print a failing number.
     - not built yet: yield script and its tests, make mc (batch 2)
   * - 12
     - keeper_cut_design as first written disabled one keeper half only, and the probe flop's excursion was 0.109 of VDD at the slow corner against a 0.10 limit.
     - fault barely caught
     - The design fault cuts the keeper's feedback from Q, so that neither half holds Q.
     - not built yet: retention bench and the fault (issue 5)
   * - 13
     - Signoff's routed check may not read the sg13g2_io cells of the padded die.
     - padded die unchecked
     - The padded die is tried as the routed block, and if signoff cannot serve it a 'tool:' row stands with the kit's DRC deck and Magic with Netgen in its place.
     - not built yet: make chip

Second review
-------------

The cases below were raised by reading the plan and the specification, without simulation. Each was checked by the shortest simulation that could show it where its part exists, and otherwise its rule was added to the part's description here and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 38

   * - #
     - case
     - result
     - rule and status
   * - 1
     - Q is the storage node, and the delay tables offer Q loads up to 150 fF, while minimum pulse width has no load axis and every bench uses FO14. A heavy Q load lets the keeper restore the old value after the pulse.
     - Holds. benches/q_load_capture.sh runs the extracted netlists at both corners, with PGEN_DE driving four bits and 4 fF of wire and a capacitor on Q, storing 1 and then capturing 0 and 1 again. Both cells capture both values up to 30 fF at both corners. DFFCD_1 keeps its old 1 at 35 fF at the slow corner and at 40 fF at the typical one, DFFEPDCO_1 at 40 fF at both. FO14 of INV_1 is about 21 fF.
     - Q's max_capacitance is set at or below the load at which the shortest generator pulse still captures both values at both corners, the delay tables end there, and minimum pulse width and pulse_margin are measured at that load. Not built yet: Liberty (issue 3).
   * - 2
     - The hold of a falling D against the rising edge of P is measured with whatever pulse width characterisation used, while the block's generator may give a longer pulse, so OpenSTA reports a pass while the latch is still open. The 90% criterion also passes when D changes later and flips Q before P falls.
     - Not simulated, because no hold is characterised yet. The argument holds for the model of the plan.
     - Hold is characterised with P as wide as the longest generator pulse at that corner, and a trial passes only if Q still holds the captured value after P has fallen. Not built yet: characterisation (issue 3).
   * - 3
     - pulse_margin compares PGEN_DE's width at VDD/2 with a capture width found with an ideal full-swing pulse, so a rounded pulse that leaves a bit uncaptured still gives a positive margin, and only one of the two pulses a CLK period is measured.
     - Not simulated, because DFFCD4 and the bench are batch 2.
     - In each sample PGEN_DE's own pulses after both CLK edges must capture 0 and 1 in all four bits, a failed capture prints a negative margin, and the margin uses the narrower pulse. Not built yet: pulse_margin (batch 2).
   * - 4
     - The hold rule of the chains accepts 1 ps of slack at the corners, with no allowance for mismatch in pulse width, generator delay, P to Q and buffer delay.
     - Not simulated, because the block and BUF_2 are not built.
     - Every path that ends on a P-clocked D keeps a hold slack of at least three sigma of the combined mismatch of pulse width, generator delay, P to Q and BUF_2 delay, taken from Monte Carlo, and the block build fails below it. Not built yet: first block (issue 4) and the shuttle's chains.
   * - 5
     - The generators are proved with one INV_4 driving one CLK pin, while the block drives a whole chain's generators from one INV_4 pair, so CLK can be much slower than the pulse.
     - Does not hold for PGEN_DE as drawn, because a slower CLK edge widens its pulse instead of narrowing it. The pulse stays full swing up to a 400 ps CLK edge at the slow corner, but grows toward the 250 ps limit (table below).
     - The generators' CLK pins get a max_transition, the pgen and pulse_margin benches also run at that slew, and the block splits its clock buffers until every CLK pin meets it. Not built yet: Liberty (issue 3) and the block (issue 4).
   * - 6
     - Capture margin under mismatch is sampled only for PGEN_DE with DFFCD4, while PGEN_SE drives the EP chain and the divider stages.
     - Not simulated, because PGEN_SE is batch 2.
     - The pulse_margin measurement, with the same limits and the make mc target, also runs for PGEN_SE driving four DFFEPDCO_1 and for PGEN_SE driving DFFCD_1. Not built yet: PGEN_SE (batch 2).

Case 5 was measured by benches/pgen_de_extracted.sh on the netlist that `signoff extract` writes, with 28.5 fF on P (four DFFCD_1 P pins and 20 um of wire). The first two rows have CLK driven by four INV_1 in parallel, the others drive CLK straight from an ideal ramp with the given 10 to 90% time.

.. list-table::
   :header-rows: 1

   * - corner
     - CLK edge
     - width after rising CLK (ps)
     - width after falling CLK (ps)
     - lower peak of the two pulses (VDD)
   * - typical
     - INV_4
     - 122
     - 125
     - 0.95
   * - slow
     - INV_4
     - 208
     - 205
     - 0.97
   * - slow
     - 100 ps
     - 205
     - 203
     - 0.96
   * - slow
     - 200 ps
     - 211
     - 215
     - 0.97
   * - slow
     - 400 ps
     - 222
     - 231
     - 0.99
