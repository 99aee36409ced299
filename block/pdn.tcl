add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins $block::strap_layer

# rails of the template on the row edges, straps across every row
add_pdn_stripe -grid core -layer Metal1 -width $template::rail_width -followpins
add_pdn_stripe -grid core -layer $block::strap_layer -width $block::strap_width \
    -spacing $block::strap_spacing -pitch $block::strap_pitch -offset $block::strap_offset \
    -extend_to_boundary
add_pdn_connect -grid core -layers [list Metal1 $block::strap_layer]

pdngen
