.subckt INV_1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends
