# writes the synthetic waveform files of tests/bench_measures.test into this folder
# (or into the folder given), in the form of ngspice's wrdata with wr_singlescale and wr_vecnames;
# "retention_full folder" writes the full-length retention case alone

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname [file dirname $here]]] benches stream.tcl]

# value of a piecewise-linear list {time value ...} at a time, flat outside it
proc level_at {vertices time} {
    set last_time ""
    foreach {vertex_time value} $vertices {
        if {$time <= $vertex_time} {
            if {$last_time eq "" || $vertex_time == $last_time} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($time - $last_time) / ($vertex_time - $last_time)}]
        }
        set last_time $vertex_time
        set last_value $value
    }
    return $last_value
}

# a wrdata file of several piecewise-linear columns, sampled at all their vertices
proc write_waveform {path names columns vdd} {
    set times {}
    foreach vertices $columns {
        foreach {time value} $vertices {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel " time "
    foreach name $names {
        puts -nonewline $channel " $name "
    }
    puts $channel " v(vdd)"
    foreach time $times {
        set line [format " % .10e" $time]
        foreach vertices $columns {
            append line [format " % .10e" [level_at $vertices $time]]
        }
        append line [format " % .10e" $vdd]
        puts $channel $line
    }
    close $channel
}

# a step from one level to another, starting at a time and taking 100 ps
proc step {start from to} {
    return [list $start $from [expr {$start + 100e-12}] $to]
}

# a triangle dip or bump from a base to a peak, 200 ps wide, centred at a time
proc spike {centre base peak} {
    return [list [expr {$centre - 100e-12}] $base $centre $peak [expr {$centre + 100e-12}] $base]
}

# sorted union of vertex lists (lsort is stable, so equal times keep their order)
proc merge {args} {
    set pairs {}
    foreach vertices $args {
        foreach {time value} $vertices {
            lappend pairs [list $time $value]
        }
    }
    set result {}
    foreach pair [lsort -real -index 0 $pairs] {
        lappend result {*}$pair
    }
    return $result
}

# D, X and Q of an ideal DFFCD_1 or DFFEPDCO_1 on the bench's stream: D changes at each
# bit's change time, Q takes D 100 ps after its capture edge, and X falls for 600 ps
# after a capture of 1 (DFFCD_1 only when Q was 0, DFFEPDCO_1 at every 1)
proc stream_traces {names cell vdd} {
    set levels [lrepeat $stream::settle_bits 0]
    foreach name $names {
        lappend levels {*}[stream::bits $name]
    }
    set stop [stream::change [expr {[llength $levels] + 1}]]
    set d [list 0.0 0.0]
    set q [list 0.0 0.0]
    set x [list 0.0 $vdd]
    set last 0
    set stored 0
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set level [lindex $levels $k]
        if {$level != $last} {
            lappend d {*}[step [stream::change $k] [expr {$last * $vdd}] [expr {$level * $vdd}]]
            set last $level
        }
        set edge [stream::capture $k]
        if {$level && ($cell eq "ep" || !$stored)} {
            lappend x {*}[step [expr {$edge + 50e-12}] $vdd 0.0] {*}[step [expr {$edge + 600e-12}] 0.0 $vdd]
        }
        if {$level != $stored} {
            lappend q {*}[step [expr {$edge + 100e-12}] [expr {$stored * $vdd}] [expr {$level * $vdd}]]
            set stored $level
        }
    }
    foreach name {d x q} {
        lappend $name $stop [lindex [set $name] end]
    }
    return [list $d $x $q]
}

set all {prbs 1010 1111 0000}
set vdd 1.2
set half [expr {$vdd / 2.0}]

proc write_stream {path traces vdd} {
    write_waveform $path {d x q} $traces $vdd
}

proc main {here} {
    global all vdd half
    set x_folder [file join $here x_activity]

    # an ideal pair of cells, with X once for each captured rising D
    foreach cell {cd ep} {
        write_stream [file join $x_folder nominal x_activity_$cell.dat] [stream_traces $all $cell $vdd] $vdd
    }

    # X of DFFCD_1 dips once more in 1111 (at 150 ns), just past VDD/2 and just short of it
    lassign [stream_traces $all cd $vdd] d x q
    write_stream [file join $x_folder x_cross.dat] [list $d [merge $x [spike 150e-9 $vdd [expr {$half - 0.001}]]] $q] $vdd
    write_stream [file join $x_folder x_glitch.dat] [list $d [merge $x [spike 150e-9 $vdd [expr {$half + 0.001}]]] $q] $vdd

    # Q stays low through the first rising D of prbs (bits 1 and 2 of the pattern), while X falls
    set q_stuck {}
    foreach {time value} $q {
        if {$time < 23.5e-9} {
            lappend q_stuck $time 0.0
        } else {
            lappend q_stuck $time $value
        }
    }
    write_stream [file join $x_folder q_stuck.dat] [list $d $x $q_stuck] $vdd

    # Q rises to just past VDD/2 and to just short of it on the first rising D of prbs
    foreach {name peak} [list q_just_over [expr {$half + 0.001}] q_just_under [expr {$half - 0.001}]] {
        set q_partial [list 0.0 0.0 19.1e-9 0.0 19.2e-9 $peak 27.1e-9 $peak 27.2e-9 0.0]
        foreach {time value} $q {
            if {$time > 28e-9} {
                lappend q_partial $time $value
            }
        }
        write_stream [file join $x_folder $name.dat] [list $d $x $q_partial] $vdd
    }

    # D without X (DFFEPDCO_1 traces written as DFFCD_1 ones but X held high)
    write_stream [file join $x_folder no_discharge.dat] [list $d [list 0.0 $vdd 300e-9 $vdd] $q] $vdd

    # the run stops at 200 ns, inside 0000
    write_stream [file join $x_folder short/x_activity_cd.dat] [cut_at [list $d $x $q] 200e-9] $vdd
    write_stream [file join $x_folder short/x_activity_ep.dat] [stream_traces $all ep $vdd] $vdd

    # one file of the pair missing
    write_stream [file join $x_folder missing/x_activity_cd.dat] [stream_traces $all cd $vdd] $vdd

    # Q of both cells with D at 1111: rises at the first capture (11.1 ns), with an early
    # dip of half VDD at 11.6 ns, before the window opens at 12 ns, and later dips as named;
    # the window closes at 73 ns, 50 ps after the edge case's dip
    set q_folder [file join $here q_dip]
    set rise [list 0.0 0.0 11.1e-9 0.0 11.2e-9 1.0 74e-9 1.0]
    set early [spike 11.6e-9 1.0 0.5]
    foreach {name cd_dips ep_dips scale} {
        nominal {30e-9 0.049} {40e-9 0.02} 1.2
        dip_051 {30e-9 0.051} {40e-9 0.02} 1.2
        low_high {30e-9 0.03 50e-9 0.06} {40e-9 0.08 60e-9 0.04} 1.08
        high_low {30e-9 0.06 50e-9 0.03} {40e-9 0.04 60e-9 0.08} 1.08
        overshoot {30e-9 -0.02} {40e-9 -0.02} 1.2
        edge {72.95e-9 0.07} {40e-9 0.02} 1.2
    } {
        set columns {}
        foreach dips [list $cd_dips $ep_dips] {
            set trace [merge $rise $early]
            foreach {centre depth} $dips {
                set trace [merge $trace [spike $centre 1.0 [expr {1.0 - $depth}]]]
            }
            set scaled {}
            foreach {time value} $trace {
                lappend scaled $time [expr {$value * $scale}]
            }
            lappend columns $scaled
        }
        write_waveform [file join $q_folder $name q_dip.dat] {cd ep} $columns $scale
    }

    # retention holds of 100 ns (from 4 ns and from 110 ns) with D toggling every 2 ns
    set r_folder [file join $here retention]
    foreach {name first second scale} {
        nominal {0 60e-9 0.02} {1 150e-9 0.03} 1.2
        low_over {0 60e-9 0.101} {1 150e-9 0.03} 1.2
        high_over {0 60e-9 0.02} {1 150e-9 0.101} 1.08
        under {0 60e-9 0.099} {1 150e-9 0.099} 1.08
        zero_first {0 60e-9 0.07 0 80e-9 0.03} {1 150e-9 0.05} 1.2
        zero_second {0 60e-9 0.03 0 80e-9 0.07} {1 150e-9 0.05} 1.2
        below_rail {0 60e-9 -0.08} {1 150e-9 -0.04} 1.2
        p_rises {0 60e-9 0.02} {1 150e-9 0.03} 1.2
    } {
        write_retention [file join $r_folder $name.dat] [list 4e-9 104e-9 110e-9 210e-9] \
            [concat $first $second] $scale [expr {$name eq "p_rises"}]
    }
    write_garbled [file join $here garbled] [file join $q_folder nominal q_dip.dat]

    # capture runs of prbs and 1010 with ideal bits; bit 12, a 0 after a 1 captured at
    # 51 ns, falls only to the share of VDD given and rises again with bit 13 at 55.1 ns
    set k_folder [file join $here capture]
    lassign [stream_traces {prbs 1010} cd $vdd] d x q
    foreach {name cd_level ep_level} {
        nominal 0.0 0.0
        cd_lost 1.0 0.0
        ep_lost 0.0 1.0
        q_just_over 0.501 0.0
        q_just_under 0.499 0.0
    } {
        set columns [list $d [held $q 51.1e-9 55.1e-9 [expr {$cd_level * $vdd}]] \
            [held $q 51.1e-9 55.1e-9 [expr {$ep_level * $vdd}]]]
        write_waveform [file join $k_folder $name capture.dat] {d cd ep} $columns $vdd
    }

    # D one bit late, so that it is still 1 at the capture of bit 12
    set late {}
    foreach {time value} $d {
        lappend late [expr {$time + 4e-9}] $value
    }
    write_waveform [file join $k_folder d_late capture.dat] {d cd ep} [list [linsert $late 0 0.0 0.0] $q $q] $vdd

    # the run stops at 130 ns, before the last bits are read
    write_waveform [file join $k_folder short capture.dat] {d cd ep} [cut_at [list $d $q $q] 130e-9] $vdd

    # precharge runs to 10 ns with a pulse from 1.01 to 1.21 ns at VDD/2; X falls in it and
    # climbs from its least level at 1.21 ns, so from 0 it passes 0.95 VDD 500 ps later
    set c_folder [file join $here precharge]
    foreach {name vdd pulses x_least x_top q_top} {
        nominal 1.2 1 0.0 1.0 1.0
        low_supply 1.08 1 0.0 1.0 1.0
        x_just_over 1.2 1 0.0 0.951 1.0
        x_just_under 1.2 1 0.0 0.949 1.0
        x_discharged 1.2 1 0.499 1.0 1.0
        x_stays 1.2 1 0.501 1.0 1.0
        q_captured 1.2 1 0.0 1.0 0.501
        q_lost 1.2 1 0.0 1.0 0.499
        two_pulses 1.2 2 0.0 1.0 1.0
    } {
        write_precharge [file join $c_folder $name precharge.dat] $vdd $pulses $x_least $x_top $q_top
    }

    write_retention [file join $r_folder still.dat] [list 4e-9 104e-9 110e-9 210e-9] {0 60e-9 0.02} 1.2 0 {110e-9 210e-9}
}

# D toggling every 2 ns inside each hold (but not in the windows given as still), P low
# (with a bump to 0.7 VDD at 70 ns if asked), and Q at 0 in the first hold and at VDD in the
# second, with excursions {stored centre depth ...} as shares of VDD away from the rail
proc write_retention {path holds excursions vdd {p_bump 0} {still {}}} {
    lassign $holds start_0 stop_0 start_1 stop_1
    set end [expr {$stop_1 + 1e-9}]
    set d [list 0.0 0.0]
    foreach {start stop} [list $start_0 $stop_0 $start_1 $stop_1] {
        set quiet 0
        foreach {still_start still_stop} $still {
            if {$start >= $still_start && $start < $still_stop} {
                set quiet 1
            }
        }
        if {$quiet} {
            continue
        }
        for {set k 0} {$start + 1e-9 + 4e-9 * $k < $stop - 2e-9} {incr k} {
            set time [expr {$start + 1e-9 + 4e-9 * $k}]
            lappend d {*}[step $time 0.0 $vdd] {*}[step [expr {$time + 2e-9}] $vdd 0.0]
        }
    }
    lappend d $end 0.0
    set p [list 0.0 0.0 $end 0.0]
    if {$p_bump} {
        set p [merge $p [spike 70e-9 0.0 [expr {0.7 * $vdd}]]]
    }
    set q [list 0.0 0.0 [expr {$stop_0 + 0.1e-9}] 0.0 [expr {$stop_0 + 0.2e-9}] $vdd $end $vdd]
    foreach {stored centre depth} $excursions {
        if {$stored} {
            set q [merge $q [spike $centre $vdd [expr {$vdd * (1.0 - $depth)}]]]
        } else {
            set q [merge $q [spike $centre 0.0 [expr {$vdd * $depth}]]]
        }
    }
    write_waveform $path {d p q} [list $d $p $q] $vdd
}

# P, X and Q of the precharge bench as shares of VDD: X falls to x_least in the pulse and
# rises at 0.95 VDD per 500 ps until x_top, Q rises to q_top in the pulse; a second pulse
# at 5 ns if asked
proc write_precharge {path vdd pulses x_least x_top q_top} {
    set p [list 0.0 0.0 1.0e-9 0.0 1.02e-9 $vdd 1.2e-9 $vdd 1.22e-9 0.0]
    if {$pulses > 1} {
        lappend p 5.0e-9 0.0 5.02e-9 $vdd 5.2e-9 $vdd 5.22e-9 0.0
    }
    lappend p 10e-9 0.0
    set climb [expr {($x_top - $x_least) / 0.95 * 500e-12}]
    set x [list 0.0 $vdd 1.05e-9 $vdd 1.15e-9 [expr {$x_least * $vdd}] 1.21e-9 [expr {$x_least * $vdd}] \
        [expr {1.21e-9 + $climb}] [expr {$x_top * $vdd}] 10e-9 [expr {$x_top * $vdd}]]
    set q [list 0.0 0.0 1.1e-9 0.0 1.2e-9 [expr {$q_top * $vdd}] 10e-9 [expr {$q_top * $vdd}]]
    write_waveform $path {v(p) x v(q)} [list $p $x $q] $vdd
}

# traces that end at a time, each holding its last value there
proc cut_at {traces stop} {
    set result {}
    foreach trace $traces {
        set kept {}
        foreach {time value} $trace {
            if {$time <= $stop} {
                lappend kept $time $value
            }
        }
        lappend kept $stop [lindex $kept end]
        lappend result $kept
    }
    return $result
}

# a trace with its value replaced by a level from start to stop, with 100 ps steps
proc held {vertices start stop level} {
    set result {}
    foreach {time value} $vertices {
        if {$time < $start - 1e-15 || $time > $stop + 100e-12 + 1e-15} {
            lappend result $time $value
        }
    }
    set before [level_at $vertices $start]
    set after [level_at $vertices [expr {$stop + 100e-12}]]
    return [merge $result [list $start $before [expr {$start + 100e-12}] $level $stop $level [expr {$stop + 100e-12}] $after]]
}

# broken copies of a q_dip file
proc write_garbled {folder source} {
    set channel [open $source]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    file mkdir $folder
    set fourth [lindex $lines 3]
    set cases [dict create \
        empty {} \
        header [lreplace $lines 0 0 " time  v(q_cd)  ep  v(vdd)"] \
        text [lreplace $lines 3 3 [regsub {^(\s*\S+\s+)\S+} $fourth {\1abc}]] \
        nan [lreplace $lines 3 3 [regsub {^(\s*\S+\s+)\S+} $fourth {\1nan}]] \
        columns [lreplace $lines 3 3 [regsub {\s+\S+$} $fourth ""]] \
        time_back [lreplace $lines 4 4 [lindex $lines 2]] \
        short [lrange $lines 0 5] \
        no_vdd [lmap line $lines {regsub {\S+$} $line "0.0000000000e+00"}]]
    dict set cases no_vdd [lreplace [dict get $cases no_vdd] 0 0 [lindex $lines 0]]
    dict for {name text} $cases {
        set channel [open [file join $folder $name.dat] w]
        if {[llength $text] > 0} {
            puts $channel [join $text \n]
        }
        close $channel
    }
}

# the full-length case, holds as in benches/retention.sp, excursions of 0.02 and 0.03
proc retention_full {path} {
    write_retention $path [list 7e-9 2009e-9 2013e-9 4015e-9] {0 1001.5e-9 0.02 1 3001.5e-9 0.03} 1.2
}

if {[lindex $argv 0] eq "retention_full"} {
    retention_full [lindex $argv 1]
} else {
    set folder $here
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    }
    main $folder
}
