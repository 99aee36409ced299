# reading and measuring the waveform files that ngspice's wrdata writes with
# wr_singlescale and wr_vecnames

namespace eval waveform {
    variable least_rows 10
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# rows of numbers under the expected header, time first and VDD last
proc waveform::read {path columns} {
    variable least_rows
    variable number_pattern

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }
    set lines [split [string trimright $text \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path: header is '$header', not '$columns'"
    }

    set rows {}
    set number 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} {
            error "$path: line $number has [llength $words] columns, not [llength $columns]"
        }
        foreach word $words {
            if {![regexp $number_pattern $word] || [catch {expr {double($word)}}]} {
                error "$path: line $number: '$word' is not a number"
            }
        }
        set time [lindex $words 0]
        if {$previous ne "" && $time <= $previous} {
            error "$path: line $number: time $time does not increase"
        }
        set previous $time
        lappend rows $words
    }

    if {[llength $rows] < $least_rows} {
        error "$path: [llength $rows] points, fewer than $least_rows"
    }
    set vdd [lindex $rows 0 end]
    if {$vdd <= 0} {
        error "$path: VDD is $vdd"
    }
    return $rows
}

# times at which a column crosses a level, as {rising falling}, by linear interpolation;
# a point exactly on the level belongs to the side it came from
proc waveform::crossings {rows column level} {
    set rising {}
    set falling {}
    set last ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$last ne ""} {
            lassign $last last_time last_value
            if {$last_value <= $level && $value > $level} {
                lappend rising [expr {$last_time + ($level - $last_value) / ($value - $last_value) * ($time - $last_time)}]
            } elseif {$last_value > $level && $value <= $level} {
                lappend falling [expr {$last_time + ($last_value - $level) / ($last_value - $value) * ($time - $last_time)}]
            }
        }
        set last [list $time $value]
    }
    return [list $rising $falling]
}

# times in a sorted list from start up to, not including, stop
proc waveform::between {times start stop} {
    set result {}
    foreach time $times {
        if {$time >= $stop} {
            break
        }
        if {$time >= $start} {
            lappend result $time
        }
    }
    return $result
}

# value of a column at a time, by linear interpolation
proc waveform::value_at {rows column time} {
    set index [lsearch -bisect -real -index 0 $rows $time]
    if {$index < 0} {
        return [lindex $rows 0 $column]
    }
    if {$index == [llength $rows] - 1} {
        return [lindex $rows end $column]
    }
    set time_0 [lindex $rows $index 0]
    set time_1 [lindex $rows $index+1 0]
    set value_0 [lindex $rows $index $column]
    set value_1 [lindex $rows $index+1 $column]
    return [expr {$value_0 + ($value_1 - $value_0) * ($time - $time_0) / ($time_1 - $time_0)}]
}

# least and greatest value of a column from start to stop, both ends included
proc waveform::extremes {rows column start stop} {
    set last_time [lindex $rows end 0]
    if {$start < [lindex $rows 0 0] || $stop > $last_time} {
        error "window [format %.4e $start] to [format %.4e $stop] s is outside the waveform, which ends at [format %.4e $last_time] s"
    }
    set least [value_at $rows $column $start]
    set greatest $least
    set value [value_at $rows $column $stop]
    set least [expr {min($least, $value)}]
    set greatest [expr {max($greatest, $value)}]
    set index [lsearch -bisect -real -index 0 $rows $start]
    incr index
    for {} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        if {[lindex $row 0] >= $stop} {
            break
        }
        set value [lindex $row $column]
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    return [list $least $greatest]
}

# the run folder from the command line or SIGNOFF_DIR
proc waveform::folder {argv script} {
    global env
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    puts stderr "usage: tclsh $script ?run_folder? (default \$SIGNOFF_DIR)"
    exit 2
}
