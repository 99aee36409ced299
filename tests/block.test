package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
source [file join $root tech template.tcl]
source [file join $root block rows.tcl]

proc plan_of {netlist lef} {
    global cases
    set sizes [rows::read_sizes [list [file join $cases $lef]]]
    return [rows::plan [rows::read_instances [file join $cases $netlist]] $sizes]
}

proc core_of {netlist lef} {
    global cases
    set sizes [rows::read_sizes [list [file join $cases $lef]]]
    set plan [rows::plan [rows::read_instances [file join $cases $netlist]] $sizes]
    return [rows::core_sites $plan $sizes]
}

# row packing

test at_pitch {cells of exactly 36 um between the row-end TAPs need no TAP between} {
    plan_of one_group.v at_pitch.lef
} {{{tap_0_0 TAP 0} {clkbuf_t_root INV_1 3} {clkbuf_t_0 INV_1 6} {gen_t_0 PGEN_DE 9} {bit_t_0 DFFCD_1 38} {hold_t_1_a INV_1 55} {hold_t_1_b INV_1 58} {bit_t_1 DFFCD_1 61} {tap_0_1 TAP 78}}}

test past_pitch {one site past 36 um puts a TAP before the cell that would cross it} {
    plan_of one_group.v past_pitch.lef
} {{{tap_0_0 TAP 0} {clkbuf_t_root INV_1 3} {clkbuf_t_0 INV_1 6} {gen_t_0 PGEN_DE 9} {bit_t_0 DFFCD_1 39} {hold_t_1_a INV_1 56} {hold_t_1_b INV_1 59} {tap_0_1 TAP 62} {bit_t_1 DFFCD_1 65} {tap_0_2 TAP 82}}}

test wider_than_pitch {a cell wider than the tap pitch fails} -body {
    plan_of one_group.v wide.lef
} -returnCodes error -match glob -result {gen_t_0 (PGEN_DE) is 76 sites wide, more than the tap pitch of 75 sites}

# core width

test core_long_second {the core is as wide as the longer row when it comes second} {
    core_of long_second.v at_pitch.lef
} 81

test core_long_first {the core is as wide as the longer row when it comes first} {
    core_of long_first.v at_pitch.lef
} 81

test core_no_rows {a plan with no rows fails} -body {
    rows::core_sites {} {}
} -returnCodes error -result {no rows}

# chain groups

test group_order {chains keep their order of appearance, one row for each generator} {
    set names {}
    foreach row [plan_of long_first.v at_pitch.lef] {
        lappend names [lmap item $row {lindex $item 0}]
    }
    set names
} {{tap_0_0 clkbuf_b_root clkbuf_b_0 gen_b_0 bit_b_0 hold_b_1_a hold_b_1_b bit_b_1 tap_0_1} {tap_1_0 clkbuf_a_root clkbuf_a_0 gen_a_0 bit_a_0 tap_1_1}}

test missing_hold {a chain without one of its hold inverters fails} -body {
    plan_of missing_hold.v at_pitch.lef
} -returnCodes error -result {the chain needs instance hold_t_1_b, which the netlist lacks}

test stray_instance {an instance outside every chain group fails} -body {
    plan_of stray.v at_pitch.lef
} -returnCodes error -result {instance spare_0 belongs to no chain group}

test uneven_generators {bits that do not share the generators evenly fail} -body {
    plan_of uneven.v at_pitch.lef
} -returnCodes error -result {chain t: 2 bits do not share 3 generators evenly}

# inputs

test garbled_netlist {a garbled instance statement fails} -body {
    plan_of garbled.v at_pitch.lef
} -returnCodes error -match glob -result {*garbled.v: garbled statement 'DFFCD_1 bit_t_0 .D(d_t)*}

test missing_netlist {a missing netlist fails} -body {
    plan_of no_such.v at_pitch.lef
} -returnCodes error -match glob -result {cannot read *no_such.v}

test missing_lef {a missing LEF fails} -body {
    plan_of one_group.v no_such.lef
} -returnCodes error -match glob -result {cannot read *no_such.lef}

test garbled_size {a SIZE without BY fails} -body {
    plan_of one_group.v garbled_size.lef
} -returnCodes error -match glob -result {*garbled_size.lef: line 18: garbled SIZE}

test no_size {a MACRO without SIZE fails} -body {
    plan_of one_group.v no_size.lef
} -returnCodes error -match glob -result {*no_size.lef: line 19: MACRO DFFCD_1 has no SIZE}

test off_site {a width that is no whole number of sites fails} -body {
    plan_of one_group.v off_site.lef
} -returnCodes error -match glob -result {*off_site.lef: line 14: PGEN_DE is 13.900 um wide, not a whole number of sites}

test tall {a cell of another row height fails} -body {
    plan_of one_group.v tall.lef
} -returnCodes error -match glob -result {*tall.lef: line 9: INV_1 is 3.780 um high, not the row's 3.36}

# the block itself

test netlist_generated {the committed netlist is the generator's output} -setup {
    set out [makeFile {} flick_block.v]
} -body {
    exec tclsh [file join $root block generate.tcl] $out
    string equal [viewFile $out] [viewFile [file join $root block flick_block.v]]
} -cleanup {
    removeFile flick_block.v
} -result 1

test generator_usage {the generator without an output file fails} -body {
    exec tclsh [file join $root block generate.tcl]
} -returnCodes error -result {usage: tclsh block/generate.tcl OUT.v}

test netlist_cells {the block holds every row cell but TAP, which the flow places} {
    set counts [dict create]
    foreach instance [rows::read_instances [file join $root block flick_block.v]] {
        dict incr counts [lindex $instance 1]
    }
    lsort -stride 2 $counts
} {DFFCD_1 16 DFFEPDCO_1 16 INV_1 130 PGEN_DE 8}

test block_rows {every row of the block is packed, with TAPs at both ends and at most 36 um between} {
    set sizes [rows::read_sizes [glob [file join $root lef {[A-Z]*.lef}]]]
    set plan [rows::plan [rows::read_instances [file join $root block flick_block.v]] $sizes]
    set faults {}
    foreach row $plan {
        set next 0
        set run 0
        foreach item $row {
            lassign $item name cell site
            if {$site != $next} {
                lappend faults "$name at site $site, not $next"
            }
            set next [expr {$site + [dict get $sizes $cell]}]
            if {$cell eq "TAP"} {
                set run 0
            } elseif {[incr run [dict get $sizes $cell]] > 75} {
                lappend faults "$name ends a run of $run sites"
            }
        }
        if {[lindex $row 0 1] ne "TAP" || [lindex $row end 1] ne "TAP"} {
            lappend faults "a row does not start and end with TAP"
        }
    }
    list [llength $plan] $faults
} {8 {}}

cleanupTests
