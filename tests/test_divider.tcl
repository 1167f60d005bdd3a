source [file join $::root lib divider_measure.tcl]

proc ramp {start step n} {
    set edges {}
    for {set k 0} {$k < $n} {incr k} {
        lappend edges [expr {$start + $k * $step}]
    }
    return $edges
}

test divider-counts-1 {sixteen input edges a period count 16} -body {
    set inputs [ramp 0 250e-12 200]
    set marks [ramp 1.1e-9 4e-9 10]
    divider::miscounts $inputs $marks 16 8
} -result 0

test divider-counts-2 {a divide-by-8 is not taken for 16} -body {
    set inputs [ramp 0 250e-12 200]
    set marks [ramp 1.1e-9 2e-9 10]
    divider::miscounts $inputs $marks 16 8
} -result 9

test divider-counts-3 {one lost input edge is one miscount in the right period} -body {
    set inputs [lreplace [ramp 0 250e-12 200] 30 30]
    set marks [ramp 1.1e-9 4e-9 10]
    divider::counts $inputs $marks
} -result {16 15 16 16 16 16 16 16 16}

test divider-counts-4 {too few output periods fail} -body {
    divider::miscounts [ramp 0 250e-12 40] {1e-9 5e-9} 16 4
} -returnCodes error -match glob -result {*fewer than 4}

test divider-trace-1 {delay is traced back through every stage} -body {
    set input [ramp 0 200e-12 100]
    set middle [ramp 230e-12 400e-12 50]
    set output [ramp 330e-12 800e-12 20]
    set delays [divider::trace [lrange $output 2 5] [list $middle $input]]
    expr {abs([divider::mean $delays] - 130e-12) < 1e-15}
} -result 1

test divider-trace-2 {a stage later than half its period still finds its cause} -body {
    set input [ramp 0 200e-12 100]
    set middle [ramp 370e-12 400e-12 50]
    set output [ramp 420e-12 800e-12 20]
    expr {abs([divider::mean [divider::trace [lrange $output 1 4] [list $middle $input]]] - 220e-12) < 1e-15}
} -result 1

test divider-trace-3 {an edge with no cause fails} -body {
    divider::trace {1e-10} [list {2e-10 3e-10}]
} -returnCodes error -match glob -result {*no edge before*}

test divider-latest-1 {the latest earlier edge is taken, not the next} -body {
    list [divider::latest_before {1 2 3 4} 3.5] [divider::latest_before {1 2 3 4} 3] [divider::latest_before {1 2 3 4} 9]
} -result {3 2 4}

proc port {f g c {points 4000} {span 5e-9}} {
    set w [expr {2 * acos(-1) * $f}]
    set times {}
    set v {}
    set i {}
    for {set k 0} {$k <= $points} {incr k} {
        set t [expr {$span * $k / $points}]
        lappend times $t
        lappend v [expr {0.9 + 0.4 * sin($w * $t)}]
        lappend i [expr {$g * 0.4 * sin($w * $t) + $c * 0.4 * $w * cos($w * $t)}]
    }
    return [list $times $v $i]
}

test divider-admittance-1 {a 30 fF capacitor in parallel with 5 kohm reads back} -body {
    lassign [port 4e9 2e-4 30e-15] times v i
    lassign [divider::admittance $times $v $i 4e9 0.5e-9 5e-9] g c
    list [expr {abs($g / 2e-4 - 1) < 0.01}] [expr {abs($c / 30e-15 - 1) < 0.01}]
} -result {1 1}

test divider-admittance-2 {an inductive port gives a negative capacitance} -body {
    lassign [port 4e9 0 -10e-15] times v i
    lassign [divider::admittance $times $v $i 4e9 0 5e-9] g c
    expr {$c < -9.9e-15 && $c > -10.1e-15}
} -result 1

test divider-admittance-3 {a window shorter than a cycle fails} -body {
    lassign [port 4e9 0 1e-15] times v i
    divider::admittance $times $v $i 4e9 0 0.2e-9
} -returnCodes error -match glob -result {*no whole cycle}

test divider-admittance-4 {unequal sample lists fail} -body {
    divider::admittance {0 1 2} {0 1} {0 1 2} 1 0 2
} -returnCodes error -match glob -result {*differ in length*}

test divider-average-1 {a ramp averages to its midpoint, not its end} -body {
    set times [ramp 0 1e-12 1001]
    set values [ramp 0 1e-3 1001]
    expr {abs([divider::average $times $values 0 1e-9] - 0.5) < 1e-9}
} -result 1

test divider-average-2 {a window past the samples fails} -body {
    divider::average {0 1e-9 2e-9} {1 1 1} 1e-9 9e-9
} -returnCodes error -match glob -result {*too little*}
