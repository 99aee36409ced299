PGEN_DE at its rated P load, CLK from INV_4 and from a 300 ps edge

vvdd vdd 0 {vdd}

* CLK through INV_4, rising at 1, 9, 17, 25 and 33 ns and falling at 5, 13, 21 and 29 ns
vclkn clkn_inv4 0 pulse({vdd} 0 1n 50p 50p 3.95n 8n)
xinv4a clkn_inv4 clk_inv4 vdd 0 INV_1
xinv4b clkn_inv4 clk_inv4 vdd 0 INV_1
xinv4c clkn_inv4 clk_inv4 vdd 0 INV_1
xinv4d clkn_inv4 clk_inv4 vdd 0 INV_1
xgen_inv4 clk_inv4 p_inv4 vdd 0 PGEN_DE

* CLK at the max_transition, 300 ps from 10 to 90 %, so a full ramp of 375 ps
vclk_slow clk_slow 0 pulse(0 {vdd} 1n 375p 375p 3.625n 8n)
xgen_slow clk_slow p_slow vdd 0 PGEN_DE

* rated load, four bits storing 0, 0, 1 and 1
xbit_inv4_0 0 p_inv4 q_inv4_0 vdd 0 DFFCD_1
xbit_inv4_1 0 p_inv4 q_inv4_1 vdd 0 DFFCD_1
xbit_inv4_2 vdd p_inv4 q_inv4_2 vdd 0 DFFCD_1
xbit_inv4_3 vdd p_inv4 q_inv4_3 vdd 0 DFFCD_1
xbit_slow_0 0 p_slow q_slow_0 vdd 0 DFFCD_1
xbit_slow_1 0 p_slow q_slow_1 vdd 0 DFFCD_1
xbit_slow_2 vdd p_slow q_slow_2 vdd 0 DFFCD_1
xbit_slow_3 vdd p_slow q_slow_3 vdd 0 DFFCD_1

* 20 um of wire at 0.173 fF/um, the signal wire capacitance (set_wire_rc -signal)
* of the ihp-sg13g2 platform in OpenROAD-flow-scripts
cwire_inv4 p_inv4 0 3.46f
cwire_slow p_slow 0 3.46f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a 5 ps step keeps the widths within 0.2 ps of a 1 ps step in a fifth of the time;
* a 2 ps step stopped at 17 ns with "timestep too small" at the typical corner
tran 5p 33.5n

let clk = v(clk_inv4)
let p = v(p_inv4)
wrdata pgen_de_inv4.dat clk p v(vdd)
let clk = v(clk_slow)
let p = v(p_slow)
wrdata pgen_de_slow_clk.dat clk p v(vdd)
.endc

.end
