source [file join $::root lib startup_measure.tcl]

# Oscillator that starts at start with a frequency error of error0 decaying with tau,
# and an optional step of the frequency by jump at jump_time. The enable edge is at 10 ns
# and the bias current rises with a 20 ns time constant from it. The tail-off pulse from
# off to on stops the oscillator, which starts again at on + restart with error1 decaying
# with tau1 and amplitude amplitude1. The divide-by-2 output toggles on each rising zero
# crossing, and skips two toggles from skip_time when given. The frequency ramps by slope a
# second over the last 30 ns before off, and the restart's amplitude is burst for 10 ns from
# burst_time.
proc startup_run {name args} {
    array set o {final 4e9 start 100e-9 error0 0.05 tau 50e-9 span 900e-9 step 20e-12 jump 0 jump_time 0
        off 500e-9 on 700e-9 restart 10e-9 error1 -0.03 tau1 20e-9 amplitude 0.4 amplitude1 0.45 skip_time 0
        slope 0 burst_time 0 burst 0.6}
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
            if {$t > $o(off) - 30e-9} {
                set frequency [expr {$frequency * (1 + $o(slope) * ($t - $o(off) + 30e-9))}]
            }
            set phase [expr {$phase + 2 * acos(-1) * $frequency * $o(step)}]
            set amplitude $o(amplitude)
        } elseif {$t >= $o(on) + $o(restart)} {
            set x [expr {$t - $o(on) - $o(restart)}]
            set frequency [expr {$o(final) * (1 - $o(error1) * exp(-$x / $o(tau1)))}]
            set phase [expr {$phase + 2 * acos(-1) * $frequency * $o(step)}]
            set amplitude $o(amplitude1)
            if {$o(burst_time) > 0 && $t >= $o(burst_time) && $t < $o(burst_time) + 10e-9} {
                set amplitude $o(burst)
            }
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

test startup-measure-13 {a part that ran out of checkpoints fails, a settled one gives its record} -body {
    set folder [makeDirectory [pid]_startup_folder]
    set empty [catch {startup::part_record $folder start} message_empty]
    close [open [file join $folder start.txt] w]
    set settled [file tail [startup::part_record $folder start]]
    close [open [file join $folder start_unsettled.txt] w]
    set unsettled [catch {startup::part_record $folder start} message]
    removeDirectory [pid]_startup_folder
    list $empty $settled $unsettled $message
} -result {1 start.txt 1 {startup: the start part did not settle within its checkpoints}}

test startup-measure-14 {parts are joined end to end, each shifted by the end of the ones before} -body {
    set first [makeFile " time v(tp)\n 1e-14 1.0\n 1e-09 1.1\n 3e-09 1.2\n" [pid]_part_a.txt]
    set second [makeFile " time v(tp)\n 1e-14 2.0\n 1e-09 2.1\n" [pid]_part_b.txt]
    set target [file join [temporaryDirectory] [pid]_joined.txt]
    set ends [startup::join_parts [list $first $second] $target]
    set data [wave::read $target]
    set swapped [startup::join_parts [list $second $first] $target]
    set scaled [lmap t [wave::column $data time] {format %.5f [expr {$t * 1e9}]}]
    list [lmap t $ends {expr {$t * 1e9}}] $scaled [wave::column $data v(tp)] \
        [lmap t $swapped {expr {$t * 1e9}}]
} -result {{3.0 4.0} {0.00001 1.00000 3.00000 3.00001 4.00000} {1.0 1.1 1.2 2.0 2.1} {1.0 4.0}}

test startup-measure-15 {a missing part, other vectors or a repeated time fail the join} -body {
    set first [makeFile " time v(tp)\n 1e-14 1.0\n 1e-09 1.1\n 3e-09 1.2\n" [pid]_part_a.txt]
    set other [makeFile " time v(tn)\n 1e-14 2.0\n 1e-09 2.1\n" [pid]_part_c.txt]
    set repeated [makeFile " time v(tp)\n 1e-14 2.0\n 1e-09 2.1\n 1e-09 2.2\n" [pid]_part_d.txt]
    set target [file join [temporaryDirectory] [pid]_joined.txt]
    lmap parts [list [list $first /nonexistent/part.txt] [list $first $other] [list $first $repeated]] {
        catch {startup::join_parts $parts $target}
    }
} -result {1 1 1}

test startup-measure-16 {a saved state gives its time and .ic lines, and must hold the nodes asked for} -body {
    set text "* Intermediate Transient Solution\n* Recorded at simulation time: 3.2002e-08\n"
    append text ".ic v(tp) = 1.79998\n.ic v(xvco.xswing.vz) = 0.412\n"
    set path [makeFile $text [pid]_state.ic]
    lassign [startup::state $path {tp xvco.xswing.vz}] time lines
    list $time [llength [split $lines \n]] [lindex [split $lines \n] 1] \
        [catch {startup::state $path {tp tn}} message] $message
} -result {3.2002e-08 2 {.ic v(xvco.xswing.vz) = 0.412} 1 {startup: * holds no tn}} -match glob

test startup-measure-17 {a saved state without its time, with a garbled value or not there fails} -body {
    set untimed [makeFile ".ic v(tp) = 1.8\n" [pid]_state_a.ic]
    set garbled [makeFile "* Recorded at simulation time: 1e-08\n.ic v(tp) = 1.8x\n" [pid]_state_b.ic]
    lmap path [list $untimed $garbled /nonexistent/state.ic] {catch {startup::state $path tp}}
} -result {1 1 1}

test startup-measure-18 {a value echoed into a log is read by its exact name} -body {
    set log "startup: i(l.xvco.xcoil.lp) = -0.0372695\nstartup: i(l.xvco.xcoil.ln) = 0.0187674\n"
    list [startup::logged $log i(l.xvco.xcoil.ln)] [startup::logged $log i(l.xvco.xcoil.lp)] \
        [catch {startup::logged $log i(l.xvco.xcoil.lq)}] \
        [catch {startup::logged "startup: i(l.xvco.xcoil.lp) = nan0\n" i(l.xvco.xcoil.lp)}]
} -result {0.0187674 -0.0372695 1 1}

test startup-measure-19 {the frequency is read over the last 25 ns, its halves within 0.025%} -body {
    # 1.2e4 and 3.2e4 a second part the halves by 0.015 and 0.04%
    set slow [startup::measure [startup_run startup_j.txt slope 1.2e4]]
    set fast [catch {startup::measure [startup_run startup_k.txt slope 3.2e4]} message]
    list [format %.4f [dict get $slow startup_ghz]] $fast $message
} -result {4.0008 1 {startup: the frequency is still moving in the last 25.0 ns}}

test startup-measure-20 {the swing after the restart is read over the last 25 ns} -body {
    set early [startup::measure [startup_run startup_l.txt burst_time 855e-9]]
    set late [startup::measure [startup_run startup_m.txt burst_time 880e-9]]
    list [format %.2f [dict get $early restart_swing_v]] [format %.2f [dict get $late restart_swing_v]] \
        [format %.2f [dict get $late swing_v]]
} -result {0.90 1.20 0.80}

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
removeFile [pid]_startup_j.txt
removeFile [pid]_startup_k.txt
removeFile [pid]_startup_l.txt
removeFile [pid]_startup_m.txt
removeFile [pid]_part_a.txt
removeFile [pid]_part_b.txt
removeFile [pid]_part_c.txt
removeFile [pid]_part_d.txt
removeFile [pid]_state.ic
removeFile [pid]_state_a.ic
removeFile [pid]_state_b.ic
file delete [file join [temporaryDirectory] [pid]_joined.txt]
