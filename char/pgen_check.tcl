#!/usr/bin/env tclsh
# usage: tclsh char/pgen_check.tcl LIBDIR BENCHDIR CORNER...
# BENCHDIR holds signoff's run folders of the bench, CORNER/post.log

source [file join [file dirname [file normalize [info script]]] summary.tcl]

namespace eval pgen_check {
    # 10 to 90% time of the bench's slow CLK edge, as a 20 to 80% slew in ns
    variable slew [expr {0.300 * 0.6 / 0.8}]
    variable relative 0.05
    variable absolute 5.0
}

# figures printed by the bench, each name with the mean of its values
proc pgen_check::bench_figures {path} {
    if {![file readable $path]} {
        error "no bench output $path"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set sums [dict create]
    foreach line $lines {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: unreadable line: $line"
        }
        dict lappend sums $name $value
    }
    set figures [dict create]
    dict for {name values} $sums {
        dict set figures $name [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    return $figures
}

# a table at a slew and at its last load
proc pgen_check::at_slew {table slew} {
    return [summary::lookup $table $slew [lindex [dict get $table index_2] end]]
}

# delays of the pulse's rise and width after each CLK edge, in ps, from the Liberty
proc pgen_check::liberty_figures {path} {
    variable slew
    set library [liberty::read $path]
    set templates [liberty::templates $library]
    set cell {}
    foreach group [liberty::groups $library cell] {
        if {[lindex [dict get $group args] 0] eq "PGEN_DE"} {
            set cell $group
        }
    }
    if {$cell eq ""} {
        error "$path has no PGEN_DE"
    }
    set figures [dict create]
    foreach pin [liberty::groups $cell pin] {
        if {[lindex [dict get $pin args] 0] ne "P"} continue
        foreach timing [liberty::groups $pin timing] {
            set type [liberty::simple $timing timing_type]
            set edge [dict get {rising_edge rise falling_edge fall} $type]
            foreach name {cell_rise cell_fall} {
                set groups [liberty::groups $timing $name]
                if {[llength $groups] != 1} {
                    error "$path: PGEN_DE $type has [llength $groups] $name tables"
                }
                set value($name) [at_slew [liberty::table [lindex $groups 0] $templates] $slew]
            }
            dict set figures delay_${edge}_slow_clk_ps [expr {$value(cell_rise) * 1000.0}]
            dict set figures width_${edge}_slow_clk_ps [expr {($value(cell_fall) - $value(cell_rise)) * 1000.0}]
        }
    }
    foreach name {delay_rise_slow_clk_ps width_rise_slow_clk_ps delay_fall_slow_clk_ps width_fall_slow_clk_ps} {
        if {![dict exists $figures $name]} {
            error "$path: PGEN_DE has no figure for $name"
        }
    }
    return $figures
}

# one line a figure: name, Liberty, bench and whether they agree
proc pgen_check::compare {liberty bench} {
    variable relative
    variable absolute
    set lines {}
    set failed 0
    dict for {name expected} $liberty {
        if {![dict exists $bench $name]} {
            error "the bench printed no $name"
        }
        set measured [dict get $bench $name]
        set allowed [expr {max($relative * abs($measured), $absolute)}]
        set agree [expr {abs($expected - $measured) <= $allowed}]
        if {!$agree} {
            incr failed
        }
        lappend lines [format "%-24s Liberty %8.2f  bench %8.2f  %s" $name $expected $measured \
                           [expr {$agree ? "agree" : "DIFFER"}]]
    }
    return [list $failed $lines]
}

proc pgen_check::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: pgen_check.tcl LIBDIR BENCHDIR CORNER..."
    }
    set arguments [lassign $arguments libdir benchdir]
    set failed 0
    foreach corner $arguments {
        set liberty [liberty_figures [file join $libdir flick_$corner.lib]]
        set bench [bench_figures [file join $benchdir $corner post.log]]
        lassign [compare $liberty $bench] count lines
        foreach line $lines {
            puts "$corner $line"
        }
        incr failed $count
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pgen_check::main $argv} failed]} {
        puts stderr "pgen_check: $failed"
        exit 1
    }
    exit [expr {$failed ? 1 : 0}]
}
