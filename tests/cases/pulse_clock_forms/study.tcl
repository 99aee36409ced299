set study_dir [file dirname [file normalize [info script]]]

proc load_form {form} {
    global study_dir
    read_liberty [file join $study_dir storage.lib]
    read_liberty [file join $study_dir pgen_de_$form.lib]
    read_verilog [file join $study_dir pulse_pair.v]
    link_design pulse_pair
    sdc clock.sdc
}

proc sdc {name} {
    global study_dir
    source [file join $study_dir $name]
}

proc report_case {name} {
    puts "== case $name"
    report_clock_properties
    foreach endpoint {launch/D capture/D} {
        foreach min_max {min max} {
            foreach edge {rise fall} {
                puts "-- $endpoint $min_max $edge"
                report_checks -${edge}_to $endpoint -path_delay $min_max \
                    -group_path_count 4 -format full_clock_expanded -digits 3
            }
        }
    }

    # data arriving inside the pulse after the falling CLK edge
    foreach delay {4.24 4.29} {
        puts "-- borrow $delay"
        set_input_delay -max $delay -clock clk [get_ports D]
        foreach endpoint {launch/D capture/D} {
            report_checks -rise_to $endpoint -path_delay max \
                -group_path_count 4 -format full_clock_expanded -digits 3
        }
    }
    set_input_delay -max 1.0 -clock clk [get_ports D]

    puts "-- pulse width"
    report_check_types -min_pulse_width -verbose -digits 3 -max_count 8
    puts "-- setup"
    check_setup -verbose
    puts "== end $name"
}

proc remove_pulse_clocks {} {
    foreach clock [get_clocks -quiet {p p_rise p_fall}] {
        delete_generated_clock $clock
    }
}

proc run_form {form} {
    load_form $form
    report_case liberty
    foreach case {pulse_clock_shift pulse_clock_shift_ideal pulse_clock_single pulse_clock} {
        sdc $case.sdc
        report_case $case
        remove_pulse_clocks
        set_propagated_clock [get_clocks clk]
    }
}
