# chain clocks at 125 MHz, one pulse a CLK edge, 250 Mbit/s a chain
foreach chain {cd ep} {
    create_clock -name clk_$chain -period 8.0 [get_ports clk_$chain]
}

# each generator output carries two pulse clocks, one after each CLK edge; the
# rise and fall of a pulse come from PGEN_DE's edge arcs at the P net's load,
# so the width is the characterised one and no edge shift is given
foreach chain {cd ep} {
    foreach generator {0 1 2 3} {
        set pin [get_pins gen_${chain}_$generator/P]
        create_generated_clock -name p_${chain}_${generator}_rise -source [get_ports clk_$chain] \
            -master_clock clk_$chain -edges {1 1 3} $pin
        create_generated_clock -name p_${chain}_${generator}_fall -source [get_ports clk_$chain] \
            -master_clock clk_$chain -edges {2 2 4} -add $pin
    }
}
set_propagated_clock [all_clocks]

# serial data changes 1 to 2 ns after the rising edge of its chain clock
foreach chain {cd ep} {
    set_input_delay -clock clk_$chain -max 2.0 [get_ports d_$chain]
    set_input_delay -clock clk_$chain -min 1.0 [get_ports d_$chain]
    set_output_delay -clock clk_$chain 1.0 [get_ports q_$chain]
}
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
