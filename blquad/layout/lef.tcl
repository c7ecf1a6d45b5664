# LEF abstract of one cell, for Magic (magic -dnull -noconsole -rcfile <kit magicrc> driver.tcl).
# The driver sets: gds (layout file), cell (macro), out (LEF file), pins (a flat list
# {name use class ...}; use: signal|power|ground, class: input|output|inout).
# Pins come from the layout's labels, SIZE from its prBoundary; with -hide everything that
# is not a pin becomes an obstruction on its layer.
gds read $gds
load $cell
select top cell
foreach {name use class} $pins {
    select clear
    findlabel $name
    if {[port index] eq ""} {
        puts "LEF-ERROR: no port label $name in $cell"
        quit -noprompt
    }
    port use $use
    port class $class
}
lef write $out -hide
quit -noprompt
