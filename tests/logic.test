package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

# a copy of the RTL and the logic bench, with an optional patch applied
proc logic_copy {{patch ""}} {
    set copy [makeDirectory logic-[incr ::copies]]
    file mkdir [file join $copy benches] [file join $copy scripts]
    file copy [file join $::root rtl] [file join $copy rtl]
    file copy [file join $::root model] [file join $copy model]
    foreach name {logic.tcl reset_test.sv logic_bench.sv} {
        file copy [file join $::root benches $name] [file join $copy benches $name]
    }
    file copy [file join $::root scripts logic_bench.tcl] [file join $copy scripts logic_bench.tcl]
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i [file join $::root $patch]
    }
    return $copy
}

# the bench's output in a copy, and whether it exited with an error
proc run_logic {copy} {
    set here [pwd]
    cd $copy
    set failed [catch {exec tclsh benches/logic.tcl 2>@1} output]
    cd $here
    return [list $failed $output]
}

proc figures {output} {
    regexp -all -inline -line {^\w+ = -?\d+$} $output
}

test logic-1 {the clean RTL has no unknown output after reset and no logic bench failure} -body {
    lassign [run_logic [logic_copy]] failed output
    list $failed [figures $output]
} -result {0 {{unknown_outputs = 0} {failures = 0}}}

test logic-2 {y left out of the asynchronous clear is counted} -body {
    lassign [run_logic [logic_copy tests/faults/reset_y_not_cleared.patch]] failed output
    list $failed [regexp -inline -line {^unknown_outputs = \d+$} $output]
} -result {0 {{unknown_outputs = 6}}}

test logic-3 {a missing testbench fails and prints no figure} -body {
    set copy [logic_copy]
    file delete [file join $copy benches reset_test.sv]
    lassign [run_logic $copy] failed output
    list $failed [figures $output] [string match "*reset_test does not compile*" $output]
} -result {1 {} 1}

test logic-4 {a testbench without its summary line fails and prints no figure} -body {
    set copy [logic_copy]
    set name [file join $copy benches reset_test.sv]
    set channel [open $name]
    set text [read $channel]
    close $channel
    set channel [open $name w]
    puts -nonewline $channel [string map {{"unknown_outputs = %0d"} {"unknown outputs: %0d"}} $text]
    close $channel
    lassign [run_logic $copy] failed output
    list $failed [figures $output] [string match "*printed no unknown_outputs*" $output]
} -result {1 {} 1}

test logic-5 {a testbench that stops fails and prints no figure} -body {
    set copy [logic_copy]
    set name [file join $copy benches reset_test.sv]
    set channel [open $name]
    set text [read $channel]
    close $channel
    set channel [open $name w]
    puts -nonewline $channel [string map {{$display("checks} {$fatal(1, "stopped"); $display("checks}} $text]
    close $channel
    lassign [run_logic $copy] failed output
    list $failed [figures $output] [string match "*reset_test stopped*" $output]
} -result {1 {} 1}

cleanupTests
