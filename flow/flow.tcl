namespace eval flow {
    variable platform ihp-sg13g2
    variable corners {slow fast}

    # violations that the flow counts after detailed routing and in its final report
    variable counts {
        5_2_route.json detailedroute__route__drc_errors
        5_2_route.json detailedroute__antenna__violating__nets
        6_report.json finish__timing__drv__max_slew
        6_report.json finish__timing__drv__max_cap
        6_report.json finish__timing__drv__max_fanout
    }
}

# Worst setup and hold slack over the corners from lines "slack CORNER SETUP HOLD". OpenSTA
# gives 1e30 where no path is timed, which fails here like a missing line.
proc flow::worst_slacks {text corners} {
    set setup {}
    set hold {}
    foreach corner $corners {
        if {![regexp -line "^slack $corner (\\S+) (\\S+)$" $text -> late early]
                || ![string is double -strict $late] || ![string is double -strict $early]
                || !(abs($late) < 1e6) || !(abs($early) < 1e6)} {
            error "no slack at the $corner corner"
        }
        lappend setup $late
        lappend hold $early
    }
    list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]
}

# one figure of the flow's metrics file in logs
proc flow::metric {logs file key} {
    set name [file join $logs $file]
    if {![file exists $name]} {
        error "no $file"
    }
    set channel [open $name]
    set text [read $channel]
    close $channel
    if {![regexp "\"$key\":\\s*(\[-+0-9.eE\]+)\\s*\[,\}\]" $text -> value]
            || ![string is double -strict $value]} {
        error "no $key in $file"
    }
    return $value
}

# the sum of the flow's counts
proc flow::violations {logs counts} {
    set total 0
    foreach {file key} $counts {
        set count [metric $logs $file $key]
        if {![string is entier -strict $count] || $count < 0} {
            error "$key in $file is not a count"
        }
        puts "flow: $key $count"
        incr total $count
    }
    return $total
}

proc flow::run {root} {
    variable platform
    variable corners
    variable counts
    global env

    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        error "no ORFS flow at FLOW_HOME"
    }
    set work [file join $root build flow]
    set results [file join $work results $platform digital_path base]

    # The flow runs from a clean folder on two threads and stops at the filled layout, because the
    # stock LVS step fails as installed.
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=2 finish >& $log}]} {
        error "the flow stopped, see $log"
    }

    # slack with the derate of the SDC and the parasitics that the flow extracted
    set libraries [file join $env(FLOW_HOME) platforms $platform lib]
    set script [file join $work timing.tcl]
    set channel [open $script w]
    puts $channel [subst -nocommands {
        define_corners $corners
        read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
        read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
        read_db $results/6_final.odb
        read_sdc $root/flow/digital_path.sdc
        read_spef $results/6_final.spef
        set_propagated_clock [all_clocks]
        foreach corner {$corners} {
            puts "slack \$corner [worst_slack -max -corner \$corner] [worst_slack -min -corner \$corner]"
        }
    }]
    close $channel
    if {[catch {exec openroad -no_init -threads 2 -exit $script 2>@1} timing]} {
        error "timing failed: $timing"
    }
    set channel [open [file join $work timing.log] w]
    puts $channel $timing
    close $channel

    lassign [worst_slacks $timing $corners] setup hold
    set logs [file join $work logs $platform digital_path base]
    set total [violations $logs $counts]
    set cells [metric $logs 6_report.json finish__design__instance__count__stdcell]
    set area [metric $logs 6_report.json finish__design__instance__area__stdcell]

    puts "flow: $cells cells of [format %.0f $area] um2, fill excluded"
    puts "setup_slack_ns = [format %.3f $setup]"
    puts "hold_slack_ns = [format %.3f $hold]"
    puts "violations = $total"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::run [pwd]} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
