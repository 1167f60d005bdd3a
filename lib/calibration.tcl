namespace eval calibration {
    variable prescale 64
    variable feedback_ratio 16
    variable clock_ratio 4
    variable search_window 256
    variable gain_window 512
    variable threshold 255
    # The pump gives (20 + 3 code) x 8.25 uA. With the pump delivering its held charge, the target
    # puts f_c at 3.9 to 4.3 MHz at every corner from 245 to 255 MHz, on codes 5 and 6 at tt and ff
    # and 8 and 9 at ss, where a step is up to 8.6%.
    variable trim_target 2300
    variable pump_unit 8.25e-6
    variable pump_base 20
    variable pump_step 3
}

proc calibration::require_numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "calibration: $what holds '$value', not a number"
        }
    }
}

proc calibration::require_count {what value} {
    if {![string is entier -strict $value] || $value < 0} {
        error "calibration: $what '$value' is not a count"
    }
}

# COUNTS

# PRE cycles in a window of CLK cycles, with PRE the oscillator over 64 and CLK the reference over 4.
proc calibration::search_count {oscillator reference {window ""}} {
    variable prescale
    variable clock_ratio
    variable search_window
    if {$window eq ""} {
        set window $search_window
    }
    calibration::require_numbers "search count inputs" [list $oscillator $reference $window]
    if {$oscillator < 0 || $reference <= 0 || $window <= 0} {
        error "calibration: oscillator $oscillator Hz, reference $reference Hz, window $window"
    }
    return [expr {double($window) * $oscillator / $prescale / ($reference / $clock_ratio)}]
}

# FB cycles at V_H less those at V_L, each in a window of CLK cycles.
proc calibration::gain_count {low high reference {window ""}} {
    variable feedback_ratio
    variable clock_ratio
    variable gain_window
    if {$window eq ""} {
        set window $gain_window
    }
    calibration::require_numbers "gain count inputs" [list $low $high $reference $window]
    if {$reference <= 0 || $window <= 0} {
        error "calibration: reference $reference Hz, window $window"
    }
    if {$high < $low} {
        error "calibration: the frequency at V_H ([format %.6g $high] Hz) is below that at V_L ([format %.6g $low] Hz)"
    }
    return [expr {double($window) * ($high - $low) / $feedback_ratio / ($reference / $clock_ratio)}]
}

# FB half cycles in a window of CLK cycles, the count the gain measurement reads at each tap.
proc calibration::half_cycle_count {oscillator reference {window ""}} {
    variable feedback_ratio
    variable clock_ratio
    variable gain_window
    if {$window eq ""} {
        set window $gain_window
    }
    calibration::require_numbers "half-cycle count inputs" [list $oscillator $reference $window]
    if {$oscillator < 0 || $reference <= 0 || $window <= 0} {
        error "calibration: oscillator $oscillator Hz, reference $reference Hz, window $window"
    }
    return [expr {2.0 * $window * $oscillator / $feedback_ratio / ($reference / $clock_ratio)}]
}

# D from the half-cycle counts at V_L and V_H: half their difference with halves rounded up,
# and zero when the count at V_H is not the higher.
proc calibration::gain_reading {count_low count_high} {
    calibration::require_count "half-cycle count at V_L" $count_low
    calibration::require_count "half-cycle count at V_H" $count_high
    if {$count_high <= $count_low} {
        return 0
    }
    return [expr {($count_high - $count_low + 1) / 2}]
}

# Every D the logic can read from the frequencies at V_L and V_H, with each count the whole
# number on either side of its expected value, or any whole number within slack of it.
proc calibration::gain_readings {low high reference {window ""} {slack 0}} {
    # inputs checked as for the expected D
    calibration::gain_count $low $high $reference $window
    calibration::require_numbers slack [list $slack]
    if {$slack < 0} {
        error "calibration: slack $slack is negative"
    }
    set choices {}
    foreach frequency [list $low $high] {
        set expected [calibration::half_cycle_count $frequency $reference $window]
        set counts {}
        set last [expr {int(ceil($expected + $slack))}]
        for {set count [expr {int(floor($expected - $slack))}]} {$count <= $last} {incr count} {
            lappend counts $count
        }
        lappend choices $counts
    }
    set readings {}
    foreach count_low [lindex $choices 0] {
        foreach count_high [lindex $choices 1] {
            lappend readings [calibration::gain_reading $count_low $count_high]
        }
    }
    return [lsort -integer -unique $readings]
}

# SEARCH

# One step's decision on a measured count, 1 to keep the bit and 0 to clear it (too slow).
proc calibration::keep_bit {count {threshold ""}} {
    if {$threshold eq ""} {
        set threshold $calibration::threshold
    }
    calibration::require_count count $count
    calibration::require_count threshold $threshold
    return [expr {$count >= $threshold}]
}

# The decisions a window can give for an expected count that is not whole, since the count
# read is the whole number on either side of it.
proc calibration::decisions {expected {threshold ""}} {
    if {$threshold eq ""} {
        set threshold $calibration::threshold
    }
    calibration::require_numbers "expected count" [list $expected]
    calibration::require_count threshold $threshold
    if {$expected >= $threshold} {
        return 1
    }
    if {$expected <= $threshold - 1} {
        return 0
    }
    return {1 0}
}

# Binary search MSB first from band 8 on counts per band (code 0 the fastest). Takes a dict
# from band to expected count and returns every band the search can end in, in order.
proc calibration::search_bands {counts {threshold ""}} {
    if {$threshold eq ""} {
        set threshold $calibration::threshold
    }
    for {set band 0} {$band < 16} {incr band} {
        if {![dict exists $counts $band]} {
            error "calibration: no count for band $band"
        }
        calibration::require_numbers "count of band $band" [list [dict get $counts $band]]
        if {$band > 0 && [dict get $counts $band] >= [dict get $counts [expr {$band - 1}]]} {
            error "calibration: band $band is not slower than band [expr {$band - 1}]"
        }
    }
    set paths [list 0]
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set next {}
        foreach band $paths {
            set trial [expr {$band | (1 << $bit)}]
            foreach keep [calibration::decisions [dict get $counts $trial] $threshold] {
                lappend next [expr {$keep ? $trial : $band}]
            }
        }
        set paths [lsort -integer -unique $next]
    }
    return $paths
}

# The band the search ends in, from measured counts (one a band) as the logic reads them.
proc calibration::search_band {counts {threshold ""}} {
    set band 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$band | (1 << $bit)}]
        if {![dict exists $counts $trial]} {
            error "calibration: no count for band $trial"
        }
        if {[calibration::keep_bit [dict get $counts $trial] $threshold]} {
            set band $trial
        }
    }
    return $band
}

# RANGE CHECK

# ERROR at band 0 or 15 from the counts at V_min and V_max, 1 when the target count
# (the window) lies outside them.
proc calibration::range_error {count_min count_max {window ""}} {
    if {$window eq ""} {
        set window $calibration::search_window
    }
    calibration::require_count "count at V_min" $count_min
    calibration::require_count "count at V_max" $count_max
    if {$count_min > $count_max} {
        error "calibration: the count at V_min ($count_min) is above that at V_max ($count_max)"
    }
    return [expr {$count_max < $window || $count_min > $window}]
}

# The range check's outcomes for expected counts that are not whole.
proc calibration::range_errors {expected_min expected_max {window ""}} {
    if {$window eq ""} {
        set window $calibration::search_window
    }
    calibration::require_numbers "expected counts" [list $expected_min $expected_max]
    if {$expected_min > $expected_max} {
        error "calibration: the count at V_min ($expected_min) is above that at V_max ($expected_max)"
    }
    set outcomes {}
    foreach count_min [lsort -integer -unique [list [expr {int(floor($expected_min))}] [expr {int(ceil($expected_min))}]]] {
        foreach count_max [lsort -integer -unique [list [expr {int(floor($expected_max))}] [expr {int(ceil($expected_max))}]]] {
            if {$count_min <= $count_max} {
                lappend outcomes [calibration::range_error $count_min $count_max $window]
            }
        }
    }
    return [lsort -integer -unique $outcomes]
}

# TRIM

proc calibration::pump_current {code} {
    variable pump_unit
    variable pump_base
    variable pump_step
    if {![string is entier -strict $code] || $code < 0 || $code > 15} {
        error "calibration: trim code '$code' is not 0 to 15"
    }
    return [expr {($pump_base + $pump_step * $code) * $pump_unit}]
}

# The code whose pump current times the gain count D lies nearest the target (in 8.25 uA
# times counts). A midpoint goes to the higher current, and D = 0 takes code 15.
proc calibration::trim_code {gain {target ""}} {
    variable pump_base
    variable pump_step
    if {$target eq ""} {
        set target $calibration::trim_target
    }
    calibration::require_count "gain count" $gain
    if {![string is entier -strict $target] || $target <= 0} {
        error "calibration: trim target '$target' is not a positive whole number"
    }
    set code 0
    for {set k 1} {$k < 16} {incr k} {
        if {(2 * ($pump_base + $pump_step * $k) - $pump_step) * $gain <= 2 * $target} {
            set code $k
        }
    }
    return $code
}

# The larger step to a neighbouring code, as a share of the current at code, in %.
proc calibration::trim_step_pct {code} {
    set current [calibration::pump_current $code]
    set step 0.0
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour <= 15} {
            set step [expr {max($step, abs([calibration::pump_current $neighbour] - $current) / $current * 100)}]
        }
    }
    return $step
}

# Whether the codes in use each step by at most limit % and leave spare codes at both ends of
# the table. Returns the worst step, the fewest codes to spare at either end, and 1 or 0.
proc calibration::table_check {codes limit spare} {
    if {[llength $codes] == 0} {
        error "calibration: no code in use"
    }
    calibration::require_numbers "step limit" [list $limit]
    calibration::require_count "codes to spare" $spare
    set worst 0.0
    set fewest 15
    foreach code $codes {
        set worst [expr {max($worst, [calibration::trim_step_pct $code])}]
        set fewest [expr {min($fewest, $code, 15 - $code)}]
    }
    return [list $worst $fewest [expr {$worst <= $limit && $fewest >= $spare}]]
}

# LOCK

# A window counts lock when the count is within one of its length.
proc calibration::lock_ok {count window} {
    calibration::require_count count $count
    calibration::require_count window $window
    return [expr {abs($count - $window) <= 1}]
}

# THE LOGIC'S OUTPUTS IN THE MODEL

# A behavioural source's expression for a value chosen by a code on bit nodes, most significant
# first, each at 0 or 1 V: nested conditions on each bit against 0.5 V, leaf k holding values(k).
proc calibration::code_expression {nodes values} {
    set count [expr {1 << [llength $nodes]}]
    if {[llength $nodes] == 0 || [llength $values] != $count} {
        error "calibration: [llength $values] values for [llength $nodes] bits, not $count"
    }
    calibration::require_numbers values $values
    return [calibration::code_branch $nodes $values 0]
}

proc calibration::code_branch {nodes values code} {
    if {[llength $nodes] == 0} {
        return [lindex $values $code]
    }
    set bit [expr {[llength $nodes] - 1}]
    set rest [lrange $nodes 1 end]
    set high [calibration::code_branch $rest $values [expr {$code | (1 << $bit)}]]
    set low [calibration::code_branch $rest $values $code]
    return "(v([lindex $nodes 0]) > 0.5 ? $high : $low)"
}

# The code on bit columns (most significant first, each 0 or 1 V) of each row of a record.
proc calibration::codes_of {rows} {
    set codes {}
    foreach row $rows {
        set code 0
        foreach volts $row {
            if {![string is double -strict $volts] || ($volts > 0.1 && $volts < 0.9) || $volts < -0.1 || $volts > 1.1} {
                error "calibration: bit level '$volts' is neither 0 nor 1 V"
            }
            set code [expr {2 * $code + ($volts > 0.5)}]
        }
        lappend codes $code
    }
    return $codes
}
