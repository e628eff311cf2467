# Netlist steps of layout/extract.tcl, in plain Tcl so that tests/extract.test can run them:
# the schematic's port order, parallel fingers merged with their junction areas kept, and nets
# that only capacitors touch joined to a neighbour.

namespace eval extracted {}

# The ports of a subcircuit in a SPICE file, in order, from its .subckt line and continuations.
proc extracted::subckt_ports {path cell} {
    set channel [open $path r]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "no subcircuit $cell in $path"
}

# Magic lists the ports in the order of their labels. The cell is instantiated by position, so
# its header takes the schematic's order, which must hold the same names.
proc extracted::reorder_ports {path cell order} {
    set channel [open $path r]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    set lines [split $text \n]
    set index [lsearch -regexp $lines "^\\.subckt $cell "]
    if {$index < 0} {
        error "no subcircuit $cell in $path"
    }
    set drawn [lrange [lindex $lines $index] 2 end]
    if {[lsort $drawn] ne [lsort $order]} {
        error "$cell: drawn ports {$drawn} differ from the schematic's {$order}"
    }
    set lines [lreplace $lines $index $index ".subckt $cell [join $order]"]
    set channel [open $path w]
    puts -nonewline $channel [join [sort_capacitors [join_floating [merge_devices $lines]]] \n]
    close $channel
}

# a number in SPICE notation
proc extracted::spice_number {text} {
    if {![regexp -nocase {^([-+0-9.e]+)([a-z]*)$} $text -> number suffix]} {
        error "not a number: $text"
    }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "unknown scale in $text"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# MOS lines merged by model, gate, bulk, width, length and the two channel nets in either order;
# the group's first device keeps its place and name, the others go, and lines of other kinds stay.
# Magic gives a shared diffusion's whole area to one device on it and zero to the others. The kit's
# model computes all four junction figures from the width when as is zero, which adds area that
# Magic gave to another device, and a channel end with no junction at all can leave a node with no
# DC path in the operating point. Magic's figures for a net do not follow the device type either:
# one latch output's n-diffusion area came with a p-device. So the area and perimeter that Magic
# finds on each net are shared out equally among all the channel ends on it.
proc extracted::merge_devices {lines} {
    set groups [dict create]
    set first [dict create]
    set shared [dict create]
    set output {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $fields 0]] || ![regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} [lindex $fields 5]]} {
            lappend output $line
            continue
        }
        lassign $fields name drain gate source bulk model
        set values [dict create]
        foreach pair [lrange $fields 6 end] {
            lassign [split $pair =] key value
            dict set values [string tolower $key] $value
        }
        foreach key {ad pd as ps w l} {
            if {![dict exists $values $key]} {
                error "$name has no $key"
            }
        }
        if {[dict exists $values m]} {
            error "$name has m already"
        }
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk [dict get $values w] [dict get $values l] {*}$ends]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create count 0]
            dict set first $key [llength $output]
            lappend output $name
        }
        set group [dict get $groups $key]
        dict incr group count
        dict set groups $key $group
        foreach net [list $drain $source] area [list ad as] perimeter [list pd ps] {
            if {![dict exists $shared $net]} {
                dict set shared $net [list 0 0.0 0.0]
            }
            lassign [dict get $shared $net] ends total_area total_perimeter
            dict set shared $net [list [expr {$ends + 1}] \
                [expr {$total_area + [spice_number [dict get $values $area]]}] \
                [expr {$total_perimeter + [spice_number [dict get $values $perimeter]]}]]
        }
    }
    dict for {key group} $groups {
        lassign $key model gate bulk width length one two
        set count [dict get $group count]
        set index [dict get $first $key]
        set name [lindex $output $index]
        lassign [dict get $shared $one] ends drain_area drain_perimeter
        set drain_area [expr {$drain_area / $ends}]
        set drain_perimeter [expr {$drain_perimeter / $ends}]
        lassign [dict get $shared $two] ends source_area source_perimeter
        set source_area [expr {$source_area / $ends}]
        set source_perimeter [expr {$source_perimeter / $ends}]
        # Magic finds no area on the inner node of a series pair in a standard cell; such an end
        # takes the kit model's inner diffusion, half of width times 0.38 um, so that the node
        # keeps a junction
        set inner [expr {[spice_number $width] * 0.19e-6}]
        if {$drain_area == 0} {set drain_area $inner}
        if {$source_area == 0} {set source_area $inner}
        set line [format "%s %s %s %s %s %s ad=%.5g pd=%.5g as=%.5g ps=%.5g w=%s l=%s m=%d pre_layout=0" \
            $name $one $gate $two $bulk $model $drain_area $drain_perimeter \
            $source_area $source_perimeter $width $length $count]
        lset output $index $line
    }
    return $output
}

# A net that only capacitors touch has no DC path, and ngspice then finds no operating point. Magic
# gives the body of the ota's rppd resistor such a net. It is joined to the net that it couples to
# most, and capacitors between one net and itself go.
proc extracted::join_floating {lines} {
    set connected {}
    set coupling [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $fields 0]]} {
            lappend connected {*}[lrange $fields 2 end]
        } elseif {[regexp -nocase {^x} [lindex $fields 0]]} {
            lappend connected {*}[lrange [lsearch -all -inline -not $fields *=*] 1 end-1]
        } elseif {[regexp -nocase {^c} [lindex $fields 0]]} {
            lassign $fields name a b value
            dict lappend coupling $a [list $b [spice_number [string trimright $value F]]]
            dict lappend coupling $b [list $a [spice_number [string trimright $value F]]]
        }
    }
    set joined [dict create]
    dict for {net pairs} $coupling {
        if {$net in $connected} continue
        set best [lindex [lsort -real -decreasing -index 1 $pairs] 0 0]
        dict set joined $net $best
    }
    set output {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^c} [lindex $fields 0]]} {
            lassign $fields name a b value
            if {[dict exists $joined $a]} {set a [dict get $joined $a]}
            if {[dict exists $joined $b]} {set b [dict get $joined $b]}
            if {$a eq $b} continue
            set line "$name $a $b $value"
        }
        lappend output $line
    }
    return $output
}

# Magic writes the coupling capacitors in an order that changes from one build to the next, and
# ngspice's numerical path follows the order of the elements. They are put in the order of their
# nets, each with its nets in order, and numbered again, and their values, whose last digit also
# changes, are rounded to four digits, so that every build simulates alike.
proc extracted::sort_capacitors {lines} {
    set capacitors {}
    set first -1
    set output {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^c} [lindex $fields 0]]} {
            if {[llength $fields] != 4} {
                error "unexpected capacitor line: $line"
            }
            lassign $fields name a b value
            set femtofarads [expr {[spice_number $value] * 1e15}]
            lappend capacitors [list {*}[lsort [list $a $b]] [format %.4gf $femtofarads]]
            if {$first < 0} {set first [llength $output]}
        } else {
            lappend output $line
        }
    }
    if {$first < 0} {
        return $output
    }
    set sorted {}
    set index 0
    foreach capacitor [lsort -index 0 [lsort -index 1 [lsort -index 2 $capacitors]]] {
        lappend sorted "C$index [join $capacitor]"
        incr index
    }
    return [linsert $output $first {*}$sorted]
}
