namespace eval divider {}

# Latest edge strictly before t, or an error when there is none.
proc divider::latest_before {edges t} {
    set low 0
    set high [expr {[llength $edges] - 1}]
    if {$high < 0 || [lindex $edges 0] >= $t} {
        error "divider: no edge before [format %.4g $t] s"
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $edges $middle] < $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return [lindex $edges $low]
}

# Number of input edges in each output period (marks[k], marks[k+1]].
proc divider::counts {inputs marks} {
    if {[llength $marks] < 2} {
        error "divider: fewer than two output edges"
    }
    set result {}
    set index 0
    set count [llength $inputs]
    while {$index < $count && [lindex $inputs $index] <= [lindex $marks 0]} {
        incr index
    }
    foreach mark [lrange $marks 1 end] {
        set n 0
        while {$index < $count && [lindex $inputs $index] <= $mark} {
            incr n
            incr index
        }
        lappend result $n
    }
    return $result
}

# Output periods that do not hold exactly ratio input edges; at least periods must be seen.
proc divider::miscounts {inputs marks ratio periods} {
    set seen [divider::counts $inputs $marks]
    if {[llength $seen] < $periods} {
        error "divider: [llength $seen] output periods, fewer than $periods"
    }
    set wrong 0
    foreach n $seen {
        if {$n != $ratio} {
            incr wrong
        }
    }
    return $wrong
}

# Delay of each target edge from its cause, found by stepping back through
# chain, a list of edge lists from the stage nearest the output to the input.
proc divider::trace {targets chain} {
    if {[llength $targets] == 0 || [llength $chain] == 0} {
        error "divider: nothing to trace"
    }
    set delays {}
    foreach target $targets {
        set t $target
        foreach edges $chain {
            set t [divider::latest_before $edges $t]
        }
        lappend delays [expr {$target - $t}]
    }
    return $delays
}

proc divider::mean {values} {
    if {[llength $values] == 0} {
        error "divider: no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Admittance at frequency f of a port with voltage v and current i flowing into it,
# from the fundamental over whole cycles in [from, to]. Returns {G C} in S and F.
proc divider::admittance {times v i f from to} {
    if {[llength $times] != [llength $v] || [llength $times] != [llength $i] || [llength $times] < 3} {
        error "divider: samples differ in length or are too few"
    }
    set cycles [expr {int(($to - $from) * $f)}]
    if {$cycles < 1} {
        error "divider: window holds no whole cycle"
    }
    set to [expr {$from + $cycles / double($f)}]
    set w [expr {2 * acos(-1) * $f}]
    set vr 0.0
    set vi 0.0
    set ir 0.0
    set ii 0.0
    set last ""
    foreach t $times a $v b $i {
        if {$t < $from || $t > $to} {
            continue
        }
        if {$last ne ""} {
            lassign $last t0 a0 b0
            set dt [expr {$t - $t0}]
            set c0 [expr {cos($w * $t0)}]
            set s0 [expr {sin($w * $t0)}]
            set c1 [expr {cos($w * $t)}]
            set s1 [expr {sin($w * $t)}]
            set vr [expr {$vr + 0.5 * $dt * ($a0 * $c0 + $a * $c1)}]
            set vi [expr {$vi - 0.5 * $dt * ($a0 * $s0 + $a * $s1)}]
            set ir [expr {$ir + 0.5 * $dt * ($b0 * $c0 + $b * $c1)}]
            set ii [expr {$ii - 0.5 * $dt * ($b0 * $s0 + $b * $s1)}]
        }
        set last [list $t $a $b]
    }
    set magnitude [expr {$vr * $vr + $vi * $vi}]
    if {$magnitude == 0} {
        error "divider: no voltage at [format %.4g $f] Hz"
    }
    set g [expr {($ir * $vr + $ii * $vi) / $magnitude}]
    set b [expr {($ii * $vr - $ir * $vi) / $magnitude}]
    return [list $g [expr {$b / $w}]]
}

# Time average of values over [from, to], by the trapezoid rule.
proc divider::average {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "divider: samples differ in length"
    }
    if {$to <= $from} {
        error "divider: empty window"
    }
    set area 0.0
    set span 0.0
    set last ""
    foreach t $times v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        if {$last ne ""} {
            lassign $last t0 v0
            set area [expr {$area + 0.5 * ($t - $t0) * ($v + $v0)}]
            set span [expr {$span + $t - $t0}]
        }
        set last [list $t $v]
    }
    if {$span < 0.9 * ($to - $from)} {
        error "divider: samples cover too little of the window"
    }
    return [expr {$area / $span}]
}
