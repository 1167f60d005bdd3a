# Fits, phase error, ratio, settling and agreement of the loop and model runs.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval loop {}

proc loop::require_numbers {what args} {
    foreach values $args {
        if {[llength $values] == 0} {
            error "loop: $what is empty"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "loop: $what holds '$value', not a number"
            }
        }
    }
}

# Latest edge strictly before t in a rising list, or an empty string.
proc loop::latest_before {edges t} {
    set low 0
    set high [expr {[llength $edges] - 1}]
    set found ""
    while {$low <= $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle] < $t} {
            set found [lindex $edges $middle]
            set low [expr {$middle + 1}]
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $found
}

# Earliest edge at or after t in a rising list, or an empty string.
proc loop::earliest_from {edges t} {
    set low 0
    set high [expr {[llength $edges] - 1}]
    set found ""
    while {$low <= $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle] >= $t} {
            set found [lindex $edges $middle]
            set high [expr {$middle - 1}]
        } else {
            set low [expr {$middle + 1}]
        }
    }
    return $found
}

# Delay through a chain of stages given their edge lists, input first. Each stage's delay is
# the mean time from its output edges back to the latest input edge before each, so it
# must be shorter than the spacing of the input edges it is given.
proc loop::chain_delay {stages} {
    if {[llength $stages] < 2} {
        error "loop: a chain needs an input and at least one stage"
    }
    set total 0.0
    foreach inputs [lrange $stages 0 end-1] outputs [lrange $stages 1 end] {
        loop::require_numbers "stage edges" $inputs $outputs
        set sum 0.0
        set count 0
        foreach output $outputs {
            set input [loop::latest_before $inputs $output]
            if {$input ne ""} {
                set sum [expr {$sum + $output - $input}]
                incr count
            }
        }
        if {$count == 0} {
            error "loop: no stage output follows an input edge"
        }
        set total [expr {$total + $sum / $count}]
    }
    return $total
}

# Time-weighted mean over [from, to], trapezoidal with the window's ends interpolated.
proc loop::mean {times values from to} {
    loop::require_numbers waveform $times $values
    if {[llength $times] != [llength $values]} {
        error "loop: times and values differ in length"
    }
    if {$to <= $from || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "loop: window $from to $to s lies outside the run"
    }
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 > $from && $t0 < $to && $t1 > $t0} {
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $to)}]
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$sum / ($to - $from)}]
}

# Value at time t, linear between samples.
proc loop::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "loop: time $t s lies outside the run"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 $times v1 $values {
        if {$t1 >= $t} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
}

# Least-squares polynomial, coefficients from the constant term up.
proc loop::polyfit {xs ys order} {
    loop::require_numbers "fit points" $xs $ys
    set n [expr {$order + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < $n} {
        error "loop: [llength $xs] points cannot fit order $order"
    }
    # normal equations, solved by Gaussian elimination with partial pivoting
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $i + $j)}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $i)}]
        }
        lappend row $sum
        lappend rows $row
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $k]) < 1e-300} {
            error "loop: fit points are degenerate"
        }
        set swap [lindex $rows $k]
        lset rows $k [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $rows $i $k] / [lindex $rows $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $k $j]}]
            }
        }
    }
    set coefficients [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rows $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $rows $i $j] * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$sum / [lindex $rows $i $i]}]
    }
    return $coefficients
}

proc loop::polyval {coefficients x} {
    set value 0.0
    foreach c [lreverse $coefficients] {
        set value [expr {$value * $x + $c}]
    }
    return $value
}

# Control voltage at which the fitted frequency reaches target, by bisection inside [low, high].
proc loop::solve {coefficients center target low high} {
    set f_low [expr {[loop::polyval $coefficients [expr {$low - $center}]] - $target}]
    set f_high [expr {[loop::polyval $coefficients [expr {$high - $center}]] - $target}]
    if {$f_low * $f_high > 0} {
        error "loop: the fit does not reach [format %.6g $target] between $low and $high V"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set f_middle [expr {[loop::polyval $coefficients [expr {$middle - $center}]] - $target}]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Phase error per reference edge: the nearest FB edge less the REF edge, so a positive error is
# FB lagging REF. Returns a list of {reference_time error}; reference edges with no FB edge
# within half a period are left out.
proc loop::phase_errors {reference feedback period} {
    loop::require_numbers "edges" $reference $feedback
    set errors {}
    foreach edge $reference {
        set best ""
        foreach candidate [list [loop::latest_before $feedback $edge] [loop::earliest_from $feedback $edge]] {
            if {$candidate ne "" && ($best eq "" || abs($candidate - $edge) < abs($best - $edge))} {
                set best $candidate
            }
        }
        if {$best ne "" && abs($best - $edge) < $period / 2.0} {
            lappend errors [list $edge [expr {$best - $edge}]]
        }
    }
    return $errors
}

# Deviation in ppm of the oscillator to reference frequency ratio from ratio, over [from, to].
proc loop::ratio_ppm {oscillator reference ratio from to} {
    set f_oscillator [wave::frequency [wave::window $oscillator $from $to]]
    set f_reference [wave::frequency [wave::window $reference $from $to]]
    return [expr {abs($f_oscillator / $f_reference / $ratio - 1) * 1e6}]
}

# Settling of a waveform: its final value is the mean over the last span, and the settle time is
# the last time it lies beyond tolerance from that value (0 when it never does).
proc loop::settle_time {times values tolerance span} {
    set end [lindex $times end]
    set final [loop::mean $times $values [expr {$end - $span}] $end]
    set settle 0.0
    foreach t $times v $values {
        if {abs($v - $final) > $tolerance} {
            set settle $t
        }
    }
    return [list $settle $final]
}

# Control voltage at which an oscillator that runs at frequency at vctrl runs at target instead,
# through the local gain (Hz/V).
proc loop::start_vctrl {vctrl frequency target gain} {
    loop::require_numbers "start inputs" [list $vctrl $frequency $target $gain]
    if {$gain <= 0 || $frequency <= 0} {
        error "loop: gain [format %.3g $gain] Hz/V or frequency [format %.3g $frequency] Hz is not positive"
    }
    return [expr {$vctrl + ($target - $frequency) / $gain}]
}

# The loop's own response to a step: the step run's phase errors less its twin's, cycle by cycle.
proc loop::response {step twin} {
    loop::require_numbers "phase errors" $step $twin
    if {[llength $step] != [llength $twin] || [llength $step] == 0} {
        error "loop: [llength $step] step cycles against [llength $twin] twin cycles"
    }
    return [lmap a $step b $twin {expr {$a - $b}}]
}

# Largest difference of two phase-error lists over the same cycles, as a share of step in %.
proc loop::agreement_pct {first second step} {
    loop::require_numbers "phase errors" $first $second
    if {[llength $first] != [llength $second]} {
        error "loop: [llength $first] cycles against [llength $second]"
    }
    if {$step == 0} {
        error "loop: zero step"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [expr {100.0 * $worst / abs($step)}]
}

# 1 when a control-voltage change of rise, through an oscillator gain of sign gain, moves
# the oscillator toward lock from a phase error error (positive when FB lags REF).
proc loop::correction_ok {rise gain error} {
    loop::require_numbers "correction inputs" [list $rise $gain $error]
    if {$rise == 0 || $gain == 0 || $error == 0} {
        return 0
    }
    return [expr {($rise > 0) == ($gain > 0) ? $error > 0 : $error < 0}]
}

# Step response of frequency samples to a control step at time at, fitted as a direct share and
# a first-order lag: y = start + (final - start) (1 - (1 - direct) exp(-(t - at) / lag)). Samples
# before at give the start value; the lag comes from the means over three windows of span, the
# first beginning at at + first, whose differences fall by exp(-span / lag) from one to the next.
proc loop::lag_fit {times values at first span} {
    loop::require_numbers "step samples" $times $values [list $at $first $span]
    if {$span <= 0 || $first < 0} {
        error "loop: windows of [format %.3g $span] s from [format %.3g $first] s"
    }
    set before {}
    set sums {0 0 0}
    set counts {0 0 0}
    set from [expr {$at + $first}]
    foreach t $times v $values {
        if {$t < $at} {
            lappend before $v
            continue
        }
        set k [expr {int(floor(($t - $from) / $span))}]
        if {$k >= 0 && $k < 3} {
            lset sums $k [expr {[lindex $sums $k] + $v}]
            lset counts $k [expr {[lindex $counts $k] + 1}]
        }
    }
    if {[llength $before] < 2 || [lindex [lsort -integer $counts] 0] < 2} {
        error "loop: the step needs samples before [format %.3g $at] s and in three windows of [format %.3g $span] s"
    }
    set start [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]
    lassign [lmap sum $sums count $counts {expr {$sum / $count}}] m1 m2 m3
    set ratio [expr {($m3 - $m2) / ($m2 - $m1)}]
    if {!($ratio > 0 && $ratio < 1)} {
        error "loop: the step response does not settle as one lag"
    }
    set lag [expr {-$span / log($ratio)}]
    set decay [expr {exp(-$first / $lag) * (1 - $ratio) * $lag / $span}]
    set slow [expr {($m2 - $m1) / ($decay * (1 - $ratio))}]
    set final [expr {$m1 + $slow * $decay}]
    if {$final == $start} {
        error "loop: the step moved nothing"
    }
    return [list [expr {1 - $slow / ($final - $start)}] $lag $start $final]
}

# Pump gain from a run where REF sits on FB, leads it for cycles, sits on it again and lags it
# for as many. errors and charges are dicts of the cycle number to the detector's error (FB less
# REF, s) and the charge into VCTRL over that cycle (C). The two cycles before lead_from and the
# two before lag_from are the settled ones; each gain is its span's mean charge less the settled
# charge, over its mean error less the settled error. Returns up and down in A, the lead and lag
# errors the detector saw, each positive for a run that went as planned, and the settled error and
# charge (the means of the four settled cycles). With skip, each span
# read starts skip cycles into its lead or lag (the pump bench reads the first and the tenth cycle
# of a train alone), against the same settled cycles.
proc loop::pump_fit {errors charges lead_from lag_from cycles {skip 0}} {
    if {$cycles < 1 || $skip < 0 || $lead_from < 2 || $lag_from < $lead_from + $skip + $cycles + 2} {
        error "loop: spans of $cycles cycles from $lead_from and $lag_from do not fit a settle, lead, settle and lag"
    }
    set means {}
    foreach {name values} [list errors $errors charges $charges] {
        foreach {span from count} [list lead_settled [expr {$lead_from - 2}] 2 lead [expr {$lead_from + $skip}] $cycles \
                lag_settled [expr {$lag_from - 2}] 2 lag [expr {$lag_from + $skip}] $cycles] {
            set sum 0.0
            for {set k $from} {$k < $from + $count} {incr k} {
                if {![dict exists $values $k]} {
                    error "loop: no $name value in cycle $k"
                }
                loop::require_numbers "pump $name" [list [dict get $values $k]]
                set sum [expr {$sum + [dict get $values $k]}]
            }
            dict set means $name,$span [expr {$sum / $count}]
        }
    }
    set lock_error [expr {([dict get $means errors,lead_settled] + [dict get $means errors,lag_settled]) / 2}]
    set lock_charge [expr {([dict get $means charges,lead_settled] + [dict get $means charges,lag_settled]) / 2}]
    set lead_error [expr {[dict get $means errors,lead] - $lock_error}]
    set lag_error [expr {$lock_error - [dict get $means errors,lag]}]
    if {$lead_error == 0 || $lag_error == 0} {
        error "loop: the detector saw no lead or no lag"
    }
    return [dict create up [expr {([dict get $means charges,lead] - $lock_charge) / $lead_error}] \
        down [expr {($lock_charge - [dict get $means charges,lag]) / $lag_error}] \
        lead_error $lead_error lag_error $lag_error settled_error $lock_error settled_charge $lock_charge]
}

# The detector error (FB less REF, s) where the pump's charge per cycle crosses zero, from a pump
# fit's settled error and charge (C) and its gain on the side where the crossing lies: the charge
# grows with the error, so a settled charge above zero puts lock at a smaller error, reached through
# the down gain, and one below zero at a larger error through the up gain (both in A).
proc loop::lock_error {settled_error settled_charge up down} {
    loop::require_numbers "pump fit" [list $settled_error $settled_charge $up $down]
    set gain [expr {$settled_charge > 0 ? $down : $up}]
    if {$gain <= 0} {
        error "loop: a pump gain of $gain A has no lock"
    }
    return [expr {$settled_error - $settled_charge / $gain}]
}

# The pump's charge per cycle against the error from lock as two lines: the gain at lock up to a knee
# and a far gain beyond it, from the chord gains first and second (A) read at errors of first_error
# and second_error (s) from lock, both past the knee. Returns the far gain and the knee (s), the knee
# held within 0 and first_error; with equal gains there is no knee and it is 0.
proc loop::pump_knee {lock first first_error second second_error} {
    loop::require_numbers "pump chords" [list $lock $first $first_error $second $second_error]
    if {$first_error <= 0 || $second_error <= $first_error} {
        error "loop: chords at $first_error and $second_error s are not two errors in rising order"
    }
    set far [expr {($second * $second_error - $first * $first_error) / ($second_error - $first_error)}]
    if {$far <= 0 || $lock <= 0} {
        error "loop: a gain of $lock A at lock and $far A beyond it"
    }
    if {abs($lock - $far) <= 1e-9 * $far} {
        return [list $far 0.0]
    }
    set knee [expr {$first_error * ($first - $far) / ($lock - $far)}]
    return [list $far [expr {min(max($knee, 0.0), $first_error)}]]
}

# Turn-on delays (s) of a behavioural pump's up and down currents (A) that make the charges of two
# pulses of width (s) equal, so that the model locks with no error: the larger current starts later
# by the share of the width that it exceeds the smaller by, and the other at once.
proc loop::turn_on_delays {up down width} {
    loop::require_numbers "pump" [list $up $down $width]
    if {$up <= 0 || $down <= 0 || $width <= 0} {
        error "loop: currents of $up and $down A in pulses of $width s"
    }
    if {$up > $down} {
        return [list [expr {$width * (1 - $down / $up)}] 0.0]
    }
    return [list 0.0 [expr {$width * (1 - $up / $down)}]]
}

# Capacitance on VCTRL behind the slices' bias network, from the spread of two runs driven by
# +current and -current from the same state. VCTRL sees high at once and slow more through the
# network's lag, C(s) = high + slow / (1 + s lag), so the spread at age u after the step is
# 2 current / low (u + (1 - r) lag (1 - exp(-u / (r lag)))) with low = high + slow and r = high / low.
# Returns low, high and slow.
proc loop::slice_fit {ages spreads current lag} {
    loop::require_numbers "spread samples" $ages $spreads [list $current $lag]
    if {[llength $ages] != [llength $spreads] || [llength $ages] < 4} {
        error "loop: [llength $ages] ages against [llength $spreads] spreads, at least 4 needed"
    }
    if {$current <= 0 || $lag <= 0} {
        error "loop: current [format %.3g $current] A, lag [format %.3g $lag] s"
    }
    foreach age $ages {
        if {$age <= 0} {
            error "loop: a spread at age [format %.3g $age] s is not after the step"
        }
    }
    # r from 0.2 to 1 in steps of 0.0005, each with its least-squares scale
    set best ""
    set steps 1600
    for {set k 0} {$k <= $steps} {incr k} {
        set r [expr {0.2 + 0.8 * $k / $steps}]
        set shape [lmap u $ages {expr {$u + (1 - $r) * $lag * (1 - exp(-$u / ($r * $lag)))}}]
        set num 0.0
        set den 0.0
        foreach g $shape y $spreads {
            set num [expr {$num + $g * $y}]
            set den [expr {$den + $g * $g}]
        }
        set scale [expr {$num / $den}]
        set residual 0.0
        foreach g $shape y $spreads {
            set residual [expr {$residual + ($y - $scale * $g) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 0]} {
            set best [list $residual $r $scale $k]
        }
    }
    lassign $best residual r scale k
    if {$scale <= 0} {
        error "loop: the spread does not grow with the current"
    }
    if {$k == 0 || $k == $steps} {
        error "loop: the spread is best met at r = [format %.2f $r], the end of the range, so it does not follow one lag"
    }
    set low [expr {2 * $current / $scale}]
    set high [expr {$r * $low}]
    return [dict create low $low high $high slow [expr {$low - $high}]]
}

# Another band's tuning as a + s shape(x), with shape a polynomial (constant term first), by least
# squares through the points. Returns the scaled polynomial and the largest residual.
proc loop::scaled_fit {shape xs ys} {
    loop::require_numbers "scaled fit" $shape $xs $ys
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "loop: [llength $xs] points cannot scale a shape"
    }
    set gs [lmap x $xs {loop::polyval $shape $x}]
    lassign [loop::polyfit $gs $ys 1] offset scale
    set scaled [lmap c $shape {expr {$scale * $c}}]
    lset scaled 0 [expr {[lindex $scaled 0] + $offset}]
    set worst 0.0
    foreach g $gs y $ys {
        set worst [expr {max($worst, abs($y - $offset - $scale * $g))}]
    }
    return [list $scaled $worst]
}

# Frequency of each cycle of a rising edge list, at the cycle's midpoint. Returns times and
# frequencies as two lists.
proc loop::cycle_frequencies {edges} {
    loop::require_numbers "edges" $edges
    if {[llength $edges] < 2} {
        error "loop: [llength $edges] edges give no cycle"
    }
    set times {}
    set frequencies {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$b <= $a} {
            error "loop: edges at [format %.6g $a] and [format %.6g $b] s do not rise"
        }
        lappend times [expr {($a + $b) / 2}]
        lappend frequencies [expr {1 / ($b - $a)}]
    }
    return [list $times $frequencies]
}

# The frequency a stepped run moved by against its unstepped twin, at each stepped sample that
# lies inside the twin's span, with the twin read linearly between its samples.
proc loop::moved_against {times values twin_times twin_values} {
    loop::require_numbers "moved samples" $times $values $twin_times $twin_values
    if {[llength $times] != [llength $values] || [llength $twin_times] != [llength $twin_values]} {
        error "loop: sample times and values differ in length"
    }
    set used {}
    set moved {}
    foreach t $times v $values {
        if {$t >= [lindex $twin_times 0] && $t <= [lindex $twin_times end]} {
            lappend used $t
            lappend moved [expr {$v - [loop::value_at $twin_times $twin_values $t]}]
        }
    }
    if {[llength $used] == 0} {
        error "loop: no sample lies inside the twin's span"
    }
    return [list $used $moved]
}

# Capacitance from the spread of runs driven by +current and -current, which grows by
# 2 current span / C between two readings span apart.
proc loop::spread_capacitance {first last current span} {
    loop::require_numbers "spreads" [list $first $last $current $span]
    set moved [expr {$last - $first}]
    if {$moved <= 0 || $current <= 0 || $span <= 0} {
        error "loop: the current steps moved VCTRL by [format %.3g $moved] V"
    }
    return [expr {2 * $current * $span / $moved}]
}

# Least-squares slope per cycle of the last count values of a per-cycle list.
proc loop::last_slope {values count} {
    loop::require_numbers "per-cycle values" $values
    if {$count < 2 || [llength $values] < $count} {
        error "loop: [llength $values] cycles hold no slope over the last $count"
    }
    set ys [lrange $values end-[expr {$count - 1}] end]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs $k
    }
    return [lindex [loop::polyfit $xs $ys 1] 1]
}

# Oscillator frequency offset in ppm from a phase-error slope per reference cycle (FB less REF, s),
# positive for a fast oscillator: FB that comes earlier each cycle means a shorter FB period.
proc loop::slope_ppm {slope period} {
    loop::require_numbers "slope and period" [list $slope $period]
    if {$period <= 0 || abs($slope) >= $period / 2} {
        error "loop: a slope of [format %.3g $slope] s a cycle on a [format %.3g $period] s period"
    }
    return [expr {-1e6 * $slope / $period}]
}

# Drift over the last count cycles of the step run, its twin, the step's own response (step less
# twin) and the model, each as a dict of slope (s a cycle) and ppm. The step run's ppm is the
# twin's plus the response's.
proc loop::drift_parts {step twin model count period} {
    set parts [dict create step $step twin $twin response [loop::response $step $twin] model $model]
    set drift [dict create]
    dict for {name errors} $parts {
        set slope [loop::last_slope $errors $count]
        dict set drift $name [dict create slope $slope ppm [loop::slope_ppm $slope $period]]
    }
    return $drift
}

# Detector error and pump charge of each cycle k from first to last of a pump run whose REF edges
# are due at start + k period. The error is the FB edge less the REF edge, and the charge is the
# current into VCTRL over the period from a quarter before the REF edge. Returns a dict of k to a
# dict of ref, fb, error and charge.
proc loop::pump_cycles {times current ref_edges fb_edges start period first last} {
    loop::require_numbers "pump run" $times $current [list $start $period $first $last]
    set cycles [dict create]
    for {set k $first} {$k <= $last} {incr k} {
        set ref [loop::earliest_from $ref_edges [expr {$start + $k * $period}]]
        if {$ref eq "" || $ref > $start + ($k + 0.5) * $period} {
            error "loop: no REF edge at the detector in cycle $k"
        }
        set fb [loop::earliest_from $fb_edges [expr {$ref - $period / 2}]]
        if {$fb eq "" || $fb > $ref + $period / 2} {
            error "loop: no FB edge at the detector in cycle $k"
        }
        set charge [expr {$period * [loop::mean $times $current [expr {$ref - $period / 4}] [expr {$ref + 3 * $period / 4}]]}]
        dict set cycles $k [dict create ref $ref fb $fb error [expr {$fb - $ref}] charge $charge]
    }
    return $cycles
}

# Frequency of the tank's rising zero crossings in [from, to] and the mean VCTRL over the cycles
# counted. At least min_cycles edges must lie in the window.
proc loop::oscillator_point {times difference vctrl from to min_cycles} {
    loop::require_numbers "oscillator run" $times $difference $vctrl
    set edges [wave::window [wave::crossings $times $difference 0 rise] $from $to]
    if {[llength $edges] < $min_cycles} {
        error "loop: the oscillator gave [llength $edges] cycles"
    }
    return [dict create f [wave::frequency $edges] \
        vctrl [loop::mean $times $vctrl [lindex $edges 0] [lindex $edges end]]]
}

# The first count pairs of loop::phase_errors; fewer fail.
proc loop::cycle_errors {reference feedback period count} {
    set pairs [lrange [loop::phase_errors $reference $feedback $period] 0 [expr {$count - 1}]]
    if {[llength $pairs] < $count} {
        error "loop: [llength $pairs] detector cycles, not $count"
    }
    return $pairs
}

# COLD START
# Where the calibration run hands over to the acquisition run: the first rise of the pump enable
# through 0.5 V, VCTRL there, the phase error there (perr in ns, FB behind REF) wrapped into one
# reference period about zero, and the delay from there to the next REF edge (REF's edges at
# first + k period). Returns a dict of time, vctrl, error and first, all in V and s.
proc loop::cold_handover {times enable vctrl perr first period} {
    loop::require_numbers "hand-over inputs" [list $first $period]
    if {$period <= 0} {
        error "loop: period [format %.3g $period] s is not positive"
    }
    set rises [wave::crossings $times $enable 0.5 rise]
    if {[llength $rises] == 0} {
        error "loop: the pump is never enabled"
    }
    set at [lindex $rises 0]
    set error [expr {[loop::value_at $times $perr $at] * 1e-9}]
    set error [expr {$error - $period * floor($error / $period + 0.5)}]
    set next [expr {$first + ceil(($at - $first) / $period) * $period - $at}]
    # an edge on the hand-over itself (within rounding) is taken as the next period's
    if {$next <= 1e-6 * $period} {
        set next [expr {$next + $period}]
    }
    return [dict create time $at vctrl [loop::value_at $times $vctrl $at] error $error first $next]
}
