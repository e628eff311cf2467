package require Tcl 8.6
package provide spectrum 1.0

namespace eval spectrum {
    namespace export read_words fft_power sqndr_db noise_power largest
}

# integers one a line, as the model writes its words
proc spectrum::read_words {path} {
    if {![file isfile $path]} {
        error "no word file $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set words {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![regexp {^-?[0-9]+$} $line]} {
            error "$path:$number: not an integer: \"$line\""
        }
        lappend words $line
    }
    if {![llength $words]} {
        error "word file $path is empty"
    }
    return $words
}

# Power of each bin 0..N/2 of a Hann-windowed real record whose length is a power of two,
# normalised so that a full-scale coherent sine of amplitude A gives A^2/2 over its bins.
proc spectrum::fft_power {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1))} {
        error "record length $count is not a power of two of at least 8"
    }
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }

    # window, in bit-reversed order
    set pi [expr {acos(-1)}]
    set real [lrepeat $count 0.0]
    set window_power 0.0
    for {set i 0} {$i < $count} {incr i} {
        set value [lindex $samples $i]
        if {![string is double -strict $value]} {
            error "sample $i is not a number: \"$value\""
        }
        set weight [expr {0.5 - 0.5 * cos(2 * $pi * $i / $count)}]
        set window_power [expr {$window_power + $weight * $weight}]
        set reversed 0
        set index $i
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | ($index & 1)}]
            set index [expr {$index >> 1}]
        }
        lset real $reversed [expr {$weight * $value}]
    }
    set imaginary [lrepeat $count 0.0]

    # radix-2 butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set angle [expr {-2 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set i $k} {$i < $count} {incr i $size} {
                set j [expr {$i + $half}]
                set xr [lindex $real $j]
                set xi [lindex $imaginary $j]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $i]
                set ui [lindex $imaginary $i]
                lset real $i [expr {$ur + $tr}]
                lset imaginary $i [expr {$ui + $ti}]
                lset real $j [expr {$ur - $tr}]
                lset imaginary $j [expr {$ui - $ti}]
            }
        }
    }

    # one-sided power; bins 0 and N/2 are counted once
    set scale [expr {2.0 / ($count * $window_power)}]
    set power {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set bin_power [expr {([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2) * $scale}]
        if {$k == 0 || $k == $count / 2} {
            set bin_power [expr {$bin_power / 2}]
        }
        lappend power $bin_power
    }
    return $power
}

# Signal to in-band noise and distortion of a coherent tone in bin tone_bin, in dB. The
# band ends at N / (2 osr). The tone takes its bin and one either side (the Hann main lobe);
# bins 0 and 1 hold the DC offset and are left out.
proc spectrum::sqndr_db {samples tone_bin osr} {
    set count [llength $samples]
    if {![string is entier -strict $tone_bin] || ![string is double -strict $osr] || $osr < 1} {
        error "bad tone bin \"$tone_bin\" or oversampling ratio \"$osr\""
    }
    set band [expr {int($count / (2.0 * $osr))}]
    if {$tone_bin < 3 || $tone_bin > $band - 2} {
        error "tone bin $tone_bin lies outside bins 3 to [expr {$band - 2}] of the band"
    }
    set power [fft_power $samples]
    set signal 0.0
    set noise 0.0
    for {set k 2} {$k <= $band} {incr k} {
        if {abs($k - $tone_bin) <= 1} {
            set signal [expr {$signal + [lindex $power $k]}]
        } else {
            set noise [expr {$noise + [lindex $power $k]}]
        }
    }
    if {$signal <= 0 || $noise <= 0} {
        error "no signal or no noise in the band"
    }
    return [expr {10 * log10($signal / $noise)}]
}

# In-band noise power of decimated results, their mean square less the square of their mean
proc spectrum::noise_power {results} {
    set count [llength $results]
    if {$count < 2} {
        error "$count results; at least two are needed"
    }
    set sum 0.0
    foreach value $results {
        if {![string is double -strict $value]} {
            error "result is not a number: \"$value\""
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $results {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [expr {$square / $count}]
}

# index of the largest of a list of numbers, the first of equals
proc spectrum::largest {values} {
    if {![llength $values]} {
        error "no values"
    }
    set best 0
    for {set i 0} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        if {![string is double -strict $value]} {
            error "value $i is not a number: \"$value\""
        }
        if {$value > [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}
