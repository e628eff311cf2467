# tools that the build, the benches and the tests call
set missing {}
foreach tool {xschem ngspice iverilog verilator magic klayout signoff patch} {
    if {[auto_execok $tool] eq ""} {
        lappend missing $tool
    }
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    lappend missing "ihp-sg13g2 under PDK_ROOT"
}
if {[llength $missing]} {
    puts stderr "missing: [join $missing {, }]"
    exit 1
}
file mkdir [file join $env(HOME) .xschem]
