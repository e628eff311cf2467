package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests .. scripts logic_bench.tcl]

set cases [file join $tests cases]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc summary {cases checks failures} {
    return "logic_bench: $cases cases, $checks checks, $failures failures"
}

proc fail_lines {count} {
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "FAIL nominal at [expr {100 * $i}].0 ns: Y is 1.0 LSB, expected 0.5 within 0.03"
    }
    return [join $lines \n]
}

# failure count from a log

test failures-1 {a passing run counts no failures} -body {
    logic_bench::failures [read_case logic_bench_pass.log]
} -result 0

test failures-2 {a run with the planted sinc2 fault counts all of its failures, not the 20 printed} -body {
    logic_bench::failures [read_case logic_bench_fault.log]
} -result 77

test failures-3 {a few failures, each printed, give their own count} -body {
    logic_bench::failures "[fail_lines 3]\n[summary 23 32740 3]\n"
} -result 3

test failures-4 {a count that disagrees with the lines printed fails} -body {
    logic_bench::failures "[fail_lines 2]\n[summary 23 32740 3]\n"
} -returnCodes error -result {the logic bench printed 2 failures against a count of 3}

test failures-5 {a failure printed under a summary of none fails} -body {
    logic_bench::failures "[fail_lines 1]\n[summary 23 32740 0]\n"
} -returnCodes error -result {the logic bench printed 1 failures against a count of 0}

test failures-6 {a log cut before its summary fails} -body {
    set text [read_case logic_bench_pass.log]
    logic_bench::failures [string range $text 0 [string first "logic_bench:" $text]-1]
} -returnCodes error -result {the logic bench printed no summary}

test failures-7 {an empty log fails} -body {
    logic_bench::failures ""
} -returnCodes error -result {the logic bench printed no summary}

test failures-8 {a garbled summary fails} -body {
    logic_bench::failures "logic_bench: 23 cases, 32740 checks, many failures\n"
} -returnCodes error -result {the logic bench printed no summary}

test failures-9 {two summaries fail} -body {
    logic_bench::failures "[summary 23 32740 0]\n[summary 23 32740 0]\n"
} -returnCodes error -result {the logic bench printed more than one summary}

test failures-10 {a run that made no checks fails} -body {
    logic_bench::failures "[summary 0 0 0]\n"
} -returnCodes error -result {the logic bench made no checks}

test failures-11 {the stop at the cycle limit is no summary} -body {
    logic_bench::failures "logic_bench: stopped after 20000 cycles\n"
} -returnCodes error -result {the logic bench printed no summary}

# building and running

test simulate-1 {a missing source fails the build} -setup {
    set kept $logic_bench::sources
    set logic_bench::sources [list {*}$kept tests/cases/no_such_file.sv]
    set folder [makeDirectory logic_bench_missing]
} -body {
    logic_bench::simulate $folder
} -cleanup {
    set logic_bench::sources $kept
    removeDirectory logic_bench_missing
} -returnCodes error -match glob -result {logic_bench does not compile:*no_such_file.sv*}

test simulate-2 {a bench that stops with an error fails the run} -setup {
    set kept $logic_bench::sources
    set logic_bench::sources [list tests/cases/logic_bench_stop.sv]
    set folder [makeDirectory logic_bench_stop]
} -body {
    logic_bench::simulate $folder
} -cleanup {
    set logic_bench::sources $kept
    removeDirectory logic_bench_stop
} -returnCodes error -match glob -result {logic_bench stopped:*stopped after 3 cycles*}

cleanupTests
