source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# fixed seed, so that repeated builds write the same layout
random seed 1

set flick_tech [file dirname [file normalize [info script]]]
source $flick_tech/template.tcl
source $flick_tech/devices.tcl
