# usage: tclsh scripts/plots.tcl KIND RUN OUTPUT.png
#   ota        RUN is the ota bench's run folder (loop_*_phi*.dat, settle.dat)
#   wake       RUN is the conversion bench's run folder (a/bias.dat, a/common1.dat, a/common2.dat)
#   transfer   RUN is the model's transfer file
#   spectrum   RUN is the model bench's run folder (spectrum_before.dat, spectrum_after.dat)
# The plots of the datasheet are drawn by gnuplot from the files that the benches write.

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc need {args} {
    foreach path $args {
        if {![file isfile $path] || [file size $path] == 0} {
            fail "no data in $path"
        }
    }
}

proc gnuplot {output script} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is missing"
    }
    set header "set terminal pngcairo size 720,480 font 'Sans,10'\nset output '$output'\nset grid\n"
    if {[catch {exec gnuplot << "$header$script"} message]} {
        fail "gnuplot: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        fail "gnuplot wrote no $output"
    }
}

lassign $argv kind run output
if {$output eq ""} {
    fail "usage: tclsh scripts/plots.tcl ota|wake|transfer|spectrum RUN OUTPUT.png"
}

switch -- $kind {
    ota {
        set loop1 [file join $run loop_a_phi1.dat]
        set loop2 [file join $run loop_a_phi2.dat]
        set settle [file join $run settle.dat]
        need $loop1 $loop2 $settle
        gnuplot $output [string map [list @LOOP1@ $loop1 @LOOP2@ $loop2 @SETTLE@ $settle] {
set multiplot layout 2,1
set logscale x
set format x "10^{%T}"
set xlabel "frequency (Hz)"
set ylabel "loop gain (dB)"
set y2label "loop phase (deg)"
set y2tics
set ytics nomirror
set key bottom left
plot '@LOOP1@' using 1:2 with lines lw 2 title "gain, phi1", \
     '@LOOP2@' using 1:2 with lines lw 2 title "gain, phi2", \
     '@LOOP2@' using 3:4 axes x1y2 with lines dt 2 title "phase, phi2"
unset logscale x
unset y2tics
unset y2label
set format x "%g"
set xlabel "time from the start of phi2 (ns)"
set ylabel "output (V differential)"
set key top right
plot '@SETTLE@' using (($1 - 52e-9) * 1e9):2 with lines lw 2 title "first stage output after a correction"
unset multiplot
}]
    }
    wake {
        set bias [file join $run a bias.dat]
        set common1 [file join $run a common1.dat]
        set common2 [file join $run a common2.dat]
        need $bias $common1 $common2
        gnuplot $output [string map [list @BIAS@ $bias @C1@ $common1 @C2@ $common2] {
set multiplot layout 2,1
set xrange [0.5:4]
set xlabel "time (us), EN rises at 1.1 us"
set ylabel "bias branch current (uA)"
set key bottom right
plot '@BIAS@' using ($1 * 1e6):(abs($2) * 1e6) every 10 with lines lw 2 title "bias"
set ylabel "output common mode (V)"
plot '@C1@' using ($1 * 1e6):2 every 10 with lines lw 1 title "stage 1", \
     '@C2@' using ($1 * 1e6):2 every 10 with lines lw 1 title "stage 2"
unset multiplot
}]
    }
    transfer {
        need $run
        gnuplot $output [string map [list @DATA@ $run] {
set multiplot layout 2,1
set xlabel "input (V differential)"
set ylabel "result (V)"
set key top left
plot '@DATA@' using 1:3 with lines lw 2 title "coefficients at one", \
     '@DATA@' using 1:2 with lines lw 2 dt 2 title "calibrated"
set ylabel "error (% of full scale)"
plot '@DATA@' using 1:(($3 - $1) / 0.6 * 100) with linespoints lw 2 title "coefficients at one", \
     '@DATA@' using 1:(($2 - $1) / 0.6 * 100) with linespoints lw 2 title "calibrated"
unset multiplot
}]
    }
    spectrum {
        set before [file join $run spectrum_before.dat]
        set after [file join $run spectrum_after.dat]
        need $before $after
        gnuplot $output [string map [list @BEFORE@ $before @AFTER@ $after] {
set logscale x
set format x "10^{%T}"
set xlabel "frequency (Hz)"
set ylabel "power per bin (dBFS), Hann window"
set arrow from 78125, graph 0 to 78125, graph 1 nohead dt 3
set key bottom right
plot '@BEFORE@' using 1:2 with lines lw 1 title "pins 2% low", \
     '@AFTER@' using 1:2 with lines lw 1 title "calibrated"
}]
    }
    default {
        fail "unknown plot $kind"
    }
}
