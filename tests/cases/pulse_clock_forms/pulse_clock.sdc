# one clock for the pulse after each CLK edge, so that each pulse takes the delays of its own arc
# no edge shift, because the propagated latency already carries the pulse width
create_generated_clock -name p_rise -source [get_ports CLK] -master_clock clk \
    -edges {1 1 3} [get_pins gen/P]
create_generated_clock -name p_fall -source [get_ports CLK] -master_clock clk \
    -edges {2 2 4} -add [get_pins gen/P]
set_propagated_clock [get_clocks {p_rise p_fall}]
