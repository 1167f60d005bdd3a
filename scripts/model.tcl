# Compile every Verilog-A model in model/ into build/model/NAME.osdi.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build model]
file mkdir $out

set sources [lsort [glob -nocomplain -directory [file join $root model] *.va]]
if {[llength $sources] == 0} {
    puts stderr "model: no Verilog-A source in model/"
    exit 1
}

foreach source $sources {
    set name [file rootname [file tail $source]]
    set target [file join $out $name.osdi]
    file delete -force $target
    if {[catch {exec openvaf $source -o $target 2>@1} message] || ![file exists $target]} {
        puts stderr "model: openvaf failed on $name: $message"
        exit 1
    }
    puts "model: $name"
}
