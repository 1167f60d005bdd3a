source [file join $::root lib pump_measure.tcl]

proc sampled {expression {points 4000} {span 16e-9}} {
    set times {}
    set values {}
    for {set i 0} {$i <= $points} {incr i} {
        set t [expr {$span * $i / $points}]
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

# Charge against offset of a pump with 420 uA up, 380 uA down, 200 ps reset and 5 fC injection.
proc pump_charge {offset} {
    set reset 200e-12
    set up [expr {$reset + max($offset, 0)}]
    set down [expr {$reset + max(-$offset, 0)}]
    return [expr {420e-6 * $up - 380e-6 * $down + 5e-15}]
}

test pump-integral-1 {a 400 uA pulse of 250 ps gives 100 fC} -body {
    set times {0 1e-9 1e-9 1.25e-9 1.25e-9 4e-9}
    set values {0 0 400e-6 400e-6 0 0}
    expr {abs([pump::integral $times $values 0 4e-9] / 100e-15 - 1) < 1e-9}
} -result 1

test pump-integral-2 {window ends inside a sample are interpolated} -body {
    lassign [sampled {1.0} 10 10e-9] times values
    expr {abs([pump::integral $times $values 2.5e-9 7.25e-9] - 4.75e-9) < 1e-18}
} -result 1

test pump-integral-3 {a window outside the run fails} -body {
    pump::integral {0 1e-9} {1 1} 0 2e-9
} -returnCodes error -match glob -result {*outside the run}

test pump-zero-1 {zero crossing of a mismatched pump lies where up and down charge balance} -body {
    set offsets {-80e-12 -40e-12 0 40e-12 80e-12}
    set charges {}
    foreach x $offsets {
        lappend charges [pump_charge $x]
    }
    # 13 fC left at zero offset is taken back by the down current, so the crossing is early
    set expected [expr {-(420e-6 * 200e-12 - 380e-6 * 200e-12 + 5e-15) / 380e-6}]
    expr {abs([pump::zero_offset $offsets $charges] - $expected) < 1e-15}
} -result 1

test pump-zero-2 {a later crossing is found with its sign} -body {
    set offsets {-40e-12 0 40e-12}
    set charges {-30e-15 -8e-15 8e-15}
    expr {abs([pump::zero_offset $offsets $charges] - 20e-12) < 1e-18}
} -result 1

test pump-zero-3 {charge that never crosses zero fails} -body {
    pump::zero_offset {-40e-12 0 40e-12} {1e-15 2e-15 3e-15}
} -returnCodes error -match glob -result {*does not cross zero*}

test pump-zero-4 {offsets out of order fail} -body {
    pump::zero_offset {0 -40e-12 40e-12} {-1e-15 -2e-15 3e-15}
} -returnCodes error -match glob -result {*do not rise}

test pump-mismatch-1 {mismatch is positive when up is larger} -body {
    list [format %.3f [pump::mismatch_pct 420e-6 380e-6]] [format %.3f [pump::mismatch_pct 380e-6 420e-6]]
} -result {10.000 -10.000}

test pump-ripple-1 {the first harmonic is taken apart from the second and a drift} -body {
    lassign [sampled {0.9 + 2e-3 * sin(2 * acos(-1) * 250e6 * $t) + 0.5e-3 * cos(4 * acos(-1) * 250e6 * $t) + 1e5 * $t}] times values
    expr {abs([pump::first_harmonic $times $values 250e6 2e-9 3] / 2e-3 - 1) < 0.01}
} -result 1

test pump-ripple-2 {a ripple at twice the reference is not read as its first harmonic} -body {
    lassign [sampled {0.9 + 2e-3 * sin(4 * acos(-1) * 250e6 * $t)}] times values
    expr {[pump::first_harmonic $times $values 250e6 2e-9 3] < 2e-5}
} -result 1

test pump-ripple-3 {periods beyond the run fail} -body {
    lassign [sampled {0.9}] times values
    pump::first_harmonic $times $values 250e6 2e-9 4
} -returnCodes error -match glob -result {*do not fit the run}

test pump-spur-1 {2.2 mV at 160 MHz/V and 250 MHz gives -63 dBc} -body {
    format %.2f [pump::spur_dbc 160e6 2.2e-3 250e6]
} -result -63.05

test pump-spur-2 {a zero ripple fails rather than giving minus infinity} -body {
    pump::spur_dbc 160e6 0 250e6
} -returnCodes error -match glob -result {*positive*}

test pump-worst-1 {the worst magnitude is found in either order} -body {
    list [pump::worst {12.5 -31.0 4} 1] [pump::worst {-31.0 12.5 4} 1] [pump::worst {-63 -48} 0] [pump::worst {-48 -63} 0]
} -result {31.0 31.0 -48 -48}

test pump-worst-2 {a garbled value fails} -body {
    pump::worst {12.5 nan?}
} -returnCodes error -match glob -result {*is not a number}

test pump-edge-1 {pulse width of a 200 ps pulse, rising and falling edges not swapped} -body {
    set times {0 1e-9 1.02e-9 1.2e-9 1.22e-9 4e-9}
    set values {0 0 1.8 1.8 0 0}
    format %.1f [expr {[pump::pulse_width $times $values 0.9 0 4e-9] * 1e12}]
} -result 200.0

test pump-edge-2 {no edge in the window fails} -body {
    pump::edge {0 1e-9 2e-9} {0 0 0} 0.9 0 2e-9
} -returnCodes error -match glob -result {*no rising edge*}

test pump-step-1 {a 70 mV kick above a 0.8 V level is read as 70 mV} -body {
    lassign [sampled {0.8 + ($t > 8e-9 && $t < 9e-9 ? 0.07 : 0.0)}] times values
    format %.1f [expr {[pump::step_peak $times $values 6e-9 4e-9 8e-9] * 1e3}]
} -result 70.0

test pump-step-2 {a dip counts as much as a rise} -body {
    lassign [sampled {0.8 - ($t > 8e-9 && $t < 9e-9 ? 0.033 : 0.0)}] times values
    format %.1f [expr {[pump::step_peak $times $values 6e-9 4e-9 8e-9] * 1e3}]
} -result 33.0

test pump-step-3 {a window past the run fails} -body {
    lassign [sampled {0.8}] times values
    pump::step_peak $times $values 10e-9 4e-9 8e-9
} -returnCodes error -match glob -result {*outside the run}

test pump-spread-1 {first against tenth is taken of the tenth, in either order} -body {
    list [format %.2f [pump::spread_pct 300e-6 400e-6]] [format %.2f [pump::spread_pct 400e-6 300e-6]]
} -result {25.00 33.33}

test pump-spread-2 {a garbled cycle fails} -body {
    pump::spread_pct 300e-6 {}
} -returnCodes error -match glob -result {*not a number}

test pump-held-1 {a cycle 5% under and 5% over the held current both read 5%} -body {
    list [format %.2f [pump::held_pct 380e-6 400e-6]] [format %.2f [pump::held_pct 420e-6 400e-6]]
} -result {5.00 5.00}

test pump-held-2 {a held current of zero fails} -body {
    pump::held_pct 380e-6 0
} -returnCodes error -match glob -result {*held current*}

test pump-saturation-1 {margins of a unit and a steering device, signs of PMOS values ignored} -body {
    set margins [pump::saturation -0.163 -0.098 -0.219 -0.169]
    list [format %.3f [dict get $margins unit]] [format %.3f [dict get $margins steer]] [format %.3f [dict get $margins spare]]
} -result {0.065 0.050 0.115}

test pump-saturation-2 {a device out of saturation gives a negative margin} -body {
    format %.3f [dict get [pump::saturation 0.10 0.15 0.30 0.12] unit]
} -result -0.050

test pump-saturation-3 {a missing value fails} -body {
    pump::saturation 0.10 0.15 0.30 {}
} -returnCodes error -match glob -result {*not a number}

test pump-beyond-1 {charge positive at every offset puts the zero below the range, negative above it} -body {
    set offsets {-80e-12 -40e-12 0 40e-12 80e-12}
    list [pump::beyond_range $offsets {1e-15 2e-15 3e-15 4e-15 5e-15}] \
        [pump::beyond_range $offsets {-5e-15 -4e-15 -3e-15 -2e-15 -1e-15}]
} -result {-80e-12 80e-12}

test pump-beyond-2 {a charge that crosses zero is not beyond the range} -body {
    pump::beyond_range {-40e-12 0 40e-12} {-1e-15 1e-15 2e-15}
} -returnCodes error -match glob -result {*changes sign*}

test pump-beyond-3 {a garbled charge fails} -body {
    pump::beyond_range {-40e-12 0 40e-12} {1e-15 {} 2e-15}
} -returnCodes error -match glob -result {*not a number}

test pump-net-1 {a cycle whose VCTRL rises 50 mV on 0.2 pF gets 10 fC back} -body {
    lassign [sampled {0.9 + ($t > 4e-9 ? 0.05 : 0.0)}] times values
    set cycles [dict create 1 [dict create ref 3e-9 charge 80e-15]]
    format %.1f [expr {[dict get [pump::net_charges $cycles $times $values 4e-9 0.2e-12] 1] * 1e15}]
} -result 90.0

test pump-net-2 {a falling VCTRL takes charge off} -body {
    lassign [sampled {0.9 - ($t > 4e-9 ? 0.05 : 0.0)}] times values
    set cycles [dict create 1 [dict create ref 3e-9 charge -80e-15]]
    format %.1f [expr {[dict get [pump::net_charges $cycles $times $values 4e-9 0.2e-12] 1] * 1e15}]
} -result -90.0

test pump-net-3 {a cycle past the run fails} -body {
    lassign [sampled {0.9}] times values
    pump::net_charges [dict create 1 [dict create ref 14e-9 charge 0.0]] $times $values 4e-9 0.2e-12
} -returnCodes error -match glob -result {*outside the run}

test pump-net-4 {a negative capacitance fails} -body {
    lassign [sampled {0.9}] times values
    pump::net_charges [dict create 1 [dict create ref 3e-9 charge 0.0]] $times $values 4e-9 -1e-12
} -returnCodes error -match glob -result {*capacitance*}

# An ngspice ASCII raw file of two points; body holds the values after the Values: line.
proc raw_file {name body {points 2}} {
    set path [file join [::tcltest::temporaryDirectory] $name]
    set f [open $path w]
    puts $f "Title: state\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 5\nNo. Points: $points"
    puts $f "Variables:\n\t0\ttime\ttime\n\t1\tv(ref0)\tvoltage\n\t2\tv(xcp0.vd)\tvoltage"
    puts $f "\t3\ti(vm0)\tcurrent\n\t4\tv(m.xcp0.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage\nValues:\n$body"
    close $f
    return $path
}
set two_points " 0\t3.98e-08\n\t1.8\n\t0.95\n\t2e-06\n\t0.0\n 1\t4e-08\n\t0.0\n\t0.91\n\t-1e-06\n\t0.0"

test pump-state-1 {the last point's node voltages are kept, not the first's} -body {
    set state [pump::final_state [raw_file two.raw $two_points]]
    list [dict get $state time] [dict get $state nodes]
} -result {4e-08 {ref0 0.0 xcp0.vd 0.91}}

test pump-state-2 {branch currents and internal nodes stay out of the .ic card} -body {
    pump::ic_card [pump::final_state [raw_file two.raw $two_points]]
} -result ".ic v(ref0)=0.0 v(xcp0.vd)=0.91\n"

test pump-state-3 {a file cut short fails} -body {
    pump::final_state [raw_file short.raw [join [lrange [split $two_points \n] 0 7] \n]]
} -returnCodes error -match glob -result {*does not end with point 1*}

test pump-state-4 {a garbled value fails} -body {
    pump::final_state [raw_file garbled.raw [string map {0.91 0.9x} $two_points]]
} -returnCodes error -match glob -result {*not a number}

test pump-state-5 {a missing file fails} -body {
    pump::final_state [file join [::tcltest::temporaryDirectory] none.raw]
} -returnCodes error -match glob -result {*no state file*}

test pump-state-6 {a file with no points fails} -body {
    pump::final_state [raw_file empty.raw "" 0]
} -returnCodes error -match glob -result {*with data}
