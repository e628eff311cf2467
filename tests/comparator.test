package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# runs the .control block of a comparator bench behind the stand-in circuit, whose trip points,
# delays and supply charge are known, and returns its figures and its messages
proc run_bench {bench high low {quantizer 0}} {
    set text [read_text $bench]
    set start [string first "\n.control" $text]
    if {$start < 0} {
        error "$bench has no .control block"
    }
    set model [read_text [file join $::tests cases comparator_model.spice]]
    set deck [makeFile "stand-in for [file tail $bench]\n.param off_high=$high off_low=$low off_quant=$quantizer\n$model[string range $text $start end]" stand_in.spice]
    set output [exec ngspice -b $deck 2>@1]

    set figures [dict create]
    set messages {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict lappend figures $name $value
        } elseif {[regexp {^(high comparator|low comparator|quantizer|u weight): } $line]} {
            lappend messages $line
        }
    }
    return [list $figures $messages]
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        return {}
    }
    return [lmap value [dict get $figures $name] {format %.4g $value}]
}

set offsets [file join $root benches comparator.spice]
set timing [file join $root benches comparator_timing.spice]

# offset search

test offset-1 {known trip points come back within the 1 mV step, each from its own comparator} -body {
    lassign [run_bench $offsets 7.3m -4.2m] figures
    list [figure $figures offset_mv] [figure $figures offset_low_mv] [figure $figures search_runs]
} -result {7.5 -4.5 10}

test offset-2 {the same trip points swapped between the comparators} -body {
    lassign [run_bench $offsets -4.2m 7.3m] figures
    list [figure $figures offset_mv] [figure $figures offset_low_mv]
} -result {-4.5 7.5}

test offset-3 {a trip point beyond the first window is found by the wider search} -body {
    lassign [run_bench $offsets 40m -20m] figures
    list [figure $figures offset_mv] [figure $figures offset_low_mv] [figure $figures search_runs]
} -result {40.5 -20.5 26}

test offset-4 {a comparator that never fires, or always does, prints no offset} -body {
    lassign [run_bench $offsets 0.2 -0.2] figures messages
    list [figure $figures offset_mv] [figure $figures offset_low_mv] $messages
} -result {{} {} {{high comparator: no trip point within 128 mV of 0.3 V} {low comparator: no trip point within 128 mV of -0.3 V}}}

test offset-5 {a bench without a control block fails} -setup {
    set path [makeFile "no control\nv1 a 0 1\n.end\n" plain.spice]
} -body {
    run_bench $path 0 0
} -returnCodes error -match glob -result {*has no .control block}

test offset-6 {a missing bench fails} -body {
    run_bench [file join $root benches no_such.spice] 0 0
} -returnCodes error -match glob -result {couldn't open*}

# decision times, u weight, quantizer and supply

test timing-1 {decision times 1 mV beyond each trip point, quantizer time, u weight and supply} -body {
    lassign [run_bench $timing 7.3m -4.2m] figures
    list [figure $figures offset_mv] [figure $figures decision_ns] [figure $figures u_weight] \
        [figure $figures quantizer_ns] [figure $figures supply_ua]
} -result {{7.375 -4.125} {1.5 2.5} 0.8762 2 {0.114 0.057}}

test timing-2 {a comparator with no trip point prints neither offset nor decision time} -body {
    lassign [run_bench $timing 0.2 -4.2m] figures messages
    list [figure $figures offset_mv] [figure $figures decision_ns] $messages
} -result {-4.125 2.5 {{high comparator: no trip point within 128 mV of 0.3 V} {u weight: trip point at u = 0.2 V more than 8 mV from the 7/8 weight}}}

test timing-3 {a quantizer that stays low at 1 mV prints no time} -body {
    lassign [run_bench $timing 7.3m -4.2m 10m] figures messages
    list [figure $figures quantizer_ns] $messages
} -result {{} {{quantizer: no decision at 1 mV}}}

cleanupTests
