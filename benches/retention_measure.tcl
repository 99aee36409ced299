source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval retention {
    variable columns {time d p q v(vdd)}

    # the holds of benches/retention.sp as {start stop stored}, each from the first
    # toggle of D, 4 ns after its CLK edge, to the next edge or the end of the run
    variable holds {
        7e-9 2009e-9 0
        2013e-9 4015e-9 1
    }

    # D must toggle at least this often in each hold
    variable least_toggles 900
}

# the largest distance of Q from its stored rail in a hold, as a share of VDD;
# P must stay below VDD/2 and D must toggle throughout
proc retention::droop {rows start stop stored} {
    variable least_toggles
    set vdd [lindex $rows 0 end]
    set half [expr {$vdd / 2.0}]

    lassign [waveform::extremes $rows 2 $start $stop] p_least p_greatest
    if {$p_greatest >= $half} {
        error "P reaches [format %.3f $p_greatest] V in the hold from [format %.4e $start] s"
    }
    set toggles 0
    foreach times [waveform::crossings $rows 1 $half] {
        incr toggles [llength [waveform::between $times $start $stop]]
    }
    if {$toggles < $least_toggles} {
        error "D crosses VDD/2 $toggles times in the hold from [format %.4e $start] s, fewer than $least_toggles"
    }

    lassign [waveform::extremes $rows 3 $start $stop] least greatest
    set rail [expr {$stored ? $vdd : 0.0}]
    return [expr {max(abs($least - $rail), abs($greatest - $rail)) / $vdd}]
}

proc retention::report {rows} {
    variable holds
    set lines {}
    set worst 0.0
    foreach {start stop stored} $holds {
        set value [droop $rows $start $stop $stored]
        lappend lines [format "q_droop_${stored}_frac = %.4f" $value]
        set worst [expr {max($worst, $value)}]
    }
    lappend lines [format "q_droop_frac = %.4f" $worst]
    return $lines
}

proc retention::main {folder} {
    variable columns
    set path [file join $folder retention.dat]
    set rows [waveform::read $path $columns]
    if {[catch {report $rows} lines]} {
        error "$path: $lines"
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [waveform::folder $argv retention_measure.tcl]
    if {[catch {retention::main $folder} message]} {
        puts stderr "retention_measure: $message"
        exit 1
    }
}
