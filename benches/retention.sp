DFFCD_1 holding 0 and then 1 for 2 us each with P low while D toggles at 250 MHz

vvdd vdd 0 {vdd}

* CLK through INV_4, a rising edge at 3 ns stores 0 and a falling edge at 2009 ns stores 1
vclk clk_n 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 2009n 0 2009.05n {vdd})

* data through INV_1, 0 at the first edge and 1 at the second, toggling every 2 ns from
* 7 to 2007 ns and from 2013 to 4013 ns, once Q has settled; the three sources are in series
vdata d_n data_1 pwl(0 {vdd} 2007n {vdd} 2007.05n 0)
vtoggle_0 toggle_1 data_1 pulse(0 {vdd} 7n 50p 50p 1.95n 4n 500)
vtoggle_1 toggle_1 0 pulse(0 {vdd} 2013n 50p 50p 1.95n 4n 500)

xdrvd d_n d vdd 0 INV_1
xclk_a clk_n clk vdd 0 INV_1
xclk_b clk_n clk vdd 0 INV_1
xclk_c clk_n clk vdd 0 INV_1
xclk_d clk_n clk vdd 0 INV_1
xgen clk p vdd 0 PGEN_DE
xdut d p q vdd 0 DFFCD_1
cwire p 0 4f

* the other three bits of the rated load as the capacitance of their P pins (6.6 fF each
* in the typical Liberty), because P stays low in the holds; with the bits in place Q was
* the same within 0.1 mV at both corners and the run was slower
cbits p 0 19.9f

xload_1 q load_1 vdd 0 INV_1
xload_2 q load_2 vdd 0 INV_1
xload_3 q load_3 vdd 0 INV_1
xload_4 q load_4 vdd 0 INV_1
xload_5 q load_5 vdd 0 INV_1
xload_6 q load_6 vdd 0 INV_1
xload_7 q load_7 vdd 0 INV_1
xload_8 q load_8 vdd 0 INV_1
xload_9 q load_9 vdd 0 INV_1
xload_10 q load_10 vdd 0 INV_1
xload_11 q load_11 vdd 0 INV_1
xload_12 q load_12 vdd 0 INV_1
xload_13 q load_13 vdd 0 INV_1
xload_14 q load_14 vdd 0 INV_1

* Q starts high, so that the first edge captures 0 rather than finding it
.ic v(q)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 4015n

let p = v(p)
let q = v(q)
let d = v(d)
wrdata retention.dat d p q v(vdd)
meas tran q_high_least min v(q) from=2013n to=4015n
meas tran q_low_greatest max v(q) from=7n to=2009n
.endc

.end
