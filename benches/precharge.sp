Precharge of X in DFFEPDCO_1 after a discharge, with D high and Q stored 0

vvdd vdd 0 {vdd}
vd d 0 {vdd}

* one pulse of 200 ps at VDD/2 with 20 ps edges, then P stays low for more than
* twice the 3.8 ns that a 125 MHz double-edge clock leaves before the next pulse
vp p 0 pwl(0 0 1n 0 1.02n {vdd} 1.2n {vdd} 1.22n 0)

xdut d p q vdd 0 DFFEPDCO_1

* FO14, fourteen INV_1 inputs
cload q 0 25.5f

.ic v(q)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 10n

let x = v(xdut.x)
wrdata precharge.dat v(p) x v(q) v(vdd)

* the same time by ngspice's own measure, for comparison with the post script
let supply = v(vdd)
let half = supply[0] / 2
let restored = supply[0] * 0.95
meas tran x_restore_meas trig v(p) val=$&half fall=1 targ v(xdut.x) val=$&restored rise=1
.endc

.end
