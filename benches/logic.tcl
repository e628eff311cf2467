# usage: tclsh benches/logic.tcl, run by signoff with SIGNOFF_DIR set

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]

# reset test
set rtl [lsearch -all -inline $logic_bench::sources rtl/*]
if {[catch {logic_bench::run $folder reset_test [concat benches/reset_test.sv $rtl]} log]} {
    fail $log
}
if {![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]} {
    fail "reset_test printed no unknown_outputs"
}

# self-checking bench around the model
if {[catch {logic_bench::failures [logic_bench::simulate $folder]} failures]} {
    fail "logic_bench: $failures"
}

puts "unknown_outputs = $unknown"
puts "failures = $failures"
