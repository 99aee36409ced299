namespace eval wave {}

proc wave::read {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 4} {
        error "$path: too few lines for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path: first line is not a vector header: [lindex $lines 0]"
    }
    set count [llength $names]
    foreach name $names {
        set columns($name) {}
    }
    set last -1e99
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "$path line $row: [llength $values] values for $count vectors"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path line $row: not a number: $value"
            }
            lappend columns($name) $value
        }
        set time [lindex $values 0]
        if {$time < $last} {
            error "$path line $row: time runs backwards"
        }
        set last $time
    }
    set wave [dict create]
    foreach name $names {
        dict set wave [string tolower $name] $columns($name)
    }
    return $wave
}

proc wave::vector {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {
        error "no vector $name in the waveform (has [dict keys $wave])"
    }
    return [dict get $wave $name]
}

# time at which the vector crosses level in the given sense (rise or fall),
# the first at or after time from; empty when it never does
proc wave::cross {times values level sense {from -1e99}} {
    if {$sense ni {rise fall}} {
        error "unknown sense $sense"
    }
    set previous_time {}
    set previous {}
    foreach t $times v $values {
        if {$previous_time ne "" && $t >= $from} {
            if {($sense eq "rise" && $previous < $level && $v >= $level)
                    || ($sense eq "fall" && $previous > $level && $v <= $level)} {
                set crossing [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / double($v - $previous)}]
                if {$crossing >= $from} {
                    return $crossing
                }
            }
        }
        set previous_time $t
        set previous $v
    }
    return {}
}

proc wave::must_cross {times values level sense from what} {
    set t [cross $times $values $level $sense $from]
    if {$t eq ""} {
        error "$what never crosses [format %.4g $level] V ($sense) after [format %.4g $from] s"
    }
    return $t
}

# 20 to 80 percent time of the first edge of the given sense after from
proc wave::slew {times values vdd sense from {lower 0.2} {upper 0.8}} {
    if {$sense eq "rise"} {
        set first [must_cross $times $values [expr {$lower * $vdd}] rise $from "rising edge"]
        set second [must_cross $times $values [expr {$upper * $vdd}] rise $first "rising edge"]
    } else {
        set first [must_cross $times $values [expr {$upper * $vdd}] fall $from "falling edge"]
        set second [must_cross $times $values [expr {$lower * $vdd}] fall $first "falling edge"]
    }
    return [expr {$second - $first}]
}

proc wave::extreme {times values which from to} {
    set found {}
    foreach t $times v $values {
        if {$t < $from || $t > $to} continue
        if {$found eq "" || ($which eq "max" && $v > $found) || ($which eq "min" && $v < $found)} {
            set found $v
        }
    }
    if {$found eq ""} {
        error "no sample between [format %.4g $from] and [format %.4g $to] s"
    }
    return $found
}

proc wave::value_at {times values at} {
    set previous_time {}
    set previous {}
    foreach t $times v $values {
        if {$t >= $at} {
            if {$previous_time eq "" || $t == $previous_time} {
                return $v
            }
            return [expr {$previous + ($v - $previous) * ($at - $previous_time) / double($t - $previous_time)}]
        }
        set previous_time $t
        set previous $v
    }
    error "no sample at or after [format %.4g $at] s"
}

# charge of a current between two times, by the trapezoid rule
proc wave::charge {times currents from to} {
    set total 0.0
    set previous_time {}
    set previous {}
    foreach t $times i $currents {
        if {$previous_time ne "" && $t > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set stop [expr {min($t, $to)}]
            set slope [expr {($i - $previous) / double($t - $previous_time)}]
            set i_start [expr {$previous + $slope * ($start - $previous_time)}]
            set i_stop [expr {$previous + $slope * ($stop - $previous_time)}]
            set total [expr {$total + 0.5 * ($i_start + $i_stop) * ($stop - $start)}]
        }
        set previous_time $t
        set previous $i
    }
    if {$previous_time eq "" || $previous_time < $to} {
        error "the waveform ends before [format %.4g $to] s"
    }
    return $total
}
