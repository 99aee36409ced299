# width carried by the edge shift
create_generated_clock -name p -source [get_ports CLK] -master_clock clk \
    -edges {1 1 2} -edge_shift {0 0.125 0} [get_pins gen/P]
set_propagated_clock [get_clocks p]
