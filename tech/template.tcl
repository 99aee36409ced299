namespace eval template {

    # row
    variable height 3.36
    variable site_name FlickSite
    variable site_width 0.48
    variable track_pitch 0.42
    variable tracks {1 2 3 4 5 6 7}
    variable column_offset 0.24

    # rails
    variable rail_width 0.26

    # wells and implant
    variable nwell_bottom 1.60
    variable nwell_over 0.31
    variable psd_bottom 1.60

    # diffusion rows
    variable nmos_bottom 0.27
    variable nmos_top 1.29
    variable pmos_bottom 1.91
    variable pmos_top 3.06

    # taps
    variable tap_sites 3
    variable tap_pitch 36.0
    variable tap_reach 20.0
    variable ptap_bottom 0.185
    variable ptap_top 0.62
    variable ptap_inset 0.185
    variable ntap_bottom 2.30
    variable ntap_top 2.85
    variable ntap_clearance 0.10

    # via1 landing
    variable via_size 0.20
    variable landing_long 0.29
    variable landing_short 0.21

    # cell metal2 band
    # the block's rail via stacks put 0.29 um Metal2 pads on both rails, and M2.b needs 0.21 um from them
    variable metal2_bottom 0.36
    variable metal2_top 3.00
}

proc template::track_y {k} {
    variable track_pitch
    return [expr {$k * $track_pitch}]
}

proc template::column_x {n} {
    variable column_offset
    variable site_width
    return [expr {$column_offset + $n * $site_width}]
}

proc template::width_of {sites} {
    variable site_width
    return [expr {$sites * $site_width}]
}

proc template::um {value} {
    return [format %.3fum $value]
}

proc template::paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# rails, well, implant band and boundary of one cell of the row
proc template::frame {width} {
    variable height
    variable rail_width
    variable nwell_bottom
    variable nwell_over
    variable psd_bottom

    set half [expr {$rail_width / 2.0}]
    paint_box metal1 0 -$half $width $half
    paint_box metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    paint_box nwell 0 $nwell_bottom $width [expr {$height + $nwell_over}]

    # dimension properties are read in the current units, here microns
    property FIXED_BBOX [list 0 0 $width $height]

    rail_pin VSS ground 0 -$half $width $half
    rail_pin VDD power 0 [expr {$height - $half}] $width [expr {$height + $half}]

}

# pSD band over the PMOS row, as mask hints, with holes where N+ must stay open
proc template::psd_band {width {holes {}}} {
    variable height
    variable psd_bottom
    set pieces [list [list 0 $psd_bottom $width $height]]
    foreach hole $holes {
        set cut {}
        lassign $hole hx1 hy1 hx2 hy2
        foreach piece $pieces {
            lassign $piece x1 y1 x2 y2
            if {$hx1 >= $x2 || $hx2 <= $x1 || $hy1 >= $y2 || $hy2 <= $y1} {
                lappend cut $piece
                continue
            }
            if {$hx1 > $x1} { lappend cut [list $x1 $y1 $hx1 $y2] }
            if {$hx2 < $x2} { lappend cut [list $hx2 $y1 $x2 $y2] }
            set mx1 [expr {max($x1, $hx1)}]
            set mx2 [expr {min($x2, $hx2)}]
            if {$hy1 > $y1} { lappend cut [list $mx1 $y1 $mx2 $hy1] }
            if {$hy2 < $y2} { lappend cut [list $mx1 $hy2 $mx2 $y2] }
        }
        set pieces $cut
    }
    # mask hints are read in the current units, here microns
    property MASKHINTS_PSD [concat {*}$pieces]
}

proc template::rail_pin {name use x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal1
    port make
    port use $use
    port class inout
    port shape abutment
}

# the two ties of the row, in a cell of tap_sites sites; returns the pSD hole over the NWell tie
proc template::ties {x0} {
    variable tap_sites
    variable ptap_bottom
    variable ptap_top
    variable ptap_inset
    variable ntap_bottom
    variable ntap_top
    variable height
    variable ntap_clearance

    set width [width_of $tap_sites]
    set middle [expr {$x0 + $width / 2.0}]

    # the pSD band keeps 0.31 um on both sides of the hole
    set nx1 [expr {$x0 + 0.31 + $ntap_clearance}]
    set nx2 [expr {$x0 + $width - 0.31 - $ntap_clearance}]
    paint_box psd [expr {$x0 + $ptap_inset}] $ptap_bottom [expr {$x0 + $width - $ptap_inset}] $ptap_top
    paint_box nsd $nx1 $ntap_bottom $nx2 $ntap_top

    # one contact a tie, strapped to its rail
    set cx1 [expr {$middle - 0.08}]
    set cx2 [expr {$middle + 0.08}]
    set py [expr {($ptap_bottom + $ptap_top) / 2.0}]
    set ny [expr {($ntap_bottom + $ntap_top) / 2.0}]
    paint_box psc $cx1 [expr {$py - 0.08}] $cx2 [expr {$py + 0.08}]
    paint_box nsc $cx1 [expr {$ny - 0.08}] $cx2 [expr {$ny + 0.08}]
    paint_box metal1 $cx1 0 $cx2 [expr {$py + 0.13}]
    paint_box metal1 $cx1 [expr {$ny - 0.13}] $cx2 $height

    # the hole stays closed above, so that taps of flipped rows can sit at any offset
    return [list [expr {$nx1 - $ntap_clearance}] [expr {$ntap_bottom - $ntap_clearance}] \
                 [expr {$nx2 + $ntap_clearance}] [expr {$ntap_top + $ntap_clearance}]]
}

# the test cell of the template: rails, a Via1 landing on every pin track, a tap
proc template::probe {} {
    variable tracks
    variable tap_sites
    variable site_width
    variable via_size
    variable landing_short

    set landing_sites 2
    set width [width_of [expr {$tap_sites + $landing_sites * [llength $tracks]}]]
    frame $width
    psd_band $width [list [ties 0]]

    # each landing is one site long, so that it meets the least Metal1 area
    set column $tap_sites
    set half [expr {$via_size / 2.0}]
    foreach k $tracks {
        set x [column_x $column]
        set y [track_y $k]
        paint_box metal1 [expr {$x - $site_width / 2.0}] [expr {$y - $landing_short / 2.0}] \
            [expr {$x + $site_width / 2.0}] [expr {$y + $landing_short / 2.0}]
        paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint_box metal2 [expr {$x - $half}] [expr {$y - 0.40}] [expr {$x + $half}] [expr {$y + 0.40}]
        incr column $landing_sites
    }
}
