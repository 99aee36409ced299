package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pin_access]

proc access {args} {
    global root
    set status [catch {exec tclsh [file join $root tech pin_access.tcl] {*}$args} output]
    return [list $status $output]
}

test exact_fit {a pin exactly the size of a landing is reached} {
    access [file join $cases exact.lef]
} {0 {pass exact/A: 1 landings}}

test short_by_5nm {a pin 5 nm short of a landing is not reached} {
    lindex [access [file join $cases short.lef]] 0
} 1

test two_rects {a landing over two abutting rectangles is reached} {
    lindex [access [file join $cases split.lef]] 0
} 0

test two_rects_gap {a landing over a 10 nm gap between rectangles is not reached} {
    lindex [access [file join $cases split_gap.lef]] 0
} 1

test upright {a landing turned through 90 degrees counts} {
    lindex [access [file join $cases upright.lef]] 0
} 0

test off_track {a pin 20 nm off its track is not reached} {
    lindex [access [file join $cases off_track.lef]] 0
} 1

test wrong_height {a cell of another row height fails} -body {
    access [file join $cases tall.lef]
} -match glob -result {1 {FAIL tall: height 3.780 is not the row's 3.36*}}

test garbled_rect {a RECT with three numbers fails} -body {
    access [file join $cases garbled.lef]
} -match glob -result {1 {FAIL *garbled.lef: line 18: garbled RECT*}}

test garbled_size {a SIZE without BY fails} -body {
    lindex [access [file join $cases garbled_size.lef]] 0
} -result 1

test unknown_statement {an unknown statement fails} -body {
    access [file join $cases unknown.lef]
} -match glob -result {1 {*unknown statement 'STRANGE'*}}

test missing_file {a missing LEF fails} -body {
    lindex [access [file join $cases no_such.lef]] 0
} -result 1

test no_argument {no LEF at all is an error} -body {
    lindex [access] 0
} -result 1

test band_edges {Metal2 exactly at both edges of the band passes} {
    access [file join $cases band_edges.lef]
} {0 {pass band_edges/A: 1 landings}}

test band_over_top {an obstruction 5 nm above the band fails} -body {
    access [file join $cases band_over_top.lef]
} -match glob -result {1 {FAIL band_over_top/OBS: Metal2 0.100 2.800 1.340 3.005 leaves the band*}}

test band_under_bottom {a pin's Metal2 5 nm below the band fails} -body {
    access [file join $cases band_under_bottom.lef]
} -match glob -result {1 {FAIL band_under_bottom/A: Metal2 0.620 0.355 0.820 1.780 leaves the band*}}

test band_garbled {a garbled Metal2 RECT fails} -body {
    access [file join $cases band_garbled.lef]
} -match glob -result {1 {FAIL *band_garbled.lef: line 20: garbled RECT*}}

cleanupTests
