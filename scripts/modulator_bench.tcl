package require Tcl 8.6
package provide modulator_bench 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval modulator_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 100e-9
    variable first_rise 100e-9
    variable kit_used {}
    variable edge 150e-12
}

proc modulator_bench::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc modulator_bench::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

# time of the CLK rise that starts cycle k
proc modulator_bench::rise {k} {
    variable period
    variable first_rise
    return [expr {$first_rise + $k * $period}]
}

# Kit standard cells that the decks instantiate but that the signoff netlist does not define,
# copied from the kit's library.
proc modulator_bench::kit_cells {netlists used path} {
    global env
    set defined {}
    foreach netlist $netlists {
        set channel [open $netlist r]
        foreach line [split [read $channel] \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                lappend defined [string tolower $name]
            }
        }
        close $channel
    }

    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $library r]
    set text [read $channel]
    close $channel

    set output [open $path w]
    foreach cell [lsort -unique $used] {
        if {[string tolower $cell] in $defined} {
            continue
        }
        set begin [string first "\n.subckt $cell " "\n$text"]
        set end [string first "\n.ends" $text $begin]
        if {$begin < 0 || $end < 0} {
            close $output
            fail "no cell $cell in the kit library"
        }
        set body [string range $text $begin [expr {[string first \n $text [expr {$end + 1}]] - 1}]]
        puts $output $body\n
    }
    close $output
}

# Cells instantiated by a SPICE text, by the last field of each x line.
proc modulator_bench::instantiated {text} {
    set cells {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase {^\s*x} $line]} {
            set fields [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
            lappend cells [lindex $fields end]
        }
    }
    return [lsort -unique $cells]
}

# PWL levels of EN with 200 ps edges, from a list of {time level} changes
proc modulator_bench::enable_source {changes vddd} {
    set points [list 0 0]
    set level 0
    foreach change $changes {
        lassign $change time new
        set to [expr {$new ? $vddd : 0}]
        lappend points [format %.4fn [expr {$time * 1e9}]] [expr {$level ? $vddd : 0}]
        lappend points [format %.4fn [expr {$time * 1e9 + 0.2}]] $to
        set level $new
    }
    return "ven en_source 0 pwl([join $points " "])"
}

# Supplies, references, input, bias reference and clock as a board makes them. The input is a
# list of {time differential_volts} changes, the first at time zero.
proc modulator_bench::board {input} {
    variable period
    variable first_rise
    variable edge

    set points_p {}
    set points_n {}
    set previous {}
    foreach change $input {
        lassign $change time level
        set time_ns [expr {$time * 1e9}]
        if {$previous ne ""} {
            lappend points_p [format %.4fn $time_ns] [expr {0.55 + $previous / 2}]
            lappend points_n [format %.4fn $time_ns] [expr {0.55 - $previous / 2}]
            set time_ns [expr {$time_ns + 0.2}]
        }
        lappend points_p [format %.4fn $time_ns] [expr {0.55 + $level / 2}]
        lappend points_n [format %.4fn $time_ns] [expr {0.55 - $level / 2}]
        set previous $level
    }

    set high_time [expr {$period / 2 - $edge}]
    return [string map [list \
        @INP@ [join $points_p " "] @INN@ [join $points_n " "] \
        @FIRST@ $first_rise @EDGE@ $edge @HIGH_TIME@ $high_time @PERIOD@ $period] {
* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references as a board makes them
vcm_source vcm_board 0 0.55
rcm vcm_board vcm 10
ccm vcm 0 100n
vrefp_source vrefp_board 0 0.70
rrefp vrefp_board vrefp 10
crefp vrefp 0 100n
vrefn_source vrefn_board 0 0.40
rrefn vrefn_board vrefn 10
crefn vrefn 0 100n

* differential input around VCM
vinp inp_source 0 pwl(@INP@)
rinp inp_source inp 1k
vinn inn_source 0 pwl(@INN@)
rinn inn_source inn 1k

* bias reference
iref 0 iref 10u
riref iref 0 100meg

* clock, high first
vclk clk_source 0 pulse(0 {vdd} @FIRST@ @EDGE@ @EDGE@ @HIGH_TIME@ @PERIOD@)
rclk clk_source clk 50
xwire_clk clk 0 cparasitic C=50f
}]
}

# The modulator with its board, clock, enable and the digital path in d_cosim, for the run
# folder named by run.
# options: input_v (differential), enable (list of {time level}), stop, save, control
proc modulator_bench::deck {run title options} {
    variable root

    set vddd [environment SIGNOFF_VDDD]
    set threshold_low [format %.4f [expr {$vddd / 2 - 0.05}]]
    set threshold_high [format %.4f [expr {$vddd / 2 + 0.05}]]

    set circuit [board [list [list 0 [dict get $options input_v]]]]
    append circuit [string map [list \
        @THRESHOLD_LOW@ $threshold_low @THRESHOLD_HIGH@ $threshold_high @VDDD@ $vddd \
        @HALF@ [format %.4f [expr {$vddd / 2}]]] {
* enable
ren en_source en 1k

xmod vdda vddd 0 inp inn vrefp vrefn vcm iref clk pd rst e1hi e1lo e2hi e2lo q modulator

* decisions and clock to the digital path, which sits about 200 um away
xwire_e1hi e1hi 0 cparasitic C=30f
xwire_e1lo e1lo 0 cparasitic C=30f
xwire_e2hi e2hi 0 cparasitic C=30f
xwire_e2lo e2lo 0 cparasitic C=30f
xwire_q q 0 cparasitic C=30f
xwire_pd pd 0 cparasitic C=30f
xwire_rst rst 0 cparasitic C=30f
xreceive_clk clk_r clk vddd 0 sg13g2_buf_1
xreceive_en en_r en vddd 0 sg13g2_buf_1
xreceive_e1hi e1hi_r e1hi vddd 0 sg13g2_buf_1
xreceive_e1lo e1lo_r e1lo vddd 0 sg13g2_buf_1
xreceive_e2hi e2hi_r e2hi vddd 0 sg13g2_buf_1
xreceive_e2lo e2lo_r e2lo vddd 0 sg13g2_buf_1
xreceive_q q_r q vddd 0 sg13g2_buf_1

* digital path
areceive [clk_r en_r e1hi_r e1lo_r e2hi_r e2lo_r q_r]
+ [clk_d en_d e1hi_d e1lo_d e2hi_d e2lo_d q_d] receiver
.model receiver adc_bridge in_low=@THRESHOLD_LOW@ in_high=@THRESHOLD_HIGH@ rise_delay=10p fall_delay=10p
adigital [clk_d en_d e1hi_d e1lo_d e2hi_d e2lo_d q_d] [pd_nd rst_nd ready_d valid_d] digital_path
.model digital_path d_cosim simulation="ivlng" sim_args=["digital_path.vvp"] delay=100p
apd pd_nd pd_d inverter
arst rst_nd rst_d inverter
.model inverter d_inverter rise_delay=20p fall_delay=20p input_load=1f
adrive [pd_d rst_d] [pd rst] driver
.model driver dac_bridge out_low=0 out_high=@VDDD@ out_undef=@HALF@ input_load=1f
+ t_rise=100p t_fall=100p
}]

    append circuit "\n[enable_source [dict get $options enable] $vddd]\n"

    set model [file join $root build rtl digital_path.vvp]
    if {![file isfile $model]} {
        fail "missing $model"
    }
    # the ivlng bridge lowers the case of its path, so the model is linked under a plain name
    set folder [file join [environment SIGNOFF_DIR] $run]
    file mkdir $folder
    set link [file join $folder digital_path.vvp]
    file delete -force $link
    file link -symbolic $link $model

    return [assemble $title $circuit [dict get $options stop] [dict get $options save] \
        [dict get $options control] {set xtrtol=5}]
}

# Transient options of the whole-circuit decks. DECK_OPTIONS replaces them for the
# comparison runs of `make tolerance`, never in sign-off.
proc modulator_bench::options {} {
    global env
    if {[info exists env(DECK_OPTIONS)] && $env(DECK_OPTIONS) ne ""} {
        return ".options $env(DECK_OPTIONS)"
    }
    # A charge tolerance five times the default floors the local error of the small nodes that
    # set most of the steps at the phase edges. At 1e-13 C the comparators and the clock
    # generator's delay nodes at ss_cold were taken on 0.2 ns steps, and conversion runs stopped
    # there with timestep too small. A truncation tolerance of 5 instead of 7 keeps those steps
    # short. At reltol 1e-3, run b at ss_cold on the extracted cells stopped the same way 160 ns
    # after the wake-up.
    return ".options method=gear reltol=5e-4 chgtol=5e-14 trtol=5 klu"
}

# A whole deck: the signoff header and netlist, the project's netlists, the kit cells that
# neither defines, the circuit and one transient run.
proc modulator_bench::assemble {title circuit stop save control {settings {}}} {
    variable root
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set directory [environment SIGNOFF_DIR]

    set stage [file join $root netlist stage.spice]
    set modulator [file join $root netlist modulator.spice]
    foreach path [list $stage $modulator] {
        if {![file isfile $path]} {
            fail "missing $path"
        }
    }
    set used [instantiated $circuit]
    foreach path [list $stage $modulator] {
        set channel [open $path r]
        lappend used {*}[instantiated [read $channel]]
        close $channel
    }
    # decks of one bench share the file, so it holds every cell that any of them used
    variable kit_used
    set kit_used [lsort -unique [concat $kit_used [lsearch -all -inline -glob $used sg13g2_*]]]
    set kit [file join $directory kit_cells.spice]
    kit_cells [list $netlist $stage $modulator] $kit_used $kit

    set deck "$title\n\n"
    append deck ".include $header\n"
    append deck ".include $netlist\n"
    append deck ".include $kit\n"
    append deck ".include $stage\n"
    append deck ".include $modulator\n"
    append deck "[options]\n"
    append deck $circuit
    append deck "\n.control\n"
    if {$settings ne ""} {
        append deck "$settings\n"
    }
    append deck "save [join $save " "]\n"
    append deck "tran 0.5n [format %.4fn [expr {$stop * 1e9}]] 0 2n\n"
    append deck "$control\n"
    append deck "rusage all\n"
    append deck ".endc\n.end\n"
    return $deck
}

# Runs each deck of a {name deck ...} list in its own folder under the run folder, all at
# once, one thread each. Any error in a log fails the bench.
proc modulator_bench::simulate {runs} {
    set directory [environment SIGNOFF_DIR]
    set started {}
    foreach {name deck} $runs {
        set folder [file join $directory $name]
        file mkdir $folder
        foreach stale {digital_results.txt digital_trace.txt} {
            file delete -force [file join $folder $stale]
        }
        set path [file join $folder $name.sp]
        set channel [open $path w]
        puts -nonewline $channel $deck
        close $channel
        set log [file join $folder $name.log]
        set pipe [open "|sh -c {cd '$folder' && exec ngspice -b '$path' > '$log' 2>&1}" r]
        lappend started $name $pipe $log
    }

    set failures {}
    foreach {name pipe log} $started {
        if {[catch {close $pipe} message]} {
            lappend failures "$name: ngspice failed ($message), see $log"
            continue
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        # A singular matrix while the operating point is searched is what starts ngspice's gmin
        # stepping, so only the transient after the initial solution is held to it.
        set start [string first "Initial Transient Solution" $text]
        if {$start < 0} {
            lappend failures "$name: ngspice gave no initial transient solution, see $log"
            continue
        }
        foreach {pattern part} [list \
            {(?n)^Error[: ].*$} $text \
            {(?n)^.*[Tt]imestep too small.*$} $text \
            {(?n)^.*simulation\(s\) aborted.*$} $text \
            {(?n)^.*[Ss]ingular matrix.*$} [string range $text $start end]] {
            if {[regexp $pattern $part line]} {
                lappend failures "$name: ngspice reported \"[string trim $line]\", see $log"
                break
            }
        }
        set counts {}
        foreach {label pattern} {
            seconds {Total analysis time \(seconds\) = ([0-9.]+)}
            iterations {Total iterations = ([0-9]+)}
            accepted {Accepted timepoints = ([0-9]+)}
            rejected {Rejected timepoints = ([0-9]+)}
        } {
            if {[regexp "(?n)^$pattern" $text -> value]} {
                lappend counts "$label [expr {round($value)}]"
            }
        }
        if {[llength $counts]} {
            puts stderr "$name: [join $counts {, }]"
        }
    }
    if {[llength $failures]} {
        fail [join $failures \n]
    }
}

# a waveform written by wrdata in a run's folder, checked to reach the stop time
proc modulator_bench::waveform {run name stop} {
    set path [file join [environment SIGNOFF_DIR] $run $name]
    lassign [measure::read_waveform $path] times values
    if {[lindex $times end] < 0.999 * $stop} {
        fail "$name ends at [lindex $times end] s, before $stop s"
    }
    return [list $times $values]
}

# values of a waveform between two times
proc modulator_bench::window {times values from to} {
    set inside {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside $value
        }
    }
    if {![llength $inside]} {
        fail "no samples between $from and $to s"
    }
    return $inside
}

# A plain deck of the project with the signoff header and netlist in place of its title line
proc modulator_bench::plain_deck {path} {
    variable root
    set path [file join $root $path]
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set newline [string first \n $text]
    set deck "[string range $text 0 $newline]\n"
    append deck ".include [environment SIGNOFF_HEADER]\n"
    append deck ".include [environment SIGNOFF_NETLIST]\n"
    append deck [string range $text [expr {$newline + 1}] end]
    return $deck
}

# figures printed as "name = number" in a run's log, each exactly once; any other is a failure
proc modulator_bench::figures {run names} {
    set log [file join [environment SIGNOFF_DIR] $run $run.log]
    if {![file isfile $log]} {
        fail "missing $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            fail "$run: [expr {[llength $found] / 2}] lines of $name in $log, expected one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            fail "$run: $name is not a number: \"$value\""
        }
        dict set figures $name $value
    }
    return $figures
}
