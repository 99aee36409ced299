Characterisation
================

The Liberty files lib/flick_typ_1p20V_25C.lib and lib/flick_slow_1p08V_125C.lib are written by char/char.tcl from the netlists that ``signoff extract signoff/flick.toml`` writes, at the two corners of the locked specification. ``make lib`` runs it into build/lib/, and signoff's rebuilt check holds the committed files equal to those within 1% or 0.5 ps. ``make views`` writes the Verilog models of cells/NAME/NAME.v from the typical Liberty with char/verilog.tcl.

Every ngspice run includes the corner's section of the kit's cornerMOSlv.lib, sets PDK=ihp-sg13g2, runs with the kit's .spiceinit beside its deck and uses one thread. Inputs are straight ramps whose 20 to 80% time is the table's slew. Delays are taken between 50% crossings and slews between 20% and 80%, as in the kit's Liberty.

Organisation
------------

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - char/cells.tcl
     - the cells, their kind, pins and table axes
   * - char/corners.tcl
     - reads the corners from signoff/flick.limits.toml
   * - char/deck.tcl
     - ramp sources and decks
   * - char/pool.tcl
     - at most ``nproc`` ngspice processes, one run folder each
   * - char/trials.tcl
     - the stimulus and measurement of every table
   * - char/search.tcl
     - bisection of a constraint
   * - char/measure.tcl
     - waveform files, crossings, slews and charges
   * - char/liberty.tcl
     - the Liberty writer
   * - char/verilog.tcl
     - the Verilog models, from the typical Liberty
   * - char/pgen_check.tcl
     - PGEN_DE's tables against the pgen_de bench
   * - char/summary.tcl
     - delay, setup, hold and pulse width of a storage cell at one slew and load

Delay tables run as batch decks, one for each arc and input slew, with the loads in turn. The trials of one constraint search share one ngspice process, which is sent each trial's sources through its pipe, so that the models are read once for a whole search. Searches of different cells, constraints and stored levels run side by side.

Tables
------

.. list-table::
   :header-rows: 1

   * - cell
     - table
     - first axis (ns)
     - second axis (pF)
   * - INV_1
     - A to Y, delay and slew
     - 0.02, 0.07, 0.15, 0.3, 0.5, 0.8, 1.2
     - 0.001, 0.01, 0.02, 0.035, 0.06, 0.1, 0.15
   * - DFFCD_1, DFFEPDCO_1
     - D to Q rise
     - D slew 0.02, 0.08, 0.2, 0.5, 1.2
     - 0.001, 0.003, 0.008, 0.016, 0.03
   * - DFFCD_1, DFFEPDCO_1
     - P to Q rise and fall
     - P slew 0.02, 0.05, 0.1, 0.2, 0.3
     - 0.001, 0.003, 0.008, 0.016, 0.03
   * - DFFCD_1, DFFEPDCO_1
     - setup and hold
     - P slew 0.02, 0.1, 0.3
     - D slew 0.02, 0.2, 0.6 (ns)
   * - DFFCD_1, DFFEPDCO_1
     - P minimum pulse width
     - P slew 0.02, 0.1, 0.3
     -
   * - PGEN_DE
     - CLK to P, each CLK edge
     - CLK slew 0.02, 0.05, 0.1, 0.2, 0.3
     - 0.001 to the rated load in quarters

The storage cells' Q has a max_capacitance of 0.03 pF, and their tables end there. At that load the capture bench (benches/capture.sp) loses no bit of either cell on the generator's own pulses at any crossing of 1.08 to 1.2 V and 25 to 125 C (sign-off run of commit 92dffa4). The Monte Carlo headroom below it comes with pulse_margin. PGEN_DE's rated load is four P pins of the storage cell with the larger P capacitance and 20 um of wire at the 0.173 fF/um of the OpenROAD platform's signal wires. It is 0.0300 pF at the typical and 0.0289 pF at the slow corner, and it is PGEN_DE's max_capacitance. CLK and P have a max_transition of 0.3 ns.

An input pin's capacitance is the middle of the range of its charge over swing, from the supply of a 20 ps ramp, over every input edge of one sequence with the outputs at the first load. For the storage cells the sequence moves D with P low and high and P with D low and high.

Internal power and leakage are not characterised yet, and the Liberty has neither.

Storage cells
-------------

The storage cells are pulsed latches with enable P, in the form of "Liberty form of a pulsed storage cell". D to Q is measured with P high and only for a rising D, because the configuration's precharge = "!P" allows no falling D while P is high. P to Q is measured from a rising P, with Q stored at the other value by an earlier pulse and P low for 2.6 ns before the edge.

.. list-table::
   :header-rows: 1

   * - timing type
     - D edge
     - P edge
     - stored levels
     - Q must
   * - setup_falling, rise_constraint
     - rise
     - fall
     - 0 and 1
     - rise
   * - hold_falling, rise_constraint
     - rise
     - fall
     - 0 and 1
     - stay low
   * - setup_rising, fall_constraint
     - fall
     - rise
     - 0 and 1
     - fall from 1, stay low from 0
   * - hold_rising, fall_constraint
     - fall
     - rise
     - 0
     - rise and stay high
   * - min_pulse_width, rise_constraint
     - none
     - pulse
     - 0 and 1
     - change to D

Each trial stores its level with a pulse of 300 ps, sets D to its value before the measured edges, and holds P low for at least 2 ns before a measured rising edge. For setup_falling and hold_falling P rises 1.8 ns before the measured fall. Hold is measured with P held high after its rising edge.

A trial works when Q ends on the side it must and never crosses VDD/2 back once it is there. Where Q must change, it must also come within 5% of the rail, and its delay (from D for setup_falling, from P otherwise) may be at most 1% longer than in a reference trial. The reference is the same trial with the separation of the two edges doubled, at least 50 ps and at most 400 ps longer. It runs in the same transient on a second copy of the cell, so that both see the same time steps, and the measured P edge is at the same time in every trial of a search. A fixed reference far from the boundary does not serve. In DFFEPDCO_1 at the slow corner the P to Q delay still falls by 0.2 ps for each doubling of the separation of a falling D from P up to 1.5 ns, which is 0.5% of the 41 ps delay, so a 1% push-out against a reference at 1 ns put the setup near 0.45 ns and gave searches that jumped between neighbouring points.

A search has 8 steps and checks its bracket at both ends first. A bracket that works at both ends, or at neither, is an error. The first point starts from a fixed bracket for each constraint, and each other point from its neighbour's result, with a half span of 40 ps plus the change in both slews. The shipped entry is the least working value found, moved 2% of its size to the safe side, and the worse of the stored levels.

The falling-D hold is measured from Q = 0 alone. With Q already 1, DFFCD_1 does not discharge X, so a D that falls while P is still high pulls Q down with nothing to hold it, and no hold exists while P stays high. That hold is the pulse itself, and the block's hold rule (every path into a P-clocked D longer than the longest pulse and the skew) has to cover it.

DFFEPDCO_1 precharges X through one 0.3 um PMOS against the NMOS half of its keeper, which is 1.08 um long so that the precharge device wins at the lowest supply and temperature of the specification's span. The precharge bench (benches/precharge.sp) measures the time from the fall of a 200 ps pulse that discharged X, with D high and 25.5 fF on Q, until X is back at 0.95 VDD. In the sign-off run of commit 8bb2935 it was 470 ps at the typical and 601 ps at the slow corner, and 787 ps at ss 1.08 V 25 C, the slowest crossing of 1.08 to 1.2 V and 25 to 125 C. With the kit's mismatch at 1.08 V and 25 C, 16 samples took at most 714 ps on typical and 1006 ps on slow silicon. ngspice's own measure of the same time, printed by the deck, agreed with the post script within 0.1 ps in every run. A P that rises again sooner gives a slower fall of Q. The Liberty has no minimum low time of P yet, and the trials keep P low for longer than this.

Pulse generator
---------------

PGEN_DE carries a rising_edge and a falling_edge arc from CLK to P, with cell_rise the delay to the rise of the pulse and cell_fall the delay to its end. "Liberty form of the pulse clocks" gives the reasons for this form. Each characterisation run checks that exactly one pulse follows each CLK edge.

signoff does not simulate these tables again, since PGEN_DE's logic and arcs stand on the pgen_de bench. ``make pgen-check`` compares them after the sign-off run with what the bench printed for its generator driven by a 300 ps (10 to 90%) CLK edge, which is a 225 ps slew, at the last load of the table. A figure agrees within 5% or 5 ps. With the bench output and the Liberty of the sign-off run of commit 92dffa4:

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - typical, Liberty
     - typical, bench
     - slow, Liberty
     - slow, bench
   * - P rise after a rising CLK
     - 282.8
     - 281.2
     - 410.7
     - 408.4
   * - width after a rising CLK
     - 142.6
     - 144.9
     - 237.3
     - 240.5
   * - P rise after a falling CLK
     - 206.5
     - 204.8
     - 303.5
     - 300.9
   * - width after a falling CLK
     - 150.4
     - 152.8
     - 233.2
     - 237.3

Figures
-------

The storage cells at a FO14 load (14 INV_1 inputs, 25.5 fF) and 20 ps slews on P and D, beside sg13g2_dfrbp_1 with 20 ps on CLK and D, from ``tclsh char/summary.tcl LIBERTY CELL CLOCK 0.02 0.0255`` on the Liberty of commit 8bb2935 and on the kit's Liberty. Setup, hold and minimum pulse width are characterised with 1 fF on Q, the tables' first load, and a heavier Q needs a wider pulse and an earlier rising D. A storage cell's P comes from PGEN_DE, whose CLK to P delay at its rated load adds 213 ps (typical) and 344 ps (slow) to P to Q (pgen_de bench, CLK from INV_4).

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - DFFCD_1
     - DFFEPDCO_1
     - sg13g2_dfrbp_1
   * - P or CLK to Q rise, typical
     - 114.1
     - 96.7
     - 255.1
   * - P or CLK to Q fall, typical
     - 76.8
     - 78.3
     - 229.0
   * - setup, rising D, typical
     - 65.3
     - 57.4
     - 112.7
   * - setup, falling D, typical
     - 73.3
     - 31.9
     - 115.1
   * - hold, rising D, typical
     - -49.0
     - -44.4
     - -56.5
   * - hold, falling D, typical
     - 84.5
     - 54.2
     - -31.9
   * - minimum pulse width, typical
     - 62.8
     - 56.4
     - 113.9 (CLK high)
   * - P or CLK to Q rise, slow
     - 178.3
     - 147.9
     - 395.2
   * - P or CLK to Q fall, slow
     - 120.8
     - 123.3
     - 362.8
   * - setup, rising D, slow
     - 97.2
     - 81.3
     - 188.6
   * - setup, falling D, slow
     - 125.9
     - 35.1
     - 183.5
   * - hold, rising D, slow
     - -75.0
     - -64.3
     - -93.2
   * - hold, falling D, slow
     - 127.5
     - 74.9
     - -46.6
   * - minimum pulse width, slow
     - 93.1
     - 80.3
     - 177.8 (CLK high)

A storage cell's rising-D setup and hold are taken against the fall of P and its falling-D ones against the rise, so they are not comparable one for one with the edge-triggered flip-flop's.

Run time
--------

The characterisation of commit 78a3452 made 3216 transient runs in 128 ngspice processes. It took 299 s with 7 processes at a time on this machine's 8 cores, 29.9 minutes of processor time. The constraint searches of the two storage cells are almost all of it.
