package require Tcl 8.6
package provide model 1.0

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lsb_v 0.15
    variable nominal_gain 0.875

    # Both estimators trip 40 mV beyond ±Vref, the specification's offset bound, which widens
    # the integrator swing most. The quantizer takes the same offset.
    variable comparator_offset_v 0.040

    # pin limits in Q1.15 codes
    variable limits {
        alpha_d1 {31130 32768} beta_d1 {29491 36045}
        alpha_d2 {31130 32768} beta_d2 {29491 36045}
    }
    variable gamma_code 28672

    # Search metric: alpha_d1 moves an eighth as far as the others for the same slope, because
    # the in-band noise is about a thousand times as steep in it.
    variable metric {alpha_d1 0.125 beta_d1 1.0 alpha_d2 1.0 beta_d2 1.0}

    # calibration input: full scale every eighth cycle, so every harmonic sits on a null of sinc2
    variable calibration {impulse_v 0.6 period 8}

    # sine amplitudes of the peak search, dB of the 0.6 V full scale
    variable amplitudes_db {-20 -12 -6 -4 -3 -2 -1.5 -1 -0.5 0}

    # The 2% pin errors before calibration take the signs that gave the lowest SQNDR once:
    # every alpha_d low (above the match is outside its range) and beta_d low.
    variable error_signs {alpha_d1 -1 beta_d1 -1 alpha_d2 -1 beta_d2 -1}
}

proc model::code {value} {
    return [expr {round($value * 32768.0)}]
}

# Plusargs of both stages from the capacitor bench's figures (stage 1, and stage 2 as the same
# cell) and the OTA's differential output range, which clips both integrators.
proc model::parameters {capacitor swing_v} {
    variable lsb_v
    variable nominal_gain
    variable comparator_offset_v
    foreach name {input_gain correction_high_v correction_low_v leak offset_mv} {
        if {![dict exists $capacitor $name] || ![string is double -strict [dict get $capacitor $name]]} {
            error "capacitor figure $name is missing or not a number"
        }
    }
    if {![string is double -strict $swing_v] || $swing_v <= 0.3} {
        error "OTA output range \"$swing_v\" V is missing or inside the 0.3 V the estimator allows"
    }
    dict with capacitor {}
    set offset [expr {$offset_mv * 1e-3 * $input_gain / $lsb_v}]
    set estimator [expr {$comparator_offset_v / $lsb_v}]
    set parameters {}
    foreach stage {1 2} {
        dict set parameters leak$stage $leak
        dict set parameters input_gain$stage $input_gain
        dict set parameters correction_high$stage [expr {$correction_high_v / $lsb_v}]
        dict set parameters correction_low$stage [expr {$correction_low_v / $lsb_v}]
        dict set parameters offset$stage $offset
        dict set parameters estimator_gain$stage $nominal_gain
        dict set parameters estimator_offset_high$stage $estimator
        dict set parameters estimator_offset_low$stage [expr {-$estimator}]
    }
    dict set parameters quantizer_offset $estimator
    dict set parameters limit [expr {$swing_v / $lsb_v}]
    return $parameters
}

# Pins that match the stages: alpha_d the leak, beta_d the mean correction over 4 LSB
proc model::matched_pins {parameters} {
    variable gamma_code
    set pins {}
    foreach stage {1 2} {
        dict set pins alpha_d$stage [code [dict get $parameters leak$stage]]
        dict set pins beta_d$stage [code [expr {([dict get $parameters correction_high$stage]
            + [dict get $parameters correction_low$stage]) / 8.0}]]
    }
    dict set pins gamma_d $gamma_code
    return $pins
}

# One run of the model binary in folder. settings holds the stimulus and record plusargs.
# Returns the recorded words and a dict of what the run printed.
proc model::run {folder parameters pins settings} {
    variable root
    set binary [file join $root build model model_run]
    if {![file executable $binary]} {
        error "missing $binary; run make model"
    }
    file mkdir $folder
    set output [file join $folder words.dat]
    file delete -force $output

    set arguments [list +output=$output]
    dict for {name value} $parameters {
        lappend arguments +$name=$value
    }
    dict for {name value} $pins {
        if {![string is entier -strict $value] || $value < 0 || $value > 65535} {
            error "pin $name code \"$value\" is not a 16-bit code"
        }
        lappend arguments +$name=[format %04x $value]
    }
    dict for {name value} $settings {
        lappend arguments +$name=$value
    }

    if {[catch {exec $binary {*}$arguments 2>@1} text]} {
        error "model run failed: $text"
    }
    set printed {}
    foreach name {cycles peak_a1_v peak_a2_v clipped_cycles} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            error "model run printed no $name: $text"
        }
        dict set printed $name $value
    }
    return [list [spectrum::read_words $output] $printed]
}

# first sinc2 result, in volts, of a DC input from the macro's reset
proc model::dc_result {folder input_v parameters pins} {
    variable lsb_v
    lassign [run $folder $parameters $pins [dict create stimulus dc input_v $input_v \
        record result count 1]] words
    return [expr {[lindex $words 0] * $lsb_v / 2.0 ** 18}]
}

# mean of results 3 to 10 of a DC input, in volts
proc model::dc_level {folder input_v parameters pins} {
    variable lsb_v
    lassign [run $folder $parameters $pins [dict create stimulus dc input_v $input_v \
        record result count 10]] words
    set sum 0.0
    foreach word [lrange $words 2 end] {
        set sum [expr {$sum + $word}]
    }
    return [expr {$sum / 8 * $lsb_v / 2.0 ** 18}]
}

# SQNDR of a coherent sine of the given amplitude, at OSR 64
proc model::sqndr {folder parameters pins amplitude_v {length 65536} {bin 101}} {
    lassign [run $folder $parameters $pins [dict create stimulus sine amplitude_v $amplitude_v \
        bin $bin length $length record y skip 1024]] words printed
    return [list [spectrum::sqndr_db $words $bin 64] $printed]
}

# In-band noise power of the sinc2 results while an impulse train, out of band, keeps the
# estimators busy
proc model::noise {folder parameters pins {count 1024}} {
    variable calibration
    lassign [run $folder $parameters $pins [dict create stimulus impulse \
        impulse_v [dict get $calibration impulse_v] period [dict get $calibration period] \
        record result count [expr {$count + 2}]]] words
    return [spectrum::noise_power [lrange $words 2 end]]
}

# Steepest descent of the log of the in-band noise power over the four pins, in codes. The
# gradient comes from steps of delta codes either side of each pin, because a one-sided step
# reads the steep curvature in alpha_d1 as a slope near the optimum. A step that lowers the
# noise is taken and the next one is half as long again. A step that does not is halved and
# tried from the same gradient. The search ends after a number of noise estimates or below one
# code.
proc model::calibrate {folder parameters start {estimates 200} {delta 8}} {
    variable limits
    variable metric
    set names {alpha_d1 beta_d1 alpha_d2 beta_d2}

    set pins $start
    set cost [expr {log([noise $folder $parameters $pins])}]
    set used 1
    set step 256.0
    set gradient {}
    while {$used < $estimates && $step >= 1.0} {
        if {![llength $gradient]} {
            foreach name $names {
                set up $pins
                set down $pins
                dict set up $name [expr {[dict get $pins $name] + $delta}]
                dict set down $name [expr {[dict get $pins $name] - $delta}]
                lappend gradient [expr {(log([noise $folder $parameters $up])
                    - log([noise $folder $parameters $down])) / (2.0 * $delta)}]
                incr used 2
            }
        }
        set direction {}
        set largest 0.0
        foreach name $names slope $gradient {
            set weight [dict get $metric $name]
            lappend direction [expr {$slope * $weight * $weight}]
            set largest [expr {max($largest, abs([lindex $direction end]))}]
        }
        if {$largest == 0} {
            break
        }

        set trial $pins
        foreach name $names slope $direction {
            lassign [dict get $limits $name] low high
            set value [expr {round([dict get $pins $name] - $step * $slope / $largest)}]
            dict set trial $name [expr {min($high, max($low, $value))}]
        }
        set trial_cost [expr {log([noise $folder $parameters $trial])}]
        incr used
        if {$trial_cost < $cost} {
            set pins $trial
            set cost $trial_cost
            set gradient {}
            set step [expr {$step * 1.5}]
        } else {
            set step [expr {$step / 2}]
        }
    }
    return [list $pins $used]
}

# matched pins moved by 2% in the recorded directions
proc model::mistuned_pins {parameters} {
    variable error_signs
    set pins [matched_pins $parameters]
    dict for {name sign} $error_signs {
        dict set pins $name [expr {round([dict get $pins $name] * (1 + 0.02 * $sign))}]
    }
    return $pins
}

# Peak SQNDR over the amplitude sweep. Returns {sqndr_db amplitude_v peak_a1_v peak_a2_v}, the
# integrator peaks over the whole sweep.
proc model::peak_sqndr {folder parameters pins} {
    variable amplitudes_db
    set amplitudes {}
    set ratios {}
    set peak1 0.0
    set peak2 0.0
    foreach level $amplitudes_db {
        set amplitude [expr {0.6 * 10 ** ($level / 20.0)}]
        lassign [sqndr $folder $parameters $pins $amplitude] db printed
        puts stderr [format "  %5.1f dBFS (%.4f V): %.2f dB, %d cycles at the OTA's limit" \
            $level $amplitude $db [dict get $printed clipped_cycles]]
        set peak1 [expr {max($peak1, [dict get $printed peak_a1_v])}]
        set peak2 [expr {max($peak2, [dict get $printed peak_a2_v])}]
        lappend amplitudes $amplitude
        lappend ratios $db
    }
    set best [spectrum::largest $ratios]
    return [list [lindex $ratios $best] [lindex $amplitudes $best] $peak1 $peak2]
}

# DC gain error in % from the results at -0.25 and +0.25 V, so the offset cancels
proc model::gain_error_pct {folder parameters pins} {
    set high [dc_level $folder 0.25 $parameters $pins]
    set low [dc_level $folder -0.25 $parameters $pins]
    return [expr {($high - $low) / 0.5 * 100 - 100}]
}

# DC transfer from -0.66 to +0.66 V in 10 mV steps with the calibrated pins and with the pins at
# one, written to path as columns of volts
proc model::transfer {folder parameters calibrated path corner} {
    variable gamma_code
    set unity [dict create alpha_d1 32768 beta_d1 32768 alpha_d2 32768 beta_d2 32768 \
        gamma_d $gamma_code]
    set channel [open $path w]
    puts $channel "# DC transfer of the model at corner $corner, generated by make transfer"
    puts $channel "# (benches/model.tcl); each output is the mean of sinc2 results 3 to 10"
    puts $channel "# calibrated pins: $calibrated"
    puts $channel "# input_v output_calibrated_v output_unity_pins_v"
    for {set step -66} {$step <= 66} {incr step} {
        set input [expr {$step / 100.0}]
        puts $channel [format "%.3f %.6f %.6f" $input \
            [dc_level $folder $input $parameters $calibrated] \
            [dc_level $folder $input $parameters $unity]]
    }
    close $channel
}

# Spectrum of y for a sine at the given amplitude, written as frequency (Hz) and power relative
# to a full-scale sine, for the datasheet's plot.
proc model::spectrum {folder parameters pins amplitude_v path} {
    variable lsb_v
    variable nominal_gain
    set length 65536
    lassign [run $folder $parameters $pins [dict create stimulus sine amplitude_v $amplitude_v \
        bin 101 length $length record y skip 1024]] words
    # y words count 2^-6 LSB
    set full_scale [expr {(0.6 * $nominal_gain / $lsb_v * 64) ** 2 / 2}]
    set channel [open $path w]
    puts $channel "# y spectrum of the model, generated by make plots (benches/model.tcl)"
    puts $channel "# pins: $pins, sine of $amplitude_v V in bin 101 of $length, Hann window"
    puts $channel "# frequency_hz power_dbfs"
    set bin 0
    foreach power [spectrum::fft_power $words] {
        if {$bin > 0} {
            puts $channel [format "%.1f %.2f" [expr {$bin * 10e6 / $length}] \
                [expr {10 * log10(max($power, 1e-30) / $full_scale)}]]
        }
        incr bin
    }
    close $channel
}
