source [file join $::root lib buffer_measure.tcl]

# Square wave with linear edges: frequency, duty (0..1), 30 ns at 2 ps.
proc square {frequency duty {span 30e-9} {step 2e-12} {edge 20e-12}} {
    set period [expr {1.0 / $frequency}]
    set times {}
    set values {}
    set n [expr {int($span / $step)}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t, $period)}]
        set high [expr {$duty * $period}]
        if {$phase < $edge} {
            set v [expr {1.8 * $phase / $edge}]
        } elseif {$phase < $high} {
            set v 1.8
        } elseif {$phase < $high + $edge} {
            set v [expr {1.8 * (1 - ($phase - $high) / $edge)}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc write_run {folder frequency peak duty {current -2e-3}} {
    lassign [square $frequency $duty] times values
    set f [open [file join $folder buffer_${frequency}_${peak}.txt] w]
    puts $f "time v(out) v(vdd) i(vdd)"
    foreach t $times v $values {
        puts $f "$t $v 1.8 $current"
    }
    close $f
}

proc run_folder {duties} {
    set folder [makeDirectory buffer_runs_[pid]]
    file delete {*}[glob -nocomplain -directory $folder *]
    set index 0
    foreach frequency $buffer::frequencies {
        foreach peak $buffer::peaks {
            write_run $folder $frequency $peak [lindex $duties $index]
            incr index
        }
    }
    return $folder
}

test buffer-duty-1 {a 30% square at 4 GHz reads 30%, not 70%} -body {
    lassign [square 4e9 0.3] times values
    format %.2f [buffer::duty $times $values 0.9 20e-9 4e9]
} -result 30.00

test buffer-duty-2 {a 55% square reads 55%} -body {
    lassign [square 3.92e9 0.55] times values
    format %.2f [buffer::duty $times $values 0.9 20e-9 3.92e9]
} -result 55.00

test buffer-duty-3 {a swallowed edge (output at half the drive) fails} -body {
    lassign [square 2e9 0.5] times values
    buffer::duty $times $values 0.9 20e-9 4e9
} -returnCodes error -match glob -result {*not 4e+09 Hz}

test buffer-duty-4 {an output stuck at one level fails} -body {
    buffer::duty {0 1e-9 2e-9 3e-9} {0 0 0 0} 0.9 0 4e9
} -returnCodes error -match glob -result {*0 rising edges*}

test buffer-power-1 {1.8 V at 2 mA is 3.6 mW, sign taken from the source current} -body {
    format %.4f [expr {1e3 * [buffer::power {0 1e-9 2e-9} {1.8 1.8 1.8} {-2e-3 -2e-3 -2e-3} 0.5e-9 2e-9]}]
} -result 3.6000

test buffer-power-2 {a window outside the run fails} -body {
    buffer::power {0 1e-9} {1.8 1.8} {-1e-3 -1e-3} 0 3e-9
} -returnCodes error -match glob -result {*outside the run}

test buffer-measure-1 {lowest and highest duty over the six runs, lowest first} -body {
    set figures [buffer::measure [run_folder {0.46 0.5 0.5 0.5 0.5 0.53}]]
    list [format %.1f [dict get $figures duty_min_pct]] [format %.1f [dict get $figures duty_max_pct]] \
        [format %.2f [dict get $figures buffer_power_mw]]
} -result {46.0 53.0 3.60}

test buffer-measure-2 {the same with the extremes in the other order} -body {
    set figures [buffer::measure [run_folder {0.53 0.5 0.5 0.5 0.5 0.46}]]
    list [format %.1f [dict get $figures duty_min_pct]] [format %.1f [dict get $figures duty_max_pct]]
} -result {46.0 53.0}

test buffer-measure-3 {a missing run fails} -body {
    set folder [run_folder {0.5 0.5 0.5 0.5 0.5 0.5}]
    file delete [file join $folder buffer_4.08e9_1.3.txt]
    buffer::measure $folder
} -returnCodes error -match glob -result {wave: no file*buffer_4.08e9_1.3.txt}

test buffer-measure-4 {a garbled run fails} -body {
    set folder [run_folder {0.5 0.5 0.5 0.5 0.5 0.5}]
    set f [open [file join $folder buffer_3.92e9_0.8.txt] a]
    puts $f "3.1e-08 nan 1.8"
    close $f
    buffer::measure $folder
} -returnCodes error -match glob -result {*has 3 values, not 4}

test buffer-cpu-1 {the run time is read from the usage report, and its absence fails} -body {
    set log [makeFile "No. of Data Rows : 3\nTotal elapsed time (seconds) = 12.5 \n" buffer_run_[pid].log]
    set seconds [buffer::cpu_seconds $log]
    set empty [makeFile "nothing here\n" buffer_empty_[pid].log]
    list $seconds [catch {buffer::cpu_seconds $empty}]
} -result {12.5 1}

removeDirectory buffer_runs_[pid]
removeFile buffer_run_[pid].log
removeFile buffer_empty_[pid].log
