namespace eval block {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build block]
    variable top flick_block
    variable netlist [file join $root block flick_block.v]

    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    variable tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    variable site_lef [file join $root lef flick_site.lef]
    variable cells {PGEN_DE DFFCD_1 DFFEPDCO_1 INV_1 TAP}
    variable cell_lefs {}
    variable cell_gds {}
    foreach cell $cells {
        lappend cell_lefs [file join $root lef $cell.lef]
        lappend cell_gds [file join $root build gds $cell.gds]
    }

    # corner, Liberty
    variable corners [list \
        typ [file join $root lib flick_typ_1p20V_25C.lib] \
        slow [file join $root lib flick_slow_1p08V_125C.lib]]

    # the kit's OpenRCX rules, the same file as the ORFS platform's rcx_patterns.rules
    variable rcx_rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech librelane openrcx IHP_rcx_patterns.rules]
    variable layer_map [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.map]

    # the CI machine's two cores
    variable threads 2

    variable signal_layers Metal2-Metal5
    variable pin_layers {Metal3 Metal2}

    # die margin around the core, in sites and rows, so that the pin grid stays on the die origin
    variable margin_sites 7
    variable margin_rows 1

    # power straps on Metal4, a VDD and VSS pair every pitch
    variable strap_layer Metal4
    variable strap_width 1.0
    variable strap_spacing 1.0
    variable strap_pitch 21.12
    variable strap_offset 2.40
}

source [file join $block::root tech template.tcl]
source [file join $block::root block rows.tcl]

# row plan, core and die, in um
namespace eval block {
    foreach file [concat $cell_lefs [list $netlist]] {
        if {![file exists $file]} {
            error "missing $file"
        }
    }
    variable sizes [rows::read_sizes $cell_lefs]
    variable plan [rows::plan [rows::read_instances $netlist] $sizes]

    variable core_width [expr {[rows::core_sites $plan $sizes] * $template::site_width}]
    variable core_height [expr {[llength $plan] * $template::height}]
    variable core_x [expr {$margin_sites * $template::site_width}]
    variable core_y [expr {$margin_rows * $template::height}]
    variable core [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
    variable die [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]]
}
