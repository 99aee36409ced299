Liberty form of the pulse clocks
================================

PGEN_DE makes one pulse on P after each edge of CLK, and P drives the P pins of up to four storage cells. At the typical corner, with CLK from INV_4 and the rated 28.5 fF on P, P rises 213 ps after a rising and 150 ps after a falling CLK edge, and the pulses are 124 and 125 ps wide (``bash benches/pgen_de_extracted.sh`` after ``make extract``, commit 4a2aac9). At the slow corner the same run gives 343 and 244 ps, with widths of 212 and 205 ps.

A storage cell is modelled as a pulsed latch with enable P ("Liberty form of a pulsed storage cell"). A rising D is constrained against the fall of P and a falling D against its rise. A latch behind the generator is timed correctly when:

- data launched by one pulse is set up to the next pulse, a rising D before the fall of that pulse less the setup time, so at most the pulse width less the setup can be borrowed,
- a rising D at the next stage is held against the fall of the same pulse that launched it, so that the hold covers the whole pulse,
- the minimum pulse width of P is checked against the pulse that actually reaches the P pin.

Study
-----

The netlist (tests/cases/pulse_clock_forms/pulse_pair.v) has one PGEN_DE whose P drives two DFFCD_1 on the same pulse net.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - connection
   * - gen
     - PGEN_DE
     - CLK from the port CLK, P to both latches
   * - launch
     - DFFCD_1
     - D from the port D
   * - delay_1, delay_2
     - INV_1
     - hold delay from launch/Q to capture/D
   * - capture
     - DFFCD_1
     - Q to the port Q, unconstrained

The PGEN_DE arcs carry the bench figures above, rounded to 5 ps: P rises 215 ps and falls 340 ps after a rising CLK edge, and rises 150 ps and falls 275 ps after a falling one. A single arc holds only one pair of tables, so the non-unate and pulse_clock forms carry the figures of the rising edge for both pulses. DFFCD_1 and INV_1 have round placeholder values and are study inputs, not the library.

.. list-table::
   :header-rows: 1

   * - DFFCD_1 and INV_1 value
     - ps
   * - setup of a rising D to the fall of P, hold
     - 30, −35
   * - setup of a falling D to the rise of P, hold
     - 40, 100
   * - minimum pulse width of P
     - 80
   * - P to Q rise, fall
     - 90, 80
   * - D to Q rise
     - 60
   * - INV_1 rise, fall
     - 25, 20

The three PGEN_DE forms are:

.. list-table::
   :header-rows: 1

   * - form
     - Liberty of PGEN_DE
   * - edge arcs
     - rising_edge and falling_edge groups on P related to CLK, each with cell_rise and cell_fall
   * - non-unate arc
     - one combinational non_unate group
   * - pulse clock
     - the non-unate group and pulse_clock : rise_triggered_high_pulse on P

Each form is run with the clock alone and with four declarations of the pulse clock on gen/P. CLK is an 8 ns clock (125 MHz) and is propagated, and D has an input delay of 1.0 ns (max) and 0.5 ns (min) from the rising CLK edge.

.. list-table::
   :header-rows: 1

   * - case
     - SDC on gen/P
   * - Liberty alone
     - none
   * - shift
     - ``create_generated_clock -name p -source [get_ports CLK] -master_clock clk -edges {1 1 2} -edge_shift {0 0.125 0}``, propagated
   * - shift, ideal
     - the same with every clock ideal
   * - single
     - ``-edges {1 1 2}`` without an edge shift, propagated
   * - pair
     - ``-name p_rise -edges {1 1 3}`` and ``-name p_fall -edges {2 2 4} -add``, both propagated

Every figure below comes from ``sta -no_init -exit tests/cases/pulse_clock_forms/FORM.tcl`` with FORM edge, nonunate or pulse, run with OpenSTA 3.1.0 on commit dc2b927. Each script prints report_checks (full_clock_expanded, min and max, rise and fall) to launch/D and capture/D, report_check_types -min_pulse_width -verbose and check_setup -verbose for every case. Only the typical corner was run.

Results
-------

Times are in ps from the rising CLK edge at 0. A pulse edge after the falling CLK edge is given with its 4000 ps offset. Hold slacks are for a rising and then a falling D. Setup slacks are for a rising D, the check that carries the pulse width.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 8 14 16 14 8

   * - form, case
     - clock on P
     - P rise, fall at the latch
     - width checked
     - D port setup, holds
     - latch to latch setup
     - latch to latch holds
     - borrow limit
   * - edge arcs, Liberty alone
     - none, both latch P pins unclocked
     - none
     - none
     - no check
     - no check
     - no check
     - none
   * - edge arcs, shift
     - p
     - 215, 465 for every pulse
     - 250
     - −565, 4070, 185
     - −105 to the same pulse, 220 borrowed
     - 3920 to the fall of the previous pulse, 25
     - 220
   * - edge arcs, shift, ideal
     - p
     - 0, 125
     - 125
     - −905, 4410, 400
     - −105 to the same pulse, 95 borrowed
     - 4045 to the fall of the previous pulse, 25
     - 95
   * - edge arcs, single
     - p
     - 215, 340 for every pulse
     - 125
     - 3215, 195, 185
     - 3865 to the next pulse
     - 45 to the fall of the same pulse, 25
     - 95
   * - edge arcs, pair
     - p_rise, p_fall
     - 215, 340 and 4150, 4275
     - 125, 125
     - 3150, 195, 185
     - 3800 and 3930 to the next pulse
     - 45 to the fall of the same pulse, 25
     - 95
   * - non-unate, Liberty alone
     - clk and clk' through the arc
     - 215, 340 and 4215, 4340
     - 4125
     - 0 with 785 borrowed, 195, 185
     - 0 in the same pulse, 890 borrowed
     - 45 to the fall of the same pulse, 25
     - 4095
   * - non-unate, shift, shift ideal, single
     - p
     - as edge arcs
     - as edge arcs
     - as edge arcs
     - as edge arcs
     - as edge arcs
     - as edge arcs
   * - non-unate, pair
     - p_rise, p_fall
     - 215, 340 and 4215, 4340
     - 125, 125
     - 3215, 195, 185
     - 3865 to the next pulse
     - 45 to the fall of the same pulse, 25
     - 95
   * - pulse clock, Liberty alone
     - clk and clk', pulse clock
     - 215, 340 and 4215, 4340
     - 4125
     - 3215, 195, 185
     - 3865 to the next pulse
     - 45 to the fall of the same pulse, 25
     - 95
   * - pulse clock, any generated clock
     - p or p_rise, p_fall
     - as non-unate
     - as non-unate
     - no setup check, holds as non-unate
     - no setup check
     - as non-unate
     - none

In every case with a clock, a falling D is checked as if the latch were negative-level, against the fall of the next pulse instead of its rise (edge arcs, pair: slack 3935 ps where the rise of P less the 40 ps setup gives 3770 ps).

Form shipped
------------

The edge arcs ship, and the block's SDC declares the pair. This is the only combination that times the latch as described above with the delays of both pulses.

- With the pair, each pulse takes the delays of its own arc, so the pulse after a falling CLK edge arrives 65 ps earlier than the one after a rising edge, as in the bench. The non-unate and pulse_clock forms cannot hold two pairs of tables.
- A rising D is set up to the next pulse and held against the fall of the same pulse, the minimum pulse width sees the 125 ps pulse, and at most 95 ps (the width less the setup) can be borrowed.
- The width comes from the arcs' cell_fall less cell_rise at the P net's actual load and CLK slew, so the SDC carries no edge shift.
- Without the SDC the edge arcs give no clock on P at all, which check_setup reports. The non-unate arc alone times P as a 4125 ps pulse and passes a path through both latches in one pulse, and the pulse_clock form loses every latch setup check as soon as the generated clock is declared.

The SDC of one generator, with the clock of its chain:

.. code-block:: tcl

   create_clock -name clk -period 8 [get_ports CLK]
   create_generated_clock -name p_rise -source [get_ports CLK] -master_clock clk \
       -edges {1 1 3} [get_pins gen/P]
   create_generated_clock -name p_fall -source [get_ports CLK] -master_clock clk \
       -edges {2 2 4} -add [get_pins gen/P]
   set_propagated_clock [all_clocks]

Each generator needs its own pair of clock names. The -add option is refused without -master_clock (Error 379). check_setup then warns that the latch P pins have multiple clocks, which is expected.

OpenSTA weaknesses
------------------

- A falling D is set up to the fall of P instead of its rise, in every form. OpenSTA reads setup_rising on a latch D as the check of a negative-level latch, so the slack is optimistic by the pulse width plus the setup (165 ps here).
- With the pair, time borrowed at a latch is not passed to the next stage. With D arriving at 4240 ps the launch latch borrows 90 ps, but the next stage is timed from P to Q (slack 3930 ps instead of 3870 ps). With the single clock it is passed on (D at 4290 ps, 75 ps given to the next stage, slack 3820 ps). The block's timing report must therefore show no borrowing at any latch.
- An edge shift that carries the pulse width is wrong for a latch. When propagated, the width is counted twice (250 ps). Propagated or ideal, the latch setup is checked against the same pulse, a false violation, and the rising-D hold against the previous pulse, so the hold over the whole pulse is never checked.
- With a zero edge shift the borrowing report shows a nominal pulse width of 0, and the limit comes from the clock latency difference (125 ps less the 30 ps setup). The figure is right.
- The edge arcs alone give "No paths found" for every check. Only check_setup names the unclocked latch pins, so the block flow must fail on them.
- A generated clock on a pin with pulse_clock removes every setup check on the latches it drives without a message, and report_clock_min_period then ends with a segmentation fault (tests/cases/pulse_clock_forms/pulse_min_period.tcl, exit status 139).

The test tests/pulse_clock_forms.test runs edge.tcl and checks the figures of the edge arcs quoted here, within 0.5 ps.
