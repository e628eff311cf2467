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

# compiles top from sources, relative to the project's root, into folder, runs it and returns its
# log, which it also keeps in folder; a build or a run that ends in an error fails
proc logic_bench::run {folder top sources} {
    variable root
    set paths [lmap source $sources {file join $root $source}]
    file mkdir $folder
    set image [file join $folder $top.vvp]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$paths 2>@1} message]} {
        error "$top does not compile:\n$message"
    }
    set failed [catch {exec vvp -n $image 2>@1} log]
    set channel [open [file join $folder $top.log] w]
    puts -nonewline $channel $log
    close $channel
    if {$failed} {
        error "$top stopped:\n$log"
    }
    return $log
}

# the self-checking bench around the model, built from its sources and run in folder
proc logic_bench::simulate {folder} {
    variable sources
    return [run $folder logic_bench $sources]
}
