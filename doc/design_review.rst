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
     - the pgen_de bench (benches/pgen_de.sp), whose rows pass at both corners in `signoff run`, and `make pgen-check`, which compares the CLK to P tables with it (doc/characterisation.rst)
   * - 2
     - Under precharge = "!P" a falling D is stored or lost at the rising edge of P, so a falling-D setup and hold written against the falling edge fails the arcs check.
     - blocks batch 1
     - Rising D is constrained against the falling edge of P and falling D against the rising edge. The hold of a falling D is at least the pulse width.
     - the arcs check of DFFCD_1 and DFFEPDCO_1 at both corners, passing on the Liberty of commit 78a3452
   * - 3
     - 31 INV_1 and a NAND2_1 make 32 inversions, so the ring latches.
     - shuttle dead
     - 30 INV_1 and NAND2_1 (31 inversions).
     - not built yet: ring bench (batch 3)
   * - 4
     - A divider stage's D returns through one inverter while its own pulse is still high, so the divider races.
     - shuttle dead
     - The hold rule covers every path ending on a P-clocked D, divider feedback included. A stage is PGEN_SE, DFFCD_1, INV_1 and BUF_2 delay.
     - the hold rule of every P-clocked D in the first block, checked by `make timing` (doc/block_timing.rst: least slack 56 ps typical, 71 ps slow); not built yet: ring bench, divide ratio (batch 3)
   * - 5
     - With bond pads outboard and 140 um edge spacing, a 0.8 mm die holds 8 pads against the 17 or more planned.
     - shuttle cannot be framed
     - Die of 1.1 by 1.1 mm, five slots a side, core about 460 um square.
     - not built yet: make chip
   * - 6
     - The routed block left out INV_4 and TIELO, and signoff's routed check requires every row cell. The first block named batch 2 cells.
     - CI fails
     - INV_4 buffers each clock pad and TIELO holds the CD low chain. The first block uses batch 1 cells only, with INV_1 pairs as hold delay.
     - signoff's routed check on the first block, which uses all five batch 1 row cells and passes on commit f08c362 ("Routed block", Sign-off); the shuttle's INV_4 and TIELO come with batch 2
   * - 7
     - Characterisation as first planned was about 3,800 transients a corner, and 30 samples at two corners about 38 minutes, against a CI budget of 60 minutes on 2 cores.
     - CI time-out
     - Smaller grids for storage cells and generators, warm-started bisections of 8 steps, the four DFFCD4 bits in one transient, 16 samples a corner in CI and the full Monte Carlo run in make mc.
     - doc/budget.rst, with the step times printed by every CI run
   * - 8
     - A generator loaded with 150 fF gives runt pulses, so the shared 1 to 150 fF load grid cannot be measured.
     - blocks make lib
     - Each generator has a rated P load of four storage bits and 20 um of wire, stated as max_capacitance, and its own load axis up to it.
     - PGEN_DE's load axis ends at its rated load, 0.0299 pF (typical) and 0.0289 pF (slow), stated as max_capacitance; the pgen_de bench runs at the rated load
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
     - the retention bench (benches/retention.sp) and the keeper_cut_design fault, which it catches at both corners (0.47 and 0.48 of VDD against 0.10); intact and faulted values below
   * - 13
     - Signoff's routed check may not read the sg13g2_io cells of the padded die.
     - padded die unchecked
     - The padded die is tried as the routed block, and if signoff cannot serve it a 'tool:' row stands with the kit's DRC deck and Magic with Netgen in its place.
     - not built yet: make chip

The behavioural rows of the specification are measured by the x_activity, q_dip and retention benches on the extracted netlists, and finding 12 rests on the retention bench. The intact values below were printed by the sign-off run of `make test` on commit 8bb2935. The faulted values were printed by `signoff run signoff/flick.toml --only faults` on commit 42265f5, which runs only the row that each fault names: x_excess_prbs under no_n5 and q_droop_frac under keeper_cut_design. The other patterns were not run under no_n5. x_excess is the number of X discharges of DFFCD_1 less the rising D transitions that Q follows (both given in parentheses) over each 16-bit pattern. The figures of DFFEPDCO_1 are recorded beside them and bind nothing. Its Q dip is a narrow spike whose depth depends on the time step: the stream at a 5 ps step (benches/stream_extracted.sh on the same commit) gave 0.0827 at the typical corner, against 0.0707 at the bench's 20 ps step, while the dip of DFFCD_1 was 0.0041 and 0.0040.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - faulted, typical
     - faulted, slow
   * - x_excess_prbs, DFFCD_1
     - at most 0
     - 0 (3 less 3)
     - 0 (3 less 3)
     - 4 (no_n5)
     - 4 (no_n5)
   * - x_excess_1010, DFFCD_1
     - at most 0
     - 0 (8 less 8)
     - 0 (8 less 8)
     - not run
     - not run
   * - x_excess_1111, DFFCD_1
     - at most 0
     - 0 (1 less 1)
     - 0 (1 less 1)
     - not run
     - not run
   * - x_excess_0000, DFFCD_1
     - at most 0
     - 0 (0 less 0)
     - 0 (0 less 0)
     - not run
     - not run
   * - q_dip_frac, DFFCD_1 (VDD)
     - at most 0.05
     - 0.0040
     - 0.0044
     -
     -
   * - q_droop_frac, DFFCD_1 (VDD)
     - at most 0.10
     - 0.0545
     - 0.0602
     - 0.4679 (keeper_cut_design)
     - 0.4834 (keeper_cut_design)
   * - X discharges of DFFEPDCO_1 in prbs, 1010, 1111, 0000
     - none
     - 7, 8, 16, 0
     - 7, 8, 16, 0
     -
     -
   * - epdco_q_dip_frac, DFFEPDCO_1 (VDD)
     - none
     - 0.0707
     - 0.0647
     -
     -

Routing probe
-------------

The findings below come from a trial block of the batch 1 cells recorded in "Design review of the plan" (Routing probe of the batch 1 cells). That block was placed and routed in OpenROAD with the committed LEF and no Liberty, routed without detailed-route violations and with an access point on every pin, and then failed signoff's routed check. The trial block is not part of this repository. The project's own first block is described in "Routed block".

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - Detailed placement left empty sites. At each gap the neighbouring cells gave NW.c and pSD.b errors, and a DFFEPDCO_1 1.44 um from its TAP had a NWell with no tie (LVS, LU.a, NW.b1). TAP is three sites wide and cannot fill a narrower gap, and FILL is a batch 2 cell.
     - routed check fails
     - The first block places its cells in chain order with no empty site, with a TAP at both ends of every row and after at most 36 um. FILL fills the gaps of an ordinary placement from batch 2 on.
     - the row plan's tests (a run of exactly 36 um, one site past it, a cell wider than the pitch), and signoff's routed check on the first block, passing on commit f08c362 ("Routed block", Rows and placement)
   * - 15
     - The block's rail via stacks put a 0.29 um Metal2 pad on each rail, 0.145 um into the row. DFFCD_1's Metal2 reached y = 3.085 um and PGEN_DE's 0.32 and 3.04 um, so M2.b (0.21 um) failed at three stacks. The router reports nothing, because the stacks are fixed.
     - routed check fails
     - Cell Metal2 stays between y = 0.36 and 3.00 um, kept in tech/template.tcl. DFFCD_1's D and QB vias were moved inside the band. PGEN_DE now has six Metal2 tracks at the least pitch in place of seven on the pin grid, with Z's NMOS contacts rising on Metal1 to the Z track.
     - the band check of tech/pin_access.tcl on every LEF that make cells writes, with its tests (a shape at each edge of the band, 5 nm beyond each edge, a garbled RECT); the committed LEF equals the built one through signoff's rebuilt check; signoff's routed check on the first block, whose stack pads keep 0.215 um from the band, passes on commit f08c362 ("Routed block", Power grid)
   * - 16
     - The kit's ORFS platform files are made for its 3.78 um row. Their 0.44 um Metal1 follow-pins gave 139 M1.b errors, their strap pitch failed on a small core (PDN-0185), and their Metal1 tracks every 0.48 um put only 1 of 54 access points on Flick's pin grid.
     - routed check fails
     - The block flow writes its tracks (Metal1 at y = 0.42 k, Metal2 at x = 0.24 + 0.48 n) and its power grid (0.26 um rails, straps sized to the core) from tech/template.tcl.
     - signoff's routed check on the first block, passing on commit f08c362 with no detailed-route violation ("Routed block", Tracks and Power grid)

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
     - Holds. benches/q_load_capture.sh runs the extracted netlists at both corners, with PGEN_DE driving four bits and 4 fF of wire and a capacitor on Q, storing 1 and then capturing 0 and 1 again, each 0 after a falling CLK edge. Both cells capture both values up to 30 fF at both corners. DFFCD_1 keeps its old 1 at 35 fF at the slow corner and at 40 fF at the typical one, DFFEPDCO_1 at 40 fF at both. The capture bench also writes 0s after rising CLK edges, at every crossing of 1.08 to 1.2 V and 25 to 125 C, and holds at 30 fF (issue 24 below).
     - Q's max_capacitance is set at or below the load at which the shortest generator pulse still captures both values at both corners, the delay tables end there, and minimum pulse width and pulse_margin are measured at that load. The Liberty states 0.03 pF and its tables end there. Not built yet: the Monte Carlo headroom and pulse_margin at that load (batch 2).
   * - 2
     - The hold of a falling D against the rising edge of P is measured with whatever pulse width characterisation used, while the block's generator may give a longer pulse, so OpenSTA reports a pass while the latch is still open. The 90% criterion also passes when D changes later and flips Q before P falls.
     - Not simulated, because no hold is characterised yet. The argument holds for the model of the plan.
     - Hold is characterised with P as wide as the longest generator pulse at that corner, and a trial passes only if Q still holds the captured value after P has fallen. Open: hold is characterised with P held high from Q = 0, as signoff's arcs check simulates it. From Q = 1, DFFCD_1 follows a falling D down while P is high, so no hold exists with P held high and the hold under a real pulse is the pulse itself. It is left to the block's hold rule (issue 4) and stands in signoff/pending.
   * - 3
     - pulse_margin compares PGEN_DE's width at VDD/2 with a capture width found with an ideal full-swing pulse, so a rounded pulse that leaves a bit uncaptured still gives a positive margin, and only one of the two pulses a CLK period is measured.
     - Not simulated, because DFFCD4 and the bench are batch 2.
     - In each sample PGEN_DE's own pulses after both CLK edges must capture 0 and 1 in all four bits, a failed capture prints a negative margin, and the margin uses the narrower pulse. Not built yet: pulse_margin (batch 2).
   * - 4
     - The hold rule of the chains accepts 1 ps of slack at the corners, with no allowance for mismatch in pulse width, generator delay, P to Q and buffer delay.
     - Not simulated, because the block and BUF_2 are not built.
     - Every path that ends on a P-clocked D keeps a hold slack of at least three sigma of the combined mismatch of pulse width, generator delay, P to Q and BUF_2 delay, taken from Monte Carlo, and the block build fails below it. The first block's build fails below a nominal slack of zero, and it holds by 56 ps (typical) and 71 ps (slow) with two INV_1 pairs between bits (doc/block_timing.rst). Not built yet: the three sigma from Monte Carlo (batch 2) and the shuttle's chains.
   * - 5
     - The generators are proved with one INV_4 driving one CLK pin, while the block drives a whole chain's generators from one INV_4 pair, so CLK can be much slower than the pulse.
     - Does not hold for PGEN_DE as drawn, because a slower CLK edge widens its pulse instead of narrowing it. The pulse stays full swing up to a 400 ps CLK edge at the slow corner, but grows toward the 250 ps limit (table below).
     - The generators' CLK pins get a max_transition, the pgen and pulse_margin benches also run at that slew, and the block splits its clock buffers until every CLK pin meets it. The Liberty gives CLK a max_transition of 0.3 ns, and the pgen_de bench prints its widths with a 300 ps CLK edge, which pass at both corners (up to 240.5 ps at the slow corner). The first block gives every CLK pin its own INV_1, which with an ideal edge at the clock port gives 178.3 ps at the slow corner ("Routed block", Figures). Not built yet: the shuttle's INV_4 pairs from the clock pads (batch 2).
   * - 6
     - Capture margin under mismatch is sampled only for PGEN_DE with DFFCD4, while PGEN_SE drives the EP chain and the divider stages.
     - Not simulated, because PGEN_SE is batch 2.
     - The pulse_margin measurement, with the same limits and the make mc target, also runs for PGEN_SE driving four DFFEPDCO_1 and for PGEN_SE driving DFFCD_1. Not built yet: PGEN_SE (batch 2).

Case 5 was measured by benches/pgen_de_extracted.sh on the netlist that `signoff extract` writes, with 28.5 fF on P (four DFFCD_1 P pins and 20 um of wire). The rows marked INV_4 have CLK driven by four INV_1 in parallel, the others drive CLK straight from an ideal ramp with the given 10 to 90% time. The figures are those of commit 92dffa4.

.. list-table::
   :header-rows: 1

   * - corner
     - CLK edge
     - width after rising CLK (ps)
     - width after falling CLK (ps)
     - lower peak of the two pulses (VDD)
   * - typical
     - INV_4
     - 136.3
     - 130.2
     - 0.982
   * - typical
     - 300 ps
     - 142.9
     - 150.7
     - 0.996
   * - slow
     - INV_4
     - 230.8
     - 212.8
     - 0.988
   * - slow
     - 100 ps
     - 228.2
     - 209.8
     - 0.985
   * - slow
     - 200 ps
     - 232.7
     - 222.4
     - 0.998
   * - slow
     - 300 ps
     - 237.3
     - 234.0
     - 1.003
   * - slow
     - 400 ps
     - 240.7
     - 240.8
     - 1.005

Review of the change
--------------------

"Design review of the plan" (Review of the change) records a further review of the changed plan against the built cells and signoff's documentation. The figures in its failing cases are the reviewer's and were not measured again here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - A falling-D hold of at least the pulse width fails signoff's arcs check, which lowers D after the stated hold while P is still high and expects the cell to be disturbed 30% short of it. Extracted DFFCD_1 at 1 fF still ended at 0.84 V (slow) and 0.89 V (typical) with D falling 160 and 105 ps after P, so a 225 ps hold reads as too much.
     - blocks batch 1 Liberty
     - Falling-D hold is characterised with P held high, as the arcs check simulates it. The pulse width reaches timing through the rising D, constrained against the falling edge of P.
     - the arcs check of the storage cells at both corners, passing on the Liberty of commit 78a3452
   * - 18
     - A minimum pulse width measured at max_capacitance fails the re-simulation at 1 fF. At the slow corner DFFCD_1 needs about 150 ps at 30 fF and captures with 100 ps at 1 fF, so the check still sees a capture 30% short of the stated width.
     - blocks batch 1 Liberty
     - The minimum pulse width in Liberty is measured at the first load of the delay tables. Heavier loads are bounded by max_capacitance and the pulse_margin rows.
     - the arcs check of the pulse width at both corners, passing on the Liberty of commit 78a3452; not built yet: the pulse_margin rows (batch 2)
   * - 19
     - A Q max_capacitance at the capture boundary leaves the generator's own pulse no margin, and margin_ps cannot show it. PGEN_DE's 205 ps pulse captured 0 in DFFCD_1 up to 34 fF and failed at 35 fF at the slow corner, while an ideal-pulse margin still read about +40 ps there.
     - Monte Carlo invariant hollow
     - max_capacitance is the largest load at which the pulse_margin rows hold, found with a pilot Monte Carlo run, and pulse_margin is measured at that load with a bisection pulse of the sample's own shape.
     - the Liberty states 0.03 pF, at which the capture bench loses no bit at any crossing of the specification's span; not built yet: the pilot run, the pulse_margin rows and make mc (batch 2)
   * - 20
     - Separate generator runs for each edge, slew and stored value, and the PGEN_SE pairs, come to about 100 s a sample and corner, about 27 minutes on 2 cores.
     - CI time-out
     - One transient a generator run carries both edges, both CLK slews and both values. The sampled rows have a budget of 20 minutes, measured in doc/budget.rst before batch 2 lands.
     - not built yet: pulse_margin benches (batch 2) and doc/budget.rst
   * - 21
     - A row with samples and no corners key runs at the typical corner alone, so the slow-corner Monte Carlo that the requirements ask for was never gated.
     - requirement unmet
     - Every sampled row of the locked limits names both corners.
     - the locked rows themselves, which signoff's lock check compares on every run; the rows are pending until their benches exist (batch 2)

Probe of the Liberty form
-------------------------

"Design review of the plan" (Probe of the Liberty form) records a hand-made Liberty and Verilog for INV_1, DFFCD_1 and DFFEPDCO_1 that passed signoff's liberty, logic and arcs checks at both corners. That probe is not part of this repository, and the project's Liberty comes with issue 3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 22
     - The first constraint criterion (Q at 90% within the nominal delay plus 50%) is not signoff's, which needs less than 1% push-out, no glitch over half the swing, a working cell at 1.05 times the value and a disturbed one at 0.7 times. A rising-D hold of +20 ps read as too much, and a falling-D hold of 60 ps still failed at 63 ps.
     - blocks batch 1 Liberty
     - The characteriser uses signoff's criterion from either stored value, with hold measured while P stays high.
     - the arcs check of the storage cells at both corners, passing on the Liberty of commit 78a3452 (doc/characterisation.rst)
   * - 23
     - A minimum pulse width written as a min_pulse_width group is read and skipped with only a note.
     - check silently missing
     - It is written as a timing group with timing_type min_pulse_width, which the arcs check simulates.
     - the arcs check of the storage cells at both corners, passing on the Liberty of commit 78a3452 (doc/characterisation.rst)
   * - 24
     - Signoff does not judge max_capacitance, and a missing hold_rising is caught only by the specify cross-check. A flip-flop Verilog model on the edge of P fails logic, and a Liberty CLK to P arc without a specify path fails liberty.
     - false confidence
     - Latch Verilog models with every arc in specify. max_capacitance stands on the pulse_margin rows at that load.
     - the logic and liberty checks at both corners, passing on commit 78a3452; not built yet: the pulse_margin rows (batch 2)

Faults found in the built cells
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 24 28

   * - issue
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - At ss 1.08 V 25 C, X of DFFEPDCO_1 stayed at 0.38 VDD after a discharge.
     - bits lost
     - The keeper's NMOS half is 1.08 um long.
     - the precharge bench, rows epdco_precharge and epdco_precharge_mismatch
   * - 24
     - At 25 C a rounded pulse after a rising CLK edge lost a 0 after a 1 into 30 fF.
     - bits lost
     - Narrower A3 and A4 pull-ups in PGEN_DE widen both pulses.
     - the capture bench, rows capture_cd and capture_ep
