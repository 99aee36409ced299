drc off
load TEMPLATE_PROBE
template::probe
select top cell
save TEMPLATE_PROBE
gds write [file join $::env(FLICK_GDS) TEMPLATE_PROBE.gds]
puts "layout written: TEMPLATE_PROBE"
