#!/usr/bin/env tclsh
# usage: tclsh char/summary.tcl LIBERTY CELL CLOCK SLEW_NS LOAD_PF

source [file join [file dirname [file normalize [info script]]] verilog.tcl]

namespace eval summary {}

# linear interpolation along a rising axis, and no extrapolation
proc summary::between {axis values at} {
    if {[llength $axis] == 1} {
        return [lindex $values 0]
    }
    if {$at < [lindex $axis 0] || $at > [lindex $axis end]} {
        error "$at is outside the table's [lindex $axis 0] to [lindex $axis end]"
    }
    for {set index 1} {$index < [llength $axis]} {incr index} {
        set low [lindex $axis [expr {$index - 1}]]
        set high [lindex $axis $index]
        if {$at <= $high} {
            set share [expr {($at - $low) / double($high - $low)}]
            set a [lindex $values [expr {$index - 1}]]
            set b [lindex $values $index]
            return [expr {$a + $share * ($b - $a)}]
        }
    }
}

# a table at index_1 = first and index_2 = second, bilinear
proc summary::lookup {table first {second {}}} {
    set rows [dict get $table rows]
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    if {![llength $index_1]} {
        return [lindex $rows 0 0]
    }
    if {![llength $index_2]} {
        return [between $index_1 [lindex $rows 0] $first]
    }
    set column {}
    foreach row $rows {
        lappend column [between $index_2 $row $second]
    }
    return [between $index_1 $column $first]
}

proc summary::cell {library name} {
    foreach group [liberty::groups $library cell] {
        if {[lindex [dict get $group args] 0] eq $name} {
            return $group
        }
    }
    error "no cell $name"
}

# every timing group of a cell with its pin, as {pin timing}
proc summary::timings {cell} {
    set found {}
    foreach pin [liberty::groups $cell pin] {
        foreach timing [liberty::groups $pin timing] {
            lappend found [list [lindex [dict get $pin args] 0] $timing]
        }
    }
    return $found
}

# the figures in ps; the worse of several tables of one kind (each when state)
proc summary::figures {path name clock slew load} {
    set library [liberty::read $path]
    set templates [liberty::templates $library]
    set figures [dict create]
    foreach entry [timings [cell $library $name]] {
        lassign $entry pin timing
        if {[liberty::simple $timing related_pin] ne $clock} continue
        set type [liberty::simple $timing timing_type]
        foreach table_name {cell_rise cell_fall rise_constraint fall_constraint} {
            foreach group [liberty::groups $timing $table_name] {
                set table [liberty::table $group $templates]
                if {$table_name in {cell_rise cell_fall}} {
                    if {$type ne "rising_edge"} continue
                    set key "$clock to $pin $table_name"
                    set value [lookup $table $slew $load]
                } else {
                    set key "$pin $type $table_name"
                    set value [lookup $table $slew $slew]
                }
                set value [expr {$value * 1000.0}]
                if {![dict exists $figures $key] || $value > [dict get $figures $key]} {
                    dict set figures $key $value
                }
            }
        }
    }
    if {![dict size $figures]} {
        error "$name has no arc or constraint related to $clock"
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: summary.tcl LIBERTY CELL CLOCK SLEW_NS LOAD_PF"
        exit 1
    }
    if {[catch {summary::figures {*}$argv} figures]} {
        puts stderr "summary: $figures"
        exit 1
    }
    dict for {key value} $figures {
        puts [format "%-40s %8.1f ps" $key $value]
    }
}
