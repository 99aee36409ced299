# usage: sta -no_init -exit block/timing.tcl, with FLICK_CORNER, FLICK_BLOCK_NETLIST,
# FLICK_BLOCK_SPEF (may be empty) and FLICK_TIMING_DIR in the environment
# one corner a run: with two corners defined, OpenSTA 3.1 took the late clock path
# of a hold check at the typical corner from the slow one

set corner $::env(FLICK_CORNER)
set out $::env(FLICK_TIMING_DIR)
file mkdir $out

read_liberty lib/flick_$corner.lib
read_verilog $::env(FLICK_BLOCK_NETLIST)
link_design flick_block
if {$::env(FLICK_BLOCK_SPEF) ne ""} {
    read_spef $::env(FLICK_BLOCK_SPEF)
}
read_sdc block/block.sdc

sta::redirect_file_begin [file join $out $corner.txt]
foreach delay {max min} {
    report_checks -path_delay $delay -group_path_count 4 -format full_clock_expanded -fields {slew cap}
}
report_check_types -max_slew -max_capacitance -min_pulse_width -violators
report_worst_slack -max
report_worst_slack -min
report_tns
sta::redirect_file_end

# every hold path into a latch D, for the project's hold rule
sta::redirect_file_begin [file join $out $corner.hold.json]
report_checks -path_delay min -to [get_pins bit_*/D] -group_path_count 1000 -endpoint_path_count 8 -format json
sta::redirect_file_end
puts "timing reports for $corner written to $out"
