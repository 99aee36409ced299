source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval pgen_de {
    variable columns {time clk p v(vdd)}
    variable least_rows 10

    # ngspice still writes the waveforms of a run that it stopped early, so a file
    # with fewer measured edges than the deck makes is refused
    variable least_edges 3
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # the quiet window opens this long after P last falls through VDD/2 (after the
    # CLK edge if P never rises past it), which leaves the pulse's own falling tail out
    variable settle 200e-12
}

# rows of {time clk p vdd} from a file that ngspice's wrdata wrote with a header line
proc pgen_de::read_waveform {path} {
    variable columns
    variable least_rows
    variable number_pattern

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }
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
    set vdd [lindex $rows 0 3]
    if {$vdd <= 0} {
        error "$path: VDD is $vdd"
    }
    return $rows
}

# crossings, time windows and interpolation as the other benches take them
interp alias {} pgen_de::crossings {} waveform::crossings
interp alias {} pgen_de::between {} waveform::between
interp alias {} pgen_de::value_at {} waveform::value_at

# the last time in a sorted list at or before a given time, or "" if none
proc pgen_de::last_before {times limit} {
    set index [lsearch -bisect -real $times $limit]
    if {$index < 0} {
        return ""
    }
    return [lindex $times $index]
}

# largest value of a column from start to stop, both ends included
proc pgen_de::largest {rows column start stop} {
    set result [value_at $rows $column $stop]
    if {$start >= $stop} {
        return $result
    }
    set result [expr {max($result, [value_at $rows $column $start])}]
    set index [lsearch -bisect -real -index 0 $rows $start]
    incr index
    for {} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        if {[lindex $row 0] >= $stop} {
            break
        }
        set result [expr {max($result, [lindex $row $column])}]
    }
    return $result
}

# pulse figures for every CLK edge but the first of each kind, which is start-up;
# the last edge only closes the window of the edge before it
proc pgen_de::measure {rows} {
    variable settle
    variable least_edges

    set vdd [lindex $rows 0 3]
    set half [expr {$vdd / 2.0}]
    lassign [crossings $rows 1 $half] clk_rising clk_falling
    set clk_leaves_low [lindex [crossings $rows 1 [expr {0.1 * $vdd}]] 0]
    set clk_leaves_high [lindex [crossings $rows 1 [expr {0.9 * $vdd}]] 1]
    lassign [crossings $rows 2 $half] p_rising p_falling

    set edges {}
    foreach time $clk_rising {
        lappend edges [list $time rise]
    }
    foreach time $clk_falling {
        lappend edges [list $time fall]
    }
    set edges [lsort -real -index 0 $edges]

    set result [dict create vdd $vdd]
    foreach key {width_rise width_fall pulses_rise pulses_fall delay_rise delay_fall peak quiet} {
        dict set result $key {}
    }
    set seen {}
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        lassign [lindex $edges $k] time kind
        lassign [lindex $edges $k+1] next_time next_kind
        if {$kind ni $seen} {
            lappend seen $kind
            continue
        }

        # the next edge starts where CLK leaves its rail
        if {$next_kind eq "rise"} {
            set next_start [last_before $clk_leaves_low $next_time]
        } else {
            set next_start [last_before $clk_leaves_high $next_time]
        }
        if {$next_start eq "" || $next_start < $time} {
            error "CLK edge at [format %.4e $next_time] s does not start from a rail"
        }

        # a second pulse on one edge is counted, and the width is that of the first;
        # a pulse still high at the next CLK edge is measured to that edge, and an
        # edge without a pulse has width 0 and no delay
        set rises [between $p_rising $time $next_time]
        set falls [between $p_falling $time $next_time]
        dict lappend result pulses_$kind [llength $rises]
        dict lappend result peak [expr {[largest $rows 2 $time $next_start] / $vdd}]
        if {[llength $rises] == 0} {
            dict lappend result width_$kind 0.0
        } else {
            set rise [lindex $rises 0]
            set fall $next_time
            foreach candidate $falls {
                if {$candidate > $rise} {
                    set fall $candidate
                    break
                }
            }
            dict lappend result width_$kind [expr {$fall - $rise}]
            dict lappend result delay_$kind [expr {$rise - $time}]
        }

        set falls [between $p_falling $time $next_start]
        if {[llength $falls] == 0} {
            set open [expr {$time + $settle}]
        } else {
            set open [expr {[lindex $falls end] + $settle}]
        }
        dict lappend result quiet [expr {[largest $rows 2 $open $next_start] / $vdd}]
    }

    foreach kind {rise fall} name {rising falling} {
        set count [llength [dict get $result pulses_$kind]]
        if {$count < $least_edges} {
            error "$count $name CLK edges measured, fewer than $least_edges"
        }
    }
    return $result
}

# "name = number" lines from the figures of the INV_4 generator and of the slow CLK one;
# peak_frac is the lowest peak of both and quiet_frac the highest quiet level
proc pgen_de::report {inv4 slow_clk} {
    set lines {}
    foreach {figures suffix} [list $inv4 "" $slow_clk _slow_clk] {
        foreach kind {rise fall} {
            foreach width [dict get $figures width_$kind] {
                lappend lines [format "width_${kind}${suffix}_ps = %.2f" [expr {$width * 1e12}]]
            }
        }
        foreach kind {rise fall} {
            foreach count [dict get $figures pulses_$kind] {
                lappend lines "pulses_${kind}${suffix} = $count"
            }
        }
        foreach kind {rise fall} {
            foreach delay [dict get $figures delay_$kind] {
                lappend lines [format "delay_${kind}${suffix}_ps = %.2f" [expr {$delay * 1e12}]]
            }
        }
    }
    set peak [tcl::mathfunc::min {*}[dict get $inv4 peak] {*}[dict get $slow_clk peak]]
    lappend lines [format "peak_frac = %.4f" $peak]
    set quiet [tcl::mathfunc::max {*}[dict get $inv4 quiet] {*}[dict get $slow_clk quiet]]
    lappend lines [format "quiet_frac = %.4f" $quiet]
    return $lines
}

proc pgen_de::main {folder} {
    set figures {}
    foreach name {pgen_de_inv4.dat pgen_de_slow_clk.dat} {
        set path [file join $folder $name]
        set rows [read_waveform $path]
        if {[catch {measure $rows} result]} {
            error "$path: $result"
        }
        lappend figures $result
    }
    puts [join [report {*}$figures] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh pgen_de_measure.tcl ?run_folder? (default \$SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {pgen_de::main $folder} message]} {
        puts stderr "pgen_de_measure: $message"
        exit 1
    }
}
