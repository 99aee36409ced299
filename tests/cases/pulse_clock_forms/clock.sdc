create_clock -name clk -period 8 [get_ports CLK]
set_propagated_clock [get_clocks clk]
set_input_delay -max 1.0 -clock clk [get_ports D]
set_input_delay -min 0.5 -clock clk [get_ports D]
