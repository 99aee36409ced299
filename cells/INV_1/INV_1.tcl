set wn 0.30
set wp 0.45

devices::begin INV_1 3

set gate 0.925
set source 0.67
set drain 1.18
set nlow 0.34
set phigh $template::pmos_top

# devices
devices::strip ndiff 0.52 1.33 $nlow [expr {$nlow + $wn}]
devices::strip pdiff 0.52 1.33 [expr {$phigh - $wp}] $phigh
devices::gate $gate [expr {$nlow - 0.18}] [expr {$phigh + 0.18}]

# source ties to the rails
set ns [devices::contacts ndc $source $nlow [expr {$nlow + $wn}]]
devices::metal [expr {$source - 0.08}] 0 [expr {$source + 0.08}] [lindex $ns 1]
set ps [devices::contacts pdc $source [expr {$phigh - $wp}] $phigh]
devices::metal [expr {$source - 0.08}] [lindex $ps 0] [expr {$source + 0.08}] $template::height

# output
devices::contacts ndc $drain $nlow [expr {$nlow + $wn}]
devices::contacts pdc $drain [expr {$phigh - $wp}] $phigh
devices::pin Y output [expr {$drain - 0.145}] 0.315 [expr {$drain + 0.145}] 3.045

# input
devices::poly 0.15 1.53 [expr {$gate + 0.065}] 1.83
devices::poly_contact 0.30 1.68 vertical
devices::pin A input 0.095 0.735 0.385 2.625

devices::finish
