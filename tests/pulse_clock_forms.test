package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval forms {
    variable dir [file join $::root tests cases pulse_clock_forms]
    variable tolerance 0.0005
}

proc forms::run {script {tool sta}} {
    set exe [auto_execok $tool]
    if {$exe eq ""} {
        error "$tool is not on PATH"
    }
    exec {*}$exe -no_init -exit $script 2>@1
}

# case -> section -> list of reports, each a list of lines
proc forms::parse {text} {
    set data {}
    set case ""
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^== case (\S+)$} $line - name]} {
            if {$case ne ""} {
                error "case $name opens inside case $case"
            }
            set case $name
            set section ""
            dict set data $case {}
            continue
        }
        if {[regexp {^== end (\S+)$} $line - name]} {
            if {$name ne $case} {
                error "end of case $name without its start"
            }
            set case ""
            continue
        }
        if {$case eq ""} {
            continue
        }
        if {[regexp {^-- (.+)$} $line - section]} {
            dict set data $case $section {}
            continue
        }
        if {$section eq ""} {
            continue
        }
        set reports [dict get $data $case $section]
        if {[llength $reports] == 0 || [regexp {^(Startpoint:|Pin: |No paths found)} $line]} {
            lappend reports [list $line]
        } else {
            lset reports end [concat [lindex $reports end] [list $line]]
        }
        dict set data $case $section $reports
    }
    if {$case ne ""} {
        error "case $case is not closed"
    }
    if {[dict size $data] == 0} {
        error "no case in the sta output"
    }
    return $data
}

proc forms::reports {data case section} {
    if {![dict exists $data $case]} {
        error "no case $case"
    }
    if {![dict exists $data $case $section]} {
        error "no section '$section' in case $case"
    }
    dict get $data $case $section
}

# the one report that holds every line pattern given
proc forms::pick {reports args} {
    set found {}
    foreach report $reports {
        set all 1
        foreach pattern $args {
            if {[lsearch -regexp $report $pattern] < 0} {
                set all 0
                break
            }
        }
        if {$all} {
            lappend found $report
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] reports match {$args}"
    }
    lindex $found 0
}

# the first group of the one line that matches
proc forms::value {report pattern} {
    set values {}
    foreach line $report {
        if {[regexp $pattern $line - value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "[llength $values] lines match {$pattern}"
    }
    lindex $values 0
}

proc forms::near {value expected} {
    variable tolerance
    expr {abs($value - $expected) <= $tolerance}
}

proc forms::figure {case section clock pattern args} {
    set report [pick [reports [edge] $case $section] "^Endpoint: .*clocked by $clock\\)" {*}$args]
    value $report $pattern
}

proc forms::edge {} {
    variable edge_status
    variable edge_output
    if {$edge_status} {
        error "sta run of edge.tcl failed: $edge_output"
    }
    parse $edge_output
}

set forms::edge_status [catch {forms::run [file join $forms::dir edge.tcl]} forms::edge_output]

set arrival_rise {([0-9.]+) \^ capture/P }
set arrival_fall {([0-9.]+) v capture/P }
set slack {^ +(-?[0-9.]+) +slack }
set width {^ +([0-9.]+) +actual pulse width}

# edge arcs with the pulse clock pair, the form that ships

test p_rise_after_rising_clk {P rises at the latch 215 ps after a rising CLK edge} {
    forms::near [forms::figure pulse_clock {capture/D min fall} p_rise $arrival_rise] 0.215
} 1

test p_fall_after_rising_clk {P falls at the latch 340 ps after a rising CLK edge} {
    forms::near [forms::figure pulse_clock {capture/D min rise} p_rise $arrival_fall] 0.340
} 1

test p_rise_after_falling_clk {P rises at the latch 150 ps after a falling CLK edge} {
    forms::near [forms::figure pulse_clock {capture/D min fall} p_fall $arrival_rise] 4.150
} 1

test p_fall_after_falling_clk {P falls at the latch 275 ps after a falling CLK edge} {
    forms::near [forms::figure pulse_clock {capture/D min rise} p_fall $arrival_fall] 4.275
} 1

test width_both_pulses {the latch sees a 125 ps pulse after either CLK edge} {
    set reports [forms::reports [forms::edge] pulse_clock {pulse width}]
    set widths {}
    foreach clock {p_rise p_fall} {
        set report [forms::pick $reports {^Pin: capture/P$} "clock $clock \\(rise edge\\)"]
        lappend widths [forms::near [forms::value $report $width] 0.125]
    }
    set widths
} {1 1}

test hold_rising_d {a rising D is held against the fall of the same pulse, slack 45 ps} {
    set report [forms::pick [forms::reports [forms::edge] pulse_clock {capture/D min rise}] \
        {^Endpoint: .*clocked by p_rise\)} {clock p_rise \(fall edge\)}]
    forms::near [forms::value $report $slack] 0.045
} 1

test hold_falling_d {a falling D is held against the rise of the same pulse, slack 25 ps} {
    set report [forms::pick [forms::reports [forms::edge] pulse_clock {capture/D min fall}] \
        {^Endpoint: .*clocked by p_rise\)} {^ +[0-9.]+ +0\.215 \^ capture/P }]
    forms::near [forms::value $report $slack] 0.025
} 1

test setup_to_next_pulse {a rising D is set up to the next pulse, slack 3.800 and 3.930 ns} {
    list [forms::near [forms::figure pulse_clock {capture/D max rise} p_fall $slack] 3.800] \
        [forms::near [forms::figure pulse_clock {capture/D max rise} p_rise $slack] 3.930]
} {1 1}

test borrow_limit {at most 95 ps are borrowed, the pulse less the setup} {
    forms::near [forms::figure pulse_clock {capture/D max rise} p_fall {max time borrow +(-?[0-9.]+)}] 0.095
} 1

test port_setup {D from the port at 1 ns is set up to the pulse after the falling CLK edge} {
    forms::near [forms::figure pulse_clock {launch/D max rise} p_fall $slack] 3.150
} 1

test port_holds {D from the port at 0.5 ns holds 195 ps (rising) and 185 ps (falling)} {
    list [forms::near [forms::figure pulse_clock {launch/D min rise} p_rise $slack] 0.195] \
        [forms::near [forms::figure pulse_clock {launch/D min fall} p_rise $slack] 0.185]
} {1 1}

# weaknesses the document reports

test falling_d_setup_on_p_fall {a falling D is set up to the fall of P, not its rise (slack 3.935 ns)} {
    set report [forms::pick [forms::reports [forms::edge] pulse_clock {capture/D max fall}] \
        {^Endpoint: .*negative level-sensitive latch clocked by p_fall\)} {clock p_fall \(fall edge\)}]
    forms::near [forms::value $report $slack] 3.935
} 1

test borrow_not_passed_on {90 ps borrowed at the launch latch do not reach the next stage} {
    set borrowed [forms::figure pulse_clock {borrow 4.24} p_fall {actual time borrow +(-?[0-9.]+)} {Startpoint: D }]
    set next [forms::figure pulse_clock {borrow 4.24} p_rise $slack {Startpoint: launch }]
    list [forms::near $borrowed 0.090] [forms::near $next 3.930]
} {1 1}

test no_clock_without_sdc {the edge arcs alone leave both latches unclocked} {
    set reports [forms::reports [forms::edge] liberty setup]
    set report [lindex $reports 0]
    set at [lsearch -regexp $report {unclocked register/latch pins}]
    if {$at < 0} {
        error "no unclocked warning"
    }
    lsort [lrange $report $at+1 $at+2]
} {{  capture/P} {  launch/P}}

test shift_doubles_width {an edge shift of the width counts the pulse twice (250 ps)} {
    set report [forms::pick [forms::reports [forms::edge] pulse_clock_shift {pulse width}] {^Pin: capture/P$}]
    forms::near [forms::value $report $width] 0.250
} 1

# the parser and the run

set sample {== case one
-- capture/D min rise
Startpoint: launch (positive level-sensitive latch clocked by p)
Endpoint: capture (positive level-sensitive latch clocked by p)
   0.000    0.340 v capture/P (DFFCD_1)
            0.045   slack (MET)
== end one}

test parse_sample {a well-formed report is read} {
    set report [forms::pick [forms::reports [forms::parse $sample] one {capture/D min rise}] {clocked by p\)}]
    forms::value $report $slack
} 0.045

test near_inside {0.4 ps off is within the tolerance} {
    forms::near 0.2154 0.215
} 1

test near_outside {0.6 ps off is past the tolerance, either side} {
    list [forms::near 0.2156 0.215] [forms::near 0.2144 0.215]
} {0 0}

test truncated_output {output cut inside a case fails} -body {
    forms::parse [string range $sample 0 end-9]
} -returnCodes error -result {case one is not closed}

test empty_output {output with no case fails} -body {
    forms::parse "Error 340: cannot open"
} -returnCodes error -result {no case in the sta output}

test missing_section {a section that sta did not print fails} -body {
    forms::reports [forms::parse $sample] one {capture/D max rise}
} -returnCodes error -result {no section 'capture/D max rise' in case one}

test missing_line {a report without the figure's line fails} -body {
    set report [forms::pick [forms::reports [forms::parse $sample] one {capture/D min rise}] {clocked by p\)}]
    forms::value $report {actual time borrow +([0-9.]+)}
} -returnCodes error -result {0 lines match {actual time borrow +([0-9.]+)}}

test garbled_slack {a slack line that is not a number fails} -body {
    set garbled [string map {{0.045   slack} {n/a   slack}} $sample]
    set report [forms::pick [forms::reports [forms::parse $garbled] one {capture/D min rise}] {clocked by p\)}]
    forms::value $report $slack
} -returnCodes error -result "0 lines match {$slack}"

test ambiguous_report {two reports for one clock fail} -body {
    set twice [string map [list "== end one" "Startpoint: again\nEndpoint: x (clocked by p)\n== end one"] $sample]
    forms::pick [forms::reports [forms::parse $twice] one {capture/D min rise}] {clocked by p\)}
} -returnCodes error -result {2 reports match {{clocked by p\)}}}

test sta_missing {a missing sta fails} -body {
    forms::run [file join $forms::dir edge.tcl] sta_not_installed
} -returnCodes error -result {sta_not_installed is not on PATH}

test sta_error {an sta run that stops on an error fails} -body {
    forms::run [file join $forms::dir no_such_script.tcl]
} -returnCodes error -match glob -result {*cannot open*}

test sta_ran {the study of the edge arcs ran} {
    set forms::edge_status
} 0

cleanupTests
