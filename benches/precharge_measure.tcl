source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval precharge {
    variable columns {time v(p) x v(q) v(vdd)}

    # X counts as precharged from this share of VDD on
    variable restored 0.95
}

# time from the fall of P to X's return to the restored level; the pulse must have
# discharged X and captured a 1, and an X that does not return by the end of the run
# gives the whole time from the fall of P to the end, which the limit rejects
proc precharge::restore_time {rows} {
    variable restored
    set vdd [lindex $rows 0 end]
    set half [expr {$vdd / 2.0}]

    lassign [waveform::crossings $rows 1 $half] p_rising p_falling
    if {[llength $p_rising] != 1 || [llength $p_falling] != 1} {
        error "P crosses VDD/2 [llength $p_rising] times up and [llength $p_falling] times down, not once each"
    }
    set start [lindex $p_rising 0]
    set stop [lindex $p_falling 0]

    set x_least [lindex [waveform::extremes $rows 2 $start $stop] 0]
    if {$x_least >= $half} {
        error "X stays at [format %.3f $x_least] V or above in the pulse, so it never discharged"
    }
    set q_end [waveform::value_at $rows 3 $stop]
    if {$q_end <= $half} {
        error "Q is [format %.3f $q_end] V at the end of the pulse, so the 1 was not captured"
    }

    set end [lindex $rows end 0]
    set x_rising [lindex [waveform::crossings $rows 2 [expr {$restored * $vdd}]] 0]
    set back [lindex [waveform::between $x_rising $stop $end] 0]
    if {$back eq ""} {
        set back $end
    }
    return [expr {$back - $stop}]
}

proc precharge::main {folder} {
    variable columns
    set path [file join $folder precharge.dat]
    set rows [waveform::read $path $columns]
    if {[catch {restore_time $rows} value]} {
        error "$path: $value"
    }
    puts [format "x_restore_ps = %.1f" [expr {$value * 1e12}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [waveform::folder $argv precharge_measure.tcl]
    if {[catch {precharge::main $folder} message]} {
        puts stderr "precharge_measure: $message"
        exit 1
    }
}
