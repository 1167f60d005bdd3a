source [file join $::root lib calibration.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Mid-window frequencies 50 MHz apart from 4.3 GHz down, as counts against a 250 MHz reference.
proc ladder_counts {top step reference} {
    set counts [dict create]
    for {set band 0} {$band < 16} {incr band} {
        dict set counts $band [calibration::search_count [expr {$top - $band * $step}] $reference]
    }
    return $counts
}

# COUNTS

test calibration-count-1 {16 times the reference counts the window, 0.4% fast counts 0.4% more} -body {
    list [format %.3f [calibration::search_count 4.0e9 250e6]] [format %.3f [calibration::search_count 4.016e9 250e6]] \
        [format %.3f [calibration::search_count 4.0e9 250e6 1024]]
} -result {256.000 257.024 1024.000}

test calibration-count-2 {a garbled or zero reference fails} -body {
    list [catch {calibration::search_count 4.0e9 abc}] [catch {calibration::search_count 4.0e9 0}]
} -result {1 1}

test calibration-gain-1 {90 MHz between V_L and V_H at 250 MHz gives D = 46.08, 245 MHz more} -body {
    list [format %.2f [calibration::gain_count 3.96e9 4.05e9 250e6]] [format %.2f [calibration::gain_count 3.96e9 4.05e9 245e6]]
} -result {46.08 47.02}

test calibration-gain-2 {a frequency at V_H below that at V_L fails} -body {
    calibration::gain_count 4.05e9 3.96e9 250e6
} -returnCodes error -match glob -result {*is below that at V_L*}

test calibration-gain-3 {4 GHz gives 4096 FB half cycles in the gain window at 250 MHz, 245 MHz more} -body {
    list [format %.3f [calibration::half_cycle_count 4.0e9 250e6]] [format %.3f [calibration::half_cycle_count 4.0e9 245e6]] \
        [format %.3f [calibration::half_cycle_count 4.0e9 250e6 256]]
} -result {4096.000 4179.592 2048.000}

test calibration-gain-4 {D is half the difference of the half-cycle counts, halves rounded up, and zero when V_H counts fewer} -body {
    list [calibration::gain_reading 3996 4122] [calibration::gain_reading 3995 4122] [calibration::gain_reading 4122 3995] \
        [calibration::gain_reading 4000 4000]
} -result {63 64 0 0}

test calibration-gain-5 {90 MHz apart reads 46 or 47, whole counts read one D, and slack adds the counts either side} -body {
    list [calibration::gain_readings 3.96e9 4.05e9 250e6] [calibration::gain_readings 4.0e9 4.0625e9 250e6] \
        [calibration::gain_readings 4.0e9 4.0625e9 250e6 "" 0.01]
} -result {{46 47} 32 {31 32 33}}

test calibration-gain-6 {garbled or fractional counts, a negative slack and V_H below V_L fail} -body {
    list [catch {calibration::gain_reading abc 4000}] [catch {calibration::gain_reading 3995.5 4122}] \
        [catch {calibration::gain_readings 3.96e9 4.05e9 250e6 "" -1}] [catch {calibration::gain_readings 4.05e9 3.96e9 250e6}]
} -result {1 1 1 1}

# SEARCH

test calibration-search-1 {the target in band 6 ends there, and each step's decision} -body {
    set counts [ladder_counts 4.3e9 50e6 250e6]
    list [calibration::search_bands $counts] [calibration::decisions [dict get $counts 6]] \
        [calibration::decisions [dict get $counts 7]]
} -result {6 1 0}

test calibration-search-2 {a count exactly at the threshold keeps the bit} -body {
    list [calibration::keep_bit 255] [calibration::keep_bit 254] [calibration::decisions 255.0] [calibration::decisions 254.0] \
        $calibration::threshold
} -result {1 0 1 0 255}

test calibration-search-3 {a count between whole numbers either side of the threshold can go both ways} -body {
    set counts [ladder_counts 4.3e9 50e6 250e6]
    dict set counts 7 254.7
    list [calibration::decisions 254.7] [calibration::search_bands $counts] [calibration::decisions 253.7]
} -result {{1 0} {6 7} 0}

test calibration-search-7 {a band 46 MHz slow of the target is never kept, though 254 would keep it in some phases} -body {
    # band 8 runs 46 MHz below 16 x 250 MHz, with 47.5 MHz band steps
    set counts [ladder_counts [expr {4.0e9 - 46e6 + 8 * 47.5e6}] 47.5e6 250e6]
    list [format %.2f [dict get $counts 8]] [calibration::search_bands $counts] [calibration::search_bands $counts 254]
} -result {253.06 7 {7 8}}

test calibration-search-4 {a target above the bank ends at band 0, below it at band 15} -body {
    list [calibration::search_bands [ladder_counts 3.8e9 20e6 250e6]] \
        [calibration::search_bands [ladder_counts 4.9e9 20e6 250e6]]
} -result {0 15}

test calibration-search-5 {the search on whole counts picks one band in the order of its steps} -body {
    set counts [dict create]
    for {set band 0} {$band < 16} {incr band} {
        dict set counts $band [expr {270 - 3 * $band}]
    }
    # 270 - 3 b >= 255 up to band 5, and 254 would keep band 5 too
    list [calibration::search_band $counts] [calibration::search_band $counts 258] [calibration::search_band $counts 254]
} -result {5 4 5}

test calibration-search-6 {counts that rise with the code or are missing fail} -body {
    set rising [dict create]
    for {set band 0} {$band < 16} {incr band} {
        dict set rising $band [expr {240 + $band}]
    }
    list [catch {calibration::search_bands $rising} message] $message [catch {calibration::search_bands {0 256}}]
} -result {1 {calibration: band 1 is not slower than band 0} 1}

# RANGE CHECK

test calibration-range-1 {the target inside the span raises no error, beyond either end it does} -body {
    list [calibration::range_error 250 260] [calibration::range_error 250 255] [calibration::range_error 257 270] \
        [calibration::range_error 256 256]
} -result {0 1 1 0}

test calibration-range-2 {counts given the wrong way round or garbled fail} -body {
    list [catch {calibration::range_error 260 250}] [catch {calibration::range_error 250 x}] [catch {calibration::range_error 250.5 260}]
} -result {1 1 1}

test calibration-range-3 {expected counts near the edge give both outcomes} -body {
    list [calibration::range_errors 240.2 255.4] [calibration::range_errors 240.2 262.0] [calibration::range_errors 240.0 250.0]
} -result {{0 1} 0 1}

# TRIM

test calibration-trim-1 {a target of 1800 takes the plan's D of 45 to code 7, a D of 67 to code 2} -body {
    list [calibration::trim_code 45 1800] [calibration::trim_code 67 1800] [calibration::trim_code 90 1800]
} -result {7 2 0}

test calibration-trim-2 {a midpoint goes to the higher current, whichever side it is reached from} -body {
    # (37 + 6 x 7) x 50 = 3950 = 2 x 1975, the midpoint of codes 6 and 7
    list [calibration::trim_code 50 1975] [calibration::trim_code 50 1974] [calibration::trim_code 51 1975]
} -result {7 6 6}

test calibration-trim-3 {no gain takes code 15, a very large gain code 0} -body {
    list [calibration::trim_code 0] [calibration::trim_code 4095]
} -result {15 0}

test calibration-trim-4 {the code's current times D lies nearest the target} -body {
    set worst 0
    foreach gain {30 40 45 52 60 67 75} {
        set code [calibration::trim_code $gain]
        set error [expr {abs([calibration::pump_current $code] / $calibration::pump_unit * $gain - $calibration::trim_target)}]
        foreach other {-1 1} {
            set neighbour [expr {$code + $other}]
            if {$neighbour >= 0 && $neighbour <= 15} {
                set other_error [expr {abs([calibration::pump_current $neighbour] / $calibration::pump_unit * $gain - $calibration::trim_target)}]
                if {$other_error < $error} {
                    set worst 1
                }
            }
        }
    }
    set worst
} -result 0

test calibration-trim-5 {a garbled, negative or fractional gain fails} -body {
    list [catch {calibration::trim_code abc}] [catch {calibration::trim_code -3}] [catch {calibration::trim_code 45.5}] \
        [catch {calibration::trim_code 45 0}]
} -result {1 1 1 1}

test calibration-pump-1 {the legs give 20 units at code 0 and 65 at code 15, 8.25 uA each} -body {
    list [format %.0f [expr {[calibration::pump_current 0] * 1e6}]] [format %.0f [expr {[calibration::pump_current 15] * 1e6}]] \
        [catch {calibration::pump_current 16}]
} -result {165 536 1}

test calibration-step-1 {a step of 30 uA is 9.4% at code 4, 7.3% at code 7 and 4.6% at code 15} -body {
    lmap code {4 7 15} {format %.1f [calibration::trim_step_pct $code]}
} -result {9.4 7.3 4.6}

test calibration-table-1 {the worst code sets the step and the nearest end the spare, in either order} -body {
    list [lmap v [calibration::table_check {4 9} 7.5 2] {format %.2f $v}] \
        [lmap v [calibration::table_check {9 4} 7.5 2] {format %.2f $v}] \
        [lmap v [calibration::table_check {7 12} 7.5 2] {format %.2f $v}] \
        [lmap v [calibration::table_check {7 14} 7.5 2] {format %.2f $v}]
} -result {{9.38 4.00 0.00} {9.38 4.00 0.00} {7.32 3.00 1.00} {7.32 1.00 0.00}}

test calibration-table-2 {no code, a code off the table or a garbled limit fails} -body {
    list [catch {calibration::table_check {} 7.5 2}] [catch {calibration::table_check {3 16} 7.5 2}] \
        [catch {calibration::table_check {3} x 2}]
} -result {1 1 1}

# LOCK

test calibration-lock-1 {within one count of the window is lock, two off is not, in both directions} -body {
    list [calibration::lock_ok 1023 1024] [calibration::lock_ok 1025 1024] [calibration::lock_ok 1026 1024] \
        [calibration::lock_ok 1022 1024]
} -result {1 1 0 0}

# The value an expression of code_expression takes with the given volts on its nodes.
proc code_value {expression levels} {
    foreach {node volts} $levels {
        set expression [string map [list "v($node)" $volts] $expression]
    }
    expr $expression
}

test calibration-code-1 {the leaf of each code is its own value, the first node the most significant} -body {
    set expression [calibration::code_expression {b1 b0} {10 11 12 13}]
    list [code_value $expression {b1 0 b0 0}] [code_value $expression {b1 0 b0 1}] \
        [code_value $expression {b1 1 b0 0}] [code_value $expression {b1 1 b0 1}]
} -result {10 11 12 13}

test calibration-code-2 {four bits reach all sixteen values} -body {
    set values [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {100 + 2 * $k}}]
    set expression [calibration::code_expression {t3 t2 t1 t0} $values]
    set read {}
    foreach code {0 1 6 9 14 15} {
        lappend read [code_value $expression [list t3 [expr {$code >> 3 & 1}] t2 [expr {$code >> 2 & 1}] \
            t1 [expr {$code >> 1 & 1}] t0 [expr {$code & 1}]]]
    }
    set read
} -result {100 102 112 118 128 130}

test calibration-code-3 {a table of the wrong length or with a word fails} -body {
    list [catch {calibration::code_expression {a b} {1 2 3}} one] $one \
        [catch {calibration::code_expression {a} {1 x}} two] $two \
        [catch {calibration::code_expression {} {1}} three] $three
} -result {1 {calibration: 3 values for 2 bits, not 4} 1 {calibration: values holds 'x', not a number} 1 {calibration: 1 values for 0 bits, not 1}}

test calibration-codes-1 {bit columns read most significant first, in both orders of unequal bits} -body {
    calibration::codes_of {{0 0 0 1} {1 0 0 0} {0.02 1.0 0.98 0} {0 1 1 0.01}}
} -result {1 8 6 6}

test calibration-codes-2 {a level between the rails, a word or an empty cell fails} -body {
    list [catch {calibration::codes_of {{0 0.5}}} one] $one [catch {calibration::codes_of {{0 high}}} two] $two \
        [catch {calibration::codes_of {{0 {}}}} three] $three
} -result {1 {calibration: bit level '0.5' is neither 0 nor 1 V} 1 {calibration: bit level 'high' is neither 0 nor 1 V} 1 {calibration: bit level '' is neither 0 nor 1 V}}
