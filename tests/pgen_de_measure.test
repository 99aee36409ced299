package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pgen_de]
set script [file join $root benches pgen_de_measure.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pgen_de_measure.[pid]]
file delete -force $scratch
file mkdir $scratch

proc figures {name} {
    global cases
    return [pgen_de::measure [pgen_de::read_waveform [file join $cases $name]]]
}

# "ok" when every value lies within tolerance of target, else the values
proc near {values target tolerance} {
    if {[llength $values] == 0} {
        return none
    }
    foreach value $values {
        if {abs($value - $target) > $tolerance} {
            return $values
        }
    }
    return ok
}

proc greatest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# exit status, stdout and stderr of the script as signoff's post step runs it
proc run_script {args} {
    global script scratch
    set out [file join $scratch out.txt]
    set err [file join $scratch err.txt]
    set status [catch {exec tclsh $script {*}$args >$out 2>$err}]
    set channel [open $out]
    set stdout [read $channel]
    close $channel
    set channel [open $err]
    set stderr [read $channel]
    close $channel
    return [list $status [string trim $stdout] [string trim $stderr]]
}

# widths either side of the bounds
foreach width {49 51 249 251} {
    test width_$width "pulses of $width ps are measured within 0.5 ps after both edges" {
        set measured [figures width_$width.dat]
        list [near [dict get $measured width_rise] ${width}e-12 0.5e-12] \
            [near [dict get $measured width_fall] ${width}e-12 0.5e-12]
    } {ok ok}
}

test edges_apart {rising and falling edges keep their own widths and delays} {
    set measured [figures nominal/pgen_de_inv4.dat]
    list [near [dict get $measured width_rise] 150e-12 0.5e-12] \
        [near [dict get $measured width_fall] 170e-12 0.5e-12] \
        [near [dict get $measured delay_rise] 120e-12 0.5e-12] \
        [near [dict get $measured delay_fall] 90e-12 0.5e-12] \
        [dict get $measured pulses_rise] [dict get $measured pulses_fall]
} {ok ok ok ok {1 1 1} {1 1 1}}

test double_pulse {two pulses on one edge count 2, the width is the first one's, and the quiet level follows the second} {
    set measured [figures double.dat]
    list [dict get $measured pulses_rise] [near [dict get $measured width_rise] 60e-12 0.5e-12] \
        [dict get $measured pulses_fall] [near [dict get $measured quiet] 0 0.001]
} {{2 2 2} ok {1 1 1} ok}

test runt {a pulse that never crosses VDD/2 has width 0, count 0 and no delay} {
    set measured [figures runt.dat]
    list [dict get $measured width_rise] [dict get $measured pulses_rise] [dict get $measured delay_rise] \
        [dict get $measured pulses_fall]
} {{0.0 0.0 0.0} {0 0 0} {} {1 1 1}}

test runt_printed {a runt prints numbers, never an empty value} -body {
    set measured [figures runt.dat]
    set lines [pgen_de::report $measured $measured]
    list [lsearch -all -inline $lines "width_rise_ps = *"] [lsearch -all -inline $lines "pulses_rise = *"] \
        [lsearch -all -inline $lines "delay_rise_ps = *"]
} -result {{{width_rise_ps = 0.00} {width_rise_ps = 0.00} {width_rise_ps = 0.00}} {{pulses_rise = 0} {pulses_rise = 0} {pulses_rise = 0}} {}}

test stuck_high {a pulse still high at the next edge is measured to that edge and fails every row} {
    set measured [figures stuck.dat]
    list [near [lindex [dict get $measured width_rise] 0] 1880e-12 0.5e-12] \
        [dict get $measured pulses_fall] [greatest [dict get $measured quiet]]
} {ok {0 1 1} 1.0}

test quiet_under {a level of 0.09 VDD at 1.08 V is read as 0.09} {
    set level [greatest [dict get [figures quiet_009.dat] quiet]]
    list [near $level 0.09 0.001] [expr {$level <= 0.10}]
} {ok 1}

test quiet_over {a level of 0.11 VDD at 1.08 V is read as 0.11} {
    set level [greatest [dict get [figures quiet_011.dat] quiet]]
    list [near $level 0.11 0.001] [expr {$level > 0.10}]
} {ok 1}

test quiet_windows_low_first {the greater of two windows is kept, lower first} {
    set quiet [dict get [figures quiet_003_006.dat] quiet]
    list [near [lindex $quiet 0] 0.03 0.001] [near [lindex $quiet 3] 0.06 0.001] \
        [lindex [pgen_de::report [figures nominal/pgen_de_inv4.dat] [figures quiet_003_006.dat]] end]
} {ok ok {quiet_frac = 0.0600}}

test quiet_windows_high_first {the greater of two windows is kept, higher first} {
    set quiet [dict get [figures quiet_006_003.dat] quiet]
    list [near [lindex $quiet 0] 0.06 0.001] [near [lindex $quiet 3] 0.03 0.001] \
        [lindex [pgen_de::report [figures quiet_006_003.dat] [figures nominal/pgen_de_inv4.dat]] end]
} {ok ok {quiet_frac = 0.0600}}

test quiet_in_window {the higher of two levels in one window is kept, in either order} {
    list [near [lindex [dict get [figures window_low_high.dat] quiet] 1] 0.06 0.001] \
        [near [lindex [dict get [figures window_high_low.dat] quiet] 1] 0.06 0.001]
} {ok ok}

test quiet_generators {quiet_frac is the greater of the two generators, in either order} {
    set under [figures quiet_009.dat]
    set over [figures quiet_011.dat]
    list [lindex [pgen_de::report $under $over] end] [lindex [pgen_de::report $over $under] end]
} {{quiet_frac = 0.1100} {quiet_frac = 0.1100}}

test peak_under {a peak of 0.899 VDD at 1.08 V is read as 0.899, under the limit} {
    lindex [pgen_de::report [figures peak_0899.dat] [figures nominal/pgen_de_slow_clk.dat]] end-1
} {peak_frac = 0.8990}

test peak_over {a peak of 0.901 VDD at 1.08 V is read as 0.901} {
    lindex [pgen_de::report [figures peak_0901.dat] [figures nominal/pgen_de_slow_clk.dat]] end-1
} {peak_frac = 0.9010}

test peak_orders {the lower of two peaks is kept, in either order} {
    list [near [tcl::mathfunc::min {*}[dict get [figures peak_092_095.dat] peak]] 0.92 0.001] \
        [near [tcl::mathfunc::min {*}[dict get [figures peak_095_092.dat] peak]] 0.92 0.001]
} {ok ok}

test peak_generators {peak_frac is the lower of the two generators, in either order} {
    set low [figures peak_0899.dat]
    set high [figures peak_0901.dat]
    list [lindex [pgen_de::report $low $high] end-1] [lindex [pgen_de::report $high $low] end-1]
} {{peak_frac = 0.8990} {peak_frac = 0.8990}}

test peak_runt {a runt's peak is read, so it fails the row} {
    lindex [pgen_de::report [figures runt.dat] [figures nominal/pgen_de_slow_clk.dat]] end-1
} {peak_frac = 0.4500}

test startup_ignored {the first edge of each kind is start-up and is not measured} {
    set measured [figures startup.dat]
    list [dict get $measured pulses_rise] [dict get $measured pulses_fall] \
        [near [dict get $measured width_rise] 150e-12 0.5e-12] [near [dict get $measured quiet] 0 0.001]
} {{1 1 1} {1 1 1} ok ok}

test clk_moving {a bump on P after the next CLK edge has left its rail is not a quiet level} {
    set measured [figures clk_coupling.dat]
    list [near [dict get $measured quiet] 0 0.001] [dict get $measured pulses_rise]
} {ok {1 1 1}}

test script_output {the script prints one line per measured edge, one peak_frac and one quiet_frac} -body {
    run_script [file join $cases nominal]
} -result [list 0 [join {
    {width_rise_ps = 150.00} {width_rise_ps = 150.00} {width_rise_ps = 150.00}
    {width_fall_ps = 170.00} {width_fall_ps = 170.00} {width_fall_ps = 170.00}
    {pulses_rise = 1} {pulses_rise = 1} {pulses_rise = 1}
    {pulses_fall = 1} {pulses_fall = 1} {pulses_fall = 1}
    {delay_rise_ps = 120.00} {delay_rise_ps = 120.00} {delay_rise_ps = 120.00}
    {delay_fall_ps = 90.00} {delay_fall_ps = 90.00} {delay_fall_ps = 90.00}
    {width_rise_slow_clk_ps = 160.00} {width_rise_slow_clk_ps = 160.00} {width_rise_slow_clk_ps = 160.00}
    {width_fall_slow_clk_ps = 180.00} {width_fall_slow_clk_ps = 180.00} {width_fall_slow_clk_ps = 180.00}
    {pulses_rise_slow_clk = 1} {pulses_rise_slow_clk = 1} {pulses_rise_slow_clk = 1}
    {pulses_fall_slow_clk = 1} {pulses_fall_slow_clk = 1} {pulses_fall_slow_clk = 1}
    {delay_rise_slow_clk_ps = 120.00} {delay_rise_slow_clk_ps = 120.00} {delay_rise_slow_clk_ps = 120.00}
    {delay_fall_slow_clk_ps = 90.00} {delay_fall_slow_clk_ps = 90.00} {delay_fall_slow_clk_ps = 90.00}
    {peak_frac = 1.0000} {quiet_frac = 0.0000}
} \n] {}]

test script_signoff_dir {the script reads the run folder from SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [file join $cases nominal]
    lindex [run_script] 0
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 0

test script_missing {a missing waveform file fails with a message and no figures} -body {
    run_script [file join $cases missing]
} -match glob -result {1 {} {pgen_de_measure: *pgen_de_slow_clk.dat: no such file}}

test script_garbled {a garbled second file fails with no figures, not even the first file's} -body {
    run_script [file join $cases garbled_folder]
} -match glob -result {1 {} {pgen_de_measure: *pgen_de_slow_clk.dat: line 12 has 3 columns, not 4}}

test script_few_edges {a file cut short names itself in the message} -body {
    file mkdir [file join $scratch few]
    file copy -force [file join $cases nominal pgen_de_inv4.dat] [file join $scratch few pgen_de_inv4.dat]
    file copy -force [file join $cases garbled few_edges.dat] [file join $scratch few pgen_de_slow_clk.dat]
    run_script [file join $scratch few]
} -match glob -result {1 {} {pgen_de_measure: *pgen_de_slow_clk.dat: 2 falling CLK edges measured, fewer than 3}}

foreach {name message} {
    empty {*empty.dat: empty}
    header {*header.dat: header is 'time v(clk) v(p) v(vdd)', not 'time clk p v(vdd)'}
    text {*text.dat: line 12: 'abc' is not a number}
    nan {*nan.dat: line 12: 'nan' is not a number}
    columns {*columns.dat: line 12 has 3 columns, not 4}
    short {*short.dat: 5 points, fewer than 10}
    time_equal {*time_equal.dat: line 13: time 9.0500000000e-09 does not increase}
    time_back {*time_back.dat: line 13: time 9.0490000000e-09 does not increase}
    few_edges {2 falling CLK edges measured, fewer than 3}
    clk_rail {CLK edge at 1.3014e-08 s does not start from a rail}
    no_such {*no_such.dat: no such file}
} {
    test garbled_$name "the garbled file $name.dat fails" -body {
        figures garbled/$name.dat
    } -returnCodes error -match glob -result $message
}

test cases_current {the committed cases are what generate.tcl writes} -body {
    set fresh [file join $scratch generated]
    exec tclsh [file join $cases generate.tcl] $fresh
    set made_names {}
    foreach path [glob -directory $fresh -type f */*.dat *.dat] {
        lappend made_names [string range $path [string length $fresh]+1 end]
    }
    set committed_names {}
    foreach path [glob -directory $cases -type f */*.dat *.dat] {
        lappend committed_names [string range $path [string length $cases]+1 end]
    }
    set differ {}
    if {[lsort $made_names] ne [lsort $committed_names]} {
        lappend differ "file lists differ"
    }
    foreach name $made_names {
        set path [file join $fresh $name]
        set channel [open $path]
        set made [read $channel]
        close $channel
        set committed ""
        if {[file exists [file join $cases $name]]} {
            set channel [open [file join $cases $name]]
            set committed [read $channel]
            close $channel
        }
        if {$made ne $committed} {
            lappend differ $name
        }
    }
    set differ
} -result {}

file delete -force $scratch
cleanupTests
