package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($value - $actual) <= $tolerance}
}}}

set folder [file join [temporaryDirectory] model]
set ideal [model::parameters {input_gain 0.875 correction_high_v 0.6 correction_low_v 0.6
    leak 1.0 offset_mv 0} 0.5]
set leaky [model::parameters {input_gain 0.876 correction_high_v 0.601 correction_low_v 0.601
    leak 0.9984 offset_mv -0.4} 0.5]

# parameters from the benches' figures

test parameters-1 {a correction of 0.6 V is 4 LSB and the offset is referred to the output} -body {
    set parameters [model::parameters {input_gain 0.875 correction_high_v 0.6
        correction_low_v 0.45 leak 0.998 offset_mv 1.5} 0.48]
    lmap name {correction_high1 correction_low2 offset1 leak2 limit} {
        format %.4f [dict get $parameters $name]
    }
} -result {4.0000 3.0000 0.0088 0.9980 3.2000}

test parameters-2 {a missing capacitor figure fails} -body {
    model::parameters {input_gain 0.875 correction_high_v 0.6 leak 1 offset_mv 0} 0.5
} -returnCodes error -result {capacitor figure correction_low_v is missing or not a number}

test parameters-3 {an OTA range inside the estimator's fails} -body {
    model::parameters {input_gain 0.875 correction_high_v 0.6 correction_low_v 0.6
        leak 1 offset_mv 0} 0.29
} -returnCodes error -match glob -result {OTA output range "0.29" V *}

test pins-1 {matched pins take the leak and the mean correction} -body {
    model::matched_pins [model::parameters {input_gain 0.875 correction_high_v 0.606
        correction_low_v 0.594 leak 0.99835 offset_mv 0} 0.5]
} -result {alpha_d1 32714 beta_d1 32768 alpha_d2 32714 beta_d2 32768 gamma_d 28672}

test pins-2 {a pin beyond 16 bits fails} -body {
    model::run $folder $ideal {alpha_d1 65536} {stimulus dc record result count 1}
} -returnCodes error -result {pin alpha_d1 code "65536" is not a 16-bit code}

test run-1 {a setting the model does not know fails} -body {
    model::run $folder $ideal [model::matched_pins $ideal] {stimulus ramp record result count 1}
} -returnCodes error -match glob -result {model run failed: *bad settings*}

# the model at DC: the first sinc2 result from reset lies within 0.3 mV of the input

test dc-1 {+0.25 V converts to +0.25 V} -body {
    model::dc_result $folder 0.25 $ideal [model::matched_pins $ideal]
} -match near -result {0.25 0.0003}

test dc-2 {-0.25 V converts to -0.25 V} -body {
    model::dc_result $folder -0.25 $ideal [model::matched_pins $ideal]
} -match near -result {-0.25 0.0003}

test dc-3 {alpha_d1 at 0.95 makes the loop leaky, so the DC result falls} -body {
    set pins [model::matched_pins $ideal]
    dict set pins alpha_d1 31130
    expr {[model::dc_result $folder 0.25 $ideal $pins] < 0.24}
} -result 1

test gain-1 {matched lossless stages have no DC gain error} -body {
    model::gain_error_pct $folder $ideal [model::matched_pins $ideal]
} -match near -result {0.0 0.02}

test gain-2 {matched stages with a leak of 0.99 lose about 2(1 - a) of their DC gain} -body {
    set parameters [model::parameters {input_gain 0.875 correction_high_v 0.6 correction_low_v 0.6
        leak 0.99 offset_mv 0} 0.5]
    model::gain_error_pct $folder $parameters [model::matched_pins $parameters]
} -match near -result {-2.15 0.3}

# SQNDR and calibration

test sqndr-1 {the matched loop beats the 2% mistuned one by more than 20 dB} -body {
    lassign [model::sqndr $folder $leaky [model::matched_pins $leaky] 0.5 16384 25] matched
    lassign [model::sqndr $folder $leaky [model::mistuned_pins $leaky] 0.5 16384 25] mistuned
    expr {$matched - $mistuned > 20}
} -result 1

test calibrate-1 {calibration from 2% brings alpha_d1 within 4 codes of the leak} -body {
    lassign [model::calibrate $folder $leaky [model::mistuned_pins $leaky]] pins
    expr {abs([dict get $pins alpha_d1] - [dict get [model::matched_pins $leaky] alpha_d1])}
} -match near -result {0 4}

file delete -force $folder
cleanupTests
