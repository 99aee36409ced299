source [file join [file dirname [info script]] config.tcl]
file mkdir $block::build

read_lef $block::tech_lef
read_lef $block::site_lef
foreach lef $block::cell_lefs {
    read_lef $lef
}
define_corners {*}[dict keys $block::corners]
dict for {corner lib} $block::corners {
    read_liberty -corner $corner $lib
}
read_verilog $block::netlist
link_design $block::top

initialize_floorplan -die_area $block::die -core_area $block::core -site $template::site_name
source [file join $block::root block make_tracks.tcl]
source [file join $block::root block place.tcl]
source [file join $block::root block pdn.tcl]

set_thread_count $block::threads
set_routing_layers -signal $block::signal_layers
global_route
set drc_report [file join $block::build route_drc.rpt]
detailed_route -output_drc $drc_report
if {[file size $drc_report] > 0} {
    error "detailed routing left violations, listed in $drc_report"
}

write_db [file join $block::build flick_block.odb]
write_def [file join $block::build flick_block.def]
write_verilog [file join $block::build flick_block.v]

# parasitics from the final wires, one process corner
define_process_corner -ext_model_index 0 typ
extract_parasitics -ext_model_file $block::rcx_rules
write_spef [file join $block::build flick_block.spef]
read_spef [file join $block::build flick_block.spef]

source [file join $block::root block report.tcl]

# GDS of the routed block with the cells as drawn
exec klayout -zz -r [file join $block::root block stream.py] \
    -rd def=[file join $block::build flick_block.def] \
    -rd out=[file join $block::build flick_block.gds] \
    -rd top=$block::top \
    -rd lefs=[join [concat [list $block::tech_lef $block::site_lef] $block::cell_lefs]] \
    -rd gds=[join $block::cell_gds] \
    -rd map=$block::layer_map >@ stdout 2>@ stderr
