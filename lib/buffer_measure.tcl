# Duty cycle and supply power of the output buffer runs.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval buffer {
    variable frequencies {3.92e9 4.08e9}
    variable peaks {0.5 0.8 1.3}
    variable settle 20e-9
    variable least_cycles 8
}

# Mean duty cycle in percent over the whole cycles after from, one rising edge to the next.
# A swallowed or extra edge shows as an edge rate off the drive frequency and fails.
proc buffer::duty {times values level from frequency} {
    variable least_cycles
    set rises [wave::window [wave::crossings $times $values $level rise] $from [lindex $times end]]
    set falls [wave::window [wave::crossings $times $values $level fall] $from [lindex $times end]]
    if {[llength $rises] < $least_cycles + 1} {
        error "buffer: [llength $rises] rising edges after $from s, need [expr {$least_cycles + 1}]"
    }
    set rate [wave::frequency $rises]
    if {abs($rate / $frequency - 1) > 0.005} {
        error "buffer: output runs at [format %.4g $rate] Hz, not [format %.4g $frequency] Hz"
    }
    set sum 0.0
    set cycles 0
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set inside [wave::window $falls $start $stop]
        if {[llength $inside] != 1} {
            error "buffer: [llength $inside] falling edges in the cycle at $start s"
        }
        set sum [expr {$sum + ([lindex $inside 0] - $start) / ($stop - $start)}]
        incr cycles
    }
    return [expr {100.0 * $sum / $cycles}]
}

# Mean of v*(-i) over [from, to], trapezoidal in time.
proc buffer::power {times voltages currents from to} {
    set energy 0.0
    set previous {}
    foreach t $times v $voltages i $currents {
        set p [expr {-$v * $i}]
        if {$previous ne {}} {
            lassign $previous t0 p0
            set a [expr {max($t0, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set energy [expr {$energy + 0.5 * ($p0 + $p) * ($b - $a)}]
            }
        }
        set previous [list $t $p]
    }
    if {$to <= $from || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "buffer: power window $from to $to s lies outside the run"
    }
    return [expr {$energy / ($to - $from)}]
}

# Figures over every frequency and swing: duty_min_pct, duty_max_pct, buffer_power_mw.
proc buffer::measure {folder} {
    variable frequencies
    variable peaks
    variable settle
    set duties {}
    set powers {}
    foreach frequency $frequencies {
        foreach peak $peaks {
            set data [wave::read [file join $folder buffer_${frequency}_${peak}.txt]]
            set times [wave::column $data time]
            set out [wave::column $data v(out)]
            set supply [wave::column $data v(vdd)]
            set level [expr {[lindex $supply end] / 2.0}]
            lappend duties [duty $times $out $level $settle $frequency]
            lappend powers [power $times $supply [wave::column $data i(vdd)] $settle [lindex $times end]]
        }
    }
    return [dict create duty_min_pct [tcl::mathfunc::min {*}$duties] \
                duty_max_pct [tcl::mathfunc::max {*}$duties] \
                buffer_power_mw [expr {1e3 * [tcl::mathfunc::max {*}$powers]}]]
}

# ngspice's closing usage report gives the run time of the single-threaded deck.
proc buffer::cpu_seconds {log} {
    set f [open $log]
    set text [read $f]
    close $f
    if {![regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "buffer: no run time in $log"
    }
    return $seconds
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
    if {[catch {
        set figures [buffer::measure $folder]
        dict set figures cpu_s [buffer::cpu_seconds [file join $folder run.log]]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
}
