# writes the synthetic waveform files of tests/pgen_de_measure.test into this folder
# (or into the folder given), in the form of ngspice's wrdata with wr_singlescale and wr_vecnames

set folder [file dirname [file normalize [info script]]]
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
}

# CLK edges start every 2 ns from 1 ns, rising first; the ninth only closes a window
set edge_count 9
set stop 17.5e-9

# piecewise-linear CLK, a list of {time value}
proc clk_vertices {vdd ramp} {
    global edge_count stop
    set vertices [list [list 0.0 0.0]]
    for {set k 0} {$k < $edge_count} {incr k} {
        set start [expr {1e-9 + 2e-9 * $k}]
        if {$k % 2 == 0} {
            lappend vertices [list $start 0.0] [list [expr {$start + $ramp}] $vdd]
        } else {
            lappend vertices [list $start $vdd] [list [expr {$start + $ramp}] 0.0]
        }
    }
    lappend vertices [list $stop [lindex $vertices end 1]]
    return $vertices
}

# time at which CLK edge k crosses VDD/2
proc edge_time {k ramp} {
    return [expr {1e-9 + 2e-9 * $k + $ramp / 2.0}]
}

# a full-swing pulse that crosses VDD/2 upwards at rise50 and downwards width later,
# with a 30 ps rising and a 60 ps falling ramp
proc pulse {vdd rise50 width} {
    set up 30e-12
    set down 60e-12
    return [list \
        [list [expr {$rise50 - $up / 2.0}] 0.0] \
        [list [expr {$rise50 + $up / 2.0}] $vdd] \
        [list [expr {$rise50 + $width - $down / 2.0}] $vdd] \
        [list [expr {$rise50 + $width + $down / 2.0}] 0.0]]
}

# a triangle of a given peak and a 100 ps base, centred at a time
proc bump {centre peak} {
    return [list \
        [list [expr {$centre - 50e-12}] 0.0] \
        [list $centre $peak] \
        [list [expr {$centre + 50e-12}] 0.0]]
}

# P vertices from a list of events {kind time ...}, sorted by time and framed by zeros
proc p_vertices {events} {
    global stop
    set vertices [list [list 0.0 0.0]]
    foreach event $events {
        lappend vertices {*}$event
    }
    lappend vertices [list $stop 0.0]
    return $vertices
}

proc value_at {vertices time} {
    set previous [lindex $vertices 0]
    foreach vertex [lrange $vertices 1 end] {
        lassign $previous time_0 value_0
        lassign $vertex time_1 value_1
        if {$time <= $time_1} {
            if {$time_1 == $time_0} {
                return $value_1
            }
            return [expr {$value_0 + ($value_1 - $value_0) * ($time - $time_0) / ($time_1 - $time_0)}]
        }
        set previous $vertex
    }
    return [lindex $vertices end 1]
}

# rows of every vertex time of both signals, with each signal interpolated there
proc rows {vdd clk p} {
    set times {}
    foreach vertex [concat $clk $p] {
        lappend times [format %.6e [lindex $vertex 0]]
    }
    set rows {}
    foreach time [lsort -real -unique $times] {
        lappend rows [list $time [value_at $clk $time] [value_at $p $time] $vdd]
    }
    return $rows
}

proc write_rows {name rows {header "time clk p v(vdd)"}} {
    global folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    if {$header ne ""} {
        puts $channel " [join $header {  }]"
    }
    foreach row $rows {
        puts -nonewline $channel " "
        foreach value $row {
            if {[regexp {^[-+0-9.eE]+$} $value]} {
                set value [format %.10e $value]
            }
            puts -nonewline $channel " $value"
        }
        puts $channel ""
    }
    close $channel
    puts "wrote $path"
}

# one pulse after every edge, delayed 120 ps after a rising and 90 ps after a falling edge;
# extra maps an edge number to more events
proc case {name vdd ramp width_rise width_fall {extra {}}} {
    set events {}
    for {set k 0} {$k < $::edge_count} {incr k} {
        set time [edge_time $k $ramp]
        if {$k % 2 == 0} {
            set width $width_rise
            set delay 120e-12
        } else {
            set width $width_fall
            set delay 90e-12
        }
        if {[dict exists $extra $k]} {
            set script [dict get $extra $k]
            lappend events {*}[apply [list {vdd time delay width} $script] $vdd $time $delay $width]
        } else {
            lappend events [pulse $vdd [expr {$time + $delay}] $width]
        }
    }
    set events [lsort -real -index {0 0} $events]
    write_rows $name [rows $vdd [clk_vertices $vdd $ramp] [p_vertices $events]]
}

set sharp 50e-12
set slow 375e-12

case nominal/pgen_de_inv4.dat 1.2 $sharp 150e-12 170e-12
case nominal/pgen_de_slow_clk.dat 1.2 $slow 160e-12 180e-12

foreach width {49 51 249 251} {
    case width_$width.dat 1.2 $sharp ${width}e-12 ${width}e-12
}

# a second pulse 400 ps after the first on every rising edge
set double {list [pulse $vdd [expr {$time + $delay}] 60e-12] [pulse $vdd [expr {$time + $delay + 400e-12}] 100e-12]}
case double.dat 1.2 $sharp 60e-12 170e-12 [dict create 2 $double 4 $double 6 $double]

# rising edges give a pulse of 0.45 VDD that never reaches VDD/2
set runt {list [list [list [expr {$time + 100e-12}] 0.0] [list [expr {$time + 130e-12}] [expr {0.45 * $vdd}]] [list [expr {$time + 180e-12}] [expr {0.45 * $vdd}]] [list [expr {$time + 240e-12}] 0.0]]}
case runt.dat 1.2 $sharp 150e-12 170e-12 [dict create 2 $runt 4 $runt 6 $runt]

# P held high from the rising edge at 5 ns until after the falling one at 7 ns
set stuck {list [pulse $vdd [expr {$time + $delay}] 2.5e-9]}
case stuck.dat 1.2 $sharp 150e-12 170e-12 [dict create 2 $stuck 3 {list}]

# quiet levels, each a bump 1 ns after its pulse
proc bumped {level} {
    return [format {list [pulse $vdd [expr {$time + $delay}] $width] [bump [expr {$time + 1.2e-9}] [expr {%s * $vdd}]]} $level]
}
case quiet_009.dat 1.08 $sharp 150e-12 170e-12 [dict create 4 [bumped 0.09]]
case quiet_011.dat 1.08 $sharp 150e-12 170e-12 [dict create 4 [bumped 0.11]]
case quiet_003_006.dat 1.2 $sharp 150e-12 170e-12 [dict create 2 [bumped 0.03] 5 [bumped 0.06]]
case quiet_006_003.dat 1.2 $sharp 150e-12 170e-12 [dict create 2 [bumped 0.06] 5 [bumped 0.03]]

# rounded pulses, each a triangle peaking at a share of VDD, on one or two measured edges
proc peaked {level} {
    return [format {list [bump [expr {$time + $delay + 50e-12}] [expr {%s * $vdd}]]} $level]
}
case peak_0899.dat 1.08 $sharp 150e-12 170e-12 [dict create 4 [peaked 0.899]]
case peak_0901.dat 1.08 $sharp 150e-12 170e-12 [dict create 4 [peaked 0.901]]
case peak_092_095.dat 1.2 $sharp 150e-12 170e-12 [dict create 3 [peaked 0.92] 6 [peaked 0.95]]
case peak_095_092.dat 1.2 $sharp 150e-12 170e-12 [dict create 3 [peaked 0.95] 6 [peaked 0.92]]

# two bumps in one window, in both orders
set low_high {list [pulse $vdd [expr {$time + $delay}] $width] [bump [expr {$time + 0.8e-9}] [expr {0.03 * $vdd}]] [bump [expr {$time + 1.4e-9}] [expr {0.06 * $vdd}]]}
set high_low {list [pulse $vdd [expr {$time + $delay}] $width] [bump [expr {$time + 0.8e-9}] [expr {0.06 * $vdd}]] [bump [expr {$time + 1.4e-9}] [expr {0.03 * $vdd}]]}
case window_low_high.dat 1.2 $sharp 150e-12 170e-12 [dict create 3 $low_high]
case window_high_low.dat 1.2 $sharp 150e-12 170e-12 [dict create 3 $high_low]

# a wide double pulse and a bump of 0.5 VDD on the start-up edges, which are not measured
set startup {list [pulse $vdd [expr {$time + $delay}] 300e-12] [pulse $vdd [expr {$time + $delay + 500e-12}] 300e-12] [bump [expr {$time + 1.5e-9}] [expr {0.5 * $vdd}]]}
case startup.dat 1.2 $sharp 150e-12 170e-12 [dict create 0 $startup 1 $startup]

# a bump of 0.3 VDD while the next CLK edge is under way, after it leaves its rail
# (10 % at 37.5 ps into the 375 ps ramp) and before its 50 % point
set coupled {list [pulse $vdd [expr {$time + $delay}] $width] [bump [expr {$time + 2e-9 - 187.5e-12 + 110e-12}] [expr {0.3 * $vdd}]]}
case clk_coupling.dat 1.2 $slow 150e-12 170e-12 [dict create 4 $coupled 5 $coupled]

# garbled and short files
set good [rows 1.2 [clk_vertices 1.2 $sharp] [p_vertices {}]]
set row [lindex $good 10]
set before_16ns {}
foreach candidate $good {
    if {[lindex $candidate 0] < 16e-9} {
        lappend before_16ns $candidate
    }
}
write_rows garbled/empty.dat {} {}
write_rows garbled/header.dat $good {time v(clk) v(p) v(vdd)}
write_rows garbled/text.dat [lreplace $good 10 10 [lreplace $row 2 2 abc]]
write_rows garbled/nan.dat [lreplace $good 10 10 [lreplace $row 1 1 nan]]
write_rows garbled/columns.dat [lreplace $good 10 10 [lrange $row 0 2]]
write_rows garbled/short.dat [lrange $good 0 4]
write_rows garbled/time_equal.dat [linsert $good 10 $row]
write_rows garbled/time_back.dat [linsert $good 11 [lreplace $row 0 0 [expr {[lindex $row 0] - 1e-12}]]]
write_rows garbled/few_edges.dat $before_16ns
set clk [clk_vertices 1.2 $sharp]
set clk [lreplace $clk 12 13 [list [lindex $clk 12 0] 0.36] [list [lindex $clk 13 0] 0.36]]
write_rows garbled/clk_rail.dat [rows 1.2 $clk [p_vertices {}]]
write_rows missing/pgen_de_inv4.dat $good
write_rows garbled_folder/pgen_de_inv4.dat $good
write_rows garbled_folder/pgen_de_slow_clk.dat [lreplace $good 10 10 [lrange $row 0 2]]
