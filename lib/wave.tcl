# Waveform reading and edge timing for the benches.

namespace eval wave {}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from vector name to its list of values; the first column is "time" or the sweep.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: no file $path"
    }
    set f [open $path]
    set lines [split [string trim [::read $f]] \n]
    close $f
    if {[llength $lines] < 3} {
        error "wave: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "wave: $path has no header of vector names"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "wave: $path line [expr {$row + 1}] has [llength $values] values, not [llength $names]"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "wave: $path line [expr {$row + 1}]: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
        incr row
    }
    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "wave: no vector $name (have [dict keys $data])"
    }
    return [dict get $data $name]
}

# Times at which v crosses level, linearly interpolated; direction is rise, fall or both.
proc wave::crossings {times values level {direction rise}} {
    if {$direction ni {rise fall both}} {
        error "wave: direction must be rise, fall or both"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "wave: times and values differ in length or are too short"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Mean frequency over a list of like edges.
proc wave::frequency {edges} {
    if {[llength $edges] < 2} {
        error "wave: fewer than two edges"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "wave: edges are not increasing"
    }
    return [expr {([llength $edges] - 1) / $span}]
}

# Edges that fall within [from, to].
proc wave::window {edges from to} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend kept $edge
        }
    }
    return $kept
}

# Values of a waveform at other times, linearly interpolated; times outside it fail.
proc wave::resample {times values at} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "wave: times and values differ in length or are too short"
    }
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach t $at {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            error "wave: time $t is outside the waveform"
        }
        if {$t < [lindex $times $index]} {
            set index 0
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}
