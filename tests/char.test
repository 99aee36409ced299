package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
foreach part {measure corners deck pool search trials liberty} {
    source [file join $root char $part.tcl]
}

proc case {name} {
    return [wave::read [file join $::cases $name]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# crossings and edges

test delay_and_slew {delay at 50% and slew from 80 to 20% of a falling output} {
    lassign [trials::edge [case edge.txt] 1.2 a rise y fall 0] delay slew
    list [near $delay 0.1 1e-9] [near $slew 0.12 1e-9]
} {1 1}

test crossing_just_over {an output 0.1 mV over VDD/2 crosses} {
    set wave [case just_over.txt]
    expr {[wave::cross [wave::vector $wave time] [wave::vector $wave v(y)] 0.6 rise] ne ""}
} 1

test crossing_just_under {an output 0.1 mV under VDD/2 does not cross} {
    set wave [case just_under.txt]
    wave::cross [wave::vector $wave time] [wave::vector $wave v(y)] 0.6 rise
} {}

test falling_just_over {a fall through VDD/2 counts on the way down} {
    set wave [case just_over.txt]
    expr {[wave::cross [wave::vector $wave time] [wave::vector $wave v(y)] 0.6 fall] ne ""}
} 1

test falling_just_under {a peak under VDD/2 has no fall through it} {
    set wave [case just_under.txt]
    wave::cross [wave::vector $wave time] [wave::vector $wave v(y)] 0.6 fall
} {}

test slew_short_of_80 {an output that stops short of 80% has no slew} -body {
    set wave [case short_swing.txt]
    wave::slew [wave::vector $wave time] [wave::vector $wave v(y)] 1.2 rise 0
} -returnCodes error -match glob -result {*never crosses 0.96*}

test output_before_input {an output that switches before its input is an error} -body {
    trials::edge [case edge.txt] 1.2 y fall a rise 0
} -returnCodes error -match glob -result {*never crosses*}

test charge {1 uA over 0.2 ns is 0.2 fC} {
    set wave [case edge.txt]
    near [wave::charge [wave::vector $wave time] [wave::vector $wave i(va)] 0 2e-9] 0.2e-15 1e-21
} 1

# waveform files that must fail

foreach {name file pattern} {
    missing no_such_file.txt {*no waveform file*}
    non_number non_number.txt {*not a number*}
    short_row short_row.txt {*2 values for 3 vectors*}
    backwards backwards.txt {*time runs backwards*}
    no_header no_header.txt {*not a vector header*}
} {
    test wave_$name "a $name waveform fails" -body {
        case $file
    } -returnCodes error -match glob -result $pattern
}

test missing_vector {a vector that was not saved fails} -body {
    wave::vector [case edge.txt] v(q)
} -returnCodes error -match glob -result {*no vector v(q)*}

# ngspice logs

test log_error {a log with a failed time step is a failure} {
    pool::log_problem [file join $cases error.log]
} {log says: doAnalyses: TRAN:  Timestep too small; time = 5.5e-09, timestep = 2.5e-24: trouble with node "vp#branch"}

test log_cut {a log without ngspice's normal end is a failure} {
    pool::log_problem [file join $cases cut.log]
} {log has no normal end}

test log_missing {a missing log is a failure} {
    pool::log_problem [file join $cases none.log]
} {no log}

test session_error {an error in a session's output is found} {
    pool::output_problem "ngspice 43 -> wrdata trial1.txt v(q)\nError: no such vector q\nflick-done-2"
} {Error: no such vector q}

test session_step {a failed time step in a session's output is found} {
    pool::output_problem "doAnalyses: TRAN:  Timestep too small; time = 5.5e-09\nflick-done-3"
} {doAnalyses: TRAN:  Timestep too small; time = 5.5e-09}

test session_clean {a session's output without an error passes} {
    pool::output_problem "ngspice 12 -> tran 1e-12 4e-09 0 1e-11\nNo. of Data Rows : 412\nflick-done-4"
} {}

test log_clean {a clean log passes} {
    pool::log_problem [file join $cases clean.log]
} {}

# netlists and corners

test missing_netlist {a missing netlist fails} -body {
    deck::ports [file join $cases INV_1.spice] INV_1
} -returnCodes error -match glob -result {no netlist*}

test netlist_ports {ports come in the order of the subcircuit line} {
    deck::ports [file join $root cells INV_1 INV_1.cdl] INV_1
} {A Y VDD VSS}

test netlist_wrong_cell {a netlist without the cell fails} -body {
    deck::ports [file join $root cells INV_1 INV_1.cdl] INV_4
} -returnCodes error -match glob -result {*has no subcircuit INV_4}

test corners {the corner tables of a specification are read} {
    corners::read [file join $cases corners.toml]
} {{name typ_1p20V_25C process tt vdd 1.2 temp 25}}

test corner_process {an unknown process fails} -body {
    corners::read [file join $cases corner_nokit.toml]
} -returnCodes error -match glob -result {*unknown process nokit}

test corner_garbled {an unreadable corner line fails} -body {
    corners::read [file join $cases corner_garbled.toml]
} -returnCodes error -match glob -result {*unreadable line*}

test corner_file_missing {a missing specification fails} -body {
    corners::read [file join $cases none.toml]
} -returnCodes error -match glob -result {no specification file*}

# sources

test ramp {a 20 to 80% slew of 60 ps is a full ramp of 100 ps} {
    near [deck::ramp 60e-12] 100e-12 1e-18
} 1

test pulse_points {a pulse with room between its ramps} {
    set expected {0 0 9.5e-10 0 1.05e-09 1.0 1.95e-09 1.0 2.05e-09 0 1000 0}
    set same 1
    foreach value [deck::pwl 1.0 0 {{1e-9 60e-12} {2e-9 60e-12}}] wanted $expected {
        if {$value eq "" || $wanted eq "" || ![near $value $wanted 1e-18]} { set same 0 }
    }
    set same
} 1

test pulse_triangle {a pulse narrower than its ramps peaks where they meet} {
    set points [deck::pwl 1.0 0 {{1e-9 60e-12} {1.05e-9 60e-12}}]
    list [llength $points] [near [lindex $points 4] 1.025e-9 1e-18] [near [lindex $points 5] 0.75 1e-9]
} {10 1 1}

test edges_out_of_order {an edge that starts before the last one ended fails} -body {
    deck::pwl 1.0 0 {{1e-9 60e-12} {0.5e-9 60e-12} {2e-9 60e-12}}
} -returnCodes error -match glob -result {*cannot be drawn*}

# bisection

proc threshold_trial {threshold value} {
    return [expr {$value >= $threshold}]
}

test bisection {eight steps find a boundary to within a 256th of the bracket} {
    lassign [search::bisect {threshold_trial 0.1234} 0.0 0.256 8] lower upper
    list [expr {$lower < 0.1234 && 0.1234 <= $upper}] [near [expr {$upper - $lower}] 0.001 1e-12]
} {1 1}

test bracket_all_work {a bracket that works at both ends is an error} -body {
    search::bisect {threshold_trial -1.0} 0.0 0.256 8
} -returnCodes error -match glob -result {*holds no boundary*}

test bracket_none_work {a bracket that fails at both ends is an error} -body {
    search::bisect {threshold_trial 1.0} 0.0 0.256 8
} -returnCodes error -match glob -result {*holds no boundary*}

test bracket_empty {an empty bracket is an error} -body {
    search::bisect {threshold_trial 0.1} 0.2 0.2 8
} -returnCodes error -match glob -result {empty bracket*}

test bisection_steps {a bisection runs exactly its bracket ends and its steps} {
    set ::count 0
    proc counting {value} { incr ::count; expr {$value >= 0.05} }
    search::bisect counting 0.0 0.1 8
    set ::count
} 10

test worse_first {the worse constraint is the greater, first given} {
    search::worse 0.12 0.08
} 0.12

test worse_second {the worse constraint is the greater, second given} {
    search::worse 0.08 0.12
} 0.12

test worse_negative {of two negative holds the worse is the nearer zero} {
    search::worse -0.035 -0.054
} -0.035

test worse_rows_mixed {tables are combined entry by entry, each way round} {
    set rows [liberty::worse_rows {{0.1 0.3}} {{0.2 0.1}}]
    list [near [lindex $rows 0 0] 0.204 1e-12] [near [lindex $rows 0 1] 0.306 1e-12]
} {1 1}

test shipped_negative {a negative boundary moves towards zero} {
    near [search::shipped -0.050] -0.049 1e-12
} 1

test capacitance_middle {a pin capacitance is the middle of its range, either order} {
    list [liberty::pin_capacitance {0.006 0.008 0.007}] [liberty::pin_capacitance {0.008 0.006}]
} {0.007 0.007}

test capacitance_none {no capacitance figure is an error} -body {
    liberty::pin_capacitance {}
} -returnCodes error -result {no capacitance figure}

# trial verdicts

test stand_just_under {an output that must stand and rises to 0.1 mV under VDD/2 works} {
    set wave [case just_under.txt]
    dict get [trials::judge [wave::vector $wave time] [wave::vector $wave v(y)] 1.2 0 0 0 3e-9 {}] works
} 1

test stand_just_over {an output that must stand and rises 0.1 mV over VDD/2 is disturbed} {
    set wave [case just_over.txt]
    dict get [trials::judge [wave::vector $wave time] [wave::vector $wave v(y)] 1.2 0 0 0 3e-9 {}] works
} 0

test change_and_return {an output that changes and comes back is disturbed} {
    set wave [case just_over.txt]
    dict get [trials::judge [wave::vector $wave time] [wave::vector $wave v(y)] 1.2 1 1 0 3e-9 [list $wave a rise]] works
} 0

test change_reaches_rail {an output that must change and reaches 95.1% of VDD works} {
    set times {0 1e-9 2e-9 3e-9}
    dict get [trials::judge $times {0 1.1412 1.1412 1.1412} 1.2 1 1 0 3e-9 [list {time {0 1e-9 2e-9 3e-9} v(a) {0 1.2 1.2 1.2}} a rise]] works
} 1

test change_short_of_rail {an output that must change and stops at 94.9% of VDD is disturbed} {
    set times {0 1e-9 2e-9 3e-9}
    dict get [trials::judge $times {0 1.1388 1.1388 1.1388} 1.2 1 1 0 3e-9 [list {time {0 1e-9 2e-9 3e-9} v(a) {0 1.2 1.2 1.2}} a rise]] works
} 0

test pushout_under {a delay 0.9% over its reference works} {
    trials::verdict {works 1 delay 100.9e-12 reference 100e-12}
} 1

test pushout_over {a delay 1.1% over its reference is disturbed} {
    trials::verdict {works 1 delay 101.1e-12 reference 100e-12}
} 0

test no_reference {a change with no reference delay is an error} -body {
    trials::verdict {works 1 delay 100e-12 reference {}}
} -returnCodes error -match glob -result {*no reference delay}

test reference_double {a trial's reference is at twice its separation} {
    near [trials::reference_value 0.1e-9] 0.2e-9 1e-18
} 1

test reference_least {a short trial's reference is at least 50 ps further} {
    list [near [trials::reference_value 0.01e-9] 0.06e-9 1e-18] [near [trials::reference_value -0.03e-9] 0.02e-9 1e-18]
} {1 1}

test reference_most {a long trial's reference is at most 400 ps further} {
    near [trials::reference_value 0.6e-9] 1.0e-9 1e-18
} 1

test stand_needs_no_reference {an output that only stands needs no reference} {
    trials::verdict {works 1 delay {} reference {}}
} 1

cleanupTests
