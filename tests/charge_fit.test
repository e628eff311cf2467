package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts charge_fit.tcl]

customMatch near {apply {{expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected got $actual {
        if {abs($value - $got) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# held outputs of an integrator with known terms, decisions as a nominal estimator takes them
proc integrator {leak gain high_v low_v offset inputs} {
    set outputs [list 0.0]
    set highs {}
    set lows {}
    set held 0.0
    foreach input $inputs {
        set predicted [expr {$held + 0.875 * $input}]
        set high [expr {$predicted > 0.3}]
        set low [expr {$predicted < -0.3}]
        set held [expr {$leak * $held + $gain * $input - $high_v * $high + $low_v * $low + $offset}]
        lappend outputs $held
        lappend highs $high
        lappend lows $low
    }
    return [list $outputs $highs $lows]
}

proc fitted {fit} {
    set values {}
    foreach name {leak input_gain high_v low_v offset_v} {
        lappend values [dict get $fit $name]
    }
    return $values
}

set inputs [concat [lrepeat 16 0.25] [lrepeat 16 -0.25]]

test solve-1 {a line through two exact points} -body {
    charge_fit::least_squares {{1 0} {1 1} {1 2}} {3 5 7}
} -match near -result {3 1e-12 2 1e-12}

test solve-2 {too few equations fail} -body {
    charge_fit::least_squares {{1 0}} {3}
} -returnCodes error -match glob -result {1 equations for 2 unknowns}

test solve-3 {a column that the rows leave free fails} -body {
    charge_fit::least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {the data do not determine*}

test solve-4 {a garbled value fails} -body {
    charge_fit::least_squares {{1 0} {1 x}} {3 5}
} -returnCodes error -match glob -result {not a number*}

test stage-1 {known terms come back} -body {
    lassign [integrator 0.999 0.875 0.6 0.59 0.002 $inputs] outputs highs lows
    fitted [charge_fit::stage $outputs $inputs $highs $lows]
} -match near -result {0.999 1e-9 0.875 1e-9 0.6 1e-9 0.59 1e-9 0.002 1e-9}

test stage-2 {a gain twice as large is seen as such} -body {
    lassign [integrator 0.999 1.75 0.6 0.6 0 $inputs] outputs highs lows
    dict get [charge_fit::stage $outputs $inputs $highs $lows] input_gain
} -match near -result {1.75 1e-9}

test stage-3 {low corrections add, high ones take away} -body {
    lassign [integrator 1.0 0.875 0.55 0.65 0 $inputs] outputs highs lows
    set fit [charge_fit::stage $outputs $inputs $highs $lows]
    list [format %.4f [dict get $fit high_v]] [format %.4f [dict get $fit low_v]]
} -result {0.5500 0.6500}

test stage-4 {a negative offset keeps its sign} -body {
    lassign [integrator 0.998 0.875 0.6 0.6 -0.003 $inputs] outputs highs lows
    dict get [charge_fit::stage $outputs $inputs $highs $lows] offset_v
} -match near -result {-0.003 1e-9}

test stage-5 {a missing output fails} -body {
    lassign [integrator 0.999 0.875 0.6 0.6 0 $inputs] outputs highs lows
    charge_fit::stage [lrange $outputs 0 end-1] $inputs $highs $lows
} -returnCodes error -match glob -result {expected n + 1 outputs*}

test stage-6 {a garbled output fails} -body {
    lassign [integrator 0.999 0.875 0.6 0.6 0 $inputs] outputs highs lows
    charge_fit::stage [lreplace $outputs 3 3 nan?] $inputs $highs $lows
} -returnCodes error -match glob -result {not a number*}

test stage-7 {one input sign alone cannot part gain from offset} -body {
    set positive [lrepeat 16 0.25]
    lassign [integrator 0.999 0.875 0.6 0.6 0 $positive] outputs highs lows
    charge_fit::stage $outputs $positive $highs $lows
} -returnCodes error -match glob -result {the data do not determine*}

cleanupTests
