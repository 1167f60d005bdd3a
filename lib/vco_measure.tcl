# Oscillator measurements: tuning curves, band cover and overlap, swing, slope, VCTRL capacitance.

namespace eval vco {}

proc vco::require_lists {what args} {
    set length [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $length} {
            error "vco: $what lists differ in length"
        }
        foreach value $list {
            if {![string is double -strict $value]} {
                error "vco: $what holds '$value', not a number"
            }
        }
    }
    return $length
}

# Slopes between neighbouring static points that lie within [lo, hi], against the chord
# from the first to the last of them; returns {largest deviation in %, chord slope}.
proc vco::point_spread {volts hertz lo hi} {
    vco::require_lists curve $volts $hertz
    set points {}
    foreach v $volts f $hertz {
        if {$v >= $lo && $v <= $hi} {
            lappend points [list $v $f]
        }
    }
    if {[llength $points] < 3} {
        error "vco: fewer than three points between $lo V and $hi V"
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] v_first f_first
    lassign [lindex $points end] v_last f_last
    if {$v_last <= $v_first} {
        error "vco: points between $lo V and $hi V share one control voltage"
    }
    set chord [expr {($f_last - $f_first) / ($v_last - $v_first)}]
    if {$chord == 0} {
        error "vco: no tuning between $lo V and $hi V"
    }
    set worst 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a va fa
        lassign $b vb fb
        if {$vb <= $va} {
            error "vco: two points at $va V"
        }
        set deviation [expr {abs(($fb - $fa) / ($vb - $va) / $chord - 1) * 100}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [list $worst $chord]
}

# Gapless range that the bands' {f_low f_high} spans give around target; fails if no
# band holds target.
proc vco::cover {spans target} {
    if {[llength $spans] == 0} {
        error "vco: no bands"
    }
    set intervals {}
    foreach span $spans {
        if {[llength $span] != 2} {
            error "vco: band span '$span' is not {low high}"
        }
        lassign $span a b
        vco::require_lists "band span" [list $a $b]
        lappend intervals [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
    set intervals [lsort -real -index 0 $intervals]
    set low {}
    set high {}
    foreach interval $intervals {
        lassign $interval a b
        if {$low eq "" || $a > $high} {
            if {$low ne "" && $low <= $target && $target <= $high} {
                break
            }
            set low $a
            set high $b
        } else {
            set high [expr {max($high, $b)}]
        }
    }
    if {!($low <= $target && $target <= $high)} {
        error "vco: no band reaches [expr {$target / 1e9}] GHz"
    }
    return [list $low $high]
}

# Smallest overlap of adjacent bands as % of the step between their mid-window
# frequencies. Each band is {f_low f_mid f_high}, in band-code order (code 0 highest).
# Returns {percent code} for the worse pair's higher-frequency band.
proc vco::overlap_min {bands} {
    if {[llength $bands] < 2} {
        error "vco: fewer than two bands"
    }
    foreach band $bands {
        if {[llength $band] != 3} {
            error "vco: band '$band' is not {low mid high}"
        }
        vco::require_lists band $band
    }
    set worst {}
    for {set code 0} {$code < [llength $bands] - 1} {incr code} {
        lassign [lindex $bands $code] upper_low upper_mid upper_high
        lassign [lindex $bands [expr {$code + 1}]] lower_low lower_mid lower_high
        set step [expr {$upper_mid - $lower_mid}]
        if {$step <= 0} {
            error "vco: band [expr {$code + 1}] is not below band $code at mid window"
        }
        set percent [expr {100.0 * ($lower_high - $upper_low) / $step}]
        if {$worst eq "" || $percent < [lindex $worst 0]} {
            set worst [list $percent $code]
        }
    }
    return $worst
}

# Differential peak amplitude, half the peak-to-peak, within [from, to].
proc vco::swing {times difference from to} {
    vco::require_lists waveform $times $difference
    set top -Inf
    set bottom Inf
    set n 0
    foreach t $times v $difference {
        if {$t >= $from && $t <= $to} {
            set top [expr {max($top, $v)}]
            set bottom [expr {min($bottom, $v)}]
            incr n
        }
    }
    if {$n < 10} {
        error "vco: too few points between $from and $to for the swing"
    }
    return [expr {($top - $bottom) / 2}]
}

proc vco::mean {times values from to} {
    set sum 0.0
    set n 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr n
        }
    }
    if {$n == 0} {
        error "vco: no points between $from and $to"
    }
    return [expr {$sum / $n}]
}

# Capacitance at a node held at source through resistance, from a current step applied
# at start: C = (I dt - leakage through the resistor) / dV. The voltage is averaged over
# window before the step and before the end, which removes the oscillator's ripple.
proc vco::step_capacitance {times values current start end window resistance source} {
    vco::require_lists waveform $times $values
    if {$end - $start <= $window} {
        error "vco: step shorter than its averaging window"
    }
    set before [vco::mean $times $values [expr {$start - $window}] $start]
    set after [vco::mean $times $values [expr {$end - $window}] $end]
    set until [expr {$end - $window / 2}]
    set leakage 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $until)}]
        if {$b > $a} {
            set leakage [expr {$leakage + (($v0 + $v1) / 2 - $source) / $resistance * ($b - $a)}]
        }
    }
    set rise [expr {$after - $before}]
    if {$rise * $current <= 0 || abs($rise) < 1e-4} {
        error "vco: the step moved the node by [format %.3g $rise] V"
    }
    return [expr {($current * ($until - $start) - $leakage) / $rise}]
}

# Divider periods between consecutive rising divider edges that hold other than ratio
# oscillator edges; returns {bad periods, periods checked}. A divider edge that lands
# on an oscillator edge moves one count to the next period (ratio +1 then -1), which is
# no error, so a period is bad beyond one count and the sum must hold within one count.
proc vco::divider_check {oscillator divider ratio} {
    set bad 0
    set checked 0
    set total 0
    set index 0
    set count [llength $oscillator]
    foreach t0 [lrange $divider 0 end-1] t1 [lrange $divider 1 end] {
        if {$t0 < [lindex $oscillator 0] || $t1 > [lindex $oscillator end]} {
            continue
        }
        while {$index < $count && [lindex $oscillator $index] < $t0} {
            incr index
        }
        set n 0
        set j $index
        while {$j < $count && [lindex $oscillator $j] < $t1} {
            incr n
            incr j
        }
        incr checked
        incr total $n
        if {abs($n - $ratio) > 1} {
            incr bad
        }
    }
    if {$bad == 0 && abs($total - $ratio * $checked) > 1} {
        incr bad
    }
    return [list $bad $checked]
}

# The trapezoidal rule at a fixed step turns a tank at f through each cycle at
# atan(pi f h) / (pi h), a little slow (0.03% at 4 GHz and 2.5 ps). Returns the tank's
# frequency from the simulated one and the step.
proc vco::trap_frequency {frequency step} {
    vco::require_lists "frequency and step" [list $frequency $step]
    if {$frequency <= 0 || $step <= 0} {
        error "vco: frequency $frequency and step $step must be positive"
    }
    set angle [expr {acos(-1) * $frequency * $step}]
    if {$angle >= acos(-1) / 2} {
        error "vco: step $step is too long for $frequency Hz"
    }
    return [expr {tan($angle) / (acos(-1) * $step)}]
}

# Mean time step within [from, to].
proc vco::mean_step {times from to} {
    set inside {}
    foreach t $times {
        if {$t >= $from && $t <= $to} {
            lappend inside $t
        }
    }
    if {[llength $inside] < 2} {
        error "vco: fewer than two time points between $from and $to"
    }
    return [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
}

# Time at which the start clamp's release signal last rose through level, when it stays
# above level from then to the end of the record and the release comes before from.
# Returns an empty string for a clamp still held at from or after it.
proc vco::clamp_release {times values level from} {
    vco::require_lists "clamp signal" $times $values
    if {[llength $times] < 2} {
        error "vco: the clamp signal has fewer than two points"
    }
    if {$from < [lindex $times 0] || $from > [lindex $times end]} {
        error "vco: the clamp is read from $from s, outside its record"
    }
    set release {}
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$v <= $level} {
            set release {}
        } elseif {$release eq {}} {
            if {$previous_v eq {}} {
                set release $t
            } else {
                set release [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    if {$release eq {} || $release > $from} {
        return {}
    }
    return $release
}
