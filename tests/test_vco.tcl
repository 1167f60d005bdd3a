source [file join $::root lib wave.tcl]
source [file join $::root lib vco_measure.tcl]

proc vco_quadratic {a {step 0.1}} {
    set volts {}
    set hertz {}
    for {set v 0.0} {$v < 1.0 + $step / 2} {set v [expr {$v + $step}]} {
        lappend volts $v
        lappend hertz [expr {1e9 * ($v + $a * $v * $v)}]
    }
    return [list $volts $hertz]
}

test vco-spread-1 {rising slope: 10% at the ends of 0.2 to 0.8 V} -body {
    lassign [vco_quadratic 0.25] volts hertz
    lassign [vco::point_spread $volts $hertz 0.19 0.81] spread chord
    list [format %.2f $spread] [format %.4g $chord]
} -result {10.00 1.25e+09}

test vco-spread-2 {falling slope: the same bend against a lower chord} -body {
    lassign [vco_quadratic -0.25] volts hertz
    format %.2f [lindex [vco::point_spread $volts $hertz 0.19 0.81] 0]
} -result 16.67

test vco-spread-3 {a straight curve has no spread, points in any order} -body {
    lassign [vco_quadratic 0] volts hertz
    format %.3f [lindex [vco::point_spread [lreverse $volts] [lreverse $hertz] 0.19 0.81] 0]
} -result 0.000

test vco-spread-4 {one bent interval inside a straight curve is found} -body {
    lassign [vco_quadratic 0] volts hertz
    lset hertz 5 [expr {[lindex $hertz 5] + 0.02e9}]
    format %.1f [lindex [vco::point_spread $volts $hertz 0.19 0.81] 0]
} -result 20.0

test vco-spread-5 {a curve with no points in the range fails} -body {
    lassign [vco_quadratic 0.25] volts hertz
    vco::point_spread $volts $hertz 1.5 2.0
} -returnCodes error -match glob -result {*fewer than three points*}

test vco-spread-6 {a garbled frequency fails} -body {
    vco::point_spread {0.4 0.5 0.6} {4e9 x 4.1e9} 0.4 0.6
} -returnCodes error -match glob -result {*not a number}

test vco-cover-1 {the gapless range around 4 GHz, bands in any order} -body {
    lmap f [vco::cover {{4.2e9 4.5e9} {3.5e9 3.7e9} {3.95e9 4.3e9} {3.65e9 3.9e9}} 4.0e9] {format %.3g $f}
} -result {3.95e+09 4.5e+09}

test vco-cover-2 {overlapping bands join into one range} -body {
    lmap f [vco::cover {{3.5e9 3.7e9} {3.65e9 3.96e9} {3.95e9 4.3e9}} 4.0e9] {format %.3g $f}
} -result {3.5e+09 4.3e+09}

test vco-cover-3 {4 GHz in a gap fails} -body {
    vco::cover {{3.5e9 3.98e9} {4.02e9 4.5e9}} 4.0e9
} -returnCodes error -match glob -result {*no band reaches 4.0 GHz}

test vco-cover-4 {a garbled band fails} -body {
    vco::cover {{3.5e9} {4.0e9 4.5e9}} 4.0e9
} -returnCodes error -match glob -result {*is not {low high}}

test vco-overlap-1 {the worse pair second} -body {
    set result [vco::overlap_min {{4.3e9 4.4e9 4.5e9} {4.2e9 4.3e9 4.42e9} {4.1e9 4.2e9 4.25e9}}]
    list [format %.1f [lindex $result 0]] [lindex $result 1]
} -result {50.0 1}

test vco-overlap-2 {the worse pair first} -body {
    set result [vco::overlap_min {{4.3e9 4.4e9 4.5e9} {4.2e9 4.3e9 4.33e9} {4.1e9 4.2e9 4.32e9}}]
    list [format %.1f [lindex $result 0]] [lindex $result 1]
} -result {30.0 0}

test vco-overlap-3 {a gap between bands is a negative overlap} -body {
    format %.1f [lindex [vco::overlap_min {{4.3e9 4.4e9 4.5e9} {4.1e9 4.2e9 4.25e9}}] 0]
} -result -25.0

test vco-overlap-4 {bands in rising order fail} -body {
    vco::overlap_min {{4.1e9 4.2e9 4.25e9} {4.3e9 4.4e9 4.5e9}}
} -returnCodes error -match glob -result {*is not below band 0*}

test vco-swing-1 {peak amplitude of an offset sine} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend times [expr {$i * 1e-12}]
        lappend values [expr {0.1 + 0.7 * sin(2 * acos(-1) * 4e9 * $i * 1e-12)}]
    }
    format %.3f [vco::swing $times $values 0 1e-9]
} -result 0.700

test vco-swing-2 {no points in the window fails} -body {
    vco::swing {0 1e-9} {0 1} 5e-9 6e-9
} -returnCodes error -match glob -result {*too few points*}

proc vco_held_node {capacitance resistance current start span {ripple 0.005}} {
    set times {}
    set values {}
    set tau [expr {$resistance * $capacitance}]
    for {set i 0} {$i <= 30000} {incr i} {
        set t [expr {$i * 1e-12}]
        set v 0.9
        if {$t > $start && $t <= $start + $span} {
            set v [expr {0.9 + $current * $resistance * (1 - exp(-($t - $start) / $tau))}]
        }
        lappend times $t
        lappend values [expr {$v + $ripple * sin(2 * acos(-1) * 8e9 * $t)}]
    }
    return [list $times $values]
}

test vco-capacitance-1 {1 pF held through 1 Mohm} -body {
    lassign [vco_held_node 1e-12 1e6 10e-6 15e-9 15e-9] times values
    set c [vco::step_capacitance $times $values 10e-6 15e-9 25e-9 1e-9 1e6 0.9]
    expr {abs($c / 1e-12 - 1) < 0.01}
} -result 1

test vco-capacitance-2 {0.5 pF held through 20 kohm, where leakage is large} -body {
    lassign [vco_held_node 0.5e-12 2e4 10e-6 15e-9 15e-9] times values
    set c [vco::step_capacitance $times $values 10e-6 15e-9 25e-9 1e-9 2e4 0.9]
    expr {abs($c / 0.5e-12 - 1) < 0.02}
} -result 1

test vco-capacitance-3 {a node that moves against the current fails} -body {
    lassign [vco_held_node 1e-12 1e6 -10e-6 15e-9 15e-9] times values
    vco::step_capacitance $times $values 10e-6 15e-9 25e-9 1e-9 1e6 0.9
} -returnCodes error -match glob -result {*the step moved the node*}

test vco-capacitance-4 {a record that ends before the step fails} -body {
    lassign [vco_held_node 1e-12 1e6 10e-6 15e-9 15e-9] times values
    vco::step_capacitance [lrange $times 0 9000] [lrange $values 0 9000] 10e-6 15e-9 25e-9 1e-9 1e6 0.9
} -returnCodes error -match glob -result {*no points*}

proc vco_edges {from period count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$from + $i * $period}]
    }
    return $result
}

test vco-divider-1 {divide by 16 counts right} -body {
    vco::divider_check [vco_edges 0 1e-9 100] [vco_edges 0.5e-9 16e-9 6] 16
} -result {0 5}

test vco-divider-2 {a missed divider edge is one bad period} -body {
    vco::divider_check [vco_edges 0 1e-9 100] {0.5e-9 16.5e-9 48.5e-9 64.5e-9} 16
} -result {1 3}

test vco-divider-3 {an edge on the boundary moves one count, which is no error} -body {
    vco::divider_check [vco_edges 0 1e-9 100] {0.5e-9 16.5e-9 33.5e-9 48.5e-9 64.5e-9} 16
} -result {0 4}

test vco-divider-4 {a divider that runs one count short every period fails} -body {
    lindex [vco::divider_check [vco_edges 0 1e-9 100] [vco_edges 0.5e-9 15e-9 6] 16] 0
} -result 1

test vco-divider-5 {divide by 16 is not divide by 64} -body {
    lindex [vco::divider_check [vco_edges 0 1e-9 200] [vco_edges 0.5e-9 16e-9 10] 64] 0
} -result 9

test vco-trap-1 {a simulated 4 GHz tank at 2.5 ps comes back to 4 GHz} -body {
    set step 2.5e-12
    set simulated [expr {atan(acos(-1) * 4e9 * $step) / (acos(-1) * $step)}]
    list [format %.4e $simulated] [format %.6e [vco::trap_frequency $simulated $step]]
} -result {3.9987e+09 4.000000e+09}

test vco-trap-2 {an eighth of a turn a step: tan(pi/8) against pi/8} -body {
    format %.5e [vco::trap_frequency 5e9 25e-12]
} -result 5.27393e+09

test vco-trap-3 {the longer step takes the larger correction} -body {
    set coarse [vco::trap_frequency 4e9 4e-12]
    set fine [vco::trap_frequency 4e9 2.5e-12]
    list [expr {$coarse > $fine && $fine > 4e9}] [format %.2f [expr {($coarse - 4e9) / ($fine - 4e9)}]]
} -result {1 2.56}

test vco-trap-4 {a step of half a cycle or more fails} -body {
    vco::trap_frequency 4e9 125e-12
} -returnCodes error -match glob -result {*too long*}

test vco-trap-5 {a garbled or negative step fails} -body {
    list [catch {vco::trap_frequency 4e9 x}] [catch {vco::trap_frequency 4e9 -1e-12}]
} -result {1 1}

test vco-step-1 {mean step of a uniform record within the window} -body {
    format %.3e [vco::mean_step [vco_edges 0 4e-12 1000] 1e-9 2e-9]
} -result 4.000e-12

test vco-step-2 {a window with one point fails} -body {
    vco::mean_step {0 1e-9 2e-9} 0.9e-9 1.1e-9
} -returnCodes error -match glob -result {*fewer than two*}

# Clamp signal on a 0.1 ns grid to 40 ns: low, then rising over 1 ns from each time in
# rises, falling over 1 ns from each time in falls.
proc vco_clamp {rises falls} {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set v 0.0
        foreach edge [lsort -real -index 0 [concat [lmap r $rises {list $r 1}] [lmap f $falls {list $f -1}]]] {
            lassign $edge at sense
            set x [expr {min(max(($t - $at) / 1e-9, 0.0), 1.0)}]
            if {$sense > 0 && $x > 0} {
                set v [expr {1.8 * $x}]
            } elseif {$sense < 0 && $x > 0} {
                set v [expr {1.8 * (1 - $x)}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test vco-clamp-1 {a release at 2 ns crosses half the supply at 2.5 ns} -body {
    lassign [vco_clamp {2e-9} {}] times values
    format %.3e [vco::clamp_release $times $values 0.9 37e-9]
} -result 2.500e-09

test vco-clamp-2 {a clamp that never releases is held} -body {
    lassign [vco_clamp {} {}] times values
    vco::clamp_release $times $values 0.9 37e-9
} -result {}

test vco-clamp-3 {a release after the read starts is held} -body {
    lassign [vco_clamp {38e-9} {}] times values
    vco::clamp_release $times $values 0.9 37e-9
} -result {}

test vco-clamp-4 {a clamp that closes again inside the read is held} -body {
    lassign [vco_clamp {2e-9} {38e-9}] times values
    vco::clamp_release $times $values 0.9 37e-9
} -result {}

test vco-clamp-5 {a clamp that closes and releases again gives the later release} -body {
    lassign [vco_clamp {2e-9 12e-9} {10e-9}] times values
    format %.3e [vco::clamp_release $times $values 0.9 37e-9]
} -result 1.250e-08

test vco-clamp-6 {a garbled value fails} -body {
    vco::clamp_release {0 1e-9 2e-9} {0 x 1.8} 0.9 1e-9
} -returnCodes error -match glob -result {*not a number*}

test vco-clamp-7 {a read that starts outside the record fails} -body {
    lassign [vco_clamp {2e-9} {}] times values
    vco::clamp_release $times $values 0.9 41e-9
} -returnCodes error -match glob -result {*outside its record*}

# The divider wait run by ngspice on a 4 GHz sine and a square wave in place of PRE.
source [file join $::root lib vco_decks.tcl]

proc vco_wait_end {pre} {
    set record [file join [::tcltest::temporaryDirectory] vco_wait_[pid].txt]
    set text "divider wait\nvp tp 0 sin(0.9 0.4 4e9)\nvn tn 0 0.9\nvpre pre 0 $pre\n"
    append text "rp tp 0 1k\nrpre pre 0 1k\n.control\nset num_threads=1\nset wr_singlescale\n"
    append text "stop when time > 17e-9\ntran 5e-12 40e-9 0 5e-12\n"
    append text [vco::divider_wait v(pre) 0.9 3e-9 0.5e-9 0.5e-9 40e-9]
    append text "wrdata $record v(pre)\n.endc\n.end\n"
    set deck [makeFile $text vco_wait_[pid].sp]
    exec ngspice -b $deck >& [file rootname $deck].log
    set f [open $record]
    set last [lindex [split [string trim [read $f]] \n] end]
    close $f
    return [format %.1f [expr {[lindex $last 0] * 1e9}]]
}

test vco-wait-1 {the wait ends at the first check 0.5 ns past the second crossing} -body {
    vco_wait_end "pulse(0 1.8 9n 10p 10p 8n 16n)"
} -result 18.0

test vco-wait-2 {a crossing before the tank's first edge past 3 ns does not count} -body {
    vco_wait_end "pulse(0 1.8 2n 10p 10p 8n 16n)"
} -result 19.0

test vco-wait-3 {a divider that never toggles runs to the limit} -body {
    vco_wait_end "dc 0"
} -result 40.0

test vco-wait-4 {a garbled setting fails} -body {
    vco::divider_wait v(pre) 0.9 3e-9 x 0.5e-9 40e-9
} -returnCodes error -match glob -result {*not a number*}

proc vco_log {name text} {
    makeFile $text $name.log
    vco::check_log [::tcltest::temporaryDirectory] $name
}

test vco-log-1 {the deck's own stops pass, with either doAnalyses line} -body {
    set text "1 : condition met: stop  when time > 1.71e-08\ndoAnalyses: Too many iterations without convergence\n\n"
    append text "tran simulation interrupted\n2 : condition met: stop  when time > 1.75e-08\n"
    append text "doAnalyses: pause requested\n\nsimulation interrupted\nNote: Simulation executed from .control section\n"
    string length [vco_log vco_stops_[pid] $text]
} -match regexp -result {^[0-9]+$}

test vco-log-2 {an interruption without a stop fails} -body {
    vco_log vco_interrupted_[pid] "doAnalyses: pause requested\n\ntran simulation interrupted\n"
} -returnCodes error -match glob -result {*interrupted*}

test vco-log-3 {an error after a stop still fails} -body {
    vco_log vco_error_[pid] "1 : condition met: stop  when time > 1.71e-08\ndoAnalyses: pause requested\n\nsimulation interrupted\nError: timestep too small\n"
} -returnCodes error -match glob -result {*timestep too small*}

# A preset record: a 5 GHz tank of 0.8 V peak and the start nodes at known levels, one of them
# with a ramp that the mean must average.
proc vco_start_record {{columns {}}} {
    if {$columns eq ""} {
        set columns {time vd v(xvco.xswing.vz) v(xvco.xswing.vdet) v(xvco.xswing.rs) v(xvco.xswing.vcm) v(xvco.xswing.vint) \
            v(xvco.it)}
    }
    set text "[join $columns]\n"
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 5e-12}]
        set row [list $t [expr {0.8 * sin(2 * acos(-1) * 5e9 * $t)}] [expr {1.0 + 0.2 * ($i - 1000) / 1000.0}] \
            0.72 0.47 1.14 1.07 0.70]
        append text "[join [lrange $row 0 [expr {[llength $columns] - 1}]]]\n"
    }
    return [makeFile $text vco_start_[pid].txt]
}

test vco-start-1 {means and swing of a preset record} -body {
    set start [vco::read_start [vco_start_record] 0 10e-9]
    lmap key {swing xvco.xswing.vz xvco.xswing.vdet xvco.xswing.rs xvco.xswing.vcm xvco.xswing.vint xvco.it} {
        format %.3f [dict get $start $key]
    }
} -result {0.800 1.000 0.720 0.470 1.140 1.070 0.700}

test vco-start-2 {the tank sits about the tap, a tenth of the swing apart, tp above tn} -body {
    set text [vco::start_ic [vco::read_start [vco_start_record] 5e-9 10e-9]]
    regexp {v\(tp\)=(\S+) v\(tn\)=(\S+)} $text -> tp tn
    list $tp $tn [regexp {v\(xvco.xswing.vz\)=1.1000 } $text] [regexp {v\(xvco.it\)=0.7000\s*$} $text]
} -result {1.1800 1.1000 1 1}

test vco-preset-1 {a preset deck writes the integrator, vd, any extra vectors and the start nodes} -body {
    set setup [dict create header h.spice netlist n.spice root /r vdd 1.8 divider_start ""]
    set plain [vco::preset_deck $setup 8 0.9 1000 40e-9 5e-12 xvco.xswing.vz p.txt]
    set extra [vco::preset_deck $setup 8 0.9 1000 40e-9 5e-12 xvco.xswing.vz p.txt {v(xvco.xswing.sw)}]
    list [regexp -line -inline {^wrdata .*$} $plain] [regexp -line -inline {^wrdata .*$} $extra]
} -result {{{wrdata p.txt v(xvco.xswing.vz) vd v(xvco.xswing.vdet) v(xvco.xswing.rs) v(xvco.xswing.vcm) v(xvco.xswing.vint) v(xvco.it)}} {{wrdata p.txt v(xvco.xswing.vz) vd v(xvco.xswing.sw) v(xvco.xswing.vdet) v(xvco.xswing.rs) v(xvco.xswing.vcm) v(xvco.xswing.vint) v(xvco.it)}}}

test vco-start-5 {a suffix names a copy's tank and oscillator nodes} -body {
    set text [vco::start_ic [vco::read_start [vco_start_record] 5e-9 10e-9] 2]
    list [regexp {v\(tp2\)=1.1800 v\(tn2\)=1.1000} $text] [regexp {v\(xvco2.xswing.vz\)=1.1000 } $text] \
        [regexp {v\(xvco2.it\)=0.7000\s*$} $text] [regexp {v\(xvco\.|v\(tp\)} $text]
} -result {1 1 1 0}

test vco-start-3 {a record without a start node fails} -body {
    vco::read_start [vco_start_record {time vd v(xvco.xswing.vz) v(xvco.xswing.vdet) v(xvco.xswing.rs) v(xvco.xswing.vcm) \
        v(xvco.xswing.vint)}] 0 10e-9
} -returnCodes error -match glob -result {*no vector v(xvco.it)*}

test vco-start-4 {a start with a missing, garbled or flat swing fails} -body {
    set start [vco::read_start [vco_start_record] 0 10e-9]
    list [catch {vco::start_ic [dict remove $start xvco.xswing.rs]} one] $one \
        [catch {vco::start_ic [dict replace $start xvco.it 0.7V]} two] $two \
        [catch {vco::start_ic [dict replace $start swing 0]} three] $three
} -result {1 {vco: start has no xvco.xswing.rs} 1 {vco: start xvco.it is '0.7V', not a number} 1 {vco: start swing 0 V is not positive}}
