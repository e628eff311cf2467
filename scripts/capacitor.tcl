package require Tcl 8.6
package provide capacitor 1.0

source [file join [file dirname [file normalize [info script]]] modulator_bench.tcl]
source [file join [file dirname [file normalize [info script]]] charge_fit.tcl]

namespace eval capacitor {
    variable input_v 0.25
    variable cycles 8
    variable release 4
    variable nominal_gain 0.875
    variable correction_v 0.6
}

# each decision as the comparator buffer gives it: set 3 ns after CLK falls, cleared by phi1
proc capacitor::decisions {flags release} {
    set vdd [modulator_bench::environment SIGNOFF_VDD]
    set points [list 0 0]
    for {set k 0} {$k < [llength $flags]} {incr k} {
        if {[lindex $flags $k]} {
            set cycle [expr {$release + $k}]
            set on [expr {[modulator_bench::rise $cycle] * 1e9 + 53}]
            set off [expr {[modulator_bench::rise [expr {$cycle + 1}]] * 1e9 + 3}]
            lappend points [format %.3fn $on] 0 [format %.3fn [expr {$on + 0.1}]] $vdd \
                [format %.3fn $off] $vdd [format %.3fn [expr {$off + 0.1}]] 0
        }
    }
    return [join $points " "]
}

# the decisions a nominal estimator takes: +0.25 V with high corrections, then -0.25 V with
# low ones
proc capacitor::sequence {} {
    variable input_v
    variable cycles
    variable nominal_gain
    variable correction_v

    set inputs {}
    set highs {}
    set lows {}
    set held 0.0
    for {set k 0} {$k < 2 * $cycles} {incr k} {
        set input [expr {$k < $cycles ? $input_v : -$input_v}]
        set predicted [expr {$held + $nominal_gain * $input}]
        set high [expr {$predicted > 0.3}]
        set low [expr {$predicted < -0.3}]
        set held [expr {$predicted - $correction_v * ($high - $low)}]
        lappend inputs $input
        lappend highs $high
        lappend lows $low
    }
    return [list $inputs $highs $lows]
}

# Stage 1 with its decisions forced by the bench, each where a nominal estimator would take it.
# The outputs held late in every phi1 give the charge gains by a least-squares fit. Charge that
# the end of phi2 takes back from a correction counts against that correction, because it
# lands after the end of phi2.
proc capacitor::deck {} {
    variable input_v
    variable cycles
    variable release

    lassign [sequence] inputs highs lows
    set change [expr {[modulator_bench::rise [expr {$release + $cycles}]] - 25e-9}]
    set stop [expr {[modulator_bench::rise [expr {$release + 2 * $cycles}]] + 46e-9}]
    set reset_end [expr {[modulator_bench::rise $release] * 1e9 + 1}]

    set circuit [modulator_bench::board [list [list 0 $input_v] [list $change -$input_v]]]
    append circuit [string map [list \
        @RESET_END@ [format %.3fn $reset_end] @RESET_LOW@ [format %.3fn [expr {$reset_end + 0.1}]] \
        @HIGHS@ [decisions $highs $release] @LOWS@ [decisions $lows $release]] {
* power-down released, integrator reset for the first cycles
vpd pd_source 0 0
rpd pd_source pd_board 1k
xbuf_pd pd pd_board vdda 0 sg13g2_buf_2
vrst rst_source 0 pwl(0 {vdd} @RESET_END@ {vdd} @RESET_LOW@ 0)
rrst rst_source rst_board 1k
xbuf_rst rst rst_board vdda 0 sg13g2_buf_2

xbias vdda 0 iref pd ibp1 ibn1 ibp2 ibn2 vcmi bias
xclock vdda 0 clk pd p1 p1b p2 p2b p1d p1db p2d p2db clkc p2e p2eb clockgen

* stage 1 without its comparators
xota vdda 0 vgp vgn a1p a1n vcm cmfb cmfb ibp1 ibn1 p1 p1b p2 p2b pd ota
xnetwork vdda 0 inp inn a1p a1n vgp vgn vcm vcmi vrefp vrefn p1 p1b p2 p2b p1d p1db p2d p2db
+ p2e p2eb rst esthp esthn estlp estln ehi elo pd sc_network
cesthp esthp 0 5f
cesthn esthn 0 5f
cestlp estlp 0 5f
cestln estln 0 5f
resthp esthp vcm 1g
resthn esthn vcm 1g
restlp estlp vcm 1g
restln estln vcm 1g
xwire_outp a1p 0 cparasitic C=20f
xwire_outn a1n 0 cparasitic C=20f

* forced decisions through the comparator's output buffer
vhigh high_source 0 pwl(@HIGHS@)
rhigh high_source high_board 1k
xbuf_high ehi high_board vdda 0 sg13g2_buf_2
xwire_ehi ehi 0 cparasitic C=15f
vlow low_source 0 pwl(@LOWS@)
rlow low_source low_board 1k
xbuf_low elo low_board vdda 0 sg13g2_buf_2
xwire_elo elo 0 cparasitic C=15f

* stage 2's network samples A1 and loads the phases
xnext vdda 0 a1p a1n vcm vcm vgp2 vgn2 vcm vcmi vrefp vrefn p1 p1b p2 p2b p1d p1db p2d p2db
+ p2e p2eb rst nhp nhn nlp nln 0 0 pd sc_network
vground2 ground2 0 0.35
rvgp2 vgp2 ground2 100
rvgn2 vgn2 ground2 100
cnhp nhp 0 5f
cnhn nhn 0 5f
cnlp nlp 0 5f
cnln nln 0 5f
rnhp nhp vcm 1g
rnhn nhn vcm 1g
rnlp nlp vcm 1g
rnln nln vcm 1g

* phase wire loads as in the modulator
xwire_p1 p1 0 cparasitic C=40f
xwire_p1b p1b 0 cparasitic C=40f
xwire_p2 p2 0 cparasitic C=40f
xwire_p2b p2b 0 cparasitic C=40f
xwire_p1d p1d 0 cparasitic C=40f
xwire_p1db p1db 0 cparasitic C=40f
xwire_p2d p2d 0 cparasitic C=40f
xwire_p2db p2db 0 cparasitic C=40f
xwire_clkc clkc 0 cparasitic C=40f
xwire_p2e p2e 0 cparasitic C=40f
xwire_p2eb p2eb 0 cparasitic C=40f
xwire_vcmi vcmi 0 cparasitic C=30f
}]

    set deck [modulator_bench::assemble "stage 1 charge gains with forced decisions" $circuit $stop \
        {v(a1p) v(a1n)} "wrdata held.dat v(a1p)-v(a1n)"]
    return $deck
}

# The fitted figures of a run of that deck: input_gain, correction_high_v, correction_low_v,
# leak, offset_mv, gain_error_pct, and the held range and residual.
proc capacitor::fit {run} {
    variable cycles
    variable release
    variable nominal_gain
    variable correction_v

    lassign [sequence] inputs highs lows
    set stop [expr {[modulator_bench::rise [expr {$release + 2 * $cycles}]] + 46e-9}]

    # held outputs 5 ns before each CLK fall
    lassign [modulator_bench::waveform $run held.dat $stop] times values
    set outputs {}
    for {set k 0} {$k <= 2 * $cycles} {incr k} {
        set time [expr {[modulator_bench::rise [expr {$release + $k}]] + 45e-9}]
        lappend outputs [measure::value_at $times $values $time]
    }
    if {[catch {charge_fit::stage $outputs $inputs $highs $lows} fit]} {
        modulator_bench::fail "fit: $fit"
    }

    dict with fit {}
    set correction [expr {($high_v + $low_v) / 2}]
    return [dict create \
        input_gain $input_gain \
        correction_high_v $high_v \
        correction_low_v $low_v \
        leak $leak \
        offset_mv [expr {$offset_v / $input_gain * 1e3}] \
        gain_error_pct [expr {($input_gain / $correction) / ($nominal_gain / $correction_v) * 100 - 100}] \
        held_low_v [tcl::mathfunc::min {*}$outputs] \
        held_high_v [tcl::mathfunc::max {*}$outputs] \
        residual_mv [expr {$residual_v * 1e3}]]
}

proc capacitor::measure {run} {
    modulator_bench::simulate [list $run [deck]]
    return [fit $run]
}

# the bench's figures, as benches/capacitor.tcl prints them
proc capacitor::report {figures} {
    dict with figures {}
    puts stderr [format "held outputs from %.4f to %.4f V, residual %.3f mV" \
        $held_low_v $held_high_v $residual_mv]
    puts [format "input_gain = %.5f" $input_gain]
    puts [format "correction_high_v = %.5f" $correction_high_v]
    puts [format "correction_low_v = %.5f" $correction_low_v]
    puts [format "leak = %.6f" $leak]
    puts [format "offset_mv = %.4f" $offset_mv]
    puts [format "gain_error_pct = %.4f" $gain_error_pct]
}
