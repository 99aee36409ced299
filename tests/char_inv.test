package require tcltest
namespace import tcltest::*

# one INV_1 delay and slew of the characteriser against an ngspice .meas deck of
# its own, on the schematic netlist, at the typical corner

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {measure corners deck pool search trials liberty cells} {
    source [file join $root char $part.tcl]
}

set work [file join /tmp flick_char_inv_[pid]]
file delete -force $work
file mkdir [file join $work netlists]
file copy -force [file join $root cells INV_1 INV_1.cdl] [file join $work netlists INV_1.spice]
set trials::netlists [file join $work netlists]
set trials::work [file join $work runs]
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
pool::configure 2 $spiceinit
set corner [lindex [corners::read [file join $root signoff flick.limits.toml]] 0]
set spec [dict create input A output Y sense negative_unate loads {0.02}]

proc store {name command} {
    set ::$name [{*}$command]
}

proc meas_deck {folder} {
    global root spiceinit
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    set chan [open [file join $folder meas.sp] w]
    puts $chan "* INV_1 at 20 ps and 20 fF, measured by ngspice
.lib cornerMOSlv.lib mos_tt
.include [file join $root cells INV_1 INV_1.cdl]
.temp 25
.option noinit klu method=gear reltol=1e-3
vvdd vdd 0 1.2
xinv a y vdd 0 INV_1
va a 0 pwl(0 0 0.5e-9 0 0.5333333e-9 1.2 6.5166667e-9 1.2 6.55e-9 0)
cy y 0 20f
.control
set num_threads=1
tran 1e-12 14e-9 0 5e-12
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran fall_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran rise_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
quit
.endc
.end"
    close $chan
    set log [exec sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b meas.sp 2>&1"]
    set figures {}
    foreach name {fall_delay fall_slew rise_delay rise_slew} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $log -> value]} {
            error "no $name in the ngspice log"
        }
        dict set figures $name [expr {$value * 1e9}]
    }
    return $figures
}

test inv_second_simulation {INV_1 delays and slews agree with ngspice's own measures within 0.5 ps} {
    pool::gather [list [list store ::measured [list trials::combinational $corner INV_1 $spec 0.02]]]
    set point [lindex $::measured 0]
    set reference [meas_deck [file join $work meas]]
    set result {}
    foreach {ours theirs} {cell_fall fall_delay fall_transition fall_slew cell_rise rise_delay rise_transition rise_slew} {
        lappend result [expr {abs([dict get $point $ours] - [dict get $reference $theirs]) < 0.0005}]
    }
    set result
} {1 1 1 1}

file delete -force $work
cleanupTests
