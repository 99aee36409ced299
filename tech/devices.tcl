namespace eval devices {
    namespace export cut cuts pad column upright_via jumper
    variable contact 0.16
    variable contact_pitch 0.34
    variable contact_to_gate 0.11
    variable enclosure 0.07
    variable gate_extension 0.18
    variable metal_end 0.05
    variable cell_name ""
    variable cell_width 0
}

proc devices::paint_box {layer x1 y1 x2 y2} {
    template::paint_box $layer $x1 $y1 $x2 $y2
}

# open a row cell of the given number of sites
proc devices::begin {name sites} {
    variable cell_name
    variable cell_width
    set cell_name $name
    set cell_width [template::width_of $sites]
    drc off
    # a .mag left in the run folder would be loaded and drawn over
    if {[file exists $name.mag]} {
        error "$name.mag already exists in [pwd]"
    }
    load $name
    template::frame $cell_width
    property LEFclass CORE
    property LEFsite $template::site_name
    property LEFsymmetry "X Y"
    return $cell_width
}

# pSD band, NWell and rails are added by begin; finish writes the views
proc devices::finish {{holes {}}} {
    variable cell_name
    variable cell_width
    template::psd_band $cell_width $holes
    select top cell
    save $cell_name
    gds write [file join $::env(FLICK_GDS) $cell_name.gds]
    set lef [file join $::env(FLICK_LEF) $cell_name.lef]
    lef write $lef
    set file [open $lef r]
    set text [read $file]
    close $file
    set file [open $lef w]
    puts -nonewline $file "# written by Magic's lef write from cells/$cell_name/$cell_name.tcl\n$text"
    close $file
    puts "layout written: $cell_name"
}

# diffusion strip of one row: type ndiff or pdiff
proc devices::strip {type x1 x2 y1 y2} {
    paint_box $type $x1 $y1 $x2 $y2
}

# vertical gate from y1 to y2 (the ends include the extension past diffusion)
proc devices::gate {x y1 y2 {length 0.13}} {
    set half [expr {$length / 2.0}]
    paint_box poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# column of diffusion contacts between y1 and y2 (the diffusion edges), with its metal
proc devices::contacts {type x y1 y2} {
    variable contact
    variable contact_pitch
    variable enclosure
    variable metal_end
    set low [expr {$y1 + $enclosure}]
    set high [expr {$y2 - $enclosure}]
    set count [expr {max(1, int(floor(($high - $low - $contact) / $contact_pitch + 1e-6)) + 1)}]
    set span [expr {($count - 1) * $contact_pitch + $contact}]
    set start [expr {($low + $high - $span) / 2.0}]
    set half [expr {$contact / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$start + $i * $contact_pitch}]
        paint_box $type [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $contact}]
    }
    paint_box metal1 [expr {$x - $half}] [expr {$start - $metal_end}] [expr {$x + $half}] [expr {$start + $span + $metal_end}]
    return [list [expr {$start - $metal_end}] [expr {$start + $span + $metal_end}]]
}

# poly contact centred at (x, y) with its poly pad and metal
proc devices::poly_contact {x y {metal horizontal}} {
    variable contact
    variable enclosure
    variable metal_end
    set half [expr {$contact / 2.0}]
    set pad [expr {$half + $enclosure}]
    paint_box poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_box pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$metal eq "horizontal"} {
        paint_box metal1 [expr {$x - $half - $metal_end}] [expr {$y - $half}] [expr {$x + $half + $metal_end}] [expr {$y + $half}]
    } else {
        paint_box metal1 [expr {$x - $half}] [expr {$y - $half - $metal_end}] [expr {$x + $half}] [expr {$y + $half + $metal_end}]
    }
}

proc devices::metal {x1 y1 x2 y2} {
    paint_box metal1 $x1 $y1 $x2 $y2
}

proc devices::poly {x1 y1 x2 y2} {
    paint_box poly $x1 $y1 $x2 $y2
}

# Metal2 jumper with a Via1 at each end, for the few nets that cross on Metal1
proc devices::via1 {x y} {
    set half [expr {$template::via_size / 2.0}]
    set long [expr {$template::landing_long / 2.0}]
    set short [expr {$template::landing_short / 2.0}]
    paint_box metal1 [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc devices::metal2 {x1 y1 x2 y2} {
    paint_box metal2 $x1 $y1 $x2 $y2
}

# signal pin: a Metal1 shape labelled as a port
proc devices::pin {name direction x1 y1 x2 y2 {use signal}} {
    paint_box metal1 $x1 $y1 $x2 $y2
    box [template::um $x1] [template::um $y1] [template::um $x2] [template::um $y2]
    label $name c metal1
    port make
    port class $direction
    port use $use
}

# contact cut of the given type centred at (x, y), without metal
proc devices::cut {type x y} {
    variable contact
    set half [expr {$contact / 2.0}]
    paint_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# column of cuts at x, one at each centre in the list
proc devices::cuts {type x centres} {
    foreach y $centres {
        cut $type $x $y
    }
}

# poly pad with its cut centred at (x, y), without metal
proc devices::pad {x y} {
    variable contact
    variable enclosure
    set half [expr {$contact / 2.0 + $enclosure}]
    poly [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    cut pc $x $y
}

# vertical Metal1 wire 0.16 wide centred on x
proc devices::column {x y1 y2} {
    metal [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# Via1 with an upright Metal1 landing, 0.21 wide and 0.29 tall
proc devices::upright_via {x y} {
    set half [expr {$template::via_size / 2.0}]
    set long [expr {$template::landing_long / 2.0}]
    set short [expr {$template::landing_short / 2.0}]
    metal [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal2 run 0.20 wide between two via centres, horizontal or vertical
proc devices::jumper {x1 y1 x2 y2} {
    set end [expr {$template::landing_long / 2.0}]
    set half [expr {$template::via_size / 2.0}]
    if {$y1 == $y2} {
        metal2 [expr {min($x1, $x2) - $end}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $end}] [expr {$y1 + $half}]
    } else {
        metal2 [expr {$x1 - $half}] [expr {min($y1, $y2) - $end}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $end}]
    }
}
