# times in seconds; slews in ns and loads in pF, as the tables give them

namespace eval trials {
    variable work build/char
    variable netlists build/extracted
    variable max_step 5e-12
    # a trial and its reference share one run, and so their time steps
    variable constraint_max_step 10e-12
    # push-out of the delay that a working trial may show, and the share of the
    # swing that an output which must change has to reach
    variable pushout 0.01
    variable completion 0.95
    variable sessions 0
}

proc trials::job {corner cell name runs} {
    variable work
    variable netlists
    variable max_step
    set folder [file normalize [file join $work [dict get $corner name] $cell $name]]
    file delete -force $folder
    file mkdir $folder
    deck::write [file join $folder deck.sp] \
        title "$cell $name at [dict get $corner name]" \
        corner $corner \
        netlist [file normalize [file join $netlists $cell.spice]] \
        cell $cell \
        runs $runs \
        max_step $max_step
    incr pool::transients [llength $runs]
    pool::run $folder
    return $folder
}

proc trials::wave_of {folder name} {
    return [wave::read [file join $folder $name.txt]]
}

proc trials::seconds {ns} {
    return [expr {$ns * 1e-9}]
}

proc trials::run {name stop sources loads save} {
    return [dict create name $name stop $stop sources $sources loads $loads save $save]
}

# delay from the input's 50% crossing after from to the output's next 50% crossing,
# and the output's 20 to 80% time, both in ns
proc trials::edge {wave vdd input input_sense output output_sense from} {
    set times [wave::vector $wave time]
    set in [wave::vector $wave v($input)]
    set out [wave::vector $wave v($output)]
    set half [expr {$vdd / 2.0}]
    set t_in [wave::must_cross $times $in $half $input_sense $from $input]
    set t_out [wave::must_cross $times $out $half $output_sense $t_in $output]
    set earlier [wave::cross $times $out $half $output_sense $from]
    if {$earlier ne "" && $earlier < $t_in} {
        error "$output crosses before $input does"
    }
    set slew [wave::slew $times $out $vdd $output_sense $t_in]
    return [list [expr {($t_out - $t_in) * 1e9}] [expr {$slew * 1e9}]]
}

# combinational cell: one job per input slew, with the loads in turn
proc trials::combinational {corner cell spec slew} {
    set vdd [dict get $corner vdd]
    set input [string tolower [dict get $spec input]]
    set output [string tolower [dict get $spec output]]
    set ramp [deck::ramp [seconds $slew]]
    set rise_at [expr {0.5e-9 + $ramp / 2.0}]
    set fall_at [expr {$rise_at + $ramp + 6e-9}]
    set stop [expr {$fall_at + $ramp + 6e-9}]
    set edges [list [list $rise_at [seconds $slew]] [list $fall_at [seconds $slew]]]
    set runs {}
    set index 0
    foreach load [dict get $spec loads] {
        lappend runs [run load$index $stop [dict create $input [list 0 $edges]] \
                          [dict create $output $load] "v($input) v($output)"]
        incr index
    }
    set folder [job $corner $cell [format slew%.3f $slew] $runs]
    set output_rise [expr {[dict get $spec sense] eq "negative_unate" ? "fall" : "rise"}]
    set output_fall [expr {$output_rise eq "rise" ? "fall" : "rise"}]
    set result {}
    foreach run $runs {
        set wave [wave_of $folder [dict get $run name]]
        set first [edge $wave $vdd $input rise $output $output_rise 0]
        set second [edge $wave $vdd $input fall $output $output_fall [expr {$fall_at - $ramp}]]
        if {$output_rise eq "rise"} {
            lassign $first rise_delay rise_slew
            lassign $second fall_delay fall_slew
        } else {
            lassign $first fall_delay fall_slew
            lassign $second rise_delay rise_slew
        }
        lappend result [dict create cell_rise $rise_delay rise_transition $rise_slew \
                                    cell_fall $fall_delay fall_transition $fall_slew]
    }
    return $result
}

# pulsed latch delay arcs: D to Q rising with P high, and P to Q after a rising P
# from either stored value; one job per arc and slew
proc trials::latch_delay {corner cell spec arc slew} {
    set vdd [dict get $corner vdd]
    set data [string tolower [dict get $spec data]]
    set enable [string tolower [dict get $spec enable]]
    set output [string tolower [dict get $spec output]]
    set ramp [deck::ramp [seconds $slew]]
    set setup_slew 50e-12
    switch -- $arc {
        dq_rise {
            set at [expr {0.8e-9 + $ramp / 2.0}]
            set sources [dict create \
                $data [list 0 [list [list $at [seconds $slew]]]] \
                $enable [list 0 [list [list 0.2e-9 $setup_slew]]]]
            set from $data
            set input_sense rise
            set output_sense rise
        }
        pq_rise - pq_fall {
            set stored [expr {$arc eq "pq_rise" ? 0 : 1}]
            set at [expr {3.0e-9 + $ramp / 2.0}]
            set sources [dict create \
                $data [list $stored [list [list 0.5e-9 $setup_slew]]] \
                $enable [list 0 [list [list 0.1e-9 $setup_slew] [list 0.4e-9 $setup_slew] [list $at [seconds $slew]]]]]
            set from $enable
            set input_sense rise
            set output_sense [expr {$stored ? "fall" : "rise"}]
        }
        default {
            error "unknown latch arc $arc"
        }
    }
    set stop [expr {$at + $ramp + 1.5e-9}]
    set runs {}
    set index 0
    foreach load [dict get $spec loads] {
        lappend runs [run load$index $stop $sources [dict create $output $load] "v($data) v($enable) v($output)"]
        incr index
    }
    set folder [job $corner $cell [format %s_slew%.3f $arc $slew] $runs]
    set result {}
    foreach run $runs {
        set wave [wave_of $folder [dict get $run name]]
        lassign [edge $wave $vdd $from $input_sense $output $output_sense [expr {$at - $ramp}]] delay slew_out
        lappend result [list $delay $slew_out]
    }
    return $result
}

# the sources of one constraint trial of a pulsed latch; kind is setup_falling,
# hold_falling, setup_rising, hold_rising or width, level the value stored before
# it, value the constraint in seconds
proc trials::constraint_stimulus {spec kind level enable_slew data_slew value suffix} {
    set data [string tolower [dict get $spec data]]$suffix
    set enable [string tolower [dict get $spec enable]]$suffix
    set setup_slew 50e-12
    # a push-out of 1% is under half a picosecond, and the dynamic node still drifts
    # long after P falls, so the measured P edge stays at one time in every trial
    # and only the D edge moves; P is low for about 2 ns before it rises
    set falling [expr {$kind in {setup_falling hold_falling}}]
    set reach [expr {max([deck::ramp $enable_slew], [deck::ramp $data_slew]) / 2.0}]
    set span 1.5e-9
    if {abs($value) > $span} {
        error "constraint trial at [format %.4f [expr {$value * 1e9}]] ns, beyond the [expr {$span * 1e9}] ns that the set-up leaves"
    }
    set edge [expr {($falling ? 3.4e-9 : 2.5e-9) + $reach}]
    # store the level, then set D to the value it has before the measured edges
    set enable_edges [list [list 0.1e-9 $setup_slew] [list 0.4e-9 $setup_slew]]
    set data_before [expr {$falling ? 0 : 1}]
    if {$kind eq "width"} {
        set data_before [expr {1 - $level}]
    }
    set data_edges {}
    if {$data_before != $level} {
        lappend data_edges [list 0.5e-9 $setup_slew]
    }
    if {$falling} {
        lappend enable_edges [list 1.6e-9 $setup_slew]
    }
    set timed_from $enable
    switch -- $kind {
        setup_falling {
            lappend enable_edges [list $edge $enable_slew]
            lappend data_edges [list [expr {$edge - $value}] $data_slew]
            set final 1
            set timed_from $data
        }
        hold_falling {
            lappend enable_edges [list $edge $enable_slew]
            lappend data_edges [list [expr {$edge + $value}] $data_slew]
            set final 0
        }
        setup_rising {
            lappend data_edges [list [expr {$edge - $value}] $data_slew]
            lappend enable_edges [list $edge $enable_slew]
            set final 0
        }
        hold_rising {
            lappend enable_edges [list $edge $enable_slew]
            lappend data_edges [list [expr {$edge + $value}] $data_slew]
            set final 1
        }
        width {
            lappend enable_edges [list $edge $enable_slew] [list [expr {$edge + $value}] $enable_slew]
            set final [expr {1 - $level}]
        }
        default {
            error "unknown constraint $kind"
        }
    }
    set data_edges [lsort -real -index 0 $data_edges]
    return [dict create \
        sources [dict create $data [list $level $data_edges] $enable [list 0 $enable_edges]] \
        final $final timed_from $timed_from \
        settled [expr {$falling ? 0 : $level}] \
        earliest [expr {$edge - abs($value) - $reach - 0.05e-9}] \
        stop [expr {$edge + max($value, 0) + $reach + 0.5e-9}]]
}

# the separation of the reference trial that a trial's push-out is taken against:
# twice the trial's, at least 50 ps and at most 400 ps more, so that slow drifts of
# the delay over nanoseconds do not count as push-out
proc trials::reference_value {value} {
    return [expr {$value + min(max(abs($value), 0.05e-9), 0.4e-9)}]
}

# one constraint trial, with its reference on a second copy of the cell in the same
# run; returns a dict of works (Q ends right and stays there), delay and
# reference (of the change that Q must make, or empty)
proc trials::latch_constraint {session corner cell spec kind level enable_slew data_slew value} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set output [string tolower [dict get $spec output]]
    set load [lindex [dict get $spec loads] 0]
    set enable_slew [seconds $enable_slew]
    set data_slew [seconds $data_slew]
    set must_change [must_change $kind $level]
    set trial [constraint_stimulus $spec $kind $level $enable_slew $data_slew $value {}]
    set reference [constraint_stimulus $spec $kind $level $enable_slew $data_slew [reference_value $value] _ref]
    set sources [dict merge [dict get $trial sources] [dict get $reference sources]]
    set stop [expr {max([dict get $trial stop], [dict get $reference stop])}]
    set save {}
    foreach node [dict keys $sources] {
        lappend save "v($node)"
    }
    lappend save "v($output)" "v(${output}_ref)"
    set run [run trial $stop $sources [dict create $output $load ${output}_ref $load] [join $save]]
    set wave [session_trial $session $corner $run]
    set times [wave::vector $wave time]
    set outcome {}
    foreach suffix {{} _ref} stimulus [list $trial $reference] {
        set q [wave::vector $wave v($output$suffix)]
        set earliest [dict get $stimulus earliest]
        # before the measured edges, Q must hold the value that the set-up left
        set before [wave::value_at $times $q $earliest]
        if {($before > $half) != [dict get $stimulus settled]} {
            error "$cell $kind from Q=$level at [format %.4f [expr {$value * 1e9}]] ns: Q$suffix is [format %.3f $before] V before the measured edges"
        }
        set timing {}
        if {$must_change} {
            set timing [list $wave [dict get $stimulus timed_from] rise]
        }
        lappend outcome [judge $times $q $vdd $must_change [dict get $stimulus final] $earliest $stop $timing]
    }
    lassign $outcome result at_reference
    dict set result reference {}
    if {$must_change} {
        if {![dict get $at_reference works]} {
            dict set result works 0
        } else {
            dict set result reference [dict get $at_reference delay]
        }
    }
    return $result
}

# a session of constraint trials of one cell, on a deck whose sources each trial
# changes; a second copy of the cell carries the reference trial
proc trials::open_session {corner cell spec name} {
    variable work
    variable netlists
    set folder [file normalize [file join $work [dict get $corner name] $cell $name]]
    file delete -force $folder
    file mkdir $folder
    set data [string tolower [dict get $spec data]]
    set enable [string tolower [dict get $spec enable]]
    set output [string tolower [dict get $spec output]]
    set load [lindex [dict get $spec loads] 0]
    set base [run base 1e-9 [dict create $data {0 {}} $enable {0 {}} ${data}_ref {0 {}} ${enable}_ref {0 {}}] \
                  [dict create $output $load ${output}_ref $load] "v($output)"]
    deck::write [file join $folder deck.sp] \
        title "$cell $name at [dict get $corner name]" \
        corner $corner \
        netlist [file normalize [file join $netlists $cell.spice]] \
        cell $cell \
        runs [list $base] \
        copies _ref \
        control 0
    set chan [pool::open_session $folder]
    set session_name ::trials::session[incr ::trials::sessions]
    set $session_name [dict create chan $chan folder $folder count 0]
    return $session_name
}

proc trials::close_session {session_name} {
    upvar #0 $session_name session
    pool::close_session [dict get $session chan]
    unset session
}

# one run in a session; its waveform file is read and removed
proc trials::session_trial {session_name corner run} {
    variable constraint_max_step
    upvar #0 $session_name session
    dict incr session count
    set count [dict get $session count]
    set name trial$count
    dict set run name $name
    set commands [list "destroy all"]
    lappend commands {*}[deck::alter_lines [dict get $corner vdd] $run]
    lappend commands {*}[deck::tran_lines $run $constraint_max_step]
    set chan [open [file join [dict get $session folder] trials.txt] a]
    puts $chan "$name: [join $commands "; "]"
    close $chan
    incr pool::transients
    pool::session_run [dict get $session chan] $commands
    set path [file join [dict get $session folder] $name.txt]
    set wave [wave::read $path]
    file delete $path
    return $wave
}

# whether Q must change in a constraint trial from this stored level, or only stand
proc trials::must_change {kind level} {
    switch -- $kind {
        setup_falling - width { return 1 }
        hold_falling { return 0 }
        setup_rising { return [expr {$level == 1}] }
        hold_rising { return [expr {$level == 0}] }
    }
    error "unknown constraint $kind"
}

# Q must end on the side of final and stay there once it has got there; where it
# must change, it must come within 5% of the rail, and the delay of that change
# from the timing input is returned too
proc trials::judge {times q vdd must_change final from stop timing} {
    variable completion
    set half [expr {$vdd / 2.0}]
    set sense [expr {$final ? "rise" : "fall"}]
    set which [expr {$final ? "min" : "max"}]
    if {!$must_change} {
        set extreme [wave::extreme $times $q $which $from $stop]
        return [dict create works [expr {$final ? $extreme > $half : $extreme < $half}] delay {}]
    }
    set crossing [wave::cross $times $q $half $sense $from]
    if {$crossing eq ""} {
        return [dict create works 0 delay {}]
    }
    set extreme [wave::extreme $times $q $which [expr {$crossing + 1e-12}] $stop]
    if {$final ? $extreme <= $half : $extreme >= $half} {
        return [dict create works 0 delay {}]
    }
    # the change must be completed, not only begun, before a falling D fights it
    set reached [wave::extreme $times $q [expr {$final ? "max" : "min"}] $crossing $stop]
    if {$final ? $reached < $completion * $vdd : $reached > (1.0 - $completion) * $vdd} {
        return [dict create works 0 delay {}]
    }
    lassign $timing wave input input_sense
    set t_in [wave::must_cross [wave::vector $wave time] [wave::vector $wave v($input)] $half $input_sense $from $input]
    return [dict create works 1 delay [expr {$crossing - $t_in}]]
}

# the verdict of a trial against the delay of its reference
proc trials::verdict {outcome} {
    variable pushout
    set reference [dict get $outcome reference]
    if {![dict get $outcome works]} {
        return 0
    }
    set delay [dict get $outcome delay]
    if {$delay eq ""} {
        return 1
    }
    if {$reference eq ""} {
        error "a trial that must change has no reference delay"
    }
    return [expr {$delay <= (1.0 + $pushout) * $reference}]
}

# charge over swing of each input edge of a sequence, in pF: edges is a list of
# {pin t50} on 20 ps ramps from the levels in start, outputs carry the first load
proc trials::capacitance {corner cell spec start edges outputs} {
    set vdd [dict get $corner vdd]
    set slew 20e-12
    set ramp [deck::ramp $slew]
    set level $start
    set per_pin {}
    foreach edge $edges {
        lassign $edge pin at
        dict lappend per_pin [string tolower $pin] [list $at $slew]
    }
    set sources {}
    set save {}
    dict for {pin pin_edges} $per_pin {
        dict set sources $pin [list [dict get $start $pin] $pin_edges]
        lappend save "v($pin)" "i(v$pin)"
    }
    dict for {pin value} $start {
        if {![dict exists $sources $pin]} {
            dict set sources $pin [list $value {}]
        }
    }
    set loads {}
    foreach output $outputs {
        dict set loads [string tolower $output] [lindex [dict get $spec loads] 0]
    }
    set stop [expr {[lindex $edges end 1] + 1e-9}]
    set folder [job $corner $cell capacitance [list [run trial $stop $sources $loads [join $save]]]]
    set wave [wave_of $folder trial]
    set times [wave::vector $wave time]
    set result {}
    foreach edge $edges {
        lassign $edge pin at
        set pin [string tolower $pin]
        set charge [wave::charge $times [wave::vector $wave i(v$pin)] [expr {$at - $ramp}] [expr {$at + $ramp + 150e-12}]]
        dict lappend result $pin [expr {abs($charge) / $vdd * 1e12}]
    }
    return $result
}

# pulse generator: per CLK slew, the loads in turn; one pulse must follow each edge
proc trials::generator {corner cell spec slew loads} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set clock [string tolower [dict get $spec clock]]
    set output [string tolower [dict get $spec output]]
    set ramp [deck::ramp [seconds $slew]]
    set rise_at [expr {1.0e-9 + $ramp / 2.0}]
    set fall_at [expr {$rise_at + 4e-9}]
    set stop [expr {$fall_at + 4e-9}]
    set edges [list [list $rise_at [seconds $slew]] [list $fall_at [seconds $slew]]]
    set runs {}
    set index 0
    foreach load $loads {
        lappend runs [run load$index $stop [dict create $clock [list 0 $edges]] \
                          [dict create $output $load] "v($clock) v($output)"]
        incr index
    }
    set folder [job $corner $cell [format slew%.3f $slew] $runs]
    set result {}
    foreach run $runs {
        set wave [wave_of $folder [dict get $run name]]
        set arcs {}
        foreach {edge at until} [list rising_edge $rise_at $fall_at falling_edge $fall_at $stop] {
            set sense [expr {$edge eq "rising_edge" ? "rise" : "fall"}]
            dict set arcs $edge [pulse $wave $vdd $clock $sense $output [expr {$at - $ramp}] [expr {$until - $ramp}]]
        }
        lappend result $arcs
    }
    return $result
}

# the pulse on output after the clock edge in a window: delays of its rise and its
# fall from the clock's 50% crossing and its slews, in ns; exactly one pulse
proc trials::pulse {wave vdd clock sense output from until} {
    set times [wave::vector $wave time]
    set half [expr {$vdd / 2.0}]
    set out [wave::vector $wave v($output)]
    set t_clock [wave::must_cross $times [wave::vector $wave v($clock)] $half $sense $from $clock]
    set count 0
    set search $from
    while {1} {
        set rise [wave::cross $times $out $half rise $search]
        if {$rise eq "" || $rise > $until} break
        incr count
        set fall [wave::cross $times $out $half fall $rise]
        if {$fall eq ""} {
            error "$output rises after the $sense clock edge and never falls"
        }
        if {$count == 1} {
            set first_rise $rise
            set first_fall $fall
        }
        set search $fall
    }
    if {$count != 1} {
        error "$count pulses on $output after the $sense clock edge"
    }
    set rise_slew [wave::slew $times $out $vdd rise $from]
    set fall_slew [wave::slew $times $out $vdd fall $first_rise]
    return [dict create cell_rise [expr {($first_rise - $t_clock) * 1e9}] rise_transition [expr {$rise_slew * 1e9}] \
                        cell_fall [expr {($first_fall - $t_clock) * 1e9}] fall_transition [expr {$fall_slew * 1e9}]]
}
