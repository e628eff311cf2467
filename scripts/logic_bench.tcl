package require Tcl 8.6
package provide logic_bench 1.0

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {
        rtl/digital_path.sv rtl/sequencer.sv rtl/scale.sv rtl/digital_integrator.sv rtl/sinc2.sv
        model/analog_stage.sv model/modulator_model.sv model/digital_reference.sv
        benches/logic_bench.sv
    }
    # FAIL lines that the bench prints at most
    variable reports 20
}

# The failure count from the bench's log. Exactly one summary line must be present, with checks
# made, and the FAIL lines printed must agree with the count (the bench prints the first few).
proc logic_bench::failures {text} {
    variable reports
    set summaries [regexp -all -line -inline \
        {^logic_bench: (\d+) cases, (\d+) checks, (\d+) failures$} $text]
    if {[llength $summaries] == 0} {
        error "the logic bench printed no summary"
    }
    if {[llength $summaries] > 4} {
        error "the logic bench printed more than one summary"
    }
    lassign $summaries line cases checks failures
    if {$cases == 0 || $checks == 0} {
        error "the logic bench made no checks"
    }
    set printed [llength [regexp -all -line -inline {^FAIL } $text]]
    if {$printed != min($failures, $reports)} {
        error "the logic bench printed $printed failures against a count of $failures"
    }
    return [scan $failures %d]
}

# compiles the bench into folder and runs it, returning its log
proc logic_bench::simulate {folder} {
    variable root
    variable sources
    file mkdir $folder
    set image [file join $folder logic_bench.vvp]
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -s logic_bench -o $image {*}$paths 2>@1} message]} {
        error "the logic bench did not build:\n$message"
    }
    if {[catch {exec vvp -n $image 2>@1} log]} {
        error "the logic bench did not run to its end:\n$log"
    }
    return $log
}
