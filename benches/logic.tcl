set rtl {rtl/digital_path.sv rtl/sequencer.sv rtl/scale.sv rtl/digital_integrator.sv rtl/sinc2.sv}

# Top module, its own sources and its figure. Each testbench prints "figure = N" before $finish,
# and one that fails to compile, stops or prints no such line voids the bench.
set testbenches {
    {reset_test {benches/reset_test.sv} unknown_outputs}
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc run_testbench {folder top sources figure} {
    set image [file join $folder $top.vvp]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} message]} {
        fail "$top does not compile: $message"
    }
    set log [file join $folder $top.log]
    if {[catch {exec vvp -n $image >& $log}]} {
        fail "$top stopped, see $log"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {![regexp -line "^$figure = (\\d+)$" $output -> value]} {
        fail "$top printed no $figure"
    }
    return $value
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $folder

set figures {}
foreach testbench $testbenches {
    lassign $testbench top sources figure
    lappend figures $figure [run_testbench $folder $top [concat $sources $rtl] $figure]
}
# the self-checking bench around the model, whose log is checked against its own summary
source [file join [file dirname [file normalize [info script]]] .. scripts logic_bench.tcl]
if {[catch {
    set log [logic_bench::simulate $folder]
    lappend figures failures [logic_bench::failures $log]
} message]} {
    fail "logic_bench: $message"
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
