#!/usr/bin/env tclsh
# usage: tclsh block/hold_rule.tcl CORNER:JSON ...
# JSON is OpenSTA's report_checks -path_delay min -format json into the latch D pins

package require json

namespace eval hold_rule {}

proc hold_rule::read_checks {path} {
    if {![file readable $path]} {
        error "no timing report $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {[catch {json::json2dict $text} report]} {
        error "$path is not a timing report: $report"
    }
    if {![dict exists $report checks] || ![llength [dict get $report checks]]} {
        error "$path holds no check"
    }
    return [dict get $report checks]
}

proc hold_rule::last_arrival {check key} {
    if {![dict exists $check $key] || ![llength [dict get $check $key]]} {
        error "a check to [dict get $check endpoint] has no $key"
    }
    set arrival [dict get [lindex [dict get $check $key] end] arrival]
    if {![string is double -strict $arrival]} {
        error "a check to [dict get $check endpoint] has an arrival of $arrival"
    }
    return $arrival
}

# one row for each latch D and pulse clock that captures it: the least data
# arrival, the launching pulse's rise and the capturing pulse's rise and fall (s)
proc hold_rule::rows {checks} {
    set groups [dict create]
    foreach check $checks {
        foreach key {endpoint target_clock target_clock_edge source_clock data_arrival_time} {
            if {![dict exists $check $key]} {
                error "a check without $key"
            }
        }
        set key [list [dict get $check endpoint] [dict get $check target_clock]]
        set arrival [dict get $check data_arrival_time]
        if {![string is double -strict $arrival]} {
            error "a check to [dict get $check endpoint] has a data arrival of $arrival"
        }
        set capture [last_arrival $check target_clock_path]
        set edge [dict get $check target_clock_edge]
        if {$edge ni {rise fall}} {
            error "a check to [dict get $check endpoint] against a $edge edge"
        }
        set row [expr {[dict exists $groups $key] ? [dict get $groups $key] : [dict create]}]
        dict set row capture_$edge $capture
        if {![dict exists $row arrival] || $arrival < [dict get $row arrival]} {
            dict set row arrival $arrival
            dict set row source [dict get $check source_clock]
            # a pulse that launches has its P on the source clock path; a port has none
            set launch {}
            if {[string match p_* [dict get $check source_clock]]} {
                set launch [last_arrival $check source_clock_path]
            }
            dict set row launch $launch
        }
        dict set groups $key $row
    }
    set rows {}
    dict for {key row} $groups {
        lassign $key endpoint clock
        foreach edge {rise fall} {
            if {![dict exists $row capture_$edge]} {
                error "no check of $endpoint against the $edge of $clock"
            }
        }
        lappend rows [dict merge [dict create endpoint $endpoint clock $clock] $row]
    }
    return $rows
}

# the least delay from the launching pulse must exceed the capturing pulse's width
# plus the skew of its rise after the launching one; the slack is the difference,
# which equals the least arrival less the capturing pulse's fall
proc hold_rule::judge {row} {
    set pulse [expr {[dict get $row capture_fall] - [dict get $row capture_rise]}]
    set slack [expr {[dict get $row arrival] - [dict get $row capture_fall]}]
    set launch [dict get $row launch]
    if {$launch eq ""} {
        set delay {}
        set skew {}
    } else {
        set delay [expr {[dict get $row arrival] - $launch}]
        set skew [expr {[dict get $row capture_rise] - $launch}]
    }
    return [dict create pulse $pulse slack $slack delay $delay skew $skew]
}

proc hold_rule::ps {value} {
    if {$value eq ""} {
        return "-"
    }
    return [format %.1f [expr {$value * 1e12}]]
}

proc hold_rule::main {arguments} {
    if {![llength $arguments]} {
        error "usage: hold_rule.tcl CORNER:JSON ..."
    }
    set failed 0
    foreach argument $arguments {
        if {![regexp {^([^:]+):(.+)$} $argument -> corner path]} {
            error "not CORNER:JSON: $argument"
        }
        set least {}
        foreach row [lsort -dictionary -index 1 [rows [read_checks $path]]] {
            set figures [judge $row]
            set slack [dict get $figures slack]
            puts [format "%-6s %-18s %-14s %-14s delay %7s  pulse %7s  skew %7s  slack %7s ps%s" \
                $corner [dict get $row endpoint] [dict get $row clock] [dict get $row source] \
                [ps [dict get $figures delay]] [ps [dict get $figures pulse]] [ps [dict get $figures skew]] \
                [ps $slack] [expr {$slack < 0 ? "  VIOLATED" : ""}]]
            if {$slack < 0} {
                incr failed
            }
            if {$least eq "" || $slack < $least} {
                set least $slack
            }
        }
        puts "least hold-rule slack at $corner: [ps $least] ps"
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hold_rule::main $argv} failed]} {
        puts stderr "hold_rule: $failed"
        exit 1
    }
    exit [expr {$failed ? 1 : 0}]
}
