package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_waveform read_results settling_time settled_after value_at \
        peak_abs average result_value conversion_error_pct

    # one LSB is Vref/2, full scale is 0.6 V differential
    variable lsb_v 0.15
    variable full_scale_v 0.6
    variable result_fraction_bits 18
}

# non-blank lines of a data file, each as {line_number fields}
proc measure::data_lines {path what} {
    if {![file isfile $path]} {
        error "no $what file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line ne ""} {
            lappend rows [list $number [regexp -all -inline {\S+} $line]]
        }
    }
    return $rows
}

# two-column "time value" file as written by wrdata, returned as {times values}
proc measure::read_waveform {path} {
    set times {}
    set values {}
    foreach row [data_lines $path waveform] {
        lassign $row number fields
        if {[llength $fields] != 2
            || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
            error "$path:$number: expected two numbers, got \"[join $fields]\""
        }
        lassign $fields time value
        if {[llength $times] && $time < [lindex $times end]} {
            error "$path:$number: time runs backwards"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {![llength $times]} {
        error "waveform file $path is empty"
    }
    return [list $times $values]
}

# "time_ns word" lines as written by the digital path wrapper, returned as {{time word} ...}
proc measure::read_results {path} {
    set results {}
    foreach row [data_lines $path result] {
        lassign $row number fields
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]} {
            error "$path:$number: expected a time and a word, got \"[join $fields]\""
        }
        result_value [lindex $fields 1]
        lappend results $fields
    }
    return $results
}

# linear interpolation of a waveform at one time inside its span
proc measure::value_at {times values time} {
    set count [llength $times]
    if {$count != [llength $values] || $count == 0} {
        error "times and values differ in length or are empty"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time after start from which the waveform stays within band of final. The crossing into
# the band is interpolated between samples. The last sample must lie inside the band.
proc measure::settled_after {times values start final band} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform needs matching times and values, two samples at least"
    }
    if {$band <= 0} {
        error "band must be positive"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "start $start lies outside the waveform"
    }
    if {abs([lindex $values end] - $final) > $band} {
        error "never settles: the last sample is outside the band"
    }

    set last_outside -1
    for {set i [expr {[llength $times] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $times $i] < $start} {
            break
        }
        if {abs([lindex $values $i] - $final) > $band} {
            set last_outside $i
            break
        }
    }
    if {$last_outside < 0} {
        # inside from the start, unless the sample before start was outside
        if {$i >= 0 && abs([value_at $times $values $start] - $final) > $band} {
            set last_outside $i
        } else {
            return 0.0
        }
    }

    set t0 [lindex $times $last_outside]
    set t1 [lindex $times $last_outside+1]
    set error0 [expr {abs([lindex $values $last_outside] - $final)}]
    set error1 [expr {abs([lindex $values $last_outside+1] - $final)}]
    set crossing [expr {$t0 + ($t1 - $t0) * ($error0 - $band) / ($error0 - $error1)}]
    return [expr {max(0.0, $crossing - $start)}]
}

# Settling time of a step that begins at start, to a fraction (0.1 % by default) of the step.
# The final value is the last sample, so the record must run until the output has stopped
# moving. A record whose last quarter after start strays from the last sample by more than a
# tenth of the band, or that is not inside the band for its last tenth, has not shown that it
# settled, and is given that whole record. This is a lower bound, so the record must run past
# any limit that the figure is held to.
proc measure::settling_time {times values start {fraction 0.001}} {
    set final [lindex $values end]
    set initial [value_at $times $values $start]
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "the step is zero"
    }
    set band [expr {abs($step) * $fraction}]
    set settled [settled_after $times $values $start $final $band]
    set span [expr {[lindex $times end] - $start}]
    if {$settled > 0.9 * $span} {
        return $span
    }
    set steady_from [expr {$start + 0.75 * $span}]
    foreach time $times value $values {
        if {$time >= $steady_from && abs($value - $final) > 0.1 * $band} {
            return $span
        }
    }
    return $settled
}

# worst absolute value over one or more lists of values
proc measure::peak_abs {args} {
    if {![llength $args]} {
        error "no waveform given"
    }
    set peak {}
    foreach values $args {
        if {![llength $values]} {
            error "an empty waveform"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "not a number: \"$value\""
            }
            if {$peak eq "" || abs($value) > $peak} {
                set peak [expr {abs($value)}]
            }
        }
    }
    return $peak
}

# time average between two times, trapezoidal
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "the window is empty"
    }
    set area 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($value + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# RESULT word (six hex digits, 24-bit two's complement, 18 fraction bits of an LSB) in volts
proc measure::result_value {word} {
    variable lsb_v
    variable result_fraction_bits
    if {![regexp {^[0-9a-fA-F]{6}$} $word]} {
        error "not a 24-bit result word: \"$word\""
    }
    scan $word %x code
    if {$code >= 0x800000} {
        set code [expr {$code - 0x1000000}]
    }
    return [expr {$code * $lsb_v / double(1 << $result_fraction_bits)}]
}

# conversion error of one result against the differential input, in % of full scale
proc measure::conversion_error_pct {word input_v} {
    variable full_scale_v
    if {![string is double -strict $input_v]} {
        error "not an input voltage: \"$input_v\""
    }
    set result_v [result_value $word]
    return [expr {abs($result_v - $input_v) / $full_scale_v * 100.0}]
}

# the model's result against the transistors' result word, in % of full scale
proc measure::agreement_pct {model_v word} {
    variable full_scale_v
    if {![string is double -strict $model_v]} {
        error "not a model result: \"$model_v\""
    }
    return [expr {abs($model_v - [result_value $word]) / $full_scale_v * 100.0}]
}
