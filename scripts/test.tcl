# what CI runs: the measurement tests, then the sign-off of each configuration

set passed 0
set failed 0

proc run {args} {
    set status 0
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            puts stderr $message
            set status 1
        }
    }
    return $status
}

# measurement procs
set status [catch {exec tclsh tests/all.tcl 2>@1} output]
puts $output
if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> ok bad]} {
    incr passed $ok
    incr failed $bad
    if {$status && !$bad} {
        incr failed
    }
} else {
    puts "tests/all.tcl printed no summary"
    incr failed
}

# sign-off of every configuration; the limits files are included by them
foreach configuration [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $configuration]} {
        continue
    }
    puts "signoff run $configuration"
    if {[run signoff run $configuration] == 0} {
        incr passed
    } else {
        incr failed
    }
}

puts "\nsignoff/pending:"
set channel [open signoff/pending]
puts [string trimright [read $channel]]
close $channel

puts "\n$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
