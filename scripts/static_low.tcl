# The pump bench in its low mode over 64 mismatch samples at typical: the static error between the
# ports at VCTRL 0.4 V and the reset trim code. signoff sim prints the row, met or missed, and its
# spread, and exits non-zero on a missed row or a bench that fails to run, which fails the target.
# The job count is the first argument.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config signoff/mismatch/static_low.toml
set jobs [expr {$argc > 0 ? [lindex $argv 0] : 2}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "static-low: the job count '$jobs' is not a whole number of at least 1"
    exit 1
}

if {[catch {exec signoff sim $config pump --corner tt --samples 64 -j $jobs \
        --out build/signoff/static_low >@stdout 2>@stderr} message options]} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        exit [lindex [dict get $options -errorcode] 2]
    }
    puts stderr "static-low: $message"
    exit 1
}
