# usage: tclsh benches/logic_bench.tcl, in signoff's run folder or build/logic_bench

source [file join [file dirname [file normalize [info script]]] .. scripts logic_bench.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $logic_bench::root build logic_bench]
}

if {[catch {
    set log [logic_bench::simulate $folder]
    puts $log
    set failures [logic_bench::failures $log]
} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}
puts "failures = $failures"
