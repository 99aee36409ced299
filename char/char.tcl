#!/usr/bin/env tclsh
# usage: tclsh char/char.tcl ?-jobs N? ?-cells LIST? LIMITS NETLISTS LEF OUTDIR WORKDIR

set here [file dirname [file normalize [info script]]]
foreach part {measure corners deck pool search trials liberty cells} {
    source [file join $here $part.tcl]
}

# constraint kinds of a pulsed latch, their Liberty timing type and table, and
# the bracket (ns) of a search with no neighbour to start from
set constraint_kinds {
    setup_falling {rise_constraint {-0.1 0.3}}
    hold_falling  {rise_constraint {-0.25 0.15}}
    setup_rising  {fall_constraint {-0.15 0.25}}
    hold_rising   {fall_constraint {-0.05 0.35}}
}
set width_bracket {0.01 0.41}

# stored levels each constraint is measured from; the worse is shipped. A falling D
# while P stays high is outside the precharge model, and with Q already 1 the CDFF
# simply follows it down, so the falling-D hold is measured from Q = 0 alone, where
# Q must be captured and then hold against the falling D, as signoff checks it
set constraint_levels {
    setup_falling {0 1}
    hold_falling {0 1}
    setup_rising {0 1}
    hold_rising {0}
    width {0 1}
}
set bisection_steps 8

# runs a command and keeps its result in a global variable
proc store {name command} {
    set value [{*}$command]
    set ::$name $value
}

proc nproc {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# a search started from the neighbouring point spans this much on either side (ns)
proc warm_span {enable_step data_step} {
    return [expr {0.04 + abs($enable_step) + abs($data_step)}]
}

# one constraint of a pulsed latch from one stored level, over its grid; fills
# constraint(corner,cell,kind,level) with rows by enable slew
proc search_constraint {corner cell spec kind level} {
    global constraint constraint_kinds width_bracket bisection_steps
    set enable_slews [dict get $spec constraint_enable_slews]
    set data_slews [dict get $spec constraint_data_slews]
    if {$kind eq "width"} {
        set data_slews [lrange $data_slews 0 0]
        set cold $width_bracket
    } else {
        set cold [lindex [dict get $constraint_kinds $kind] 1]
    }
    set session [trials::open_session $corner $cell $spec ${kind}_$level]
    try {
        search_grid $session $corner $cell $spec $kind $level $enable_slews $data_slews $cold
    } finally {
        trials::close_session $session
    }
}

proc search_grid {session corner cell spec kind level enable_slews data_slews cold} {
    global constraint bisection_steps
    set rows {}
    set above {}
    foreach enable_slew $enable_slews enable_index [lsearch -all $enable_slews *] {
        set row {}
        foreach data_slew $data_slews data_index [lsearch -all $data_slews *] {
            if {$enable_index == 0 && $data_index == 0} {
                set bracket $cold
            } else {
                if {$data_index == 0} {
                    set start [lindex $above 0]
                    set span [warm_span [expr {$enable_slew - [lindex $enable_slews [expr {$enable_index - 1}]]}] 0]
                } else {
                    set start [lindex $row end]
                    set span [warm_span 0 [expr {$data_slew - [lindex $data_slews [expr {$data_index - 1}]]}]]
                }
                set bracket [list [expr {$start - $span}] [expr {$start + $span}]]
            }
            set trial [list constraint_trial $session $corner $cell $spec $kind $level $enable_slew $data_slew]
            if {[catch {search::bisect $trial {*}$bracket $bisection_steps} found]} {
                error "$cell [dict get $corner name] $kind from Q=$level at slews $enable_slew/$data_slew ns: $found"
            }
            lappend row [lindex $found 1]
        }
        lappend rows $row
        set above $row
    }
    set constraint([dict get $corner name],$cell,$kind,$level) $rows
}

proc constraint_trial {session corner cell spec kind level enable_slew data_slew value} {
    set outcome [trials::latch_constraint $session $corner $cell $spec $kind $level $enable_slew $data_slew [expr {$value * 1e-9}]]
    return [trials::verdict $outcome]
}

proc main {argv} {
    global char_cells constraint table capacitance
    set jobs [nproc]
    set only {}
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -jobs { set jobs $value }
            -cells { set only $value }
            default { error "unknown option $option" }
        }
    }
    if {[llength $argv] != 5} {
        error "usage: char.tcl ?-jobs N? ?-cells LIST? LIMITS NETLISTS LEF OUTDIR WORKDIR"
    }
    lassign $argv limits netlists lef outdir work
    set corners [corners::read $limits]
    set trials::netlists $netlists
    set trials::work $work
    pool::configure $jobs [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set cells [dict keys $char_cells]
    if {$only ne ""} {
        set cells $only
    }
    set start [clock milliseconds]

    # storage cells and logic first; the generators' rated load needs the P pins
    set first {}
    set generators {}
    foreach corner $corners {
        foreach cell $cells {
            set spec [dict get $char_cells $cell]
            switch -- [dict get $spec kind] {
                combinational {
                    foreach slew [dict get $spec slews] {
                        lappend first [list store table([dict get $corner name],$cell,$slew) \
                            [list trials::combinational $corner $cell $spec $slew]]
                    }
                    lappend first [list store capacitance([dict get $corner name],$cell) \
                        [list trials::capacitance $corner $cell $spec \
                            [dict create [string tolower [dict get $spec input]] 0] \
                            [list [list [dict get $spec input] 1e-9] [list [dict get $spec input] 4e-9]] \
                            [list [dict get $spec output]]]]
                }
                pulsed_latch {
                    foreach arc {dq_rise pq_rise pq_fall} {
                        set slews [dict get $spec [expr {$arc eq "dq_rise" ? "data_slews" : "enable_slews"}]]
                        foreach slew $slews {
                            lappend first [list store table([dict get $corner name],$cell,$arc,$slew) \
                                [list trials::latch_delay $corner $cell $spec $arc $slew]]
                        }
                    }
                    dict for {kind levels} $::constraint_levels {
                        foreach level $levels {
                            lappend first [list search_constraint $corner $cell $spec $kind $level]
                        }
                    }
                    set d [string tolower [dict get $spec data]]
                    set p [string tolower [dict get $spec enable]]
                    lappend first [list store capacitance([dict get $corner name],$cell) \
                        [list trials::capacitance $corner $cell $spec [dict create $d 0 $p 0] \
                            [list [list $p 0.5e-9] [list $p 1.5e-9] [list $d 2e-9] [list $d 3e-9] \
                                  [list $p 4e-9] [list $d 5e-9] [list $p 6e-9] [list $d 7e-9] \
                                  [list $p 8e-9] [list $p 9e-9]] \
                            [list [dict get $spec output]]]]
                }
                pulse_generator {
                    lappend generators [list $corner $cell $spec]
                }
                physical {}
                default {
                    error "$cell: unknown kind [dict get $spec kind]"
                }
            }
        }
    }
    pool::gather $first
    set second {}
    foreach generator $generators {
        lassign $generator corner cell spec
        set name [dict get $corner name]
        set loads [generator_loads $corner $spec]
        set ::rated($name,$cell) $loads
        foreach slew [dict get $spec slews] {
            lappend second [list store table($name,$cell,$slew) [list trials::generator $corner $cell $spec $slew $loads]]
        }
        lappend second [list store capacitance($name,$cell) \
            [list trials::capacitance $corner $cell [dict create loads [list [lindex $loads 0]]] \
                [dict create [string tolower [dict get $spec clock]] 0] \
                [list [list [dict get $spec clock] 1e-9] [list [dict get $spec clock] 5e-9]] \
                [list [dict get $spec output]]]]
    }
    pool::gather $second
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "characterisation: $pool::transients transient runs in $pool::started ngspice processes, [format %.0f $seconds] s with $jobs at a time"

    write_constraints [file join $work constraints.txt]
    file mkdir $outdir
    foreach corner $corners {
        set path [file join $outdir flick_[dict get $corner name].lib]
        liberty::write $path $corner $cells $lef
        puts "written $path"
    }
}

# the boundaries found from each stored level, before the worse is taken
proc write_constraints {path} {
    global constraint
    file mkdir [file dirname $path]
    set chan [open $path w]
    foreach key [lsort [array names constraint]] {
        puts $chan "$key: $constraint($key)"
    }
    close $chan
}

# a generator's load axis runs up to its rated load, four storage-bit P pins and
# the wire, from this corner's P pin capacitances
proc generator_loads {corner spec} {
    global char_storage_cells char_wire_pf_per_um capacitance
    set name [dict get $corner name]
    set pin_load 0.0
    foreach storage $char_storage_cells {
        if {![info exists capacitance($name,$storage)]} {
            error "the rated load of a generator needs the P capacitance of $storage, which was not characterised"
        }
        set pin_load [expr {max($pin_load, [liberty::pin_capacitance [dict get $capacitance($name,$storage) p]])}]
    }
    set full [expr {[dict get $spec rated_bits] * $pin_load + [dict get $spec rated_wire_um] * $char_wire_pf_per_um}]
    set full [expr {round($full * 1e4) / 1e4}]
    return [list 0.001 [expr {round($full * 2500) / 1e4}] [expr {round($full * 5000) / 1e4}] \
                       [expr {round($full * 7500) / 1e4}] $full]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} error]} {
        puts stderr "char: $error"
        exit 1
    }
}
