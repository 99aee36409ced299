Routed block
============

The first routed block holds the batch 1 cells in two shift registers of 16 bits, one of DFFCD_1 and one of DFFEPDCO_1, each clocked through four PGEN_DE. It has no pads. It is the routed block of signoff/flick.toml, so signoff's routed check places every row cell in a real layout and runs DRC and LVS on it. ``make block`` builds it in build/block/ with OpenROAD, from the committed LEF and Liberty, and streams its GDS with KLayout from the cells' GDS in build/gds/.

Structure
---------

The structural netlist block/flick_block.v is written by ``tclsh block/generate.tcl block/flick_block.v`` and committed. A test holds it equal to the generator's output.

.. list-table::
   :header-rows: 1

   * - structure
     - content
     - instances
   * - CD chain
     - 16 DFFCD_1 in a shift register, bits 4g to 4g+3 on the P output of PGEN_DE g
     - bit_cd_0 to bit_cd_15, gen_cd_0 to gen_cd_3
   * - EP chain
     - 16 DFFEPDCO_1, grouped in the same way
     - bit_ep_0 to bit_ep_15, gen_ep_0 to gen_ep_3
   * - hold delay
     - two INV_1 pairs in a string from Q of bit i−1 to D of bit i
     - hold_X_i_a to hold_X_i_d
   * - clock
     - one INV_1 from the clock port, then one INV_1 for each generator, which drives only that generator's CLK
     - clkbuf_X_root, clkbuf_X_0 to clkbuf_X_3
   * - taps
     - TAP, added by the flow and absent from the netlist
     - tap_R_K, the Kth of row R

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk_cd, clk_ep
     - input
     - chain clock; PGEN_DE pulses after both edges
   * - d_cd, d_ep
     - input
     - D of bit 0
   * - q_cd, q_ep
     - output
     - Q of bit 15
   * - VDD, VSS
     - inout
     - the Metal4 straps, where they meet the die edge

Flow
----

The flow is run from the repository root as ``openroad -exit -no_init block/flow.tcl`` and writes only under build/block/. It reads the kit's technology LEF, lef/flick_site.lef, the cells' LEF and both corners' Liberty. The routing tracks and the power grid are written from tech/template.tcl, and nothing is taken from the kit's ORFS platform files, which are made for the 3.78 um row.

.. list-table::
   :header-rows: 1

   * - file
     - step
   * - block/config.tcl
     - paths, corners, die and core from the row plan, strap sizes
   * - block/rows.tcl
     - the row plan, in plain Tcl, also run by the tests
   * - block/make_tracks.tcl
     - routing tracks
   * - block/place.tcl
     - rows, placement and I/O pins
   * - block/pdn.tcl
     - rails and straps
   * - block/report.tcl
     - the figures of build/block/report.txt
   * - block/stream.py
     - the GDS, in KLayout

Detailed routing runs with two threads, the cores of the CI machine, and gave the same DEF as one thread. The flow fails when detailed routing leaves any violation, when an instance is missing from the row plan or a plan entry from the design, and when the GDS lacks a drawn cell.

Rows and placement
------------------

Each generator group is one row, placed in chain order from the left. A row starts with the hold inverters into the group's first bit, or with the root clock inverter in a chain's first row, followed by the group's clock inverter, the generator, and the four bits with their hold inverters before each bit but the first. TAP is placed at both ends of every row and in front of any cell that would take the run of cells since the last TAP past template::tap_pitch (36 um, 75 sites). Every row is packed with no empty site, and the rows end at different x. Row R lies 3.36 R um above the core's lower edge, even rows in orientation R0 and odd rows in MX, so that neighbouring rows share a rail. Instances are placed FIRM (FIXED in the DEF), the I/O pins are placed by place_pins on Metal3 and Metal2, and check_placement must pass.

.. list-table::
   :header-rows: 1

   * - rows
     - group
     - sites
     - TAPs at site
   * - 0 and 4
     - generator 0 of the CD and EP chains
     - 148
     - 0, 67, 145
   * - 1 to 3 and 5 to 7
     - generators 1 to 3 of the CD and EP chains
     - 157
     - 0, 76, 154

The core is as wide as the longest row and as high as the rows. The die adds 7 sites (3.36 um) on the left and right and one row on the top and bottom, so that the site grid, the rows and the pin tracks all stay on multiples of the die origin.

Tracks
------

.. list-table::
   :header-rows: 1

   * - layer
     - preferred direction
     - tracks
   * - Metal1
     - horizontal
     - y = 0.42 k, x = 0.24 + 0.48 n
   * - Metal2
     - vertical
     - x = 0.24 + 0.48 n, y = 0.42 k
   * - Metal3, Metal5
     - horizontal
     - pitch 0.42 um, offset 0
   * - Metal4
     - vertical
     - pitch 0.48 um, offset 0
   * - TopMetal1, TopMetal2
     - vertical, horizontal
     - pitch 3.28 and 4.00 um, offset 1.64 and 2.00 um

Metal1 and Metal2 take their pitch and offset from tech/template.tcl, which puts every pin landing of the batch 1 cells on the grid. The upper layers take the pitch and offset of the kit's technology LEF. Signals are routed on Metal2 to Metal5, and the cells' Metal1 pins are reached by Via1 from Metal2.

Power grid
----------

Metal1 rails of template::rail_width (0.26 um) follow every row edge, over each row's length. Vertical Metal4 straps of 1.0 um run from die edge to die edge in VSS and VDD pairs 1.0 um apart, one pair every 21.12 um, centred at x = 5.76, 26.88 and 48.00 um (VSS) and 7.76, 28.88 and 50.00 um (VDD). They are the block's supply pins. Every rail is joined to each strap of its net that crosses it by a stack of Via1, Metal2, Via2, Metal3 and Via3, 27 stacks in all. The Via1 of a stack is a row of two cuts, and its Metal2 pad is 0.29 um high, centred on the row edge. The pad therefore reaches 0.145 um into the row and keeps 0.215 um from the cells' Metal2, which stays above y = 0.36 um (M2.b needs 0.21 um).

Outputs
-------

.. list-table::
   :header-rows: 1

   * - file (build/block/)
     - content
   * - flick_block.odb, flick_block.def
     - the routed database, read by signoff's routed check
   * - flick_block.v
     - the final netlist, written from the database, TAPs included
   * - flick_block.spef
     - parasitics from OpenROAD's extract_parasitics with the kit's OpenRCX rules (libs.tech/librelane/openrcx/IHP_rcx_patterns.rules, the same file as the ORFS platform's rcx_patterns.rules), one RC corner
   * - flick_block.gds
     - the GDS
   * - report.txt, wire_length.csv
     - the figures below, and the routed length of every net
   * - flow.log, route_drc.rpt
     - OpenROAD's log, and detailed routing's violations (empty)

block/stream.py reads the DEF with the kit's KLayout layer map and takes every cell from build/gds/, never from its LEF abstract. The ports become pin shapes in the top cell, each labelled on its metal's text datatype (Metal2 and Metal3 for the signals, Metal4 for VDD and VSS), as signoff's routed check requires.

Figures
-------

The figures below are those of build/block/report.txt after ``make block`` on commit 8bb2935, on a machine with 8 cores, with two INV_1 pairs between consecutive bits. The flow's time was measured on commit f08c362, with one pair and DFFEPDCO_1 one site narrower. The typical and slow corners are those of the Liberty, and both use the one RC corner of the SPEF.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 82.08 by 33.60 um
   * - core
     - 75.36 by 26.88 um, from (3.36, 3.36) to (78.72, 30.24) um
   * - cells
     - 194 (8 PGEN_DE, 16 DFFCD_1, 16 DFFEPDCO_1, 130 INV_1 and 24 TAP)
   * - cell area
     - 1996.65 um2, 100% of the rows and 98.6% of the core
   * - routed signal wire
     - 1124.9 um over 174 nets (report_wire_length); detailed routing reports 1128 um and 448 vias
   * - antenna violations (check_antennas)
     - 0
   * - ``make block``
     - 23 to 26 s, and 24 to 25 s under ``taskset -c 0,1``, of which pin access takes about 15 s

The flow's report takes the clock slews at the generators' CLK pins with an ideal edge at clk_cd and clk_ep, because the block has no pads. All eight CLK pins are within 0.3 ps of the values below, against the Liberty's max_transition of 300 ps.

.. list-table::
   :header-rows: 1

   * - corner
     - CLK rise (ps)
     - CLK fall (ps)
   * - typical
     - 108.9
     - 86.8
   * - slow
     - 178.3
     - 150.5

PGEN_DE's max_capacitance on P is 30.0 fF at the typical corner and 28.9 fF at the slow one. The totals below are the pins' capacitance from the Liberty and the wire capacitance of the SPEF.

.. list-table::
   :header-rows: 1

   * - net
     - routed wire (um)
     - wire (fF)
     - total, typical (fF)
     - total, slow (fF)
   * - p_cd_0
     - 40.6
     - 3.73
     - 30.21
     - 29.13
   * - p_cd_1
     - 37.7
     - 4.60
     - 31.08
     - 30.00
   * - p_cd_2
     - 39.2
     - 6.77
     - 33.25
     - 32.17
   * - p_cd_3
     - 37.7
     - 3.61
     - 30.09
     - 29.01
   * - p_ep_0
     - 51.7
     - 5.97
     - 32.49
     - 31.09
   * - p_ep_1
     - 49.7
     - 9.76
     - 36.28
     - 34.88
   * - p_ep_2
     - 49.4
     - 6.10
     - 32.62
     - 31.22
   * - p_ep_3
     - 49.4
     - 4.57
     - 31.09
     - 29.69

Sign-off
--------

``signoff run signoff/flick.toml`` passes its routed check on commit 8bb2935. The block uses all five row cells as they are now drawn, LVS matches 1164 devices, and the kit's KLayout DRC deck finds no violation. The routed check does not judge timing, antennas or density.

Limits
------

The P nets exceed PGEN_DE's max_capacitance on all 8 nets at both corners, by up to 6.3 fF, so the block does not keep to the generator's rating of four bits and 20 um of wire. Four DFFCD_1 in one row put their P pins at least 24.5 um apart, and the four hold inverters before each bit but a group's first add 17.3 um more. With one pair between bits (commit f08c362) 6 of 8 nets were over at the typical corner. A trial of ``make block`` on that commit, with block/rows.tcl changed to place a group's hold pairs ahead of its generator so that the four bits abut, cut the P wire to 20 to 31 um but raised its extracted capacitance to 3.4 to 6.3 fF and the block's total wire to 2782 um. That order was not kept. signoff/pending lists the overload.

OpenSTA's max_capacitance check names five of the eight P pins, in flow.log and in ``make timing``, and on commit f08c362 it reported the typical totals at the slow corner too. The totals above are computed from the pins and the SPEF and differ from it. The block's timing is described in doc/block_timing.rst.
