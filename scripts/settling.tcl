# usage: tclsh scripts/settling.tcl START_SECONDS NAME=FILE ...
# each FILE is read from $SIGNOFF_DIR and holds a step as wrdata writes it; settling_ns is the
# slowest of them

source [file join [file dirname [info script]] measure.tcl]

proc fail {message} {
    puts stderr "settling: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: settling.tcl START_SECONDS NAME=FILE ..."
}
set start [lindex $argv 0]
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
if {![string is double -strict $start]} {
    fail "start is not a number: \"$start\""
}

set steps {}
foreach argument [lrange $argv 1 end] {
    if {![regexp {^([a-z][a-z0-9_]*)=(.+)$} $argument -> name file]} {
        fail "expected NAME=FILE, got \"$argument\""
    }
    if {[dict exists $steps $name]} {
        fail "step $name is given twice"
    }
    dict set steps $name $file
}

set lines {}
set worst {}
dict for {name file} $steps {
    if {[catch {
        lassign [measure::read_waveform [file join $env(SIGNOFF_DIR) $file]] times values
        set settled [measure::settling_time $times $values $start]
    } message]} {
        fail "$name: $message"
    }
    lappend lines [format "settling_%s_ns = %.3f" $name [expr {$settled * 1e9}]]
    if {$worst eq "" || $settled > $worst} {
        set worst $settled
    }
}
puts [join $lines \n]
puts [format "settling_ns = %.3f" [expr {$worst * 1e9}]]
