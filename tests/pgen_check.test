package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pgen_check]
set script [file join $root char pgen_check.tcl]

proc run_case {name} {
    global cases script
    set status [catch {exec tclsh $script [file join $cases lib] [file join $cases $name] typ_1p20V_25C} output]
    return [list $status $output]
}

test interpolation {the Liberty is read at 225 ps and the last load} {
    source $script
    set figures [pgen_check::liberty_figures [file join $cases lib flick_typ_1p20V_25C.lib]]
    set result {}
    foreach name {delay_rise_slow_clk_ps width_rise_slow_clk_ps delay_fall_slow_clk_ps width_fall_slow_clk_ps} {
        lappend result [format %.2f [dict get $figures $name]]
    }
    set result
} {280.00 130.00 210.00 140.00}

test edges_kept_apart {the rising and falling edge arcs give their own figures} {
    set figures [pgen_check::liberty_figures [file join $cases lib flick_typ_1p20V_25C.lib]]
    expr {[dict get $figures delay_rise_slow_clk_ps] != [dict get $figures delay_fall_slow_clk_ps]}
} 1

test bench_mean {repeated figures of the bench are averaged} {
    set figures [pgen_check::bench_figures [file join $cases agree typ_1p20V_25C post.log]]
    format %.2f [dict get $figures width_rise_slow_clk_ps]
} 133.25

test within_tolerance {figures within 5 ps or 5% agree} {
    set liberty {delay_rise_slow_clk_ps 280.0 width_rise_slow_clk_ps 135.0}
    set bench {delay_rise_slow_clk_ps 285.0 width_rise_slow_clk_ps 130.0}
    lindex [pgen_check::compare $liberty $bench] 0
} 0

test just_past_tolerance {a width 5% and 0.1 ps from the bench differs} {
    set liberty {width_rise_slow_clk_ps 135.0}
    set bench {width_rise_slow_clk_ps 128.5}
    lindex [pgen_check::compare $liberty $bench] 0
} 1

test just_past_absolute {a short width 5.1 ps from the bench differs} {
    list [lindex [pgen_check::compare {width_rise_slow_clk_ps 50.0} {width_rise_slow_clk_ps 45.0}] 0] \
         [lindex [pgen_check::compare {width_rise_slow_clk_ps 50.0} {width_rise_slow_clk_ps 44.9}] 0]
} {0 1}

test relative_tolerance {a delay of 300 ps may be 15 ps off but not 15.5} {
    list [lindex [pgen_check::compare {delay_rise_slow_clk_ps 315.0} {delay_rise_slow_clk_ps 300.0}] 0] \
         [lindex [pgen_check::compare {delay_rise_slow_clk_ps 315.5} {delay_rise_slow_clk_ps 300.0}] 0]
} {0 1}

test swapped_edge {a Liberty with its edge arcs swapped differs from the bench} {
    set liberty {delay_rise_slow_clk_ps 210.0 delay_fall_slow_clk_ps 280.0}
    set bench {delay_rise_slow_clk_ps 280.0 delay_fall_slow_clk_ps 210.0}
    lindex [pgen_check::compare $liberty $bench] 0
} 2

test script_agree {the script passes a bench that agrees} {
    lindex [run_case agree] 0
} 0

test script_apart {the script fails a width 6.5 ps away, past 5% of it} {
    lindex [run_case apart] 0
} 1

test script_garbled {a garbled bench line fails} -body {
    run_case garbled
} -match glob -result {1 *unreadable line*}

test script_missing {a missing bench output fails} -body {
    run_case none
} -match glob -result {1 *no bench output*}

test missing_figure {a bench without one of the figures fails} -body {
    pgen_check::compare {delay_fall_slow_clk_ps 210.0} {delay_rise_slow_clk_ps 280.0}
} -returnCodes error -result {the bench printed no delay_fall_slow_clk_ps}

test slew_outside {a slew outside the table fails} -body {
    pgen_check::at_slew {index_1 {0.02 0.2} index_2 {0.001 0.03} rows {{1 2} {3 4}}} 0.225
} -returnCodes error -match glob -result {*outside*}

cleanupTests
