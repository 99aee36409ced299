source [file join [file dirname [info script]] study.tcl]
run_form nonunate
