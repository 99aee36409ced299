source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] stream.tcl]

namespace eval x_activity {
    variable columns {time d x q v(vdd)}
}

# X discharges and the rising D transitions that Q follows, within a window;
# Q follows a rising D if it rises before D next falls
proc x_activity::count {rows start stop} {
    set last_time [lindex $rows end 0]
    if {$stop > $last_time} {
        error "window to [format %.4e $stop] s is past the end of the waveform at [format %.4e $last_time] s"
    }
    set half [expr {[lindex $rows 0 end] / 2.0}]
    lassign [waveform::crossings $rows 1 $half] d_rising d_falling
    set x_falling [lindex [waveform::crossings $rows 2 $half] 1]
    set q_rising [lindex [waveform::crossings $rows 3 $half] 0]

    set followed 0
    foreach rise [waveform::between $d_rising $start $stop] {
        set until $last_time
        foreach fall $d_falling {
            if {$fall > $rise} {
                set until $fall
                break
            }
        }
        if {[llength [waveform::between $q_rising $rise $until]] > 0} {
            incr followed
        }
    }
    return [list [llength [waveform::between $x_falling $start $stop]] $followed]
}

# "name = number" lines from the DFFCD_1 and DFFEPDCO_1 rows
proc x_activity::report {cd ep} {
    set names $stream::patterns
    set lines {}
    foreach name $names {
        lassign [count $cd {*}[stream::window $names $name]] discharges rises
        lappend lines "x_excess_$name = [expr {$discharges - $rises}]"
        lappend lines "cd_x_discharges_$name = $discharges" "cd_d_rises_$name = $rises"
    }
    foreach name $names {
        lassign [count $ep {*}[stream::window $names $name]] discharges rises
        lappend lines "ep_x_discharges_$name = $discharges" "ep_d_rises_$name = $rises"
        if {$name eq "1111"} {
            lappend lines "x_toggles_1111 = $discharges"
        }
    }
    return $lines
}

proc x_activity::main {folder} {
    variable columns
    set figures {}
    foreach name {x_activity_cd.dat x_activity_ep.dat} {
        set path [file join $folder $name]
        set rows [waveform::read $path $columns]
        foreach pattern $stream::patterns {
            if {[catch {count $rows {*}[stream::window $stream::patterns $pattern]} message]} {
                error "$path: $message"
            }
        }
        lappend figures $rows
    }
    puts [join [report {*}$figures] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [waveform::folder $argv x_activity_measure.tcl]
    if {[catch {x_activity::main $folder} message]} {
        puts stderr "x_activity_measure: $message"
        exit 1
    }
}
