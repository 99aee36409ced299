.subckt DFFCD_1 D P Q VDD VSS
* precharge and discharge of X
* the long P1 slows the precharge of X after P falls, which shortens the pulse that a rising D needs.
* with N5 next to X, X is cut from the stack whenever Q is high.
* the stack is drawn as two parallel halves that meet only at X, with N5 in two fingers.
XP1 X P VDD VDD sg13_lv_pmos w=0.30u l=0.40u
XN5a X QB n1a VSS sg13_lv_nmos w=0.45u l=0.13u
XN5b X QB n1b VSS sg13_lv_nmos w=0.45u l=0.13u
XN3a n1a P n2a VSS sg13_lv_nmos w=0.90u l=0.13u
XN3b n1b P n2b VSS sg13_lv_nmos w=0.90u l=0.13u
XN1a n2a D VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XN1b n2b D VSS VSS sg13_lv_nmos w=0.90u l=0.13u

* keeper on X
XN2 XB X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP3 XB X VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XP4 X XB VDD VDD sg13_lv_pmos w=0.30u l=0.40u

* pull-up of Q
XP2a Q X VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XP2b Q X VDD VDD sg13_lv_pmos w=1.15u l=0.13u

* dual path for a falling D
* with N6 next to Q, the stack node and P stay away from Q while D is high.
XN8 Y D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP5 Y D VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XN6a Q Y n3a VSS sg13_lv_nmos w=0.90u l=0.13u
XN6b Q Y n3b VSS sg13_lv_nmos w=0.90u l=0.13u
XN7a n3a P VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XN7b n3b P VSS VSS sg13_lv_nmos w=0.90u l=0.13u

* output keeper
XN9 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP6 QB Q VDD VDD sg13_lv_pmos w=1.15u l=0.13u
XN10 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.40u
XP7 Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.40u
.ends
