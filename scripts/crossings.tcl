# usage: tclsh scripts/crossings.tcl, from the project's root (make crossings)
# Runs each block's shortest bench at the crossing corners, one at a time, and keeps every
# printed figure and every failure in build/crossings/results.txt.

set configuration crossings/crossings.toml
set blocks {ota comparator_timing switch startup clockgen}
set runs {}
foreach corner {ss_cold_typ ss_hot_typ ff_hot_low ss_cold_bcs ss_hot_bcs ff_hot_wcs} {
    foreach bench [concat $blocks capacitor] {
        lappend runs $bench $corner
    }
}
foreach corner {sf_cold fs_cold sf_hot fs_hot} {
    foreach bench {switch comparator_timing clockgen} {
        lappend runs $bench $corner
    }
}

file mkdir build/crossings
set results [open build/crossings/results.txt w]
set failed 0
foreach {bench corner} $runs {
    set status [catch {exec signoff sim $configuration $bench --corner $corner 2>@1} output]
    set figures [lsearch -all -inline -regexp [split $output \n] "^$bench $corner: \\w+=\\S+(, \\w+=\\S+)*( and \\d+ more)?\$"]
    if {$status || [llength $figures] != 1} {
        incr failed
        set line "$bench $corner: FAILED: [lindex [split [string trim $output] \n] 0]"
    } else {
        set line [lindex $figures 0]
    }

    # each row judged at the corner, met or missed
    foreach row [lsearch -all -inline -regexp [split $output \n] {^row \w+, }] {
        append line "\n    $row"
    }
    puts $line
    puts $results $line
    flush $results
}
close $results
puts "[expr {[llength $runs] / 2 - $failed}] ran, $failed failed"
exit [expr {$failed ? 1 : 0}]
