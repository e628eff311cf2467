# usage: tclsh benches/model.tcl, run by signoff with the SIGNOFF_* variables set

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts capacitor.tcl]
source [file join $here .. scripts model.tcl]

# the model's sources at this corner: the ota bench and the capacitor bench's circuit
modulator_bench::simulate [list ota [modulator_bench::plain_deck benches/ota.spice] \
    capacitor [capacitor::deck]]
set ota [modulator_bench::figures ota {gain_db output_swing_v}]
set capacitor [capacitor::fit capacitor]
puts stderr [format "ota: gain %.2f dB, output range %.4f V" \
    [dict get $ota gain_db] [dict get $ota output_swing_v]]
puts stderr [format "capacitor: input gain %.5f, corrections %.5f and %.5f V, leak %.6f, offset %.4f mV" \
    {*}[lmap name {input_gain correction_high_v correction_low_v leak offset_mv} {
        dict get $capacitor $name
    }]]

if {[catch {
    set folder [file join [modulator_bench::environment SIGNOFF_DIR] model]
    set parameters [model::parameters $capacitor [dict get $ota output_swing_v]]

    # 2% from the match, then calibrated
    set mistuned [model::mistuned_pins $parameters]
    puts stderr "before calibration: $mistuned"
    set before [model::peak_sqndr $folder $parameters $mistuned]
    lassign [model::calibrate $folder $parameters $mistuned] pins estimates
    puts stderr "calibrated in $estimates noise estimates: $pins (matched [model::matched_pins $parameters])"
    set after [model::peak_sqndr $folder $parameters $pins]
    set gain_error [model::gain_error_pct $folder $parameters $pins]

    # `make plots` names a folder for the spectra of the datasheet
    if {[info exists env(SPECTRA)] && $env(SPECTRA) ne ""} {
        foreach name {before after} setting [list $mistuned $pins] {
            model::spectrum $folder $parameters $setting 0.3 \
                [file join $env(SPECTRA) spectrum_$name.dat]
        }
    }

    # `make transfer` names a data file for the datasheet
    if {[info exists env(TRANSFER)] && $env(TRANSFER) ne ""} {
        model::transfer $folder $parameters $pins $env(TRANSFER) \
            [modulator_bench::environment SIGNOFF_CORNER]
    }
} message]} {
    modulator_bench::fail "model: $message"
}

puts [format "sqndr_db = %.2f" [lindex $after 0]]
puts [format "peak_amplitude_v = %.4f" [lindex $after 1]]
puts [format "sqndr_uncalibrated_db = %.2f" [lindex $before 0]]
foreach name {alpha_d1 beta_d1 alpha_d2 beta_d2} {
    puts [format "%s_code = %d" $name [dict get $pins $name]]
}
puts [format "calibrated_gain_error_pct = %.4f" $gain_error]
puts [format "model_swing_v = %.4f" [expr {max([lindex $after 2], [lindex $after 3])}]]
