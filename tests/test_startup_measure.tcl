source [file join $::root lib startup_measure.tcl]

# Oscillator that starts at start with a frequency error of error0 decaying with tau,
# and an optional step of the frequency by jump at jump_time. The enable edge is at 10 ns
# and the bias current rises with a 20 ns time constant from it. The tail-off pulse from
# off to on stops the oscillator, which starts again at on + restart with error1 decaying
# with tau1 and amplitude amplitude1. The divide-by-2 output toggles on each rising zero
# crossing, and skips two toggles from skip_time when given.
proc startup_run {name args} {
    array set o {final 4e9 start 100e-9 error0 0.05 tau 50e-9 span 900e-9 step 20e-12 jump 0 jump_time 0
        off 500e-9 on 700e-9 restart 10e-9 error1 -0.03 tau1 20e-9 amplitude 0.4 amplitude1 0.45 skip_time 0}
    array set o $args
    set path [makeFile {} [pid]_$name]
    set f [open $path w]
    puts $f "time v(tp) v(tn) v(en) i(vprobe) v(off) v(div_out)"
    set phase 0.0
    set divided 0.0
    set previous 0.0
    set skipped 0
    set n [expr {int($o(span) / $o(step))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $o(step)}]
        set amplitude 0.0
        if {$t >= $o(start) && $t < $o(off)} {
            set x [expr {$t - $o(start)}]
            set frequency [expr {$o(final) * (1 - $o(error0) * exp(-$x / $o(tau)))}]
            if {$o(jump_time) > 0 && $t >= $o(jump_time) && $t < $o(jump_time) + 20e-9} {
                set frequency [expr {$frequency * (1 + $o(jump))}]
            }
            set phase [expr {$phase + 2 * acos(-1) * $frequency * $o(step)}]
            set amplitude $o(amplitude)
        } elseif {$t >= $o(on) + $o(restart)} {
            set x [expr {$t - $o(on) - $o(restart)}]
            set frequency [expr {$o(final) * (1 - $o(error1) * exp(-$x / $o(tau1)))}]
            set phase [expr {$phase + 2 * acos(-1) * $frequency * $o(step)}]
            set amplitude $o(amplitude1)
        }
        set v [expr {$amplitude * sin($phase)}]
        if {$previous < 0 && $v >= 0} {
            if {$o(skip_time) > 0 && $t >= $o(skip_time) && $skipped < 2} {
                incr skipped
            } else {
                set divided [expr {1.8 - $divided}]
            }
        }
        set previous $v
        set enable [expr {$t < 10e-9 ? 0.0 : min(1.8, 1.8 * ($t - 10e-9) / 100e-12)}]
        set current [expr {$t < 10e-9 ? 0.0 : 100e-6 * (1 - exp(-($t - 10e-9) / 20e-9))}]
        set gate [expr {$t >= $o(off) && $t < $o(on) ? 1.8 : 0.0}]
        puts $f "$t [expr {0.9 + $v}] [expr {0.9 - $v}] $enable $current $gate $divided"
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

test startup-measure-7 {the restart is timed from the end of the pulse, with its own swing} -body {
    set figures [startup::measure [startup_run startup_a.txt]]
    list [expr {[dict get $figures restart_ns] > 45 && [dict get $figures restart_ns] < 60}] \
        [format %.2f [dict get $figures swing_v]] [format %.2f [dict get $figures restart_swing_v]] \
        [format %.3f [dict get $figures restart_ghz]]
} -result {1 0.80 0.90 4.000}

test startup-measure-8 {a clean divide-by-2 counts right after both starts} -body {
    set figures [startup::measure [startup_run startup_a.txt]]
    list [dict get $figures divider_errors] [dict get $figures restart_divider_errors]
} -result {0 0}

test startup-measure-9 {a skipped divider edge counts in its own window only} -body {
    set early [startup::measure [startup_run startup_f.txt skip_time 480e-9]]
    set late [startup::measure [startup_run startup_g.txt skip_time 880e-9]]
    list [expr {[dict get $early divider_errors] > 0}] [dict get $early restart_divider_errors] \
        [dict get $late divider_errors] [expr {[dict get $late restart_divider_errors] > 0}]
} -result {1 0 0 1}

test startup-measure-10 {an oscillator that never starts again after the pulse fails} -body {
    startup::measure [startup_run startup_h.txt restart 1]
} -returnCodes error -match glob -result {*not running}

test startup-measure-11 {a run without its tail-off pulse fails} -body {
    set path [startup_run startup_i.txt off 1 on 1]
    startup::measure $path
} -returnCodes error -match glob -result {*pulse*}

test startup-measure-12 {cycles from each event to the end of its part, at 4 GHz} -body {
    set figures [startup::measure [startup_run startup_a.txt]]
    set start [expr {(500 - 10 - [dict get $figures startup_ns]) * 4}]
    set restart [expr {(900 - 700 - [dict get $figures restart_ns]) * 4}]
    list [expr {abs([dict get $figures startup_cycles_after] - $start) < 2}] \
        [expr {abs([dict get $figures restart_cycles_after] - $restart) < 2}] \
        [expr {[dict get $figures startup_cycles_after] > [dict get $figures restart_cycles_after]}]
} -result {1 1 1}

test startup-measure-13 {a deck that ran out of checkpoints fails, a settled one gives its record} -body {
    set folder [makeDirectory [pid]_startup_folder]
    set empty [catch {startup::record $folder} message_empty]
    close [open [file join $folder startup.txt] w]
    set settled [file tail [startup::record $folder]]
    close [open [file join $folder startup_unsettled.txt] w]
    set unsettled [catch {startup::record $folder} message]
    removeDirectory [pid]_startup_folder
    list $empty $settled $unsettled $message
} -result {1 startup.txt 1 {startup: a part did not settle within the deck's checkpoints}}

test startup-measure-6 {a missing or garbled run fails} -body {
    set garbled [makeFile "time v(tp) v(tn) v(en) i(vprobe) v(off) v(div_out)\n0 0.9 0.9 0 0 0\n" [pid]_startup_e.txt]
    list [catch {startup::measure /nonexistent/startup.txt}] [catch {startup::measure $garbled}]
} -result {1 1}

removeFile [pid]_startup_a.txt
removeFile [pid]_startup_b.txt
removeFile [pid]_startup_c.txt
removeFile [pid]_startup_d.txt
removeFile [pid]_startup_e.txt
removeFile [pid]_startup_f.txt
removeFile [pid]_startup_g.txt
removeFile [pid]_startup_h.txt
removeFile [pid]_startup_i.txt
