# Flick

Flick is a cell library for IHP SG13G2 with pulsed, low-clock-power flip-flops on an 8-track row of 3.36 um. The storage cells are the conditional discharge flip-flop (DFFCD_1) and the explicit-pulsed ep-DCO (DFFEPDCO_1) of "High-Performance and Low-Power Conditional Discharge Flip-Flop" (Sections III and IV). A storage cell has a pulse input P in place of a clock, and one pulse generator (PGEN_DE) drives the P pins of up to four storage bits. The library also carries the minimum inverter (INV_1) and the well tie (TAP).

## Cells

| cell | function | pins | sites | area (um2) |
| --- | --- | --- | --- | --- |
| PGEN_DE | one pulse on P after each edge of CLK, for up to four storage bits | CLK, P | 29 | 46.77 |
| DFFCD_1 | conditional discharge flip-flop, captures D while P is high | D, P, Q | 17 | 27.42 |
| DFFEPDCO_1 | ep-DCO, captures D while P is high | D, P, Q | 17 | 27.42 |
| INV_1 | minimum inverter, the FO14 load unit | A, Y | 3 | 4.84 |
| TAP | NWell tie to VDD and substrate tie to VSS | none | 3 | 4.84 |

Areas are the CELL.area_um2 figures of `signoff run signoff/flick.toml` on commit 8bb2935.

The library is specified for 1.08 to 1.2 V and 25 to 125 C on typical and slow silicon, the span of the two corners of the locked specification.

Every cell has VDD and VSS on its Metal1 rails. Cells are tapless, so TAP must be placed at both ends of every row and at most every 36 um between.

## Row

The row geometry is kept in tech/template.tcl, and every layout script and the LEF writer read it from there.

| quantity | value |
| --- | --- |
| row height | 3.36 um, 8 tracks of 0.42 um |
| site | FlickSite, 0.48 by 3.36 um |
| Metal1 rails | 0.26 um, centred on the cell edges |
| pin tracks | y = 0.42 k (k = 1 to 7), reached by Via1 from Metal2 tracks at x = 0.24 + 0.48 n |
| NWell | from y = 1.60 um to 0.31 um above the top edge |
| cell Metal2 | between y = 0.36 and 3.00 um, clear of the block's rail via stacks |

## Building and sign-off

The flow needs the IHP SG13G2 kit under $PDK_ROOT, Magic, Netgen, KLayout, OpenROAD, ngspice, Icarus Verilog, OpenSTA, Tcl, GNU make and the sign-off command `signoff`, which judges what the project builds.

| command | what it does |
| --- | --- |
| `make` | draws every cell with Magic, writes GDS and LEF under build/, extracts the netlists, characterises the cells, writes the Verilog models, routes the block and runs `signoff run signoff/flick.toml` |
| `make lib` | characterises every cell at both corners into build/lib/ |
| `make views` | writes the Verilog models into build/verilog/ from the typical Liberty |
| `make block` | places and routes the block of the batch 1 cells in OpenROAD and streams its GDS with KLayout, into build/block/ |
| `make timing` | times the routed block with OpenSTA at both corners and checks the hold rule of every P-clocked D, into build/timing/ |
| `make pgen-check` | compares PGEN_DE's Liberty with the pgen_de bench of the last sign-off run |
| `make test` | runs the project's own tests, then `make` and `make pgen-check` |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. Items that are not met yet are listed in signoff/pending with their reasons, and CI prints that list. The template probe (TEMPLATE_PROBE) is signed off for DRC alone in signoff/template.toml.

## Views

| view | source | committed |
| --- | --- | --- |
| layout | cells/NAME/NAME.tcl, drawn by Magic | the script |
| schematic | cells/NAME/NAME.cdl | yes |
| LEF | Magic's lef write with the template's site | lef/NAME.lef |
| Liberty | char/char.tcl on the extracted netlists, typical and slow corners | lib/flick_typ_1p20V_25C.lib, lib/flick_slow_1p08V_125C.lib |
| Verilog | char/verilog.tcl from the typical Liberty | cells/NAME/NAME.v |

The committed LEF, Liberty and Verilog must equal the ones that `make` builds, which signoff's rebuilt check compares. After a change, copy build/lef/, build/lib/ and build/verilog/NAME/NAME.v over them. The characterisation and its figures are described in doc/characterisation.rst, and the Liberty form of PGEN_DE's arcs in doc/liberty_pulse_clocks.rst.

## Routed block

The block in block/ holds two 16-bit shift registers, one of DFFCD_1 and one of DFFEPDCO_1, on four PGEN_DE each, with two INV_1 pairs of hold delay between consecutive bits and one INV_1 driving each generator's CLK. Its netlist block/flick_block.v is written by block/generate.tcl. The OpenROAD flow places the cells in chain order in rows packed without a gap, with TAP at both row ends and at most every 36 um, and takes its tracks and power grid from tech/template.tcl. It is signoff's routed block. Its design and figures are described in doc/block.rst, and its timing, with the hold rule of every P-clocked D, in doc/block_timing.rst.

## Benches

| bench | what it runs |
| --- | --- |
| benches/pgen_de.sp | the pgen_de bench of signoff/flick.toml: PGEN_DE at its rated load of four DFFCD_1 P pins and 20 um of wire, CLK from INV_4 and from a 300 ps edge, measured by benches/pgen_de_measure.tcl |
| benches/capture.sp | the capture bench of signoff/flick.toml: PGEN_DE driving four bits of each storage cell, the bit under test with Q at its max_capacitance of 30 fF, on the stream and 1010 at every crossing of 1.08 to 1.2 V and 25 to 125 C, measured by benches/capture_measure.tcl |
| benches/precharge.sp | the precharge bench of signoff/flick.toml: DFFEPDCO_1 with D high and one 200 ps pulse, the time X takes to return to 0.95 VDD after P falls, at every crossing of 1.08 to 1.2 V and 25 to 125 C and with mismatch, measured by benches/precharge_measure.tcl |
| benches/schematic_stream.sp | the paper's set-up (inverter-driven D and CLK, FO14 load, PGEN_DE at 125 MHz) on the schematics, with the 16-cycle stream and the patterns 1010, 1111 and 0000 |
| benches/stream_extracted.sh | the same deck on the netlists that `signoff extract` writes, at the typical or the slow corner |
| benches/pgen_de_extracted.sh | PGEN_DE's pulse width, delay, peak and count per edge at 28.5 fF, and with slow CLK edges |
| benches/q_load_capture.sh | whether the generator's own pulse captures both values at a range of Q loads, at the two corners and with every 0 written after a falling CLK edge |

The shell benches run after `make extract`, from the repository root, and write their decks and logs under build/.

The files signoff/flick.limits.toml and spec/monte_carlo.tcl hold the locked specification and must not be edited here.
