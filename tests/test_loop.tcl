source [file join $::root lib loop_measure.tcl]

proc ramp {from to points} {
    set values {}
    for {set i 0} {$i <= $points} {incr i} {
        lappend values [expr {$from + ($to - $from) * $i / double($points)}]
    }
    return $values
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# FITS

test loop-polyfit-1 {a cubic through five points comes back exactly} -body {
    set xs {-0.5 -0.25 0 0.25 0.5}
    set ys [lmap x $xs {expr {4.0e9 + 160e6 * $x - 30e6 * $x * $x + 12e6 * $x * $x * $x}}]
    lassign [loop::polyfit $xs $ys 3] c0 c1 c2 c3
    list [close_to $c0 4.0e9 1] [close_to $c1 160e6 1] [close_to $c2 -30e6 1] [close_to $c3 12e6 1]
} -result {1 1 1 1}

test loop-polyfit-2 {too few points for the order fail} -body {
    loop::polyfit {0 1 2} {1 2 3} 3
} -returnCodes error -match glob -result {*cannot fit order 3}

test loop-polyfit-3 {a garbled point fails} -body {
    loop::polyfit {0 1 x 3} {1 2 3 4} 1
} -returnCodes error -match glob -result {*'x', not a number}

test loop-solve-1 {the lock voltage of a rising fit} -body {
    set v [loop::solve {3.9e9 200e6} 0.9 4.0e9 0.4 1.4]
    close_to $v 1.4 1e-9
} -result 1

test loop-solve-2 {a target outside the fit's reach fails} -body {
    loop::solve {3.9e9 100e6} 0.9 4.0e9 0.4 1.4
} -returnCodes error -match glob -result {*does not reach*}

# EDGES AND DELAYS

test loop-chain-1 {stage delays add up} -body {
    set input {0 1e-9 2e-9 3e-9}
    set middle [lmap t $input {expr {$t + 100e-12}}]
    set output [lmap t $middle {expr {$t + 250e-12}}]
    close_to [loop::chain_delay [list $input $middle $output]] 350e-12 1e-15
} -result 1

test loop-chain-2 {an output with no input before it is skipped, none at all fails} -body {
    loop::chain_delay [list {5e-9 6e-9} {1e-9 2e-9}]
} -returnCodes error -match glob -result {*no stage output follows*}

test loop-errors-1 {FB lagging REF gives a positive error, leading a negative one} -body {
    set ref {1e-9 5e-9 9e-9}
    set lag [loop::phase_errors $ref {1.25e-9 5.25e-9 9.25e-9} 4e-9]
    set lead [loop::phase_errors $ref {0.9e-9 4.9e-9 8.9e-9} 4e-9]
    list [lmap p $lag {format %.0f [expr {[lindex $p 1] * 1e12}]}] [lmap p $lead {format %.0f [expr {[lindex $p 1] * 1e12}]}]
} -result {{250 250 250} {-100 -100 -100}}

test loop-errors-2 {REF edges with no FB edge near them are left out} -body {
    llength [loop::phase_errors {1e-9 5e-9 9e-9 13e-9} {1.1e-9 5.1e-9} 4e-9]
} -result 2

test loop-ratio-1 {16 oscillator cycles a reference cycle read 0 ppm, a 1e-3 offset 1000 ppm} -body {
    set reference [ramp 0 40e-9 10]
    set exact [ramp 0 40e-9 160]
    set fast [ramp 0 [expr {40e-9 / 1.001}] 160]
    list [format %.1f [loop::ratio_ppm $exact $reference 16 0 40e-9]] \
        [format %.0f [loop::ratio_ppm [lmap t $fast {expr {$t}}] $reference 16 0 [expr {40e-9 / 1.001}]]]
} -result {0.0 1000}

# SETTLING AND AGREEMENT

test loop-settle-1 {a decaying error settles where it enters the tolerance} -body {
    set times [ramp 0 10e-6 10000]
    set values [lmap t $times {expr {1e-9 * exp(-$t / 1e-6) + 5e-12}}]
    lassign [loop::settle_time $times $values 10e-12 1e-6] settle final
    # 1 ns e^(-t/1 us) = 10 ps at t = ln(100) us
    list [close_to $settle [expr {log(100) * 1e-6}] 20e-9] [close_to $final 5e-12 1e-13]
} -result {1 1}

test loop-settle-2 {an error that never settles reports the end of its run} -body {
    set times [ramp 0 10e-6 1000]
    set values [lmap t $times {expr {20e-12 * sin(2 * acos(-1) * $t / 1e-6)}}]
    lassign [loop::settle_time $times $values 10e-12 1e-6] settle
    expr {$settle > 9.5e-6}
} -result 1

test loop-agreement-1 {the largest difference counts, whichever list holds it} -body {
    set transistor {250e-12 200e-12 150e-12}
    set model {250e-12 180e-12 160e-12}
    list [format %.1f [loop::agreement_pct $transistor $model 250e-12]] [format %.1f [loop::agreement_pct $model $transistor 250e-12]]
} -result {8.0 8.0}

test loop-agreement-2 {lists of unequal length fail} -body {
    loop::agreement_pct {1 2 3} {1 2} 250e-12
} -returnCodes error -match glob -result {*3 cycles against 2}

test loop-start-1 {a fast oscillator starts lower, by the error over the gain} -body {
    # 1 MHz fast at 217 MHz/V is 4.608 mV too high
    list [format %.5f [loop::start_vctrl 0.8313 4001e6 4000e6 217e6]] [format %.5f [loop::start_vctrl 0.8313 3999e6 4000e6 217e6]]
} -result {0.82669 0.83591}

test loop-start-2 {a falling or missing gain fails} -body {
    list [catch {loop::start_vctrl 0.8 4001e6 4000e6 -217e6}] [catch {loop::start_vctrl 0.8 4001e6 4000e6 {}}] \
        [catch {loop::start_vctrl 0.8 x 4000e6 217e6}]
} -result {1 1 1}

test loop-response-1 {the twin comes off cycle by cycle, with its sign} -body {
    lmap e [loop::response {250e-12 160e-12 -90e-12} {-10e-12 -20e-12 -30e-12}] {format %.0f [expr {$e * 1e12}]}
} -result {260 180 -60}

test loop-response-2 {unequal, empty or garbled runs fail} -body {
    list [catch {loop::response {1 2 3} {1 2}}] [catch {loop::response {} {}}] [catch {loop::response {1 y} {1 2}}]
} -result {1 1 1}

test loop-mean-1 {a window outside the run fails} -body {
    loop::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the run}

test loop-mean-2 {the time-weighted mean of a ramp} -body {
    close_to [loop::mean {0 1 2 4} {0 1 2 4} 1 3] 2.0 1e-12
} -result 1

test loop-correction-1 {a rise corrects a lagging FB only with a rising gain} -body {
    list [loop::correction_ok 0.01 160e6 250e-12] [loop::correction_ok -0.01 160e6 250e-12] \
        [loop::correction_ok 0.01 -160e6 250e-12] [loop::correction_ok -0.01 160e6 -250e-12] [loop::correction_ok 0 160e6 250e-12]
} -result {1 0 0 1 0}

# OSCILLATOR LAG

proc lag_samples {direct lag at} {
    set times {}
    set values {}
    for {set k 0} {$k < 400} {incr k} {
        set t [expr {$k * 0.25e-9}]
        lappend times $t
        if {$t < $at} {
            lappend values 4.0e9
        } else {
            lappend values [expr {4.0e9 + 20e6 * (1 - (1 - $direct) * exp(-($t - $at) / $lag))}]
        }
    }
    return [list $times $values]
}

test loop-lag-1 {a known direct share and lag come back, rising and falling} -body {
    lassign [lag_samples 0.4 4e-9 20e-9] times values
    lassign [loop::lag_fit $times $values 20e-9 2e-9 12e-9] direct lag start final
    set falling [lmap v $values {expr {8.0e9 - $v}}]
    lassign [loop::lag_fit $times $falling 20e-9 2e-9 12e-9] direct_falling lag_falling
    list [close_to $direct 0.4 0.03] [close_to $lag 4e-9 0.1e-9] [close_to $final 4.02e9 0.1e6] \
        [close_to $direct_falling 0.4 0.03] [close_to $lag_falling 4e-9 0.1e-9]
} -result {1 1 1 1 1}

test loop-lag-2 {a flat step, windows beyond the run or no samples fail} -body {
    lassign [lag_samples 0.4 4e-9 20e-9] times values
    list [catch {loop::lag_fit $times [lmap v $values {expr {4e9}}] 20e-9 2e-9 12e-9}] \
        [catch {loop::lag_fit $times $values 20e-9 2e-9 40e-9}] [catch {loop::lag_fit {} {} 20e-9 2e-9 12e-9}]
} -result {1 1 1}

# PUMP FIT

# A pump of 300 uA up and 250 uA down with a 40 ps error and 5 fC in lock: settle cycles 0 to 9,
# lead of 200 ps from 10 to 14, settle 15 to 19, lag of 200 ps from 20 to 24.
proc pump_run {up down {lead 200e-12}} {
    set errors {}
    set charges {}
    for {set k 0} {$k < 25} {incr k} {
        set offset [expr {$k >= 10 && $k < 15 ? $lead : ($k >= 20 ? -200e-12 : 0.0)}]
        dict set errors $k [expr {40e-12 + $offset}]
        set current [expr {$offset > 0 ? $up : $down}]
        dict set charges $k [expr {5e-15 + $current * $offset}]
    }
    return [list $errors $charges]
}

test loop-pump-fit-1 {unequal up and down currents come back each on its own side} -body {
    lassign [pump_run 300e-6 250e-6] errors charges
    set fit [loop::pump_fit $errors $charges 10 20 5]
    list [close_to [dict get $fit up] 300e-6 1e-9] [close_to [dict get $fit down] 250e-6 1e-9] \
        [close_to [dict get $fit lead_error] 200e-12 1e-15] [close_to [dict get $fit lag_error] 200e-12 1e-15]
} -result {1 1 1 1}

test loop-pump-fit-9 {the settled error and charge come back} -body {
    lassign [pump_run 300e-6 250e-6] errors charges
    set fit [loop::pump_fit $errors $charges 10 20 5]
    list [close_to [dict get $fit settled_error] 40e-12 1e-15] [close_to [dict get $fit settled_charge] 5e-15 1e-20]
} -result {1 1}

test loop-pump-fit-2 {the same currents in the other order} -body {
    lassign [pump_run 250e-6 300e-6] errors charges
    set fit [loop::pump_fit $errors $charges 10 20 5]
    list [close_to [dict get $fit up] 250e-6 1e-9] [close_to [dict get $fit down] 300e-6 1e-9]
} -result {1 1}

test loop-pump-fit-3 {a half-sized lead halves its error and keeps its gain} -body {
    lassign [pump_run 300e-6 250e-6 100e-12] errors charges
    set fit [loop::pump_fit $errors $charges 10 20 5]
    list [close_to [dict get $fit up] 300e-6 1e-9] [close_to [dict get $fit lead_error] 100e-12 1e-15]
} -result {1 1}

test loop-pump-fit-4 {a missing cycle fails} -body {
    lassign [pump_run 300e-6 250e-6] errors charges
    loop::pump_fit $errors [dict remove $charges 12] 10 20 5
} -returnCodes error -match glob -result {*no charges value in cycle 12}

test loop-pump-fit-5 {a garbled value fails} -body {
    lassign [pump_run 300e-6 250e-6] errors charges
    loop::pump_fit [dict replace $errors 21 nan?] $charges 10 20 5
} -returnCodes error -match glob -result {*pump errors*}

test loop-pump-fit-6 {spans that overlap fail} -body {
    lassign [pump_run 300e-6 250e-6] errors charges
    loop::pump_fit $errors $charges 10 14 5
} -returnCodes error -match glob -result {*do not fit*}

test loop-pump-fit-7 {a train read cycle by cycle: the first and the last cycle of each span alone} -body {
    # the lead gives 280 uA in its first cycle and 300 uA after, the lag 240 then 250 uA
    set errors {}
    set charges {}
    for {set k 0} {$k < 25} {incr k} {
        set offset [expr {$k >= 10 && $k < 15 ? 200e-12 : ($k >= 20 ? -200e-12 : 0.0)}]
        dict set errors $k [expr {40e-12 + $offset}]
        set current [expr {$offset > 0 ? ($k == 10 ? 280e-6 : 300e-6) : ($k == 20 ? 240e-6 : 250e-6)}]
        dict set charges $k [expr {5e-15 + $current * $offset}]
    }
    set first [loop::pump_fit $errors $charges 10 20 1]
    set last [loop::pump_fit $errors $charges 10 20 1 4]
    list [close_to [dict get $first up] 280e-6 1e-9] [close_to [dict get $first down] 240e-6 1e-9] \
        [close_to [dict get $last up] 300e-6 1e-9] [close_to [dict get $last down] 250e-6 1e-9]
} -result {1 1 1 1}

test loop-pump-fit-8 {a skip past the lead span fails} -body {
    lassign [pump_run 300e-6 250e-6] errors charges
    loop::pump_fit $errors $charges 10 20 1 8
} -returnCodes error -match glob -result {*do not fit*}

# LOCK ERROR

test loop-lock-error-1 {a settled charge above zero puts lock at a smaller error, through the down gain} -body {
    # 40 ps and +5 fC settled, 300 uA up and 250 uA down: 5 fC / 250 uA = 20 ps below
    close_to [loop::lock_error 40e-12 5e-15 300e-6 250e-6] 20e-12 1e-16
} -result 1

test loop-lock-error-2 {a settled charge below zero puts lock at a larger error, through the up gain} -body {
    # -6 fC with 300 uA up: 20 ps above
    close_to [loop::lock_error 40e-12 -6e-15 300e-6 250e-6] 60e-12 1e-16
} -result 1

test loop-lock-error-3 {the gains in the other order change the step on each side} -body {
    list [close_to [loop::lock_error 40e-12 5e-15 250e-6 300e-6] [expr {40e-12 - 5e-15 / 300e-6}] 1e-16] \
        [close_to [loop::lock_error 40e-12 -6e-15 250e-6 300e-6] 64e-12 1e-16]
} -result {1 1}

test loop-lock-error-4 {a gain of zero on the side needed fails} -body {
    loop::lock_error 40e-12 5e-15 300e-6 0
} -returnCodes error -match glob -result {*has no lock}

test loop-lock-error-5 {a garbled charge fails} -body {
    loop::lock_error 40e-12 fC 300e-6 250e-6
} -returnCodes error -match glob -result {*'fC', not a number}

# PUMP KNEE

# Chords from lock of a pump with gain lock up to knee and far beyond, at an error x.
proc chord {lock far knee x} {
    expr {($lock * min($knee, $x) + $far * max($x - $knee, 0.0)) / $x}
}

test loop-pump-knee-1 {a gain at lock above the far gain comes back with its knee} -body {
    # 450 uA to 40 ps and 300 uA beyond: chords 360 uA at 100 ps and 324 uA at 250 ps
    lassign [loop::pump_knee 450e-6 [chord 450e-6 300e-6 40e-12 100e-12] 100e-12 [chord 450e-6 300e-6 40e-12 250e-12] 250e-12] far knee
    list [close_to $far 300e-6 1e-12] [close_to $knee 40e-12 1e-18]
} -result {1 1}

test loop-pump-knee-2 {a gain at lock below the far gain, the other order} -body {
    lassign [loop::pump_knee 250e-6 [chord 250e-6 300e-6 60e-12 100e-12] 100e-12 [chord 250e-6 300e-6 60e-12 250e-12] 250e-12] far knee
    list [close_to $far 300e-6 1e-12] [close_to $knee 60e-12 1e-18]
} -result {1 1}

test loop-pump-knee-3 {a knee past the first chord is held there} -body {
    # chords that put the knee at 150 ps, past the first chord at 100 ps
    lassign [loop::pump_knee 450e-6 450e-6 100e-12 [chord 450e-6 300e-6 150e-12 250e-12] 250e-12] far knee
    close_to $knee 100e-12 1e-18
} -result 1

test loop-pump-knee-4 {equal gains have no knee} -body {
    loop::pump_knee 300e-6 300e-6 100e-12 300e-6 250e-12
} -result {0.0003 0.0}

test loop-pump-knee-5 {chords in the wrong order fail} -body {
    loop::pump_knee 450e-6 360e-6 250e-12 324e-6 100e-12
} -returnCodes error -match glob -result {*rising order}

test loop-pump-knee-6 {a garbled chord fails} -body {
    loop::pump_knee 450e-6 uA 100e-12 324e-6 250e-12
} -returnCodes error -match glob -result {*'uA', not a number}

# PUMP TURN-ON

test loop-turn-on-1 {the larger up current starts later so that both pulses carry equal charge} -body {
    # 400 uA up and 300 uA down in 200 ps: up starts 50 ps late, 400 * 150 = 300 * 200
    lassign [loop::turn_on_delays 400e-6 300e-6 200e-12] up down
    list [close_to $up 50e-12 1e-18] [close_to $down 0 0] [close_to [expr {400e-6 * (200e-12 - $up)}] [expr {300e-6 * 200e-12}] 1e-24]
} -result {1 1 1}

test loop-turn-on-2 {the same currents in the other order delay the down side} -body {
    lassign [loop::turn_on_delays 300e-6 400e-6 200e-12] up down
    list [close_to $up 0 0] [close_to $down 50e-12 1e-18]
} -result {1 1}

test loop-turn-on-3 {equal currents start at once} -body {
    loop::turn_on_delays 300e-6 300e-6 200e-12
} -result {0.0 0.0}

test loop-turn-on-4 {a current of zero fails} -body {
    loop::turn_on_delays 0 300e-6 200e-12
} -returnCodes error -match glob -result {*currents of 0 and*}

test loop-turn-on-5 {a garbled width fails} -body {
    loop::turn_on_delays 300e-6 300e-6 ps
} -returnCodes error -match glob -result {*'ps', not a number}

# SLICE CAPACITANCE

# Spread of +3 uA and -3 uA runs on a capacitance high at once and slow more behind a lag of 18 ns,
# at 1 to 19 ns after the step.
proc slice_spread {high slow {lag 18e-9}} {
    set low [expr {$high + $slow}]
    set r [expr {$high / $low}]
    set ages {}
    set spreads {}
    for {set k 1} {$k <= 19} {incr k} {
        set u [expr {$k * 1e-9}]
        lappend ages $u
        lappend spreads [expr {2 * 3e-6 / $low * ($u + (1 - $r) * $lag * (1 - exp(-$u / ($r * $lag))))}]
    }
    return [list $ages $spreads]
}

test loop-slice-1 {a fast and a slow capacitance come back, in either proportion} -body {
    set result {}
    foreach {high slow} {1.2e-12 0.3e-12 0.5e-12 0.9e-12} {
        lassign [slice_spread $high $slow] ages spreads
        set fit [loop::slice_fit $ages $spreads 3e-6 18e-9]
        lappend result [close_to [dict get $fit high] $high 0.005e-12] [close_to [dict get $fit slow] $slow 0.005e-12]
    }
    set result
} -result {1 1 1 1}

test loop-slice-2 {the same spread read with the lag halved or doubled splits otherwise} -body {
    lassign [slice_spread 1.2e-12 0.3e-12] ages spreads
    set result {}
    foreach lag {9e-9 36e-9} {
        lappend result [close_to [dict get [loop::slice_fit $ages $spreads 3e-6 $lag] slow] 0.3e-12 0.03e-12]
    }
    set result
} -result {0 0}

test loop-slice-3 {a straight spread, a falling one, or garbled samples fail} -body {
    set ages {1e-9 2e-9 3e-9 4e-9 5e-9}
    list [catch {loop::slice_fit $ages [lmap u $ages {expr {$u * 6e-6 / 1e-12}}] 3e-6 18e-9}] \
        [catch {loop::slice_fit $ages [lmap u $ages {expr {-$u * 6e-6 / 1e-12}}] 3e-6 18e-9}] \
        [catch {loop::slice_fit $ages {1 2 x 4 5} 3e-6 18e-9}] \
        [catch {loop::slice_fit {0 1e-9 2e-9 3e-9} {0 1 2 3} 3e-6 18e-9}]
} -result {1 1 1 1}

# SCALED TUNING

test loop-scaled-1 {a band that is an offset and scaled copy of the shape comes back exactly} -body {
    set shape {4.0e9 205e6 -30e6 40e6}
    set xs {-0.5 0 0.5}
    set ys [lmap x $xs {expr {-0.08e9 + 0.9 * [loop::polyval $shape $x]}}]
    lassign [loop::scaled_fit $shape $xs $ys] scaled worst
    list [close_to [lindex $scaled 0] [expr {-0.08e9 + 0.9 * 4.0e9}] 1] [close_to [lindex $scaled 1] [expr {0.9 * 205e6}] 1e-3] \
        [close_to [lindex $scaled 3] [expr {0.9 * 40e6}] 1e-3] [close_to $worst 0 1e-3]
} -result {1 1 1 1}

test loop-scaled-2 {a band of another shape leaves a residual} -body {
    set shape {4.0e9 205e6 -30e6 40e6}
    set xs {-0.5 0 0.5}
    set ys [lmap x $xs {expr {[loop::polyval $shape $x] + 5e6 * ($x == 0)}}]
    lassign [loop::scaled_fit $shape $xs $ys] scaled worst
    expr {$worst > 2e6}
} -result 1

test loop-scaled-3 {one point, unequal lists or a garbled value fail} -body {
    list [catch {loop::scaled_fit {4e9 2e8} {0} {4e9}}] [catch {loop::scaled_fit {4e9 2e8} {0 1} {4e9}}] \
        [catch {loop::scaled_fit {4e9 2e8} {0 x} {4e9 4.1e9}}]
} -result {1 1 1}

# RUN READING

test loop-cycles-1 {cycle frequencies at midpoints of unequal cycles} -body {
    lassign [loop::cycle_frequencies {0 1e-9 3e-9}] times frequencies
    list [close_to [lindex $times 0] 0.5e-9 1e-21] [close_to [lindex $times 1] 2e-9 1e-21] \
        [close_to [lindex $frequencies 0] 1e9 1] [close_to [lindex $frequencies 1] 0.5e9 1]
} -result {1 1 1 1}

test loop-cycles-2 {edges that do not rise fail} -body {
    loop::cycle_frequencies {0 2e-9 1e-9}
} -returnCodes error -match glob -result {*do not rise}

test loop-cycles-3 {a single edge or a garbled one fails} -body {
    list [catch {loop::cycle_frequencies {1e-9}}] [catch {loop::cycle_frequencies {0 1e-9x}}]
} -result {1 1}

test loop-moved-1 {the stepped run less its twin, read between twin samples, inside the twin only} -body {
    lassign [loop::moved_against {0 1 2 3} {10 12 14 16} {0.5 2.5} {1 3}] used moved
    list $used [lmap m $moved {format %.2f $m}]
} -result {{1 2} {10.50 11.50}}

test loop-moved-2 {a twin that drops below the run changes the sign} -body {
    lassign [loop::moved_against {1 2} {1 1} {0 3} {4 1}] used moved
    lmap m $moved {format %.2f $m}
} -result {-2.00 -1.00}

test loop-moved-3 {samples all outside the twin, or unequal lists, fail} -body {
    list [catch {loop::moved_against {5 6} {1 1} {0 1} {0 0}} a] $a [catch {loop::moved_against {1 2} {1} {0 3} {0 0}}]
} -match glob -result {1 {*no sample lies inside*} 1}

test loop-spread-cap-1 {1 pF from 3 uA over 10 ns} -body {
    close_to [loop::spread_capacitance 0.01 0.07 3e-6 10e-9] 1e-12 1e-18
} -result 1

test loop-spread-cap-2 {a spread that shrinks (swapped runs) fails} -body {
    loop::spread_capacitance 0.07 0.01 3e-6 10e-9
} -returnCodes error -match glob -result {*moved VCTRL by -0.06 V}

test loop-slope-1 {slope of the last cycles only, both signs} -body {
    set rising [list 50 -20 0 2 4 6]
    set falling [list -50 20 0 -2 -4 -6]
    list [format %.3f [loop::last_slope $rising 4]] [format %.3f [loop::last_slope $falling 4]]
} -result {2.000 -2.000}

test loop-slope-2 {too few cycles or a garbled value fails} -body {
    list [catch {loop::last_slope {1 2} 3}] [catch {loop::last_slope {1 2 x} 3}]
} -result {1 1}

test loop-slope-ppm-1 {FB 4 ps later each 4 ns cycle is a slow oscillator, 1000 ppm} -body {
    list [format %.1f [loop::slope_ppm 4e-12 4e-9]] [format %.1f [loop::slope_ppm -2e-12 4e-9]]
} -result {-1000.0 500.0}

test loop-slope-ppm-2 {a period and slope given the wrong way round, or garbled, fail} -body {
    list [catch {loop::slope_ppm 4e-9 4e-12}] [catch {loop::slope_ppm x 4e-9}] [catch {loop::slope_ppm 1e-12 0}]
} -result {1 1 1}

# Ten cycles: the twin drifts 4 ps a cycle, the step run 6 (the response 2), the model -1.
proc drift_run {} {
    set step {}
    set twin {}
    set model {}
    for {set k 0} {$k < 10} {incr k} {
        lappend twin [expr {10e-12 + 4e-12 * $k}]
        lappend step [expr {100e-12 + 6e-12 * $k}]
        lappend model [expr {50e-12 - 1e-12 * $k}]
    }
    return [list $step $twin $model]
}

test loop-drift-1 {twin and response add up to the step run, each with its own sign} -body {
    lassign [drift_run] step twin model
    set drift [loop::drift_parts $step $twin $model 10 4e-9]
    lmap name {step twin response model} {format %.0f [dict get $drift $name ppm]}
} -result {-1500 -1000 -500 250}

test loop-drift-2 {only the last cycles count} -body {
    lassign [drift_run] step twin model
    set drift [loop::drift_parts [list 900e-12 {*}$step] [list -900e-12 {*}$twin] [list 0 {*}$model] 10 4e-9]
    format %.2f [expr {[dict get $drift twin slope] * 1e12}]
} -result 4.00

test loop-drift-3 {step and twin swapped turn the response over} -body {
    lassign [drift_run] step twin model
    set drift [loop::drift_parts $twin $step $model 10 4e-9]
    format %.0f [dict get $drift response ppm]
} -result 500

test loop-drift-4 {a missing cycle or a garbled value fails} -body {
    lassign [drift_run] step twin model
    list [catch {loop::drift_parts [lrange $step 1 end] $twin $model 10 4e-9}] \
        [catch {loop::drift_parts $step $twin [lrange $model 1 end] 10 4e-9}] \
        [catch {loop::drift_parts $step [lreplace $twin 3 3 x] $model 10 4e-9}]
} -result {1 1 1}

# Pump run of three cycles at 4 ns: REF edges 50 ps after 1, 5 and 9 ns, FB 100 ps late, then 50 ps
# early, then on time, and 10 uA flowing from 5.5 to 6.5 ns only.
proc pump_run {} {
    set times [ramp 0 13e-9 1300]
    set current [lmap t $times {expr {$t >= 5.5e-9 && $t < 6.5e-9 ? 10e-6 : 0.0}}]
    return [list $times $current {1.05e-9 5.05e-9 9.05e-9} {1.15e-9 5.0e-9 9.05e-9}]
}

test loop-pump-cycles-1 {errors with their sign, and the charge in its own cycle} -body {
    lassign [pump_run] times current ref fb
    set cycles [loop::pump_cycles $times $current $ref $fb 1e-9 4e-9 0 2]
    list [lmap k {0 1 2} {format %.0f [expr {[dict get $cycles $k error] * 1e12}]}] \
        [lmap k {0 1 2} {format %.1f [expr {[dict get $cycles $k charge] * 1e15}]}]
} -result {{100 -50 0} {0.0 10.0 0.0}}

test loop-pump-cycles-2 {a missing REF edge fails} -body {
    lassign [pump_run] times current ref fb
    loop::pump_cycles $times $current {1.05e-9 9.05e-9} $fb 1e-9 4e-9 0 2
} -returnCodes error -match glob -result {*no REF edge at the detector in cycle 1}

test loop-pump-cycles-3 {a missing FB edge or a garbled current fails} -body {
    lassign [pump_run] times current ref fb
    list [catch {loop::pump_cycles $times $current $ref {1.15e-9 5.0e-9} 1e-9 4e-9 0 2} a] $a \
        [catch {loop::pump_cycles $times [lreplace $current 3 3 x] $ref $fb 1e-9 4e-9 0 2}]
} -match glob -result {1 {*no FB edge at the detector in cycle 2} 1}

# Tank of 4 GHz before 2 ns and 5 GHz after, VCTRL 0.8 V then 1.0 V.
proc oscillator_run {} {
    set times {}
    set difference {}
    set vctrl {}
    set phase 0.0
    set step 5e-12
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * $step}]
        set f [expr {$t < 2e-9 ? 4e9 : 5e9}]
        lappend times $t
        lappend difference [expr {sin(2 * acos(-1) * $phase + 0.3)}]
        lappend vctrl [expr {$t < 2e-9 ? 0.8 : 1.0}]
        set phase [expr {$phase + $f * $step}]
    }
    return [list $times $difference $vctrl]
}

test loop-oscillator-point-1 {frequency and VCTRL of each window, not the other} -body {
    lassign [oscillator_run] times difference vctrl
    set early [loop::oscillator_point $times $difference $vctrl 0 1.9e-9 5]
    set late [loop::oscillator_point $times $difference $vctrl 2.1e-9 5e-9 5]
    list [close_to [dict get $early f] 4e9 4e6] [close_to [dict get $early vctrl] 0.8 1e-9] \
        [close_to [dict get $late f] 5e9 5e6] [close_to [dict get $late vctrl] 1.0 1e-9]
} -result {1 1 1 1}

test loop-oscillator-point-2 {too few cycles in the window or a garbled sample fails} -body {
    lassign [oscillator_run] times difference vctrl
    list [catch {loop::oscillator_point $times $difference $vctrl 0 1e-9 10} a] $a \
        [catch {loop::oscillator_point $times [lreplace $difference 5 5 x] $vctrl 0 1.9e-9 5}]
} -match glob -result {1 {*gave 4 cycles} 1}

test loop-cycle-errors-1 {the first count cycles only, FB late positive} -body {
    set pairs [loop::cycle_errors {4e-9 8e-9 12e-9} {0.1e-9 3.95e-9 8e-9 12.2e-9} 4e-9 2]
    lmap pair $pairs {list [format %.0f [expr {[lindex $pair 0] * 1e9}]] [format %.0f [expr {[lindex $pair 1] * 1e12}]]}
} -result {{4 -50} {8 0}}

test loop-cycle-errors-2 {fewer cycles than asked fails} -body {
    loop::cycle_errors {4e-9 8e-9} {0.1e-9 4e-9 8e-9} 4e-9 3
} -returnCodes error -match glob -result {*2 detector cycles, not 3}

test loop-handover-1 {the hand-over reads the enable's first rise, VCTRL there and the wrapped error} -body {
    # enable rises through 0.5 V at 37.25 us, 3 ns before the REF edge at 37.253 us; the error
    # drifts by 1 ns every microsecond
    set times {0 37e-6 37.5e-6 38e-6}
    set enable {0 0 1 1}
    set vctrl {0.9 0.9 0.94 0.94}
    set perr {0 9.6 10.1 10.6}
    set h [loop::cold_handover $times $enable $vctrl $perr 1e-9 4e-9]
    list [format %.4g [dict get $h time]] [format %.4f [dict get $h vctrl]] \
        [format %.4g [dict get $h error]] [format %.4g [dict get $h first]]
} -result {3.725e-05 0.9200 1.85e-09 3e-09}

test loop-handover-2 {an error near a whole period wraps to a small lead, and one past half a period to a lag} -body {
    set times {0 1e-6 2e-6}
    set enable {0 1 1}
    set a [loop::cold_handover $times $enable {0.9 0.9 0.9} {7.9 7.9 7.9} 0 4e-9]
    set b [loop::cold_handover $times $enable {0.9 0.9 0.9} {-2.1 -2.1 -2.1} 0 4e-9]
    list [format %.3g [dict get $a error]] [format %.3g [dict get $b error]] [format %.3g [dict get $a first]]
} -result {-1e-10 1.9e-09 4e-09}

test loop-handover-3 {a run where the pump never starts, or a garbled period, fails} -body {
    list [catch {loop::cold_handover {0 1e-6} {0 0.2} {0.9 0.9} {0 0} 0 4e-9} one] $one \
        [catch {loop::cold_handover {0 1e-6} {0 1} {0.9 0.9} {0 0} 0 x} two] $two
} -result {1 {loop: the pump is never enabled} 1 {loop: hand-over inputs holds 'x', not a number}}
