# Unit tests of the measurement code, then signoff run on every configuration in signoff/.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc stream {args} {
    set pipe [open |[list {*}$args 2>@1] r]
    set last ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $status $last]
}

# UNIT TESTS
lassign [stream tclsh tests/run.tcl] status last
if {$status != 0 || ![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed] || $passed == 0} {
    puts stderr "check: the unit tests failed"
    exit 1
}

# PENDING
puts "\nsignoff/pending, the open items:"
set f [open signoff/pending]
puts [read $f]
close $f

# SIGNOFF
set verdicts {}
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    lassign [stream signoff run $config] status last
    lappend verdicts "$config: $last"
    if {$status != 0 || ![regexp {^SIGNOFF (PASS|OPEN)\M} $last]} {
        puts stderr "check: $config did not pass: $last"
        exit 1
    }
}
puts "\n[join $verdicts \n]"
puts "$passed passed, $failed failed"
