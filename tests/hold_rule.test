package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases hold_rule]
set script [file join $root block hold_rule.tcl]
source $script

proc figures {name} {
    global cases
    set row [lindex [hold_rule::rows [hold_rule::read_checks [file join $cases $name]]] 0]
    set figures [hold_rule::judge $row]
    set result {}
    foreach key {delay pulse skew slack} {
        lappend result [hold_rule::ps [dict get $figures $key]]
    }
    return $result
}

proc run {args} {
    global script
    set status [catch {exec tclsh $script {*}$args} output]
    return $status
}

test just_held {D changes 0.1 ps after the longest pulse ends: held} {
    figures just_held.json
} {130.1 130.0 0.0 0.1}

test just_violated {D changes 0.1 ps before the pulse ends: violated} {
    figures just_violated.json
} {129.9 130.0 0.0 -0.1}

test script_held {the script passes a block that holds} {
    run typ:[file join $cases just_held.json]
} 0

test script_violated {the script fails a block with one violation} {
    run typ:[file join $cases just_violated.json]
} 1

test least_second {the least arrival is kept when it comes second} {
    lindex [figures least_second.json] 3
} 30.0

test least_first {the least arrival is kept when it comes first} {
    lindex [figures least_first.json] 3
} 30.0

test skew {a capture pulse 20 ps after the launching one adds 20 ps of skew} {
    figures skew.json
} {300.0 130.0 20.0 150.0}

test port {a path from a port has no launching pulse} {
    figures port.json
} {- 130.0 - 470.0}

test one_edge {a D checked against one edge of its pulse only is an error} -body {
    figures one_edge.json
} -returnCodes error -match glob -result {no check of bit_1/D against the fall of p_0_rise}

test garbled {a garbled report fails} -body {
    figures garbled.json
} -returnCodes error -match glob -result {*is not a timing report*}

test empty {a report with no check fails} -body {
    figures empty.json
} -returnCodes error -match glob -result {*holds no check}

test missing {a missing report fails} -body {
    figures none.json
} -returnCodes error -match glob -result {no timing report*}

test no_arrival {a check without its data arrival fails} -body {
    figures no_arrival.json
} -returnCodes error -match glob -result {a check without data_arrival_time}

test script_missing {the script fails on a missing report} {
    run typ:none.json
} 1

test script_no_corner {the script fails on an argument without a corner} {
    run [file join $cases just_held.json]
} 1

cleanupTests
