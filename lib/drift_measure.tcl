# Tuning curves read at static points, the band search walked band by band, and the VCTRL
# margin after calibrating at one temperature and running at another.

source [file join [file dirname [file normalize [info script]]] calibration.tcl]

namespace eval drift {}

proc drift::require_numbers {what values} {
    if {[llength $values] == 0} {
        error "drift: $what is empty"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "drift: $what holds '$value', not a number"
        }
    }
}

# Points of a curve sorted by VCTRL, checked to rise in frequency.
proc drift::curve {volts hertz} {
    drift::require_numbers "curve volts" $volts
    drift::require_numbers "curve frequencies" $hertz
    if {[llength $volts] != [llength $hertz] || [llength $volts] < 2} {
        error "drift: a curve needs two or more points of VCTRL and frequency"
    }
    set points [lsort -real -index 0 [lmap v $volts f $hertz {list $v $f}]]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[lindex $b 0] <= [lindex $a 0] || [lindex $b 1] <= [lindex $a 1]} {
            error "drift: the curve does not rise between [lindex $a 0] and [lindex $b 0] V"
        }
    }
    return $points
}

# The segment of a sorted curve that serves a value, the end segments beyond the ends.
proc drift::segment {points index value} {
    set last [expr {[llength $points] - 2}]
    set k 0
    while {$k < $last && $value > [lindex $points [expr {$k + 1}] $index]} {
        incr k
    }
    return [list [lindex $points $k] [lindex $points [expr {$k + 1}]]]
}

# Straight-line reading of column to at value of column from (0 VCTRL, 1 frequency) on a sorted
# curve, along the end segment beyond the ends.
proc drift::interpolate {points from to value} {
    drift::require_numbers "curve input" [list $value]
    lassign [drift::segment $points $from $value] a b
    set x0 [lindex $a $from]
    return [expr {[lindex $a $to] + ([lindex $b $to] - [lindex $a $to]) * ($value - $x0) / ([lindex $b $from] - $x0)}]
}

proc drift::frequency_at {volts hertz v} {
    return [drift::interpolate [drift::curve $volts $hertz] 0 1 $v]
}

# VCTRL where the curve reaches target
proc drift::vctrl_at {volts hertz target} {
    return [drift::interpolate [drift::curve $volts $hertz] 1 0 $target]
}

# Slope at v from the two points either side of it, or the end segment beyond the ends.
proc drift::slope_at {volts hertz v} {
    drift::require_numbers VCTRL [list $v]
    lassign [drift::segment [drift::curve $volts $hertz] 0 $v] a b
    return [expr {([lindex $b 1] - [lindex $a 1]) / ([lindex $b 0] - [lindex $a 0])}]
}

# Distance to the nearer end of the window, negative outside it.
proc drift::window_margin {v low high} {
    drift::require_numbers "VCTRL and window" [list $v $low $high]
    if {$high <= $low} {
        error "drift: window $low to $high V is empty"
    }
    return [expr {min($v - $low, $high - $v)}]
}

# SEARCH, ONE STEP AT A TIME
# The logic's binary search from band 8 (lib/calibration.tcl) walked one bit at a time, so that a
# bench simulates only the bands it tries. paths is the set of bands the search can be in.

proc drift::trial_bands {paths bit} {
    if {$bit < 0 || $bit > 3} {
        error "drift: bit $bit is not 0 to 3"
    }
    return [lsort -integer -unique [lmap band $paths {expr {$band | (1 << $bit)}}]]
}

# The next set of paths from the expected counts of the trial bands (a dict band -> count),
# each count giving both decisions where the window's phase can move it across the threshold.
proc drift::search_step {paths bit counts {threshold ""}} {
    set next {}
    foreach band $paths {
        set trial [expr {$band | (1 << $bit)}]
        if {![dict exists $counts $trial]} {
            error "drift: no count for band $trial"
        }
        foreach keep [calibration::decisions [dict get $counts $trial] $threshold] {
            lappend next [expr {$keep ? $trial : $band}]
        }
    }
    return [lsort -integer -unique $next]
}

# WORST CASE
# The case with the least margin from a list of dicts that each hold margin.
proc drift::worst {cases} {
    if {[llength $cases] == 0} {
        error "drift: no cases"
    }
    set worst [lindex $cases 0]
    foreach case $cases {
        if {![dict exists $case margin]} {
            error "drift: a case has no margin"
        }
        drift::require_numbers margin [list [dict get $case margin]]
        if {[dict get $case margin] < [dict get $worst margin]} {
            set worst $case
        }
    }
    return $worst
}
