package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases benches]
source [file join $root benches x_activity_measure.tcl]
source [file join $root benches q_dip_measure.tcl]
source [file join $root benches retention_measure.tcl]
source [file join $root benches precharge_measure.tcl]
source [file join $root benches capture_measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_measures.[pid]]
file delete -force $scratch
file mkdir $scratch

# exit status, stdout and stderr of a measurement script as signoff's post step runs it
proc run_script {name args} {
    global root scratch
    set out [file join $scratch out.txt]
    set err [file join $scratch err.txt]
    set status [catch {exec tclsh [file join $root benches $name] {*}$args >$out 2>$err}]
    set channel [open $out]
    set stdout [read $channel]
    close $channel
    set channel [open $err]
    set stderr [read $channel]
    close $channel
    return [list $status [string trim $stdout] [string trim $stderr]]
}

# {discharges followed_rises} of each pattern in a DFFCD_1 or DFFEPDCO_1 file
proc counts {path} {
    set rows [waveform::read $path $x_activity::columns]
    set result {}
    foreach name $stream::patterns {
        lappend result [x_activity::count $rows {*}[stream::window $stream::patterns $name]]
    }
    return $result
}

proc x_case {name} {
    global cases
    return [counts [file join $cases x_activity $name.dat]]
}

proc q_dips {name} {
    global cases
    set rows [waveform::read [file join $cases q_dip $name q_dip.dat] $q_dip::columns]
    return [list [format %.4f [q_dip::dip $rows 1]] [format %.4f [q_dip::dip $rows 2]]]
}

# the short retention cases hold for 100 ns from 4 ns and from 110 ns
proc droops {name} {
    global cases
    set saved [list $retention::holds $retention::least_toggles]
    set retention::holds {4e-9 104e-9 0 110e-9 210e-9 1}
    set retention::least_toggles 40
    try {
        return [retention::report [waveform::read [file join $cases retention $name.dat] $retention::columns]]
    } finally {
        lassign $saved retention::holds retention::least_toggles
    }
}

# stream and decks

test stream_timing {bit 0 changes at 1 ns, is captured 2 ns later, and 1111 spans 137 to 201 ns} {
    lmap time [list [stream::change 0] [stream::capture 0] {*}[stream::window $stream::patterns 1111]] {
        format %.4g $time
    }
} {1e-09 3e-09 1.37e-07 2.01e-07}

test stream_prbs {the stream has 16 bits with 6 transitions from a 0 before it} {
    set bits [stream::bits prbs]
    set transitions 0
    set last 0
    foreach bit $bits {
        incr transitions [expr {$bit != $last}]
        set last $bit
    }
    list [llength $bits] $transitions
} {16 6}

test stream_decks_current {the data sources in the decks are what benches/stream.tcl writes} -body {
    set differ {}
    foreach {deck names} $stream::decks {
        set channel [open [file join $root $deck]]
        set text [read $channel]
        close $channel
        if {[stream::rewrite $text $names] ne $text} {
            lappend differ $deck
        }
    }
    set differ
} -result {}

test stream_garbled_patterns {a pattern of the wrong length or with other characters fails} -body {
    set saved $stream::folder
    set stream::folder [file join $cases streams]
    try {
        list [catch {stream::bits short} short] $short [catch {stream::bits letters} letters] $letters \
            [catch {stream::bits none} none] $none
    } finally {
        set stream::folder $saved
    }
} -match glob -result {1 {*short.txt: 15 bits, not 16} 1 {*letters.txt: not a line of 0 and 1} 1 {*none.txt: no such file}}

test stream_no_markers {a deck without the generated part fails} -body {
    stream::rewrite "title\nvdata d_n 0 0\n.end\n" prbs
} -returnCodes error -match glob -result {no generated data between *}

# x_activity

test x_nominal_cd {an ideal DFFCD_1 discharges X once for each rising D that Q follows} {
    counts [file join $cases x_activity nominal x_activity_cd.dat]
} {{3 3} {8 8} {1 1} {0 0}}

test x_nominal_ep {an ideal DFFEPDCO_1 discharges X at every 1} {
    counts [file join $cases x_activity nominal x_activity_ep.dat]
} {{7 3} {8 8} {16 1} {0 0}}

test x_cross {a dip of X to 1 mV under VDD/2 is a discharge} {
    lindex [x_case x_cross] 2
} {2 1}

test x_glitch {a dip of X to 1 mV over VDD/2 is not} {
    lindex [x_case x_glitch] 2
} {1 1}

test q_just_over {Q rising to 1 mV over VDD/2 follows D} {
    lindex [x_case q_just_over] 0
} {3 3}

test q_just_under {Q rising to 1 mV under VDD/2 does not} {
    lindex [x_case q_just_under] 0
} {3 2}

test q_stuck {a rising D that Q does not follow is not counted, so the excess is 1} {
    lassign [lindex [x_case q_stuck] 0] discharges rises
    expr {$discharges - $rises}
} 1

test x_none {a run without discharges has a negative excess} {
    x_case no_discharge
} {{0 3} {0 8} {0 1} {0 0}}

test x_script {the script prints the excess of each pattern and the DFFEPDCO_1 toggles} -body {
    set result [run_script x_activity_measure.tcl [file join $cases x_activity nominal]]
    list [lindex $result 0] [lsearch -all -inline [split [lindex $result 1] \n] x_*] [lindex $result 2]
} -result {0 {{x_excess_prbs = 0} {x_excess_1010 = 0} {x_excess_1111 = 0} {x_excess_0000 = 0} {x_toggles_1111 = 16}} {}}

test x_script_short {a run that stops inside 0000 fails} -body {
    run_script x_activity_measure.tcl [file join $cases x_activity short]
} -match glob -result {1 {} {x_activity_measure: *short/x_activity_cd.dat: window to 2.0100e-07 s is past the end of the waveform at 2.0000e-07 s}}

test x_script_missing {a missing DFFEPDCO_1 file fails with no figures} -body {
    run_script x_activity_measure.tcl [file join $cases x_activity missing]
} -match glob -result {1 {} {x_activity_measure: *missing/x_activity_ep.dat: no such file}}

test x_script_signoff_dir {the script reads the run folder from SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [file join $cases x_activity nominal]
    lindex [run_script x_activity_measure.tcl] 0
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 0

# q_dip

test q_dip_under {a dip of 0.049 VDD is read as 0.049, and the rise before the window is left out} {
    q_dips nominal
} {0.0490 0.0200}

test q_dip_over {a dip of 0.051 VDD is read as 0.051} {
    q_dips dip_051
} {0.0510 0.0200}

test q_dip_low_high {the deeper of two dips is taken, the smaller first, at 1.08 V} {
    q_dips low_high
} {0.0600 0.0800}

test q_dip_high_low {the deeper of two dips is taken, the deeper first, at 1.08 V} {
    q_dips high_low
} {0.0600 0.0800}

test q_dip_edge {a dip 50 ps before the window closes is read} {
    lindex [q_dips edge] 0
} 0.0700

test q_dip_overshoot {a Q that only rises over VDD has no dip} {
    q_dips overshoot
} {0.0000 0.0000}

test q_dip_script {the script prints both dips} -body {
    run_script q_dip_measure.tcl [file join $cases q_dip nominal]
} -result [list 0 "q_dip_frac = 0.0490\nepdco_q_dip_frac = 0.0200" {}]

test q_dip_script_missing {a missing file fails} -body {
    run_script q_dip_measure.tcl [file join $cases q_dip none]
} -match glob -result {1 {} {q_dip_measure: *none/q_dip.dat: no such file}}

foreach {name message} {
    empty {*empty.dat: empty}
    header {*header.dat: header is 'time v(q_cd) ep v(vdd)', not 'time cd ep v(vdd)'}
    text {*text.dat: line 4: 'abc' is not a number}
    nan {*nan.dat: line 4: 'nan' is not a number}
    columns {*columns.dat: line 4 has 3 columns, not 4}
    time_back {*time_back.dat: line 5: time 1.1100000000e-08 does not increase}
    short {*short.dat: 5 points, fewer than 10}
    no_vdd {*no_vdd.dat: VDD is 0.0000000000e+00}
} {
    test garbled_$name "the garbled file $name.dat fails" -body {
        waveform::read [file join $cases garbled $name.dat] $q_dip::columns
    } -returnCodes error -match glob -result $message
}

# retention

test droop_nominal {excursions of 0.02 from 0 and 0.03 from VDD give 0.03} {
    droops nominal
} {{q_droop_0_frac = 0.0200} {q_droop_1_frac = 0.0300} {q_droop_frac = 0.0300}}

test droop_low_over {0.101 from 0 is read, over the limit} {
    lindex [droops low_over] end
} {q_droop_frac = 0.1010}

test droop_high_over {0.101 from VDD at 1.08 V is read, over the limit} {
    lindex [droops high_over] end
} {q_droop_frac = 0.1010}

test droop_under {0.099 at both levels at 1.08 V stays under the limit} {
    lindex [droops under] end
} {q_droop_frac = 0.0990}

test droop_in_hold_orders {the greater of two excursions in one hold is taken in either order} {
    list [lindex [droops zero_first] 0] [lindex [droops zero_second] 0]
} {{q_droop_0_frac = 0.0700} {q_droop_0_frac = 0.0700}}

test droop_hold_orders {the greater hold is taken whether it comes first or second} {
    list [lindex [droops zero_first] end] [lindex [droops nominal] end]
} {{q_droop_frac = 0.0700} {q_droop_frac = 0.0300}}

test droop_below_rail {Q pushed past its rail counts as an excursion} {
    droops below_rail
} {{q_droop_0_frac = 0.0800} {q_droop_1_frac = 0.0400} {q_droop_frac = 0.0800}}

test droop_p_rises {P over VDD/2 in a hold fails} -body {
    droops p_rises
} -returnCodes error -result {P reaches 0.840 V in the hold from 4.0000e-09 s}

test droop_still {a hold in which D does not toggle fails} -body {
    droops still
} -returnCodes error -result {D crosses VDD/2 0 times in the hold from 1.1000e-07 s, fewer than 40}

test retention_script {the script reads the holds of benches/retention.sp from a full-length run} -body {
    file mkdir [file join $scratch full]
    exec tclsh [file join $cases generate.tcl] retention_full [file join $scratch full retention.dat]
    run_script retention_measure.tcl [file join $scratch full]
} -result [list 0 "q_droop_0_frac = 0.0200\nq_droop_1_frac = 0.0300\nq_droop_frac = 0.0300" {}]

test retention_script_short {a short run fails with the hold it cannot read} -body {
    file mkdir [file join $scratch short]
    file copy -force [file join $cases retention nominal.dat] [file join $scratch short retention.dat]
    run_script retention_measure.tcl [file join $scratch short]
} -match glob -result {1 {} {retention_measure: *retention.dat: window 7.0000e-09 to 2.0090e-06 s is outside the waveform, which ends at 2.1100e-07 s}}

test retention_script_missing {a missing file fails} -body {
    run_script retention_measure.tcl [file join $cases retention]
} -match glob -result {1 {} {retention_measure: *retention/retention.dat: no such file}}

# precharge

proc restore_ps {name} {
    global cases
    set rows [waveform::read [file join $cases precharge $name precharge.dat] $precharge::columns]
    return [format %.1f [expr {[precharge::restore_time $rows] * 1e12}]]
}

test restore_nominal {X passing 0.95 VDD 500 ps after P falls gives 500 ps} {
    restore_ps nominal
} 500.0

test restore_low_supply {the level follows VDD at 1.08 V} {
    restore_ps low_supply
} 500.0

test restore_just_over {an X that tops out 0.001 VDD over 0.95 VDD is restored} {
    restore_ps x_just_over
} 500.0

test restore_just_under {an X that tops out 0.001 VDD under 0.95 VDD gives the whole 8.79 ns to the end of the run} {
    restore_ps x_just_under
} 8790.0

test restore_discharged {X just under VDD/2 in the pulse is a discharge} {
    restore_ps x_discharged
} 237.4

test restore_no_discharge {X just over VDD/2 in the pulse fails} -body {
    restore_ps x_stays
} -returnCodes error -result {X stays at 0.601 V or above in the pulse, so it never discharged}

test restore_captured {Q just over VDD/2 at the end of the pulse is a capture} {
    restore_ps q_captured
} 500.0

test restore_not_captured {Q just under VDD/2 at the end of the pulse fails} -body {
    restore_ps q_lost
} -returnCodes error -result {Q is 0.599 V at the end of the pulse, so the 1 was not captured}

test restore_two_pulses {a second pulse fails} -body {
    restore_ps two_pulses
} -returnCodes error -result {P crosses VDD/2 2 times up and 2 times down, not once each}

test precharge_script {the script prints the time in ps} -body {
    run_script precharge_measure.tcl [file join $cases precharge nominal]
} -result [list 0 "x_restore_ps = 500.0" {}]

test precharge_script_missing {a missing file fails} -body {
    run_script precharge_measure.tcl [file join $cases precharge]
} -match glob -result {1 {} {precharge_measure: *precharge/precharge.dat: no such file}}

test precharge_script_header {another bench's file fails} -body {
    file mkdir [file join $scratch other]
    file copy -force [file join $cases q_dip nominal q_dip.dat] [file join $scratch other precharge.dat]
    run_script precharge_measure.tcl [file join $scratch other]
} -match glob -result {1 {} {precharge_measure: *precharge.dat: header is 'time cd ep v(vdd)', not 'time v(p) x v(q) v(vdd)'}}

# capture

proc lost_bits {name} {
    global cases
    set rows [waveform::read [file join $cases capture $name capture.dat] $capture::columns]
    return [list [capture::lost $rows 2] [capture::lost $rows 3]]
}

test capture_nominal {ideal bits of prbs and 1010 are all held} {
    lost_bits nominal
} {0 0}

test capture_cd_lost {a 0 that DFFCD_1 does not take is one lost bit of its own} {
    lost_bits cd_lost
} {1 0}

test capture_ep_lost {a 0 that DFFEPDCO_1 does not take is one lost bit of its own} {
    lost_bits ep_lost
} {0 1}

test capture_just_over {Q 0.001 VDD over VDD/2 when a 0 is read is lost} {
    lost_bits q_just_over
} {1 0}

test capture_just_under {Q 0.001 VDD under VDD/2 when a 0 is read is held} {
    lost_bits q_just_under
} {0 0}

test capture_d_late {a D that is not on its bit's side at the capture edge fails} -body {
    lost_bits d_late
} -returnCodes error -result {D is not 1 at the capture edge at 1.5000e-08 s}

test capture_short {a run that ends before the last read fails} -body {
    lost_bits short
} -returnCodes error -result {the waveform ends at 1.3000e-07 s, before the bit read at 1.3050e-07 s}

test capture_script {the script prints the lost bits of both cells} -body {
    run_script capture_measure.tcl [file join $cases capture cd_lost]
} -result [list 0 "cd_lost_bits = 1\nep_lost_bits = 0" {}]

test capture_script_missing {a missing file fails} -body {
    run_script capture_measure.tcl [file join $cases capture]
} -match glob -result {1 {} {capture_measure: *capture/capture.dat: no such file}}

test capture_script_header {another bench's file fails} -body {
    file mkdir [file join $scratch other_capture]
    file copy -force [file join $cases q_dip nominal q_dip.dat] [file join $scratch other_capture capture.dat]
    run_script capture_measure.tcl [file join $scratch other_capture]
} -match glob -result {1 {} {capture_measure: *capture.dat: header is 'time cd ep v(vdd)', not 'time d cd ep v(vdd)'}}

test cases_current {the committed cases are what generate.tcl writes} -body {
    set fresh [file join $scratch generated]
    exec tclsh [file join $cases generate.tcl] $fresh
    set made [lsort [lmap path [glob -directory $fresh -type f */*.dat */*/*.dat] {
        string range $path [string length $fresh]+1 end
    }]]
    set committed [lsort [lmap path [glob -directory $cases -type f */*.dat */*/*.dat] {
        string range $path [string length $cases]+1 end
    }]]
    set differ {}
    if {$made ne $committed} {
        lappend differ "file lists differ"
    }
    foreach name $made {
        set channel [open [file join $fresh $name]]
        set new [read $channel]
        close $channel
        set old ""
        if {[file exists [file join $cases $name]]} {
            set channel [open [file join $cases $name]]
            set old [read $channel]
            close $channel
        }
        if {$new ne $old} {
            lappend differ $name
        }
    }
    set differ
} -result {}

file delete -force $scratch
cleanupTests
