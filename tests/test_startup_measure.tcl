source [file join $::root lib startup_measure.tcl]

# Oscillator that starts at start with a frequency error of error0 decaying with tau,
# and an optional step of the frequency by jump at jump_time. The enable edge is at 10 ns
# and the bias current rises with a 20 ns time constant from it.
proc startup_run {name args} {
    array set o {final 4e9 start 100e-9 error0 0.05 tau 50e-9 span 500e-9 step 20e-12 jump 0 jump_time 0}
    array set o $args
    set path [makeFile {} [pid]_$name]
    set f [open $path w]
    puts $f "time v(tp) v(tn) v(en) i(vprobe)"
    set phase 0.0
    set n [expr {int($o(span) / $o(step))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $o(step)}]
        set amplitude 0.0
        if {$t >= $o(start)} {
            set x [expr {$t - $o(start)}]
            set frequency [expr {$o(final) * (1 - $o(error0) * exp(-$x / $o(tau)))}]
            if {$o(jump_time) > 0 && $t >= $o(jump_time) && $t < $o(jump_time) + 20e-9} {
                set frequency [expr {$frequency * (1 + $o(jump))}]
            }
            set phase [expr {$phase + 2 * acos(-1) * $frequency * $o(step)}]
            set amplitude 0.4
        }
        set v [expr {$amplitude * sin($phase)}]
        set enable [expr {$t < 10e-9 ? 0.0 : min(1.8, 1.8 * ($t - 10e-9) / 100e-12)}]
        set current [expr {$t < 10e-9 ? 0.0 : 100e-6 * (1 - exp(-($t - 10e-9) / 20e-9))}]
        puts $f "$t [expr {0.9 + $v}] [expr {0.9 - $v}] $enable $current"
    }
    close $f
    return $path
}

test startup-measure-1 {a 5% error decaying with 50 ns settles to 0.5% about 115 ns after start} -body {
    set figures [startup::measure [startup_run startup_a.txt]]
    set ns [dict get $figures startup_ns]
    list [expr {$ns > 200 && $ns < 212}] [format %.3f [dict get $figures startup_ghz]]
} -result {1 4.000}

test startup-measure-2 {bias current with 20 ns time constant settles to 1% in 92 ns} -body {
    set figures [startup::measure [startup_run startup_a.txt]]
    expr {abs([dict get $figures bias_settle_ns] - 92.1) < 0.5}
} -result 1

test startup-measure-3 {a late frequency excursion moves the start-up time past it} -body {
    set figures [startup::measure [startup_run startup_b.txt jump 0.02 jump_time 300e-9]]
    expr {[dict get $figures startup_ns] > 310}
} -result 1

test startup-measure-4 {a dead oscillator fails} -body {
    startup::measure [startup_run startup_c.txt start 1]
} -returnCodes error -match glob -result {*not running}

test startup-measure-5 {a frequency still moving at the end fails} -body {
    startup::measure [startup_run startup_d.txt tau 400e-9]
} -returnCodes error -match glob -result {*still moving*}

test startup-measure-6 {a missing or garbled run fails} -body {
    set garbled [makeFile "time v(tp) v(tn) v(en) i(vprobe)\n0 0.9 0.9 0\n" [pid]_startup_e.txt]
    list [catch {startup::measure /nonexistent/startup.txt}] [catch {startup::measure $garbled}]
} -result {1 1}

removeFile [pid]_startup_a.txt
removeFile [pid]_startup_b.txt
removeFile [pid]_startup_c.txt
removeFile [pid]_startup_d.txt
removeFile [pid]_startup_e.txt
