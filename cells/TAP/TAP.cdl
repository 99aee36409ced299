.subckt TAP VDD VSS
.ends
