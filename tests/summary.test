package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases summary]
source [file join $root char summary.tcl]

proc figure {file key slew load} {
    global cases
    format %.2f [dict get [summary::figures [file join $cases $file] FF CK $slew $load] $key]
}

test interpolation {a delay halfway along both axes is the mean of its corners, in the worse table} {
    figure worse_second.lib {CK to Q cell_rise} 0.06 0.0155
} 211.25

test grid_point {a constraint at a grid point is its entry} {
    figure worse_first.lib {D setup_rising rise_constraint} 0.1 0.03
} 80.00

test worse_first {of two when tables the greater is kept, greater first} {
    figure worse_first.lib {CK to Q cell_rise} 0.02 0.03
} 245.00

test worse_second {of two when tables the greater is kept, greater second} {
    figure worse_second.lib {CK to Q cell_rise} 0.02 0.03
} 245.00

test outside {a slew outside the table fails} -body {
    figure worse_first.lib {CK to Q cell_rise} 0.2 0.03
} -returnCodes error -match glob -result {*outside*}

test missing {a missing Liberty fails} -body {
    figure none.lib {CK to Q cell_rise} 0.02 0.03
} -returnCodes error -match glob -result {*no such Liberty file}

test garbled {a table with a missing row fails} -body {
    figure garbled.lib {CK to Q cell_rise} 0.02 0.03
} -returnCodes error -match glob -result {*values rows*}

test no_cell {a cell that is not there fails} -body {
    summary::figures [file join $cases worse_first.lib] GG CK 0.02 0.03
} -returnCodes error -result {no cell GG}

cleanupTests
