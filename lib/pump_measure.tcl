source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] loop_measure.tcl]

namespace eval pump {}

# Integral of values over [from, to], trapezoidal in time with the ends interpolated.
proc pump::integral {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "pump: times and values differ in length or are too short"
    }
    if {$to <= $from || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "pump: window $from to $to s lies outside the run"
    }
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $sum
}

# First rising crossing of level inside [from, to].
proc pump::edge {times values level from to} {
    set edges [wave::window [wave::crossings $times $values $level rise] $from $to]
    if {[llength $edges] == 0} {
        error "pump: no rising edge between $from and $to s"
    }
    return [lindex $edges 0]
}

# Width of the first high pulse that starts inside [from, to].
proc pump::pulse_width {times values level from to} {
    set start [pump::edge $times $values $level $from $to]
    set falls [wave::window [wave::crossings $times $values $level fall] $start [lindex $times end]]
    if {[llength $falls] == 0} {
        error "pump: pulse at $start s never ends"
    }
    return [expr {[lindex $falls 0] - $start}]
}

# Offset at which the net charge crosses zero, linear between the two bracketing points.
# Offsets must rise; the charge must rise with the offset where it crosses.
proc pump::zero_offset {offsets charges} {
    if {[llength $offsets] != [llength $charges] || [llength $offsets] < 2} {
        error "pump: need at least two offsets with one charge each"
    }
    foreach a [lrange $offsets 0 end-1] b [lrange $offsets 1 end] {
        if {$b <= $a} {
            error "pump: offsets do not rise"
        }
    }
    foreach x0 [lrange $offsets 0 end-1] x1 [lrange $offsets 1 end] \
            q0 [lrange $charges 0 end-1] q1 [lrange $charges 1 end] {
        if {$q0 <= 0 && $q1 > 0} {
            return [expr {$x0 - $q0 * ($x1 - $x0) / ($q1 - $q0)}]
        }
    }
    error "pump: net charge does not cross zero upward over the offsets"
}

# The end of the offset range beyond which the zero lies, when the net charge keeps one sign over
# every offset: the first offset when all of it is positive, the last when none is.
proc pump::beyond_range {offsets charges} {
    if {[llength $offsets] != [llength $charges] || [llength $offsets] < 2} {
        error "pump: need at least two offsets with one charge each"
    }
    foreach q $charges {
        if {![string is double -strict $q]} {
            error "pump: '$q' is not a number"
        }
    }
    set positive 0
    foreach q $charges {
        if {$q > 0} {
            incr positive
        }
    }
    if {$positive == [llength $charges]} {
        return [lindex $offsets 0]
    }
    if {$positive == 0} {
        return [lindex $offsets end]
    }
    error "pump: the net charge changes sign over the offsets"
}

proc pump::mismatch_pct {up down} {
    return [expr {200.0 * ($up - $down) / ($up + $down)}]
}

# Amplitude of the component at frequency over whole periods from from. A small net charge
# leaves a straight drift, taken from the means of the first and the last period so that
# the harmonics do not leak into it.
proc pump::first_harmonic {times values frequency from periods} {
    set period [expr {1.0 / $frequency}]
    set to [expr {$from + $periods * $period}]
    if {$periods < 2 || $to > [lindex $times end] || $from < [lindex $times 0]} {
        error "pump: $periods periods from $from s do not fit the run"
    }
    set span [expr {$to - $from}]
    set first [expr {[pump::integral $times $values $from [expr {$from + $period}]] / $period}]
    set last [expr {[pump::integral $times $values [expr {$to - $period}] $to] / $period}]
    set slope [expr {($last - $first) / ($span - $period)}]
    set cosine {}
    set sine {}
    set w [expr {2 * acos(-1) * $frequency}]
    foreach t $times v $values {
        set rest [expr {$v - $slope * ($t - $from)}]
        lappend cosine [expr {$rest * cos($w * $t)}]
        lappend sine [expr {$rest * sin($w * $t)}]
    }
    set a [expr {2.0 * [pump::integral $times $cosine $from $to] / $span}]
    set b [expr {2.0 * [pump::integral $times $sine $from $to] / $span}]
    return [expr {hypot($a, $b)}]
}

# First reference sideband in dBc for a ripple amplitude in V and a gain in Hz/V.
proc pump::spur_dbc {kvco amplitude fref} {
    if {$kvco <= 0 || $amplitude <= 0 || $fref <= 0} {
        error "pump: spur needs a positive gain, ripple and reference"
    }
    return [expr {20.0 * log10($kvco * $amplitude / (2.0 * $fref))}]
}

# Worst (largest) value of a list, or of its magnitudes.
proc pump::worst {values {magnitude 0}} {
    if {[llength $values] == 0} {
        error "pump: nothing to take the worst of"
    }
    set worst {}
    foreach v $values {
        if {![string is double -strict $v]} {
            error "pump: '$v' is not a number"
        }
        set x [expr {$magnitude ? abs($v) : $v}]
        if {$worst eq {} || $x > $worst} {
            set worst $x
        }
    }
    return $worst
}

# Largest |value - base| over [at, at + after], where base is the mean over [at - before, at].
proc pump::step_peak {times values at before after} {
    if {$before <= 0 || $after <= 0} {
        error "pump: step windows of $before and $after s"
    }
    set base [expr {[pump::integral $times $values [expr {$at - $before}] $at] / $before}]
    set to [expr {$at + $after}]
    if {$to > [lindex $times end]} {
        error "pump: step window to $to s lies outside the run"
    }
    set peak 0.0
    foreach t $times v $values {
        if {$t >= $at && $t <= $to && abs($v - $base) > $peak} {
            set peak [expr {abs($v - $base)}]
        }
    }
    return $peak
}

# First against tenth cycle, in percent of the tenth.
proc pump::spread_pct {first tenth} {
    foreach value [list $first $tenth] {
        if {![string is double -strict $value]} {
            error "pump: '$value' is not a number"
        }
    }
    if {$tenth == 0} {
        error "pump: a tenth cycle with no charge"
    }
    return [expr {100.0 * abs($first - $tenth) / abs($tenth)}]
}

# A cycle's charge per unit error against the held one, in percent.
proc pump::held_pct {value held} {
    foreach number [list $value $held] {
        if {![string is double -strict $number]} {
            error "pump: '$number' is not a number"
        }
    }
    if {$held <= 0} {
        error "pump: a held current of $held A"
    }
    return [expr {100.0 * abs($value / $held - 1)}]
}

# Saturation margins of a unit and its steering device in series, each |vds| - |vdsat|, and
# their sum, the headroom left beyond both saturation voltages.
proc pump::saturation {unit_vds unit_vdsat steer_vds steer_vdsat} {
    foreach value [list $unit_vds $unit_vdsat $steer_vds $steer_vdsat] {
        if {![string is double -strict $value]} {
            error "pump: '$value' is not a number"
        }
    }
    if {$unit_vdsat == 0 || $steer_vdsat == 0} {
        error "pump: a saturation voltage of zero"
    }
    set unit [expr {abs($unit_vds) - abs($unit_vdsat)}]
    set steer [expr {abs($steer_vds) - abs($steer_vdsat)}]
    return [dict create unit $unit steer $steer spare [expr {$unit + $steer}]]
}

# Each cycle's charge with what the pump's own capacitance on VCTRL took back: the charge over
# the cycle's window [ref - period/4, ref + 3 period/4] plus capacitance times VCTRL's change
# over that window. Cycles come from loop::pump_cycles.
proc pump::net_charges {cycles times vctrl period capacitance} {
    if {![string is double -strict $capacitance] || $capacitance < 0} {
        error "pump: a capacitance of '$capacitance' F"
    }
    if {[llength $times] != [llength $vctrl] || [llength $times] < 2} {
        error "pump: times and VCTRL differ in length or are too short"
    }
    set charges [dict create]
    dict for {n cycle} $cycles {
        set from [expr {[dict get $cycle ref] - $period / 4}]
        set to [expr {$from + $period}]
        if {$from < [lindex $times 0] || $to > [lindex $times end]} {
            error "pump: cycle $n lies outside the run"
        }
        set change [expr {[loop::value_at $times $vctrl $to] - [loop::value_at $times $vctrl $from]}]
        dict set charges $n [expr {[dict get $cycle charge] + $capacitance * $change}]
    }
    return $charges
}

# Node voltages at the last point of an ngspice ASCII raw file, and that point's time, as a dict
# with keys time and nodes (node name to volts). Branch currents and device-internal nodes (a '#'
# in the name) are left out, since .ic cannot set them.
proc pump::final_state {path} {
    if {![file readable $path]} {
        error "pump: no state file $path"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    # a run that keeps every vector writes about 30 MB, so only the header and the last point are split
    set values_at [string first "\nValues:\n" $text]
    if {$values_at < 0} {
        error "pump: $path is not an ASCII raw file with data"
    }
    set lines [split [string range $text 0 $values_at] \n]
    set count {}
    set points {}
    foreach line $lines {
        regexp {^No\. Variables:\s*(\d+)} $line -> count
        regexp {^No\. Points:\s*(\d+)} $line -> points
    }
    set names_at [lsearch -exact $lines Variables:]
    if {$count eq {} || $points eq {} || $points < 1 || $names_at < 0} {
        error "pump: $path is not an ASCII raw file with data"
    }
    set names {}
    foreach line [lrange $lines [expr {$names_at + 1}] [expr {$names_at + $count}]] {
        lappend names [lindex $line 1]
    }
    # the last point is its index and first value on one line, then one line a variable
    set tail [split [string trimright [string range $text [expr {$values_at + 9}] end]] \n]
    set tail [lrange $tail end-[expr {$count - 1}] end]
    set last [regexp -all -inline {\S+} [join $tail " "]]
    if {[llength $tail] != $count || [llength $last] != $count + 1 || [lindex $last 0] ne $points - 1} {
        error "pump: $path does not end with point [expr {$points - 1}] of $count values"
    }
    set last [lrange $last 1 end]
    if {[lindex $names 0] ne "time"} {
        error "pump: $path is not a transient"
    }
    set nodes [dict create]
    foreach name $names value $last {
        if {![string is double -strict $value]} {
            error "pump: $path: '$value' is not a number"
        }
        if {[regexp {^v\(([^#]+)\)$} $name -> node]} {
            dict set nodes $node $value
        }
    }
    if {[dict size $nodes] == 0} {
        error "pump: $path holds no node voltage"
    }
    return [dict create time [lindex $last 0] nodes $nodes]
}

# A .ic card that starts a run from a state of pump::final_state.
proc pump::ic_card {state} {
    set terms {}
    dict for {node value} [dict get $state nodes] {
        lappend terms "v($node)=$value"
    }
    return ".ic [join $terms]\n"
}
