package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set failed [tcltest::runAllTests]
exit [expr {$failed ? 1 : 0}]
