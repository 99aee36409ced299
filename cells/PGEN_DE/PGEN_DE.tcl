devices::begin PGEN_DE 29
namespace import devices::cut devices::cuts devices::pad devices::column devices::upright_via devices::jumper

set top $template::height
set nlow 0.27
set phigh 3.06
set ncut 0.42
set pcut 2.91
set landing [expr {$template::landing_short / 2.0}]

# metal2 tracks, six at the least pitch inside the cell's metal2 band
# Z couples most to the track below it, and A4 there keeps the two pulses of equal width
set track_a1 0.82
set track_a3 1.23
set track_clk 1.64
set track_a4 2.05
set track_z 2.46
set track_n3 2.88

# diffusion of one or more devices between two contact columns
proc nrow {x1 x2 width} {
    devices::strip ndiff [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $::nlow [expr {$::nlow + $width}]
}
proc prow {x1 x2 width} {
    devices::strip pdiff [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] [expr {$::phigh - $width}] $::phigh
}

# gate crossing both rows
proc gate {x} {
    devices::gate $x [expr {$::nlow - 0.18}] [expr {$::phigh + 0.18}]
}

# supply contacts strapped to their rails
proc vss {x {cuts 1}} {
    set ys [lrange [list $::ncut 0.76] 0 [expr {$cuts - 1}]]
    cuts ndc $x $ys
    devices::metal [expr {$x - 0.08}] 0 [expr {$x + 0.08}] [expr {[lindex $ys end] + 0.13}]
}
proc vdd {x {cuts 1}} {
    set ys [lrange [list $::pcut 2.57] 0 [expr {$cuts - 1}]]
    cuts pdc $x $ys
    devices::metal [expr {$x - 0.08}] [expr {[lindex $ys end] - 0.13}] [expr {$x + 0.08}] $::template::height
}

# drain strap from the NMOS contacts to the PMOS contacts
proc strap {x {ncuts 1} {pcuts 1}} {
    cuts ndc $x [lrange [list $::ncut 0.76] 0 [expr {$ncuts - 1}]]
    cuts pdc $x [lrange [list $::pcut 2.57] 0 [expr {$pcuts - 1}]]
    devices::metal [expr {$x - 0.13}] [expr {$::ncut - 0.08}] [expr {$x + 0.13}] [expr {$::pcut + 0.08}]
}

# gate column joined to a metal2 track through a poly contact at y
proc tap_gate {x y track} {
    pad $x $y
    set low [expr {min($y - 0.08, $track - $::landing)}]
    set high [expr {max($y + 0.08, $track + $::landing)}]
    set short [expr {max(0, 0.32 - ($high - $low)) / 2.0}]
    devices::metal [expr {$x - 0.145}] [expr {$low - $short}] [expr {$x + 0.145}] [expr {$high + $short}]
    devices::via1 $x $track
}

# poly contact at (x, y) with a poly jog to the gate at gx
proc jog {x y gx} {
    pad $x $y
    devices::poly [expr {min($x, $gx) - 0.065}] [expr {$y - 0.15}] [expr {max($x, $gx) + 0.065}] [expr {$y + 0.15}]
    devices::metal [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# delay chain: four inverters, each jogged to a poly contact above its supply column
set chain {
    0.27 0.68 1.00 CLK A1
    1.29 0.75 0.90 A1 A2
    2.31 0.75 0.82 A2 A3
    3.33 0.30 0.74 A3 A4
}
foreach {source wn wp in out} $chain {
    set g [expr {$source + 0.255}]
    set d [expr {$source + 0.51}]
    nrow $source $d $wn
    prow $source $d $wp
    gate $g
    vss $source
    vdd $source
    strap $d
    set drain($out) $d
    if {$in ne "CLK"} {
        jog $source 1.26 $g
        devices::metal $drain($in) 1.18 $source 1.34
    }
}

# clock input, with its poly contact jogged to the first gate
# the via stays 0.25 um in from the edge, so that metal2 clears a mirrored neighbour's
devices::pin CLK input 0.095 0.735 0.385 2.205 clock
jog 0.24 1.26 0.525
devices::via1 0.30 $track_clk

# chain outputs onto their tracks
devices::via1 $drain(A1) $track_a1
devices::via1 $drain(A3) $track_a3
devices::via1 $drain(A4) $track_a4

# pulse window gate, drawn in two halves that share no internal node
set a0 4.605
set gates [list CLK 0.255 A4 0.765 A3 1.785 A1 2.295 CLK 3.315 A4 3.825 A3 4.845 A1 5.355]
set track [dict create CLK $track_clk A4 $track_a4 A3 $track_a3 A1 $track_a1]
set contact_y [dict create CLK 1.26 A4 0.94 A3 1.68 A1 1.94]
nrow [expr {$a0 - 0.255}] [expr {$a0 + 5.61}] 0.45
foreach {x1 x2} {0 1.02 1.53 2.55 3.06 4.08 4.59 5.61} {
    prow [expr {$a0 + $x1}] [expr {$a0 + $x2}] 0.90
}
foreach {net offset} $gates {
    set x [expr {$a0 + $offset}]
    gate $x
    tap_gate $x [dict get $contact_y $net] [dict get $track $net]
    lappend columns($net) $x
}

# supplies of the window gate
foreach offset {1.275 4.335} {
    vss [expr {$a0 + $offset}]
}
foreach offset {0 1.02 3.06 4.08} {
    vdd [expr {$a0 + $offset}]
}

# Z on the NMOS side: two contacts rise to the Z track, the last one joins the link below
foreach offset {-0.255 2.805 5.61} {
    set x [expr {$a0 + $offset}]
    cut ndc $x $ncut
    devices::metal [expr {$x - 0.13}] 0.315 [expr {$x + 0.13}] 0.525
}
foreach offset {-0.255 2.805} {
    set x [expr {$a0 + $offset}]
    column $x 0.315 $track_z
    devices::via1 $x $track_z
    lappend columns(Z) $x
}

# Z on the PMOS side
foreach offset {2.04 5.10} {
    set x [expr {$a0 + $offset}]
    cut pdc $x $pcut
    devices::metal [expr {$x - 0.13}] [expr {$track_z - $landing}] [expr {$x + 0.13}] [expr {$pcut + 0.08}]
    devices::via1 $x $track_z
    lappend columns(Z) $x
}

# shared node of the PMOS stacks
foreach offset {0.51 1.53 2.55 3.57 4.59 5.61} {
    set x [expr {$a0 + $offset}]
    cut pdc $x $pcut
    devices::metal [expr {$x - 0.17}] [expr {$track_n3 - $landing}] [expr {$x + 0.17}] 3.045
    devices::via1 $x $track_n3
    lappend columns(n3) $x
}

# Z link from the last NMOS contact to the track, and on to the buffer
set zlink 10.685
devices::metal [expr {$a0 + 5.61}] 0.315 [expr {$zlink + 0.145}] 0.525
column $zlink 0.315 $track_z
devices::via1 $zlink $track_z
lappend columns(Z) $zlink

# buffer Z to ZB
set bs 11.095
nrow $bs [expr {$bs + 0.51}] 0.90
prow $bs [expr {$bs + 0.51}] 1.15
gate [expr {$bs + 0.255}]
vss $bs 2
vdd $bs 2
strap [expr {$bs + 0.51}] 2 2
jog $bs 1.50 [expr {$bs + 0.255}]
devices::metal $zlink 1.42 $bs 1.58

# output inverter ZB to P, its three gates joined by poly
set os 12.115
nrow $os [expr {$os + 1.02}] 0.90
prow $os [expr {$os + 1.53}] 1.15
foreach offset {0.255 0.765} {
    gate [expr {$os + $offset}]
}
devices::gate [expr {$os + 1.275}] 1.35 [expr {$phigh + 0.18}]
vss $os 2
vss [expr {$os + 1.02}] 2
vdd $os 2
vdd [expr {$os + 1.02}] 2
pad $os 1.50
devices::poly $os 1.35 [expr {$os + 1.34}] 1.65
devices::metal [expr {$bs + 0.51}] 1.42 [expr {$os + 0.13}] 1.58

# output P: strap, second PMOS drain and the pin bar between them
strap [expr {$os + 0.51}] 2 2
cuts pdc [expr {$os + 1.53}] [list $pcut 2.57]
devices::metal [expr {$os + 1.40}] 1.575 [expr {$os + 1.66}] [expr {$pcut + 0.08}]
devices::pin P output [expr {$os + 0.38}] 1.575 [expr {$os + 1.66}] 1.785

# metal2 runs
jumper 0.30 $track_clk [lindex $columns(CLK) end] $track_clk
jumper $drain(A4) $track_a4 [lindex $columns(A4) end] $track_a4
jumper $drain(A3) $track_a3 [lindex $columns(A3) end] $track_a3
jumper $drain(A1) $track_a1 [lindex $columns(A1) end] $track_a1
jumper [lindex $columns(Z) 0] $track_z [lindex $columns(Z) end] $track_z
jumper [lindex $columns(n3) 0] $track_n3 [lindex $columns(n3) end] $track_n3

devices::finish
