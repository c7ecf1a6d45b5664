# Parasitic extraction of one flat cell for ngspice, with Magic
# (magic -dnull -noconsole -rcfile <kit magicrc> driver.tcl).
# The driver sets: gds (flat layout), cell, out (netlist file), rnets (nets that get a
# resistor network: the ones carrying supply and load current), rmin (ohm: smaller
# resistors are merged), cmin (fF: smaller capacitors are dropped).
# Every net gets its capacitance (area, fringe, coupling); fingers that end up in parallel
# on the same nodes are merged into one device with M (the simulation cost is per device).
gds read $gds
load $cell
select top cell
extract do resistance
extract all
if {[llength $rnets]} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist threshold $rmin
    foreach net $rnets {
        extresist include $net
    }
    extresist all
}
ext2spice lvs
ext2spice cthresh $cmin
ext2spice merge aggressive
if {[llength $rnets]} {
    ext2spice extresist on
}
ext2spice -o $out
quit -noprompt
