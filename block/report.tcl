set block [ord::get_db_block]
set report [open [file join $block::build report.txt] w]

proc block::um {dbu} {
    return [format %.2f [ord::dbu_to_microns $dbu]]
}

proc block::names {objects} {
    set names {}
    foreach object $objects {
        lappend names [get_full_name $object]
    }
    return [lsort -dictionary $names]
}

proc block::box {rect} {
    return "[um [$rect xMin]] [um [$rect yMin]] [um [$rect xMax]] [um [$rect yMax]]"
}

# floorplan
puts $report "die [block::box [$block getDieArea]] um"
puts $report "core [block::box [$block getCoreArea]] um"
set rows [dict create]
foreach row [$block getRows] {
    dict set rows [$row getName] $row
}
set row_area 0.0
foreach name [lsort -dictionary [dict keys $rows]] {
    set row [dict get $rows $name]
    set box [$row getBBox]
    set row_area [expr {$row_area + [ord::dbu_to_microns [$box dx]] * [ord::dbu_to_microns [$box dy]]}]
    puts $report "row [$row getName] [$row getOrient] [$row getSiteCount] sites, [block::box $box] um"
}

# cells
set counts [dict create]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
dict for {cell count} [lsort -stride 2 $counts] {
    puts $report "cells $cell $count"
}
puts $report "cells total [llength [$block getInsts]]"
set core [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
puts $report [format "area cells %.2f um2, rows %.2f um2 (%.1f%%), core %.2f um2 (%.1f%%)" \
    $cell_area $row_area [expr {100 * $cell_area / $row_area}] $core_area [expr {100 * $cell_area / $core_area}]]

# routed wire of every signal net
set lengths_file [file join $block::build wire_length.csv]
report_wire_length -net * -detailed_route -file $lengths_file
set channel [open $lengths_file]
gets $channel
set lengths [dict create]
while {[gets $channel line] >= 0} {
    if {![regexp {^drt: (\S+) ([0-9.]+) \d+\s*$} $line -> net length]} {
        error "$lengths_file: garbled line '$line'"
    }
    dict set lengths $net $length
}
close $channel
set total 0.0
dict for {net length} $lengths {
    set total [expr {$total + $length}]
}
puts $report [format "wire %.1f um over %d nets" $total [dict size $lengths]]

# pulse nets and generator clock pins at each corner; the SPEF holds one RC corner,
# so the wire capacitance is read once and the pins at each corner
set_cmd_units -capacitance fF -time ps
set first [sta::find_scene [lindex [dict keys $block::corners] 0]]
foreach corner [dict keys $block::corners] {
    set scene [sta::find_scene $corner]
    foreach net [block::names [get_nets p_*]] {
        set object [get_nets $net]
        set wire [expr {[$object wire_capacitance $first max] * 1e15}]
        set pins [expr {[$object pin_capacitance $scene max] * 1e15}]
        puts $report [format "load %s %s wire %.1f um %.2f fF, pins %.2f fF, total %.2f fF" \
            $corner $net [dict get $lengths $net] $wire $pins [expr {$wire + $pins}]]
    }
    foreach pin [block::names [get_pins gen_*/CLK]] {
        set vertex [lindex [[get_pins $pin] vertices] 0]
        puts $report [format "slew %s %s rise %s ps, fall %s ps" $corner $pin \
            [$vertex slew_scenes_string rise [list $scene] max 0 1] \
            [$vertex slew_scenes_string fall [list $scene] max 0 1]]
    }
}

# antennas, which signoff's routed check leaves out
check_antennas
puts $report "antenna violations [ant::antenna_violation_count]"
close $report

# pins over the Liberty's limits
foreach corner [dict keys $block::corners] {
    report_check_types -max_slew -max_capacitance -violators -scenes $corner
}
