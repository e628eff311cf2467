package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_estimate.tcl]
set cases [file join $root tests cases]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($value - $actual) <= $tolerance}
}}}

# the echoed figures of the deck, with the figure above the band given
proc echoes {above {refer 1} {osr 64} {ktc 0}} {
    return "refer = $refer\nosr = $osr\nktc_uv = $ktc\nota_above_uv = $above\n"
}

# two PSP devices: A with 3 uV of flicker (in two sources under one name), 4 uV of gate current
# noise and 12 uV in all, so 10.9087 uV thermal; B with 1 uV of flicker, 2 uV of junction noise
# and 3 uV in all
proc two_devices {{order ab}} {
    set a {
inoise_total_n.xa.nsg13_lv_pmos = 12e-6
inoise_total_n.xa.nsg13_lv_pmos_flicker = 0
inoise_total_n.xa.nsg13_lv_pmos_flicker = 3e-6
inoise_total_n.xa.nsg13_lv_pmos_igs = 4e-6
inoise_total_n.xa.nsg13_lv_pmos_idid = 99
}
    set b {
inoise_total_n.xb.nsg13_lv_nmos = 3e-6
inoise_total_n.xb.nsg13_lv_nmos_flicker = 1e-6
inoise_total_n.xb.nsg13_lv_nmos_ibd = 2e-6
}
    set total "inoise_total = [expr {sqrt(12e-6 ** 2 + 3e-6 ** 2)}]\n"
    if {$order eq "ab"} {return $total$a$b} else {return $b$a$total}
}

# known answer: a resistor's noise through ngspice and the same sweep and script

test resistor-1 {a 10 kOhm resistor's noise from 10 Hz to the band edge is sqrt(4kTR df)} -setup {
    set folder [makeDirectory noise_resistor]
} -body {
    exec sh -c "cd $folder && ngspice -b [file join $cases noise_resistor.spice] > run.log 2>&1"
    set band [read [set file [open [file join $folder noise_band.txt]]]]
    close $file
    set log [read [set file [open [file join $folder run.log]]]]
    close $file
    expr {[dict get [noise_estimate::estimate $band $log] input_uv]}
} -cleanup {
    removeDirectory noise_resistor
} -match near -result {3.5984 0.01}

# mechanisms

test split-1 {flicker, thermal and currents of each device, whichever comes first} -body {
    set result {}
    foreach order {ab ba} {
        set mechanisms [noise_estimate::mechanisms [noise_estimate::block [two_devices $order]] inoise]
        foreach entry [lsort -index 0 $mechanisms] {
            lappend result [lindex $entry 0] {*}[lmap value [lrange $entry 1 end] {format %.4f [expr {1e6 * $value}]}]
        }
    }
    set result
} -result {n.xa.nsg13_lv_pmos 3.0000 10.9087 4.0000 n.xb.nsg13_lv_nmos 1.0000 2.0000 2.0000 n.xa.nsg13_lv_pmos 3.0000 10.9087 4.0000 n.xb.nsg13_lv_nmos 1.0000 2.0000 2.0000}

test estimate-1 {the currents are left out and printed apart, and the largest contributor leads in both orders} -body {
    set result {}
    foreach order {ab ba} {
        set estimate [noise_estimate::estimate [two_devices $order] [echoes 20]]
        lappend result [format %.3f [dict get $estimate input_uv]] [format %.3f [dict get $estimate leakage_held_uv]] \
            [lrange [lindex [dict get $estimate contributors] 0] 0 1]
    }
    set result
} -result {11.800 4.472 {n.xa.nsg13_lv_pmos thermal} 11.800 4.472 {n.xa.nsg13_lv_pmos thermal}}

# 11.800 uV: in band sqrt(3^2 + 10.9087^2 + 1^2 + 2^2) = 11.5326, with 20 uV above the band folded
# in: sqrt(11.5326^2 + 20^2 / 64) = 11.8004
test estimate-2 {refer scales the amplifier's part, and kT/C adds in power} -body {
    set estimate [noise_estimate::estimate [two_devices] [echoes 20 2 64 30]]
    format %.3f [dict get $estimate input_uv]
} -result [format %.3f [expr {sqrt((2 * 11.80042) ** 2 + 30 ** 2)}]]

# broken input

test broken-1 {a garbled line fails} -body {
    noise_estimate::block "inoise_total = 1e-6\ninoise_total_r1 = one\n"
} -returnCodes error -result {not a number in "inoise_total_r1 = one"}

test broken-2 {a line of another form fails} -body {
    noise_estimate::block "inoise_total = 1e-6\nNo. of Data Rows : 1\n"
} -returnCodes error -result {not a noise figure: "No. of Data Rows : 1"}

test broken-3 {an empty breakdown fails} -body {
    noise_estimate::mechanisms [noise_estimate::block ""] inoise
} -returnCodes error -result {no inoise_total in the block}

test broken-4 {devices that do not add up to the total fail} -body {
    noise_estimate::mechanisms [noise_estimate::block "inoise_total = 2e-6\ninoise_total_r1 = 1e-6\n"] inoise
} -returnCodes error -result {the devices add up to 1e-06, not to inoise_total 2e-06}

test broken-5 {components beyond their device's total fail} -body {
    noise_estimate::mechanisms [noise_estimate::block \
        "inoise_total = 1e-6\ninoise_total_m1 = 1e-6\ninoise_total_m1_igs = 2e-6\n"] inoise
} -returnCodes error -result {the flicker and current noise of m1 exceed its total}

test broken-6 {a missing echo fails} -body {
    noise_estimate::estimate [two_devices] "refer = 1\nosr = 64\nktc_uv = 0\n"
} -returnCodes error -result {no number echoed as ota_above_uv}

test broken-7 {a negative figure above the band fails} -body {
    noise_estimate::estimate [two_devices] [echoes -1]
} -returnCodes error -result {refer and osr must be positive, ota_above_uv not negative}

test broken-8 {the script fails without its run folder} -body {
    exec env -u SIGNOFF_DIR tclsh [file join $root scripts noise_estimate.tcl]
} -returnCodes error -result {noise_estimate: SIGNOFF_DIR is not set}

cleanupTests
