namespace eval deck {}

# a full ramp whose 20 to 80 percent time is slew
proc deck::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# pwl points of a source that starts at level (0 or 1) and toggles at each edge,
# given as {t50 slew}; a pulse narrower than its ramps becomes a triangle
proc deck::pwl {vdd level edges} {
    set points [list 0 [expr {$level * $vdd}]]
    set count [llength $edges]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $edges $index] t50 slew
        set full [ramp $slew]
        set start [expr {$t50 - $full / 2.0}]
        set stop [expr {$t50 + $full / 2.0}]
        set from [expr {$level * $vdd}]
        set to [expr {(1 - $level) * $vdd}]
        if {$index + 1 < $count} {
            lassign [lindex $edges [expr {$index + 1}]] next_t50 next_slew
            set next_full [ramp $next_slew]
            set next_start [expr {$next_t50 - $next_full / 2.0}]
            if {$next_start < $stop} {
                # the two ramps meet before either is complete
                set peak_time [expr {(1.0 + $start / $full + $next_start / $next_full) / (1.0 / $full + 1.0 / $next_full)}]
                set share [expr {($peak_time - $start) / $full}]
                set peak [expr {$from + ($to - $from) * $share}]
                set end [expr {$next_start + $next_full}]
                if {$start <= [lindex $points end-1] || $peak_time <= $start || $end <= $peak_time} {
                    error "edges at $t50 and $next_t50 cannot be drawn"
                }
                # both edges are drawn, and the level is back where it was
                lappend points $start $from $peak_time $peak $end $from
                incr index
                continue
            }
        }
        if {$start <= [lindex $points end-1]} {
            error "edge at $t50 starts before the previous one ends"
        }
        lappend points $start $from $stop $to
        set level [expr {1 - $level}]
    }
    lappend points 1000 [lindex $points end]
    return $points
}

proc deck::format_pwl {points} {
    set text {}
    foreach {t v} $points {
        lappend text [format "%.6g %.6g" $t $v]
    }
    return [join $text " "]
}

# the ports of a subcircuit, in order, from its netlist
proc deck::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set chan [open $netlist r]
    set text [read $chan]
    close $chan
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "$netlist has no subcircuit $cell"
}

# runs: a list of dicts with name, sources {node {level edges}}, loads {node pF},
# stop (s) and save (vectors); the first run's sources are written inline and later
# runs change them with alter
proc deck::write {path args} {
    set options [dict create {*}$args]
    foreach key {title corner netlist cell runs} {
        if {![dict exists $options $key]} {
            error "deck without $key"
        }
    }
    set corner [dict get $options corner]
    set vdd [dict get $corner vdd]
    set cell [dict get $options cell]
    set netlist [dict get $options netlist]
    set runs [dict get $options runs]
    set lines {}
    lappend lines "* [dict get $options title]"
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".include \"$netlist\""
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option noinit klu method=gear reltol=1e-3"
    lappend lines "vvdd vdd 0 $vdd"
    lappend lines "vvss vss 0 0"
    set nodes {}
    foreach port [ports $netlist $cell] {
        lappend nodes [string tolower $port]
    }
    # further instances of the cell, each with its nodes renamed by a suffix
    set suffixes {{}}
    if {[dict exists $options copies]} {
        lappend suffixes {*}[dict get $options copies]
    }
    foreach suffix $suffixes {
        set renamed {}
        foreach node $nodes {
            lappend renamed [expr {$node in {vdd vss} ? $node : "$node$suffix"}]
        }
        lappend lines "xdut$suffix $renamed $cell"
    }
    set first [lindex $runs 0]
    dict for {node source} [dict get $first sources] {
        lassign $source level edges
        lappend lines "v$node $node 0 pwl([format_pwl [pwl $vdd $level $edges]])"
    }
    dict for {node load} [dict get $first loads] {
        lappend lines "cload_$node $node 0 [format %.6g [expr {$load * 1e-12}]]"
    }
    if {[dict exists $options control] && ![dict get $options control]} {
        lappend lines ".end"
    } else {
        lappend lines ".control"
        lappend lines "set num_threads=1"
        lappend lines "set wr_singlescale"
        lappend lines "set wr_vecnames"
        set index 0
        foreach run $runs {
            if {$index > 0} {
                lappend lines {*}[alter_lines $vdd $run]
            }
            lappend lines {*}[tran_lines $run [dict get $options max_step]]
            lappend lines "destroy all"
            incr index
        }
        lappend lines "quit"
        lappend lines ".endc"
        lappend lines ".end"
    }
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

# the commands that change a deck's sources and loads to those of a run
proc deck::alter_lines {vdd run} {
    set lines {}
    dict for {node source} [dict get $run sources] {
        lassign $source level edges
        lappend lines "alter @v$node\[pwl\] = \[ [format_pwl [pwl $vdd $level $edges]] \]"
    }
    dict for {node load} [dict get $run loads] {
        lappend lines "alter cload_$node = [format %.6g [expr {$load * 1e-12}]]"
    }
    return $lines
}

proc deck::tran_lines {run max_step} {
    return [list "tran 1e-12 [format %.6g [dict get $run stop]] 0 [format %.6g $max_step]" \
                 "wrdata [dict get $run name].txt [dict get $run save]"]
}
