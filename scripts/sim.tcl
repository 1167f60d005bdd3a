# One bench of a configuration at one corner, as while designing.

lassign $argv config bench corner
if {$corner eq ""} {
    puts stderr "usage: tclsh scripts/sim.tcl CONFIG BENCH CORNER"
    exit 2
}
cd [file normalize [file join [file dirname [info script]] ..]]
exec signoff sim $config $bench --corner $corner >@stdout 2>@stderr
