# Extracts the drawn cells for simulation with Magic: flat, with wiring capacitance to substrate
# and between nets. The fingers of one device, and parallel devices, with the same nets, width and
# length, become one instance with m, so that a whole-circuit run evaluates one model instance
# where the layout has up to 56 fingers. Magic's own merge gives the merged device the first
# finger's junction areas times m, which put four times the latch drain area on the comparator, so
# the merge here (layout/netlist.tcl) sums the areas that Magic finds on each net and shares them
# equally among the channel ends on that net.
# signoff matches this netlist to the schematic before it simulates it.
# usage: magic -dnull -noconsole -rcfile MAGICRC layout/extract.tcl, from the project's root

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

crashbackups stop
drc off
if {[catch {
file mkdir build/extracted
cd build/extracted
foreach cell {ota sc_network comparator} {
    gds read ../layout/$cell.gds
    load $cell
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o $cell.spice
    extracted::reorder_ports $cell.spice $cell [extracted::subckt_ports ../cells/$cell.spice $cell]
}
} problem]} {
    puts "Error: $problem"
}
quit -noprompt
