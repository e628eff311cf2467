package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. layout netlist.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($value - $actual) <= $tolerance}
}}}

# the value of one key=value field of a line
proc field {line key} {
    foreach pair [regexp -all -inline {\S+} $line] {
        lassign [split $pair =] name value
        if {$name eq $key} {
            return $value
        }
    }
    error "no $key in $line"
}

# numbers

test number-1 {SPICE scale suffixes} -body {
    lmap text {1.5p 2u 3meg 0.04f 7 1e-3m} {format %g [extracted::spice_number $text]}
} -result {1.5e-12 2e-06 3e+06 4e-17 7 1e-06}

test number-2 {a garbled number fails} -body {
    extracted::spice_number 1.3x
} -returnCodes error -match glob -result {unknown scale in 1.3x}

test number-3 {an empty number fails} -body {
    extracted::spice_number ""
} -returnCodes error -match glob -result {not a number*}

# merging fingers

# two fingers of one device: the first holds the shared drain, the second is drawn with drain and
# source the other way round, as Magic writes the inner fingers of a row
set fingers {
    {.subckt pair D G S B}
    {X1 D G S B sg13_lv_nmos ad=4p pd=10u as=1p ps=4u w=2u l=0.5u}
    {X2 S G D B sg13_lv_nmos ad=3p pd=8u as=0p ps=0u w=2u l=0.5u}
    {C1 D S 1f}
    {.ends}
}

test merge-1 {two parallel fingers become one instance with m=2} -body {
    set merged [extracted::merge_devices $fingers]
    list [llength $merged] [lindex [regexp -all -inline {\S+} [lindex $merged 1]] 0] \
        [field [lindex $merged 1] m] [lindex $merged 2]
} -result {4 X1 2 {C1 D S 1f}}

test merge-2 {each net keeps the areas of its own side, divided by m} -body {
    set line [lindex [extracted::merge_devices $fingers] 1]
    # drain D: 4p from X1 and 0p from X2 (its source); source S: 1p and 3p
    lassign [regexp -all -inline {\S+} $line] name drain gate source
    list $drain $source [field $line ad] [field $line as] [field $line pd] [field $line ps]
} -result {D S 2e-12 2e-12 5e-06 6e-06}

test merge-8 {a net with no area takes the model's inner diffusion, never zero} -body {
    set line [lindex [extracted::merge_devices {{X1 D G S B sg13_lv_nmos ad=4p pd=10u as=0 ps=0 w=2u l=0.5u}}] 0]
    list [field $line ad] [field $line as] [field $line ps]
} -result {4e-12 3.8e-13 0}

test merge-3 {fingers of unequal width stay apart} -body {
    set lines [lreplace $fingers 2 2 {X2 S G D B sg13_lv_nmos ad=3p pd=8u as=0p ps=0u w=1u l=0.5u}]
    set merged [extracted::merge_devices $lines]
    lmap line [lrange $merged 1 2] {field $line m}
} -result {1 1}

test merge-4 {devices on other gates stay apart, in either order} -body {
    set lines [lreplace $fingers 2 2 {X2 S H D B sg13_lv_nmos ad=3p pd=8u as=0p ps=0u w=2u l=0.5u}]
    set one [lmap line [lrange [extracted::merge_devices $lines] 1 2] {lindex $line 2}]
    set lines [list [lindex $lines 0] [lindex $lines 2] [lindex $lines 1] {*}[lrange $lines 3 end]]
    set two [lmap line [lrange [extracted::merge_devices $lines] 1 2] {lindex $line 2}]
    list $one $two
} -result {{G H} {H G}}

test merge-5 {a dummy with both ends on one net puts half the area on each side} -body {
    set lines {
        {X7 VSS VSS VSS VSS sg13_lv_nmos ad=6p pd=12u as=2p ps=4u w=4u l=0.5u}
        {X8 VSS VSS VSS VSS sg13_lv_nmos ad=0p pd=0u as=0p ps=0u w=4u l=0.5u}
    }
    set line [lindex [extracted::merge_devices $lines] 0]
    list [field $line m] [field $line ad] [field $line as]
} -result {2 2e-12 2e-12}

test merge-9 {area that Magic gave to one device is shared with the others on the net} -body {
    set lines {
        {X1 D G1 N VSS sg13_lv_nmos ad=1p pd=4u as=5p ps=6u w=1u l=0.13u}
        {X2 N G2 S VSS sg13_lv_nmos ad=0 pd=0 as=1p ps=4u w=1u l=0.13u}
        {X3 N G3 VDD VDD sg13_lv_pmos ad=1p pd=6u as=1p ps=4u w=1u l=0.13u}
    }
    set merged [extracted::merge_devices $lines]
    list [field [lindex $merged 0] as] [field [lindex $merged 1] ad] [field [lindex $merged 2] ad] \
        [field [lindex $merged 2] pd]
} -result {2e-12 2e-12 2e-12 4e-06}

test merge-6 {a device without its junction areas fails} -body {
    extracted::merge_devices {{X1 D G S B sg13_lv_pmos pd=1u as=1p ps=4u w=2u l=0.5u}}
} -returnCodes error -result {X1 has no ad}

test merge-7 {a garbled area fails} -body {
    extracted::merge_devices {{X1 D G S B sg13_lv_pmos ad=1q pd=1u as=1p ps=4u w=2u l=0.5u}}
} -returnCodes error -result {unknown scale in 1q}

# floating nets

test floating-1 {a net that only capacitors touch joins its largest coupling} -body {
    extracted::join_floating {
        {.subckt r A B}
        {X1 A B B rppd l=34u w=0.5u}
        {C1 A BODY 0.04f}
        {C2 BODY B 4.5f}
        {C3 A B 1f}
        {.ends}
    }
} -result {{.subckt r A B} {X1 A B B rppd l=34u w=0.5u} {C1 A B 0.04f} {C3 A B 1f} .ends}

test floating-2 {the largest coupling wins in the other order too} -body {
    extracted::join_floating {
        {.subckt r A B}
        {X1 A B B rppd l=34u w=0.5u}
        {C1 A BODY 4.5f}
        {C2 BODY B 0.04f}
        {.ends}
    }
} -result {{.subckt r A B} {X1 A B B rppd l=34u w=0.5u} {C2 A B 0.04f} .ends}

test floating-3 {nets on devices or ports stay} -body {
    extracted::join_floating {
        {.subckt c A}
        {X1 A G VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u}
        {C1 G VSS 2f}
        {C2 A VSS 1f}
        {.ends}
    }
} -result {{.subckt c A} {X1 A G VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u} {C1 G VSS 2f} {C2 A VSS 1f} .ends}

test order-1 {capacitors come in the order of their nets, numbered again} -body {
    extracted::sort_capacitors {
        {.subckt c A B}
        {X1 A B VSS VSS sg13_lv_nmos w=1u l=1u}
        {C7 VSS B 2f}
        {C2 B A 1f}
        {C5 A VSS 3f}
        {.ends}
    }
} -result {{.subckt c A B} {X1 A B VSS VSS sg13_lv_nmos w=1u l=1u} {C0 A B 1f} {C1 A VSS 3f} {C2 B VSS 2f} .ends}

test order-2 {another order of the same capacitors gives the same lines} -body {
    string equal [extracted::sort_capacitors {{C5 A VSS 3f} {C2 B A 1f} {C7 VSS B 2f}}] \
        [extracted::sort_capacitors {{C1 B VSS 2f} {C9 VSS A 3f} {C3 A B 1f}}]
} -result 1

test order-4 {values are rounded to four digits in femtofarads} -body {
    extracted::sort_capacitors {{C1 A B 5.15142f} {C2 A VSS 0.000123p} {C3 B VSS 0}}
} -result {{C0 A B 5.151f} {C1 A VSS 0.123f} {C2 B VSS 0f}}

test order-3 {a capacitor line that is not two nets and a value fails} -body {
    extracted::sort_capacitors {{C1 A B}}
} -returnCodes error -match glob -result {unexpected capacitor line*}

# ports

test ports-1 {the header takes the schematic's order} -setup {
    set path [makeFile ".subckt cell B A VSS\nX1 A B VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n.ends" cell.spice]
} -body {
    extracted::reorder_ports $path cell {VSS A B}
    set channel [open $path r]
    set first [lindex [split [read $channel] \n] 0]
    close $channel
    set first
} -cleanup {
    removeFile cell.spice
} -result {.subckt cell VSS A B}

test ports-2 {a port missing from the drawing fails} -setup {
    set path [makeFile ".subckt cell B A\n.ends" cell.spice]
} -body {
    extracted::reorder_ports $path cell {VSS A B}
} -cleanup {
    removeFile cell.spice
} -returnCodes error -match glob -result {cell: drawn ports {B A} differ*}

test ports-3 {a schematic without the cell fails} -setup {
    set path [makeFile ".subckt other A\n.ends" other.spice]
} -body {
    extracted::subckt_ports $path cell
} -cleanup {
    removeFile other.spice
} -returnCodes error -match glob -result {no subcircuit cell in *}

cleanupTests
