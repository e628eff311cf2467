package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts spectrum.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($value - $actual) <= $tolerance}
}}}

# a record of coherent tones, each {amplitude bin}
proc tones {count args} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach tone $args {
            lassign $tone amplitude bin
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $count + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

# words

test words-1 {model words read as integers in order} -body {
    spectrum::read_words [file join $cases model_words.dat]
} -result {436589 -436789 12}

test words-2 {a word that is not a decimal integer fails} -body {
    spectrum::read_words [file join $cases model_words_garbled.dat]
} -returnCodes error -match glob -result {*:3: not an integer: "0x1f"}

test words-3 {a missing word file fails} -body {
    spectrum::read_words [file join $cases no_such_words.dat]
} -returnCodes error -match glob -result {no word file *}

test words-4 {an empty word file fails} -body {
    spectrum::read_words [makeFile {} empty_words.dat]
} -returnCodes error -match glob -result {word file * is empty}

# spectrum

test power-1 {a coherent sine puts A^2/2 into its bin and the two beside it} -body {
    set power [spectrum::fft_power [tones 1024 {0.8 37}]]
    expr {[lindex $power 36] + [lindex $power 37] + [lindex $power 38]}
} -match near -result {0.32 1e-9}

test power-2 {a record whose length is no power of two fails} -body {
    spectrum::fft_power [tones 1000 {1 10}]
} -returnCodes error -result {record length 1000 is not a power of two of at least 8}

test power-3 {a sample that is not a number fails} -body {
    spectrum::fft_power [lreplace [tones 64 {1 3}] 5 5 nan?]
} -returnCodes error -result {sample 5 is not a number: "nan?"}

# SQNDR: a 60 dB in-band tone is the noise; the out-of-band tone must not count

test sqndr-1 {an in-band tone 60 dB down reads 60 dB} -body {
    spectrum::sqndr_db [tones 8192 {0.5 37} {0.0005 50} {1.0 700}] 37 64
} -match near -result {60.0 0.5}

test sqndr-2 {twice the in-band error amplitude reads 6 dB less} -body {
    spectrum::sqndr_db [tones 8192 {0.5 37} {0.001 50} {1.0 700}] 37 64
} -match near -result {53.98 0.5}

test sqndr-3 {twice the tone amplitude reads 6 dB more} -body {
    spectrum::sqndr_db [tones 8192 {1.0 37} {0.0005 50} {1.0 700}] 37 64
} -match near -result {66.02 0.5}

test sqndr-4 {an error just inside the band edge counts} -body {
    spectrum::sqndr_db [tones 8192 {0.5 37} {0.0005 62}] 37 64
} -match near -result {60.0 0.5}

test sqndr-5 {an error beyond the band edge does not} -body {
    expr {[spectrum::sqndr_db [tones 8192 {0.5 37} {0.0005 62} {0.05 70}] 37 64] > 59.5}
} -result 1

test sqndr-6 {a tone outside the band fails} -body {
    spectrum::sqndr_db [tones 8192 {0.5 80}] 80 64
} -returnCodes error -result {tone bin 80 lies outside bins 3 to 62 of the band}

test sqndr-7 {a record with nothing in the band fails} -body {
    spectrum::sqndr_db [lrepeat 16384 0.0] 37 64
} -returnCodes error -result {no signal or no noise in the band}

# noise power of decimated results, as the calibration estimates it

test noise-1 {a square wave of amplitude 1 about 5 has a power of 1} -body {
    spectrum::noise_power {4 6 4 6 4 6 4 6}
} -match near -result {1.0 1e-12}

test noise-2 {twice the amplitude has four times the power} -body {
    spectrum::noise_power {3 7 3 7 3 7 3 7}
} -match near -result {4.0 1e-12}

test noise-3 {a constant has none} -body {
    spectrum::noise_power {5 5 5 5}
} -match near -result {0.0 1e-12}

test noise-4 {one result fails} -body {
    spectrum::noise_power {5}
} -returnCodes error -result {1 results; at least two are needed}

test noise-5 {a garbled result fails} -body {
    spectrum::noise_power {5 4.x 6}
} -returnCodes error -result {result is not a number: "4.x"}

# the best of a sweep

test largest-1 {the largest is found in rising order} -body {
    spectrum::largest {70.1 80.2 75.3}
} -result 1

test largest-2 {and in falling order} -body {
    spectrum::largest {80.2 70.1 75.3}
} -result 0

test largest-3 {and last} -body {
    spectrum::largest {70.1 75.3 80.2}
} -result 2

test largest-4 {a garbled value fails} -body {
    spectrum::largest {70.1 oops 80.2}
} -returnCodes error -result {value 1 is not a number: "oops"}

test largest-5 {an empty sweep fails} -body {
    spectrum::largest {}
} -returnCodes error -result {no values}

cleanupTests
