# Netlist every xschem leaf in cells/ into build/netlist/CELL.spice.

set root [file normalize [file join [file dirname [info script]] ..]]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set out [file join $root build netlist]
file mkdir $out

# xschem exits 1 with no netlist when HOME has no .xschem
if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
    set ::env(HOME) [file join $root build home]
}
file mkdir [file join $::env(HOME) .xschem]

set cells [lsort [glob -nocomplain -directory [file join $root cells] *.sch]]
if {[llength $cells] == 0} {
    puts stderr "netlist: no schematic in cells/"
    exit 1
}

foreach schematic $cells {
    set name [file rootname [file tail $schematic]]
    set target [file join $out $name.spice]
    file delete -force $target
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
            -o $out -N $name.spice $schematic 2>@1} message]} {
        puts stderr "netlist: xschem failed on $name: $message"
        exit 1
    }
    if {![file exists $target] || ![regexp {\*\*\.subckt } [read [set f [open $target]]][close $f]]} {
        puts stderr "netlist: $name gave no subcircuit"
        exit 1
    }
    puts "netlist: $name"
}
