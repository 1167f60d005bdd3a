# The pump bench in its crossing mode at ff, 1.89 V, -40 C and ss, 1.71 V, -40 C with resistors
# and capacitors high, each with its mismatch samples (design review, U9).

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config signoff/crossings/pump_cold.toml

# signoff sim draws the samples at the first corner of a configuration only, so each crossing is
# run on its own. The rows are stretch rows, so each run ends in its figures whatever they are,
# and a bench that fails to run still fails the target.
foreach corner {ff_cold ss_cold} {
    if {[catch {exec signoff sim $config pump --corner $corner --samples 16 -j 2 \
            --out build/signoff/pump_cold_$corner >@stdout 2>@stderr} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            exit [lindex [dict get $options -errorcode] 2]
        }
        puts stderr "pump-cold: $message"
        exit 1
    }
}
