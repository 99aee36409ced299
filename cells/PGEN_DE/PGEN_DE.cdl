.subckt PGEN_DE CLK P VDD VSS
* delay chain
* the chain is sized with the layout's wiring, about 4 fF on each of A1, A3, A4 and Z and 1.4 fF
* from Z to A4, so the schematic alone gives a shorter pulse than the extracted cell.
XN1 A1 CLK VSS VSS sg13_lv_nmos w=0.68u l=0.13u
XP1 A1 CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XN2 A2 A1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XP2 A2 A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XN3 A3 A2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XP3 A3 A2 VDD VDD sg13_lv_pmos w=0.82u l=0.13u
XN4 A4 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP4 A4 A3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u

* pulse window
* the gate pulls Z low through CLK with A4 and through A1 with A3, so Z is high from A1 falling to A4 rising
* after a rising CLK and from CLK falling to A3 rising after a falling CLK, three stage delays each.
* the NMOS half is drawn as two parallel halves that share no internal node.
XN5a Z CLK n1a VSS sg13_lv_nmos w=0.45u l=0.13u
XN5b Z CLK n1b VSS sg13_lv_nmos w=0.45u l=0.13u
XN6a n1a A4 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN6b n1b A4 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN7a Z A1 n2a VSS sg13_lv_nmos w=0.45u l=0.13u
XN7b Z A1 n2b VSS sg13_lv_nmos w=0.45u l=0.13u
XN8a n2a A3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN8b n2b A3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP5a n3 CLK VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XP5b n3 CLK VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XP6a n3 A4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XP6b n3 A4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XP7a Z A1 n3 VDD sg13_lv_pmos w=0.90u l=0.13u
XP7b Z A1 n3 VDD sg13_lv_pmos w=0.90u l=0.13u
XP8a Z A3 n3 VDD sg13_lv_pmos w=0.90u l=0.13u
XP8b Z A3 n3 VDD sg13_lv_pmos w=0.90u l=0.13u

* output buffer
XN9 ZB Z VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XP9 ZB Z VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN10a P ZB VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XN10b P ZB VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XP10a P ZB VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XP10b P ZB VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XP10c P ZB VDD VDD sg13_lv_pmos w=1.15u l=0.13u
.ends
