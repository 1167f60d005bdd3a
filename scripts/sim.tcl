# One bench of a configuration at one corner, as while designing; further arguments go to signoff
# sim as they are (--samples N, -j N).

set extra [lassign $argv config bench corner]
if {$corner eq ""} {
    puts stderr "usage: tclsh scripts/sim.tcl CONFIG BENCH CORNER \[SIGNOFF SIM OPTIONS\]"
    exit 2
}
cd [file normalize [file join [file dirname [info script]] ..]]
# The table of rows is the last thing shown; a missed row ends with signoff's own exit status.
if {[catch {exec signoff sim $config $bench --corner $corner {*}$extra >@stdout 2>@stderr} message options]} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        exit [lindex [dict get $options -errorcode] 2]
    }
    puts stderr "sim: $message"
    exit 1
}
