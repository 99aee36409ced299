.subckt DFFEPDCO_1 D P Q VDD VSS
* precharge and discharge of X
XP1 X P VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN2a X P n1a VSS sg13_lv_nmos w=0.90u l=0.13u
XN2b X P n1b VSS sg13_lv_nmos w=0.90u l=0.13u
XN1a n1a D VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XN1b n1b D VSS VSS sg13_lv_nmos w=0.90u l=0.13u

* keeper on X
* the NMOS half is long, so that the short precharge device wins against it at a low supply and temperature
XN5 XB X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP3 XB X VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN6 X XB VSS VSS sg13_lv_nmos w=0.30u l=1.08u
XP4 X XB VDD VDD sg13_lv_pmos w=0.30u l=0.60u

* output stage
XP2a Q X VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XP2b Q X VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN4a Q X n2a VSS sg13_lv_nmos w=0.90u l=0.13u
XN4b Q X n2b VSS sg13_lv_nmos w=0.90u l=0.13u
XN3a n2a P VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XN3b n2b P VSS VSS sg13_lv_nmos w=0.90u l=0.13u

* output keeper
XN7 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP5 QB Q VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN8 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.40u
XP6 Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.40u
.ends
