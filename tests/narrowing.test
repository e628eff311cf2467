package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set rtl_files {digital_path.sv sequencer.sv scale.sv digital_integrator.sv sinc2.sv}

# the narrow RTL in rtl_folder against the present arithmetic; the bench's figures as a dict
proc compare {rtl_folder} {
    set image [file join [temporaryDirectory] narrowing-[incr ::runs].vvp]
    set sources [list [file join $::root tests narrowing_bench.sv] \
        [file join $::root tests cases reference_path.sv]]
    foreach name $::rtl_files {
        lappend sources [file join $rtl_folder $name]
    }
    exec iverilog -g2012 -s narrowing_bench -o $image {*}$sources 2>@1
    set output [exec vvp -n $image]
    file delete $image
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (-?\d+)$} $output] {
        dict set figures $name $value
    }
    if {![dict exists $figures mismatches]} {
        error "the bench printed no summary"
    }
    return $figures
}

# a copy of the RTL with one text replaced in one file
proc slipped {file old new} {
    set copy [makeDirectory slip-[incr ::slips]]
    foreach name $::rtl_files {
        file copy -force [file join $::root rtl $name] [file join $copy $name]
    }
    set channel [open [file join $copy $file]]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "no $old in $file"
    }
    set channel [open [file join $copy $file] w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    return $copy
}

test narrowing-1 {the narrow path follows the present arithmetic within its rounding bounds} -body {
    set figures [compare [file join $root rtl]]
    list [dict get $figures mismatches] [dict get $figures cycles] \
        [expr {[dict get $figures results] >= 1000}] [expr {[dict get $figures saturated_steps] >= 4}] \
        [expr {[dict get $figures largest_d1_step_error] > 0}]
} -result {0 80059 1 1 1}

test narrowing-2 {a gain offset of the wrong sign is caught} -body {
    set copy [slipped digital_integrator.sv {+ (SumWidth'(gain) <<< Align)} {- (SumWidth'(gain) <<< Align)}]
    expr {[dict get [compare $copy] mismatches] > 1000}
} -result 1

test narrowing-3 {a missing RTL file fails} -body {
    set copy [slipped sinc2.sv module module]
    file delete [file join $copy scale.sv]
    compare $copy
} -returnCodes error -match glob -result {*}

cleanupTests
