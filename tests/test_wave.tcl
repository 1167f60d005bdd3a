source [file join $::root lib wave.tcl]

proc sine {frequency {points 2000} {span 10e-9} {phase 0}} {
    set times {}
    set values {}
    for {set i 0} {$i <= $points} {incr i} {
        set t [expr {$span * $i / $points}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

test wave-frequency-1 {a 1 GHz sine reads 1 GHz} -body {
    lassign [sine 1e9] times values
    set f [wave::frequency [wave::crossings $times $values 0 rise]]
    expr {abs($f / 1e9 - 1) < 1e-4}
} -result 1

test wave-frequency-2 {a 2.5 GHz sine is not read as half or double} -body {
    lassign [sine 2.5e9] times values
    set f [wave::frequency [wave::crossings $times $values 0 rise]]
    expr {abs($f / 2.5e9 - 1) < 1e-3}
} -result 1

test wave-edges-1 {rising and falling edges of a sine are told apart} -body {
    lassign [sine 1e9] times values
    set rise [lindex [wave::crossings $times $values 0 rise] 0]
    set fall [lindex [wave::crossings $times $values 0 fall] 0]
    list [expr {abs($rise - 1e-9) < 1e-12}] [expr {abs($fall - 0.5e-9) < 1e-12}]
} -result {1 1}

test wave-read-1 {a wrdata file is read by vector name} -body {
    set path [makeFile "time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n" wave_ok.txt]
    set data [wave::read $path]
    list [wave::column $data v(b)] [wave::column $data time]
} -result {{2 4 6} {0 1e-9 2e-9}}

test wave-read-2 {a garbled line fails} -body {
    set path [makeFile "time v(a)\n0 1\n1e-9 x\n2e-9 3\n" wave_bad.txt]
    wave::read $path
} -returnCodes error -match glob -result {*is not a number}

test wave-read-3 {a missing file fails} -body {
    wave::read /nonexistent/wave.txt
} -returnCodes error -match glob -result {wave: no file*}

test wave-read-4 {a short row fails} -body {
    set path [makeFile "time v(a) v(b)\n0 1 2\n1e-9 3\n2e-9 5 6\n" wave_short.txt]
    wave::read $path
} -returnCodes error -match glob -result {*has 2 values, not 3}

test wave-frequency-3 {one edge is not a frequency} -body {
    wave::frequency {1e-9}
} -returnCodes error -match glob -result {*fewer than two edges}

test wave-resample-1 {a ramp resampled on another grid keeps its slope and sign} -body {
    set times {0 1e-9 3e-9 4e-9}
    set values {0 2 6 8}
    lmap v [wave::resample $times $values {0.5e-9 2e-9 4e-9}] {format %.3f $v}
} -result {1.000 4.000 8.000}

test wave-resample-2 {a time outside the waveform fails} -body {
    wave::resample {0 1e-9} {0 1} {2e-9}
} -returnCodes error -match glob -result {*outside the waveform}

test wave-resample-3 {unequal lengths fail} -body {
    wave::resample {0 1e-9 2e-9} {0 1} {1e-9}
} -returnCodes error -match glob -result {*differ in length*}

test wave-resample-4 {times asked out of order are still interpolated} -body {
    lmap v [wave::resample {0 1e-9 2e-9} {0 1 4} {1.5e-9 0.5e-9}] {format %.2f $v}
} -result {2.50 0.50}
