set block [ord::get_db_block]
set site ""
foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite $template::site_name] ne "NULL"} {
        set site [$lib findSite $template::site_name]
    }
}
if {$site eq ""} {
    error "no site $template::site_name"
}
set site_dbu [$site getWidth]
set x0 [ord::microns_to_dbu [lindex $block::core 0]]
set y0 [ord::microns_to_dbu [lindex $block::core 1]]
set row_dbu [ord::microns_to_dbu $template::height]

# one row for each group, as long as its cells; rows alternate so that they share rails
foreach row [$block getRows] {
    odb::dbRow_destroy $row
}
set number 0
foreach row $block::plan {
    set orient [expr {$number % 2 ? "MX" : "R0"}]
    set y [expr {$y0 + $number * $row_dbu}]
    odb::dbRow_create $block ROW_$number $site $x0 $y $orient HORIZONTAL \
        [rows::length $row $block::sizes] $site_dbu

    foreach item $row {
        lassign $item name cell column
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            if {$cell ne $rows::tap_cell} {
                error "the row plan names $name, which the design lacks"
            }
            set inst [odb::dbInst_create $block [[ord::get_db] findMaster $cell] $name]
        }
        if {[[$inst getMaster] getName] ne $cell} {
            error "$name is a [[$inst getMaster] getName] in the design and a $cell in the row plan"
        }
        $inst setOrient $orient
        $inst setLocation [expr {$x0 + $column * $site_dbu}] $y
        $inst setPlacementStatus FIRM
    }
    incr number
}

foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
        error "[$inst getName] is not in the row plan"
    }
}

place_pins -hor_layers [lindex $block::pin_layers 0] -ver_layers [lindex $block::pin_layers 1]
check_placement -verbose
puts "placement: [llength [$block getInsts]] instances in [llength [$block getRows]] rows, legal"
