package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# an exponential step of known tau, sampled every 0.1 ns
proc exponential {tau start from to {span 100e-9}} {
    set times {}
    set values {}
    for {set i 0} {$i <= round($span / 0.1e-9)} {incr i} {
        set time [expr {$i * 0.1e-9}]
        if {$time < $start} {
            set value $from
        } else {
            set value [expr {$to + ($from - $to) * exp(-($time - $start) / $tau)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# a fast step with a slow tail of share k, sampled every 0.1 ns
proc two_exponentials {fast slow share start from to span} {
    set times {}
    set values {}
    for {set i 0} {$i <= round($span / 0.1e-9)} {incr i} {
        set time [expr {$i * 0.1e-9}]
        set shape 1.0
        if {$time >= $start} {
            set shape [expr {(1 - $share) * exp(-($time - $start) / $fast)
                + $share * exp(-($time - $start) / $slow)}]
        }
        lappend times $time
        lappend values [expr {$to + ($from - $to) * $shape}]
    }
    return [list $times $values]
}

proc write_case {name text} {
    set path [makeFile $text $name]
    return $path
}

proc write_waveform {name times values} {
    set text ""
    foreach time $times value $values {
        append text "$time $value\n"
    }
    return [write_case $name $text]
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($value - $actual) <= $tolerance}
}}}

# reading wrdata files

test read-1 {a wrdata file reads as times and values} -body {
    lassign [measure::read_waveform [file join $cases settle_exponential.dat]] times values
    format {%d %.3g %.6f} [llength $times] [lindex $times 1] [lindex $values end]
} -result {1001 1e-10 0.500000}

test read-2 {a missing file fails} -body {
    measure::read_waveform [file join $cases no_such.dat]
} -returnCodes error -match glob -result {no waveform file*}

test read-3 {an empty file fails} -setup {
    set path [write_case empty.dat ""]
} -body {
    measure::read_waveform $path
} -cleanup {
    removeFile empty.dat
} -returnCodes error -match glob -result {*is empty}

test read-4 {a line with a word fails} -setup {
    set path [write_case word.dat "0 0.1\n1e-9 oops\n"]
} -body {
    measure::read_waveform $path
} -cleanup {
    removeFile word.dat
} -returnCodes error -match glob -result {*:2: expected two numbers*}

test read-5 {a line with three columns fails} -setup {
    set path [write_case three.dat "0 0.1\n1e-9 0.2 0.3\n"]
} -body {
    measure::read_waveform $path
} -cleanup {
    removeFile three.dat
} -returnCodes error -match glob -result {*:2: expected two numbers*}

test read-6 {a truncated last line fails} -setup {
    set path [write_case short.dat "0 0.1\n1e-9\n"]
} -body {
    measure::read_waveform $path
} -cleanup {
    removeFile short.dat
} -returnCodes error -match glob -result {*:2: expected two numbers*}

test read-7 {time running backwards fails} -setup {
    set path [write_case backwards.dat "0 0.1\n2e-9 0.2\n1e-9 0.3\n"]
} -body {
    measure::read_waveform $path
} -cleanup {
    removeFile backwards.dat
} -returnCodes error -match glob -result {*time runs backwards}

# settling

test settling-1 {a rising exponential settles to 0.1 % in tau ln 1000} -body {
    lassign [exponential 2e-9 10e-9 0.2 0.5] times values
    measure::settling_time $times $values 10e-9
} -match near -result [list [expr {2e-9 * log(1000)}] 0.02e-9]

test settling-2 {a falling exponential gives the same time} -body {
    lassign [exponential 2e-9 10e-9 0.5 0.2] times values
    measure::settling_time $times $values 10e-9
} -match near -result [list [expr {2e-9 * log(1000)}] 0.02e-9]

test settling-3 {the time counts from the given start, not from the edge} -body {
    lassign [exponential 3e-9 20e-9 -0.1 0.3] times values
    measure::settling_time $times $values 15e-9
} -match near -result [list [expr {5e-9 + 3e-9 * log(1000)}] 0.02e-9]

test settling-4 {a 1 % band is tau ln 100} -body {
    lassign [exponential 2e-9 10e-9 0.2 0.5] times values
    measure::settling_time $times $values 10e-9 0.01
} -match near -result [list [expr {2e-9 * log(100)}] 0.02e-9]

test settling-5 {an overshoot that leaves the band late is caught} -body {
    lassign [exponential 2e-9 10e-9 0.2 0.5] times values
    # a 1 mV excursion at 40 ns, outside the 0.3 mV band
    set index [lsearch -real -sorted [lmap t $times {expr {round($t * 1e10)}}] 400]
    lset values $index [expr {[lindex $values $index] + 0.001}]
    measure::settling_time $times $values 10e-9
} -match near -result {30.05e-9 0.06e-9}

test settling-6 {a zero step fails} -body {
    lassign [exponential 2e-9 10e-9 0.3 0.3] times values
    measure::settling_time $times $values 10e-9
} -returnCodes error -result {the step is zero}

test settling-7 {a ramp that is still moving is given the whole record after start} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {$i * 1e-3}]
    }
    measure::settling_time $times $values 10e-9
} -match near -result {90e-9 1e-15}

test settling-8 {a start outside the record fails} -body {
    lassign [exponential 2e-9 10e-9 0.2 0.5] times values
    measure::settling_time $times $values 200e-9
} -returnCodes error -match glob -result {*outside the waveform}

test settling-9 {a slow exponential that ends outside the band is given the record} -body {
    lassign [exponential 30e-9 10e-9 0.2 0.5] times values
    measure::settling_time $times $values 10e-9
} -match near -result {90e-9 1e-15}

test settling-10 {the unsettled figure counts from the given start} -body {
    lassign [exponential 30e-9 10e-9 0.5 0.2] times values
    measure::settling_time $times $values 25e-9
} -match near -result {75e-9 1e-15}

test settling-11 {a slow tail of 0.2 % of the step is measured against the settled value} -body {
    # within 0.1 % once 0.002 exp(-t / 60 ns) has fallen to 0.001, at 60 ns ln 2
    lassign [two_exponentials 2e-9 60e-9 0.002 10e-9 0.2 0.5 1e-6] times values
    measure::settling_time $times $values 10e-9
} -match near -result [list [expr {60e-9 * log(2)}] 0.05e-9]

test settling-12 {the same tail cut 50 ns after start is given the whole record} -body {
    lassign [two_exponentials 2e-9 60e-9 0.002 10e-9 0.2 0.5 60e-9] times values
    measure::settling_time $times $values 10e-9
} -match near -result {50e-9 1e-15}

test settled-1 {a last sample outside the band fails} -body {
    lassign [exponential 2e-9 10e-9 0.2 0.5] times values
    measure::settled_after $times $values 10e-9 0.45 0.01
} -returnCodes error -match glob -result {never settles*}

test settled-2 {entry into an absolute band is interpolated} -body {
    lassign [exponential 100e-9 0 0 1.0 2e-6] times values
    # within 1 % of 1.0 after 100 ns ln 100 from the start at zero
    measure::settled_after $times $values 0 1.0 0.01
} -match near -result [list [expr {100e-9 * log(100)}] 0.1e-9]

# peak

test peak-1 {the worst of two waveforms, larger one last} -body {
    measure::peak_abs {0.1 -0.2 0.15} {0.3 -0.41 0.2}
} -result 0.41

test peak-2 {the worst of two waveforms, larger one first} -body {
    measure::peak_abs {0.3 -0.41 0.2} {0.1 -0.2 0.15}
} -result 0.41

test peak-3 {a negative peak beats a smaller positive one} -body {
    measure::peak_abs {0.4 -0.44}
} -result 0.44

test peak-4 {an empty waveform fails} -body {
    measure::peak_abs {0.1 0.2} {}
} -returnCodes error -result {an empty waveform}

test peak-5 {a garbled value fails} -body {
    measure::peak_abs {0.1 x0.2}
} -returnCodes error -match glob -result {not a number*}

test peak-6 {no waveform fails} -body {
    measure::peak_abs
} -returnCodes error -result {no waveform given}

# average

test average-1 {a ramp averages to its midpoint} -body {
    measure::average {0 1e-6 2e-6 3e-6 4e-6} {0 1 2 3 4} 1e-6 3e-6
} -match near -result {2.0 1e-12}

test average-2 {a window between samples is interpolated} -body {
    measure::average {0 1e-6 2e-6} {0 10 0} 0.5e-6 1.5e-6
} -match near -result {7.5 1e-12}

test average-3 {an unequal square wave weights its halves by time} -body {
    measure::average {0 1e-6 1e-6 4e-6} {8 8 0 0} 0 4e-6
} -match near -result {2.0 1e-12}

test average-4 {an empty window fails} -body {
    measure::average {0 1e-6} {0 1} 1e-6 1e-6
} -returnCodes error -result {the window is empty}

# sinc2 result

test result-1 {a positive word reads as volts} -body {
    measure::result_value 06AAAB
} -match near -result {0.250001 1e-6}

test result-2 {a negative word reads as negative volts} -body {
    measure::result_value F95555
} -match near -result {-0.250001 1e-6}

test result-3 {the most negative word} -body {
    measure::result_value 800000
} -match near -result {-4.8 1e-9}

test error-1 {an exact result has no error} -body {
    measure::conversion_error_pct 06AAAB 0.25
} -match near -result {0.0 0.001}

test error-2 {3 mV off is 0.5 % of full scale} -body {
    # 0.253 V is 1.686667 LSB, 442149.5 with 18 fraction bits
    measure::conversion_error_pct 06BF26 0.25
} -match near -result {0.5 0.001}

test error-3 {a negative result is judged against its own input} -body {
    measure::conversion_error_pct F940DA -0.25
} -match near -result {0.5 0.001}

test error-4 {a sign-swapped input is a large error} -body {
    measure::conversion_error_pct 06AAAB -0.25
} -match near -result {83.3336 0.001}

test error-5 {a garbled word fails} -body {
    measure::conversion_error_pct 06AAXB 0.25
} -returnCodes error -match glob -result {not a 24-bit result word*}

test error-6 {a short word fails} -body {
    measure::conversion_error_pct 6AAAB 0.25
} -returnCodes error -match glob -result {not a 24-bit result word*}

test error-7 {a missing word fails} -body {
    measure::conversion_error_pct {} 0.25
} -returnCodes error -match glob -result {not a 24-bit result word*}

test agreement-1 {a model 1.2 mV above the transistors is 0.2 % of full scale} -body {
    # 06AAAB is 0.25 V
    measure::agreement_pct 0.2512 06AAAB
} -match near -result {0.2 0.001}

test agreement-2 {a model below the transistors counts the same} -body {
    measure::agreement_pct 0.2488 06AAAB
} -match near -result {0.2 0.001}

test agreement-3 {a model of the wrong sign is far off} -body {
    measure::agreement_pct -0.25 06AAAB
} -match near -result {83.3336 0.001}

test agreement-4 {a garbled model result fails} -body {
    measure::agreement_pct 0.25x 06AAAB
} -returnCodes error -match glob -result {not a model result*}

test agreement-5 {a missing result word fails} -body {
    measure::agreement_pct 0.25 {}
} -returnCodes error -match glob -result {not a 24-bit result word*}

test results-1 {a result file reads as times and words} -setup {
    set path [write_case results.txt "15150.000 06aaab\n21550.000 f95555\n"]
} -body {
    measure::read_results $path
} -cleanup {
    removeFile results.txt
} -result {{15150.000 06aaab} {21550.000 f95555}}

test results-2 {a garbled word in a result file fails} -setup {
    set path [write_case results.txt "15150.000 06aaab\n21550.000 xxxxxx\n"]
} -body {
    measure::read_results $path
} -cleanup {
    removeFile results.txt
} -returnCodes error -match glob -result {not a 24-bit result word*}

test results-3 {a missing result file fails} -body {
    measure::read_results [file join $cases no_results.txt]
} -returnCodes error -match glob -result {no result file*}

# the settling script as the ota bench runs it

set script [file join [file dirname [file normalize [info script]]] .. scripts settling.tcl]

test script-1 {the script prints each step's settling time in ns and the slowest} -body {
    set env(SIGNOFF_DIR) $cases
    exec [info nameofexecutable] $script 10e-9 large=settle_exponential.dat
} -result "settling_large_ns = 13.816\nsettling_ns = 13.816"

test script-2 {a missing file exits non-zero and prints no figure} -body {
    set env(SIGNOFF_DIR) $cases
    list [catch {exec [info nameofexecutable] $script 10e-9 large=settle_exponential.dat \
        small=no_such.dat 2>@1} message] [regexp -line {^\s*settling\w*_ns\s*=} $message]
} -result {1 0}

test script-3 {a garbled start exits non-zero} -body {
    set env(SIGNOFF_DIR) $cases
    catch {exec [info nameofexecutable] $script ten large=settle_exponential.dat}
} -result 1

test script-4 {a garbled file exits non-zero} -setup {
    set path [write_case garbled.dat "0 0.1\n1e-9 nan?\n"]
    set env(SIGNOFF_DIR) [file dirname $path]
} -body {
    catch {exec [info nameofexecutable] $script 0 large=garbled.dat}
} -cleanup {
    removeFile garbled.dat
} -result 1

test script-5 {SIGNOFF_DIR unset exits non-zero} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    catch {exec [info nameofexecutable] $script 10e-9 large=settle_exponential.dat}
} -result 1

test script-6 {an unsettled step prints the whole record after start} -body {
    set env(SIGNOFF_DIR) $cases
    exec [info nameofexecutable] $script 10e-9 large=settle_unsettled.dat
} -result "settling_large_ns = 90.000\nsettling_ns = 90.000"

test script-7 {the slowest step is the figure, listed last} -setup {
    lassign [exponential 3e-9 10e-9 0.2 0.5] times values
    set path [write_waveform slower.dat $times $values]
    set env(SIGNOFF_DIR) [file dirname $path]
    file copy -force [file join $cases settle_exponential.dat] [file dirname $path]
} -body {
    exec [info nameofexecutable] $script 10e-9 fast=settle_exponential.dat slow=slower.dat
} -cleanup {
    removeFile slower.dat
    file delete [file join [file dirname $path] settle_exponential.dat]
} -result "settling_fast_ns = 13.816\nsettling_slow_ns = 20.724\nsettling_ns = 20.724"

test script-8 {the slowest step is the figure, listed first} -setup {
    lassign [exponential 3e-9 10e-9 0.2 0.5] times values
    set path [write_waveform slower.dat $times $values]
    set env(SIGNOFF_DIR) [file dirname $path]
    file copy -force [file join $cases settle_exponential.dat] [file dirname $path]
} -body {
    exec [info nameofexecutable] $script 10e-9 slow=slower.dat fast=settle_exponential.dat
} -cleanup {
    removeFile slower.dat
    file delete [file join [file dirname $path] settle_exponential.dat]
} -result "settling_slow_ns = 20.724\nsettling_fast_ns = 13.816\nsettling_ns = 20.724"

test script-9 {a step without a name exits non-zero} -body {
    set env(SIGNOFF_DIR) $cases
    catch {exec [info nameofexecutable] $script 10e-9 settle_exponential.dat}
} -result 1

test script-10 {a name given twice exits non-zero} -body {
    set env(SIGNOFF_DIR) $cases
    catch {exec [info nameofexecutable] $script 10e-9 large=settle_exponential.dat \
        large=settle_unsettled.dat}
} -result 1

cleanupTests
