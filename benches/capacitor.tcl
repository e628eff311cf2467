# usage: tclsh benches/capacitor.tcl, run by signoff with the SIGNOFF_* variables set

source [file join [file dirname [file normalize [info script]]] .. scripts capacitor.tcl]

capacitor::report [capacitor::measure capacitor]
