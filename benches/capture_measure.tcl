source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] stream.tcl]

namespace eval capture {
    variable columns {time d cd ep v(vdd)}
    variable patterns [dict get $stream::decks benches/capture.sp]

    # Q is read this long before the next CLK edge
    variable read_before 0.5e-9
}

# the bits of the run after the settle bits, each with its capture edge
proc capture::expected {} {
    variable patterns
    set result {}
    set k $stream::settle_bits
    foreach name $patterns {
        foreach bit [stream::bits $name] {
            lappend result $bit [stream::capture $k]
            incr k
        }
    }
    return $result
}

# bits that a column does not hold when it is read; D must be on the side of
# each bit at its capture edge, or the run did not apply the stream
proc capture::lost {rows column} {
    variable read_before
    set vdd [lindex $rows 0 end]
    set half [expr {$vdd / 2.0}]
    set last [lindex $rows end 0]
    set count 0
    foreach {bit edge} [expected] {
        set read [expr {$edge + $stream::period - $read_before}]
        if {$read > $last} {
            error "the waveform ends at [format %.4e $last] s, before the bit read at [format %.4e $read] s"
        }
        if {([waveform::value_at $rows 1 $edge] > $half) != $bit} {
            error "D is not $bit at the capture edge at [format %.4e $edge] s"
        }
        if {([waveform::value_at $rows $column $read] > $half) != $bit} {
            incr count
        }
    }
    return $count
}

proc capture::main {folder} {
    variable columns
    set path [file join $folder capture.dat]
    set rows [waveform::read $path $columns]
    if {[catch {list [lost $rows 2] [lost $rows 3]} counts]} {
        error "$path: $counts"
    }
    lassign $counts cd ep
    puts "cd_lost_bits = $cd"
    puts "ep_lost_bits = $ep"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [waveform::folder $argv capture_measure.tcl]
    if {[catch {capture::main $folder} message]} {
        puts stderr "capture_measure: $message"
        exit 1
    }
}
