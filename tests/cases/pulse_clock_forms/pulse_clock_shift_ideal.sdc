# width carried by the edge shift, every clock ideal
unset_propagated_clock [get_clocks clk]
create_generated_clock -name p -source [get_ports CLK] -master_clock clk \
    -edges {1 1 2} -edge_shift {0 0.125 0} [get_pins gen/P]
