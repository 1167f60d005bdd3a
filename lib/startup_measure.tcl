# Oscillator start-up time and bias settling after the enable edge, and the restart after the
# tail is held off for a while.

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] vco_measure.tcl]

namespace eval startup {
    variable tolerance 0.005
    variable bias_tolerance 0.01
    variable cycles 16
    variable final_span 50e-9
    variable read_span 25e-9  ;# final frequency and swing after the restart
    variable steady 2.5e-4    ;# between the halves of read_span
}

# Mean of values over [from, to], trapezoidal in time.
proc startup::mean {times values from to} {
    set sum 0.0
    set previous {}
    foreach t $times v $values {
        if {$previous ne {}} {
            lassign $previous t0 v0
            set a [expr {max($t0, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set sum [expr {$sum + 0.5 * ($v0 + $v) * ($b - $a)}]
            }
        }
        set previous [list $t $v]
    }
    if {$to <= $from || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "startup: window $from to $to s lies outside the run"
    }
    return [expr {$sum / ($to - $from)}]
}

# Time at which the enable input first crosses half its final level.
proc startup::edge {times enable} {
    set level [expr {[lindex $enable end] / 2.0}]
    if {$level <= 0} {
        error "startup: enable never rises"
    }
    set rises [wave::crossings $times $enable $level rise]
    if {[llength $rises] == 0} {
        error "startup: enable never rises"
    }
    return [lindex $rises 0]
}

# Rising and falling edge of the tail-off pulse, at half its peak.
proc startup::pulse {times gate} {
    set level [expr {[tcl::mathfunc::max {*}$gate] / 2.0}]
    if {$level <= 0} {
        error "startup: the tail-off pulse never rises"
    }
    set rises [wave::crossings $times $gate $level rise]
    set falls [wave::crossings $times $gate $level fall]
    if {[llength $rises] != 1 || [llength $falls] != 1 || [lindex $falls 0] <= [lindex $rises 0]} {
        error "startup: expected one tail-off pulse, found [llength $rises] rises and [llength $falls] falls"
    }
    return [list [lindex $rises 0] [lindex $falls 0]]
}

# End of the first group of cycles after which every group runs within tolerance of the
# final frequency (the mean over the last read_span before end). Returns {time final_frequency}.
proc startup::oscillator {times differential from end} {
    variable tolerance
    variable cycles
    variable read_span
    variable steady
    set edges [wave::window [wave::crossings $times $differential 0 rise] $from $end]
    set tail [wave::window $edges [expr {$end - $read_span}] $end]
    if {[llength $tail] < $cycles} {
        error "startup: [llength $tail] cycles in the last [expr {$read_span * 1e9}] ns, the oscillator is not running"
    }
    set final [wave::frequency $tail]
    set middle [expr {$end - $read_span / 2}]
    set early [wave::frequency [wave::window $tail 0 $middle]]
    set late [wave::frequency [wave::window $tail $middle $end]]
    if {abs($late / $early - 1) > $steady} {
        error "startup: the frequency is still moving in the last [expr {$read_span * 1e9}] ns"
    }
    set settled {}
    for {set k 0} {$k + $cycles < [llength $edges]} {incr k} {
        set start [lindex $edges $k]
        set stop [lindex $edges [expr {$k + $cycles}]]
        set frequency [expr {$cycles / ($stop - $start)}]
        if {abs($frequency / $final - 1) > $tolerance} {
            set settled {}
        } elseif {$settled eq {}} {
            set settled $stop
        }
    }
    if {$settled eq {} || $settled > $end - $read_span} {
        error "startup: the frequency is still moving in the last [expr {$read_span * 1e9}] ns"
    }
    return [list $settled $final]
}

# End of the last window whose mean strays more than the relative tolerance from the final
# mean. Windows of 2 ns average out the oscillator's ripple on the bias current; each
# time step is given to the window that holds its midpoint.
proc startup::settle {times values from end tolerance} {
    variable final_span
    set final [mean $times $values [expr {$end - $final_span}] $end]
    if {$final == 0} {
        error "startup: the bias current ends at zero"
    }
    set width 2e-9
    set integral [dict create]
    set span [dict create]
    set previous {}
    foreach t $times v $values {
        if {$previous ne {}} {
            lassign $previous t0 v0
            set middle [expr {0.5 * ($t0 + $t)}]
            if {$middle > $from && $middle < $end} {
                set k [expr {int(($middle - $from) / $width)}]
                if {![dict exists $integral $k]} {
                    dict set integral $k 0.0
                    dict set span $k 0.0
                }
                dict set integral $k [expr {[dict get $integral $k] + 0.5 * ($v0 + $v) * ($t - $t0)}]
                dict set span $k [expr {[dict get $span $k] + $t - $t0}]
            }
        }
        set previous [list $t $v]
    }
    set last $from
    dict for {k area} $integral {
        if {$from + ($k + 1) * $width > $end} {
            continue
        }
        set duration [dict get $span $k]
        if {$duration > 0 && abs($area / $duration / $final - 1) > $tolerance} {
            set last [expr {max($last, $from + ($k + 1) * $width)}]
        }
    }
    if {$last > $end - $final_span} {
        error "startup: the bias current is still moving in the last [expr {$final_span * 1e9}] ns"
    }
    return $last
}

# Divider half periods against oscillator cycles over the final span before end: the
# divide-by-2 output toggles once a cycle. Returns the number of wrong half periods.
proc startup::divider {times differential divided end} {
    variable final_span
    set from [expr {$end - $final_span}]
    set oscillator [wave::window [wave::crossings $times $differential 0 rise] $from $end]
    set level [expr {([tcl::mathfunc::max {*}$divided] + [tcl::mathfunc::min {*}$divided]) / 2.0}]
    set edges [wave::window [wave::crossings $times $divided $level both] $from $end]
    lassign [vco::divider_check $oscillator $edges 1] wrong checked
    if {$checked == 0} {
        error "startup: the divider output does not toggle"
    }
    return $wrong
}

proc startup::measure {path} {
    variable bias_tolerance
    variable final_span
    variable read_span
    set data [wave::read $path]
    set times [wave::column $data time]
    set end [lindex $times end]
    set edge [edge $times [wave::column $data v(en)]]
    lassign [pulse $times [wave::column $data v(off)]] off on
    set differential {}
    foreach p [wave::column $data v(tp)] n [wave::column $data v(tn)] {
        lappend differential [expr {$p - $n}]
    }
    set divided [wave::column $data v(div_out)]
    lassign [oscillator $times $differential $edge $off] running frequency
    lassign [oscillator $times $differential $on $end] restarted refrequency
    set current [wave::column $data i(vprobe)]
    set bias [settle $times $current $edge $off $bias_tolerance]
    return [dict create startup_ns [expr {1e9 * ($running - $edge)}] \
                startup_cycles_after [expr {($off - $running) * $frequency}] \
                bias_settle_ns [expr {1e9 * ($bias - $edge)}] \
                startup_ghz [expr {1e-9 * $frequency}] \
                swing_v [vco::swing $times $differential [expr {$off - $final_span}] $off] \
                divider_errors [divider $times $differential $divided $off] \
                restart_ns [expr {1e9 * ($restarted - $on)}] \
                restart_ghz [expr {1e-9 * $refrequency}] \
                restart_cycles_after [expr {($end - $restarted) * $refrequency}] \
                restart_swing_v [vco::swing $times $differential [expr {$end - $read_span}] $end] \
                restart_divider_errors [divider $times $differential $divided $end]]
}

# A part's record, which its deck writes only when the part settled within its checkpoints.
proc startup::part_record {folder name} {
    if {[file exists [file join $folder ${name}_unsettled.txt]]} {
        error "startup: the $name part did not settle within its checkpoints"
    }
    set path [file join $folder $name.txt]
    if {![file exists $path]} {
        error "startup: no record of the $name part in $folder"
    }
    return $path
}

# Node voltages that ngspice's wrnodev wrote at a stop, as .ic lines for the next part. Each node
# in required must be there. Returns {time lines}.
proc startup::state {path required} {
    if {[catch {open $path} f]} {
        error "startup: no saved state $path"
    }
    set text [read $f]
    close $f
    if {![regexp -line {^\* Recorded at simulation time: (\S+)$} $text -> time]
        || ![string is double -strict $time]} {
        error "startup: $path gives no time"
    }
    set lines {}
    set nodes {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "*" || [string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> node value]
            || ![string is double -strict $value]} {
            error "startup: $path has a garbled line '$line'"
        }
        lappend nodes [string tolower $node]
        lappend lines $line
    }
    foreach node $required {
        if {[string tolower $node] ni $nodes} {
            error "startup: $path holds no $node"
        }
    }
    return [list $time [join $lines \n]]
}

# Value that a part's deck echoed into its log as "startup: name = value".
proc startup::logged {text name} {
    set prefix "startup: $name = "
    foreach line [split $text \n] {
        if {[string first $prefix $line] == 0} {
            set value [string trim [string range $line [string length $prefix] end]]
            if {[string is double -strict $value]} {
                return $value
            }
        }
    }
    error "startup: the log gives no $name"
}

# Joins the wrdata records of the parts into target. Each part after the first starts at time 0
# from the state that the one before ended in, so its times are shifted by the end of that one.
# With uic ngspice writes no row at time 0, so the saved state is not repeated. Returns the time
# at which each part ends.
proc startup::join_parts {paths target} {
    set offset 0.0
    set ends {}
    set header {}
    set rows {}
    foreach path $paths {
        if {[catch {open $path} f]} {
            error "startup: no record $path"
        }
        set lines [split [string trim [read $f]] \n]
        close $f
        if {[llength $lines] < 3} {
            error "startup: $path holds no data"
        }
        if {$header eq {}} {
            set header [lindex $lines 0]
        } elseif {[lindex $lines 0] ne $header} {
            error "startup: $path has other vectors than the part before"
        }
        set previous [expr {[llength $ends] > 0 ? 0.0 : -1.0}]
        foreach line [lrange $lines 1 end] {
            set values [regexp -all -inline {\S+} $line]
            set time [lindex $values 0]
            if {![string is double -strict $time] || $time <= $previous} {
                error "startup: $path has a garbled or repeated time '$time'"
            }
            set previous $time
            lappend rows "[format %.15g [expr {$time + $offset}]] [lrange $values 1 end]"
        }
        set offset [expr {$offset + $previous}]
        lappend ends $offset
    }
    set f [open $target w]
    puts $f $header
    puts $f [join $rows \n]
    close $f
    return $ends
}

# ngspice's closing usage report gives the run time of the single-threaded deck.
proc startup::cpu_seconds {log} {
    set f [open $log]
    set text [read $f]
    close $f
    if {![regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "startup: no run time in $log"
    }
    return $seconds
}
