# usage: tclsh benches/conversion.tcl, run by signoff with the SIGNOFF_* variables set

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts modulator_bench.tcl]
source [file join $here .. scripts capacitor.tcl]
source [file join $here .. scripts model.tcl]

# 0.25 V in sign-off; `make conversion-zero` and `make conversion-negative` set INPUT_V
set input_v 0.25
if {[info exists env(INPUT_V)] && $env(INPUT_V) ne ""} {
    set input_v $env(INPUT_V)
}
set bias_probe {@n.xmod.xbias.xm12.nsg13_lv_pmos[ids]}

# Two runs at once, both from the powered-down operating point. Run a stays down for ten
# cycles and converts once. Run b converts until ten cycles past the release, powers down for
# three cycles and wakes to convert again from the state that conversion left. EN changes 1 ns
# after a CLK rise. The first CLK rise that sees EN starts the 12 reset cycles, and the first
# result follows 128 cycles after the release.
proc edge {k} {
    return [expr {[modulator_bench::rise $k] + 1e-9}]
}
set a_on [edge 10]
set a_stop [modulator_bench::rise 154]
set b_on [edge 1]
set b_off [edge 24]
set b_wake [edge 27]
set b_stop [modulator_bench::rise 171]

set outputs {v(xmod.a1p) v(xmod.a1n) v(xmod.a2p) v(xmod.a2n)}
set swing [join {
    "wrdata swing1.dat v(xmod.a1p)-v(xmod.a1n)"
    "wrdata swing2.dat v(xmod.a2p)-v(xmod.a2n)"
} \n]

set run_a [modulator_bench::deck a "conversion after a long power-down" [dict create \
    input_v $input_v \
    enable [list [list $a_on 1]] \
    stop $a_stop \
    save [list {*}$outputs i(vdda) $bias_probe] \
    control [join [list $swing \
        "wrdata supply.dat -i(vdda)" \
        "wrdata bias.dat $bias_probe" \
        "wrdata common1.dat (v(xmod.a1p)+v(xmod.a1n))/2" \
        "wrdata common2.dat (v(xmod.a2p)+v(xmod.a2n))/2"] \n]]]

set run_b [modulator_bench::deck b "conversion after a wake-up from a conversion" [dict create \
    input_v $input_v \
    enable [list [list $b_on 1] [list $b_off 0] [list $b_wake 1]] \
    stop $b_stop \
    save $outputs \
    control $swing]]

# the model's sources at this corner run beside the two conversions
modulator_bench::simulate [list a $run_a b $run_b capacitor [capacitor::deck] \
    ota [modulator_bench::plain_deck benches/ota.spice]]

# the first result after each judged enable
proc first_result {run from to} {
    global env
    set results [measure::read_results [file join $env(SIGNOFF_DIR) $run digital_results.txt]]
    foreach result $results {
        set time [expr {[lindex $result 0] * 1e-9}]
        if {$time > $from && $time < $to} {
            return $result
        }
    }
    modulator_bench::fail "run $run: no result between [format %.3g $from] s and [format %.3g $to] s"
}
set first [first_result a $a_on $a_stop]
set woken [first_result b $b_wake $b_stop]

# swing of both integrators from each judged enable to its result
set converting {}
foreach run {a b} from [list $a_on $b_wake] result [list $first $woken] stop [list $a_stop $b_stop] {
    set to [expr {[lindex $result 0] * 1e-9}]
    foreach name {swing1.dat swing2.dat} {
        lassign [modulator_bench::waveform $run $name $stop] times values
        lappend converting [modulator_bench::window $times $values $from $to]
    }
}
# run b's first, cut-short conversion is judged too
foreach name {swing1.dat swing2.dat} {
    lassign [modulator_bench::waveform b $name $b_stop] times values
    lappend converting [modulator_bench::window $times $values $b_on $b_off]
}

# supply current powered down and converting, over whole cycles
lassign [modulator_bench::waveform a supply.dat $a_stop] times supply
set powerdown [measure::average $times $supply [modulator_bench::rise 2] [modulator_bench::rise 10]]
set final_from [modulator_bench::rise 144]
set active [measure::average $times $supply $final_from $a_stop]

# wake-up: bias current within 1 % and both output common modes within 10 mV of final, each
# averaged over whole cycles and placed at the end of its cycle
set settled 0.0
foreach {name relative absolute} {bias.dat 0.01 0 common1.dat 0 0.010 common2.dat 0 0.010} {
    lassign [modulator_bench::waveform a $name $a_stop] times values
    set final [measure::average $times $values $final_from $a_stop]
    set band [expr {$relative ? abs($final) * $relative : $absolute}]
    set ends [list $a_on]
    set averages [list [measure::value_at $times $values $a_on]]
    for {set k 11} {$k < 154} {incr k} {
        lappend ends [modulator_bench::rise [expr {$k + 1}]]
        lappend averages [measure::average $times $values [modulator_bench::rise $k] \
            [modulator_bench::rise [expr {$k + 1}]]]
    }
    if {[catch {measure::settled_after $ends $averages $a_on $final $band} time]} {
        modulator_bench::fail "$name: $time"
    }
    puts stderr [format "%s: final %.6g, settled %.3f us after EN" $name $final [expr {$time * 1e6}]]
    set settled [expr {max($settled, $time)}]
}

foreach result [list $first $woken] {
    lassign $result time word
    puts stderr [format "result at %.2f us: %s, %.5f V" [expr {$time / 1000}] $word [measure::result_value $word]]
    puts [format "error_pct = %.4f" [measure::conversion_error_pct $word $input_v]]
}

# the model at the pins of the transistor run, on the same input
set ota [modulator_bench::figures ota {output_swing_v}]
set capacitor [capacitor::fit capacitor]
if {[catch {
    set parameters [model::parameters $capacitor [dict get $ota output_swing_v]]
    set pins {alpha_d1 32768 beta_d1 32768 alpha_d2 32768 beta_d2 32768 gamma_d 28672}
    set model_v [model::dc_result [file join [modulator_bench::environment SIGNOFF_DIR] model] \
        $input_v $parameters $pins]
    set agreement [measure::agreement_pct $model_v [lindex $first 1]]
} message]} {
    modulator_bench::fail "model: $message"
}
puts stderr [format "model result %.5f V against %.5f V" $model_v \
    [measure::result_value [lindex $first 1]]]
puts [format "agreement_pct = %.4f" $agreement]
puts [format "swing_v = %.4f" [measure::peak_abs {*}$converting]]
puts [format "powerdown_ua = %.4f" [expr {$powerdown * 1e6}]]
puts [format "settle_us = %.4f" [expr {$settled * 1e6}]]
puts [format "active_ua = %.3f" [expr {$active * 1e6}]]
