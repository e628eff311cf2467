# usage: tclsh scripts/noise_estimate.tcl (the noise bench's post script)
# Reads, in $SIGNOFF_DIR, noise_band.txt: the device-by-device input-referred noise from 10 Hz to
# the band edge that benches/noise.spice writes, and run.log: its echoed ota_above_uv (the output
# noise from the band edge to 1 GHz over the noise gain at the band edge), refer, osr and ktc_uv.
# Prints the in-band input noise estimate and its parts, and the largest contributors.
#
# Each device's noise splits into mechanisms: flicker, channel and resistor thermal noise (the
# rest of the device's total), and the shot noise of gate and junction currents. The held phase of
# the bench integrates a current into a virtual ground without bound at low frequency, while the
# sampled circuit only adds its charge over a cycle, so the gate and junction mechanisms are left
# out of the in-band estimate and printed apart (leakage_held_uv). Above the band they stay in,
# and the held phase gives them little there.

namespace eval noise_estimate {}

# gate and junction current components of a PSP device; anything else but flicker is thermal
set noise_estimate::currents {igs igd igig ibd ibs}

# the name = value lines of ngspice's print, as a dict of each name's values: a PSP device prints
# two flicker sources under one name; a line that is not of that form, or a value that is no
# number, is an error
proc noise_estimate::block {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([io]noise_total\S*(?: [^=]*\S)?)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "not a noise figure: \"$line\""
        }
        if {![string is double -strict $value]} {error "not a number in \"$line\""}
        dict lappend values $name $value
    }
    return $values
}

# the one value of a total
proc noise_estimate::single {values name} {
    set list [dict get $values $name]
    if {[llength $list] != 1} {error "$name has [llength $list] values"}
    return [lindex $list 0]
}

# mechanisms of each device from one block's vectors with the given prefix (inoise or onoise):
# a list of device, flicker, thermal, currents, each an rms value; the device totals must add up
# to the block's total within 1%
proc noise_estimate::mechanisms {values prefix} {
    variable currents
    if {![dict exists $values ${prefix}_total]} {error "no ${prefix}_total in the block"}
    set total [single $values ${prefix}_total]
    set names [lmap name [dict keys $values] {
        if {![string match ${prefix}_total_* $name]} continue
        string range $name [string length ${prefix}_total_] end
    }]
    # a device total is a name of which no other name is a prefix followed by _
    set known [dict create]
    foreach name $names {dict set known $name 1}
    set devices {}
    set parts [dict create]
    foreach name $names {
        set owner ""
        foreach index [regexp -all -indices -inline {_} $name] {
            set head [string range $name 0 [lindex $index 0]-1]
            if {[dict exists $known $head]} {set owner $head; break}
        }
        if {$owner eq ""} {
            lappend devices $name
        } else {
            dict lappend parts $owner [string range $name [string length ${owner}_] end]
        }
    }
    if {![llength $devices]} {error "no device in the block"}
    set result {}
    set sum 0.0
    foreach device $devices {
        set device_total [single $values ${prefix}_total_$device]
        set flicker 0.0
        set current 0.0
        set own {}
        if {[dict exists $parts $device]} {set own [dict get $parts $device]}
        foreach part $own {
            set square 0.0
            foreach value [dict get $values ${prefix}_total_${device}_$part] {
                set square [expr {$square + $value ** 2}]
            }
            if {[string match *flicker* $part] || [string match *1/f* $part] || [string match *1overf* $part]} {
                set flicker [expr {$flicker + $square}]
            } elseif {$part in $currents} {
                set current [expr {$current + $square}]
            }
        }
        if {$flicker + $current > 1.0001 * $device_total ** 2} {
            error "the flicker and current noise of $device exceed its total"
        }
        set thermal [expr {max(0.0, $device_total ** 2 - $flicker - $current)}]
        lappend result [list $device [expr {sqrt($flicker)}] [expr {sqrt($thermal)}] [expr {sqrt($current)}]]
        set sum [expr {$sum + $device_total ** 2}]
    }
    if {abs(sqrt($sum) - $total) > 0.01 * $total} {
        error "the devices add up to [format %.4g [expr {sqrt($sum)}]], not to ${prefix}_total [format %.4g $total]"
    }
    return $result
}

# sum of squares of a column (1 flicker, 2 thermal, 3 currents) over the devices, as an rms value
proc noise_estimate::rms {mechanisms columns} {
    set sum 0.0
    foreach entry $mechanisms {
        foreach column $columns {
            set sum [expr {$sum + [lindex $entry $column] ** 2}]
        }
    }
    return [expr {sqrt($sum)}]
}

# an echoed figure of the deck
proc noise_estimate::echoed {text name} {
    if {![regexp -line "^\\s*$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no number echoed as $name"
    }
    return $value
}

# the estimate: the amplifier's in-band noise at its input and its noise above the band folded by
# the oversampling ratio, referred to the input, with the sampled kT/C added; the currents' held
# figure is returned apart
proc noise_estimate::estimate {breakdown text} {
    set band [mechanisms [block $breakdown] inoise]
    set refer [echoed $text refer]
    set osr [echoed $text osr]
    set ktc [expr {[echoed $text ktc_uv] * 1e-6}]
    set above [expr {[echoed $text ota_above_uv] * 1e-6}]
    if {$refer <= 0 || $osr <= 0 || $above < 0} {error "refer and osr must be positive, ota_above_uv not negative"}
    set band_v [rms $band {1 2}]
    set leakage [rms $band 3]
    set ota_v2 [expr {$refer ** 2 * ($band_v ** 2 + $above ** 2 / $osr)}]
    set contributors {}
    foreach entry $band {
        lassign $entry device flicker thermal current
        foreach mechanism {flicker thermal currents} value [list $flicker $thermal $current] {
            if {$value > 0} {lappend contributors [list $device $mechanism $value]}
        }
    }
    return [dict create \
        input_uv [expr {1e6 * sqrt($ota_v2 + $ktc ** 2)}] \
        ota_uv [expr {1e6 * sqrt($ota_v2)}] \
        ktc_uv [expr {1e6 * $ktc}] \
        band_flicker_uv [expr {1e6 * [rms $band 1]}] \
        band_thermal_uv [expr {1e6 * [rms $band 2]}] \
        leakage_held_uv [expr {1e6 * $leakage}] \
        contributors [lsort -real -decreasing -index 2 $contributors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "noise_estimate: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        foreach name {noise_band.txt run.log} {
            set file [open [file join $env(SIGNOFF_DIR) $name]]
            lappend texts [read $file]
            close $file
        }
        set result [noise_estimate::estimate {*}$texts]
    } message]} {
        puts stderr "noise_estimate: $message"
        exit 1
    }
    foreach name {input_uv ota_uv band_flicker_uv band_thermal_uv leakage_held_uv} {
        puts [format "%s = %.2f" $name [dict get $result $name]]
    }
    foreach entry [lrange [dict get $result contributors] 0 11] {
        lassign $entry device mechanism value
        puts [format "contributor %s, %s: %.2f uV" $device $mechanism [expr {1e6 * $value}]]
    }
}
