# OpenSTA 3.1.0 ends with a segmentation fault (exit 139) in report_clock_min_period
# when a generated clock sits on a pulse_clock pin
source [file join [file dirname [info script]] study.tcl]
load_form pulse
sdc pulse_clock_single.sdc
report_clock_min_period
