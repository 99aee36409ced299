source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] stream.tcl]

namespace eval q_dip {
    variable columns {time cd ep v(vdd)}

    # Q is read from 1 ns after the first capture, when it has reached VDD
    variable settle 1e-9
}

# the largest dip of a column below VDD over the pattern 1111, as a share of VDD;
# a Q that never falls below VDD has a dip of 0
proc q_dip::dip {rows column} {
    variable settle
    set vdd [lindex $rows 0 end]
    lassign [stream::window 1111 1111] start stop
    set start [expr {[stream::capture [stream::first_bit 1111 1111]] + $settle}]
    set least [lindex [waveform::extremes $rows $column $start $stop] 0]
    return [expr {max(0.0, ($vdd - $least) / $vdd)}]
}

proc q_dip::main {folder} {
    variable columns
    set rows [waveform::read [file join $folder q_dip.dat] $columns]
    puts [format "q_dip_frac = %.4f" [dip $rows 1]]
    puts [format "epdco_q_dip_frac = %.4f" [dip $rows 2]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [waveform::folder $argv q_dip_measure.tcl]
    if {[catch {q_dip::main $folder} message]} {
        puts stderr "q_dip_measure: $message"
        exit 1
    }
}
