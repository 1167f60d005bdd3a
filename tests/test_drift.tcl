source [file join $::root lib drift_measure.tcl]

# 200 MHz/V below 0.9 V and 100 MHz/V above it
set bent_volts {0.4 0.9 1.4}
set bent_hertz {3.9e9 4.0e9 4.05e9}

# Mid-window frequencies 47.5 MHz apart, as the search counts them at 250 MHz.
proc drift_ladder {top} {
    set counts [dict create]
    for {set band 0} {$band < 16} {incr band} {
        dict set counts $band [calibration::search_count [expr {$top - $band * 47.5e6}] 250e6]
    }
    return $counts
}

# The search walked one bit at a time on a full table of counts.
proc drift_walk {counts {threshold ""}} {
    set paths 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set paths [drift::search_step $paths $bit $counts $threshold]
    }
    return $paths
}

# CURVES

test drift-curve-1 {frequency on either slope, beyond both ends, and points in any order} -body {
    list [format %.4g [drift::frequency_at $bent_volts $bent_hertz 0.65]] \
        [format %.4g [drift::frequency_at $bent_volts $bent_hertz 1.15]] \
        [format %.4g [drift::frequency_at [lreverse $bent_volts] [lreverse $bent_hertz] 0.3]] \
        [format %.4g [drift::frequency_at $bent_volts $bent_hertz 1.5]]
} -result {3.95e+09 4.025e+09 3.88e+09 4.06e+09}

test drift-curve-2 {VCTRL for a target on each slope and beyond the top} -body {
    list [format %.3f [drift::vctrl_at $bent_volts $bent_hertz 3.95e9]] \
        [format %.3f [drift::vctrl_at $bent_volts $bent_hertz 4.025e9]] \
        [format %.3f [drift::vctrl_at $bent_volts $bent_hertz 4.07e9]] \
        [format %.3f [drift::vctrl_at $bent_volts $bent_hertz 3.86e9]]
} -result {0.650 1.150 1.600 0.200}

test drift-curve-3 {slope on each side of the bend} -body {
    list [format %.3g [drift::slope_at $bent_volts $bent_hertz 0.5]] [format %.3g [drift::slope_at $bent_volts $bent_hertz 1.3]]
} -result {2e+08 1e+08}

test drift-curve-4 {a falling, flat, short or garbled curve fails} -body {
    list [catch {drift::vctrl_at {0.4 0.9} {4.0e9 3.9e9} 3.95e9}] [catch {drift::vctrl_at {0.4 0.9} {4.0e9 4.0e9} 4e9}] \
        [catch {drift::vctrl_at {0.4} {4.0e9} 4e9}] [catch {drift::frequency_at {0.4 x} {3.9e9 4e9} 0.5}] \
        [catch {drift::frequency_at {0.4 0.9} {3.9e9 4e9} nan}]
} -result {1 1 1 1 1}

test drift-margin-1 {margin to the nearer end, negative outside} -body {
    list [format %.2f [drift::window_margin 0.5 0.4 1.4]] [format %.2f [drift::window_margin 1.3 0.4 1.4]] \
        [format %.2f [drift::window_margin 1.45 0.4 1.4]] [catch {drift::window_margin 1.0 1.4 0.4}]
} -result {0.10 0.10 -0.05 1}

# SEARCH

test drift-search-1 {walked one bit at a time, the search ends where the whole search does} -body {
    set ends {}
    foreach top {4.3e9 4.37e9 4.41e9 4.6e9 3.9e9} {
        set counts [drift_ladder $top]
        lappend ends [expr {[drift_walk $counts] eq [calibration::search_bands $counts]}] [drift_walk $counts]
    }
    set ends
} -result {1 6 1 8 1 {8 9} 1 {12 13} 1 0}

test drift-search-2 {a band 46 MHz slow is cleared at 255 and kept in some phases at 254} -body {
    set counts [drift_ladder [expr {4.0e9 - 46e6 + 8 * 47.5e6}]]
    list [drift_walk $counts] [drift_walk $counts 254] [drift::trial_bands {4 5} 1]
} -result {7 {7 8} {6 7}}

test drift-search-3 {a missing count or a bad bit fails} -body {
    list [catch {drift::search_step 0 3 [dict create 4 256.0]} message] $message [catch {drift::trial_bands 0 4}]
} -result {1 {drift: no count for band 8} 1}

# WORST CASE

test drift-worst-1 {the least margin wins in either order, a negative one included} -body {
    set a [dict create name a margin 0.12]
    set b [dict create name b margin -0.03]
    set c [dict create name c margin 0.05]
    list [dict get [drift::worst [list $a $b $c]] name] [dict get [drift::worst [list $c $b $a]] name] \
        [dict get [drift::worst [list $a $c]] name] [dict get [drift::worst [list $c $a]] name]
} -result {b b c c}

test drift-worst-2 {no cases, a case with no margin or a garbled one fails} -body {
    list [catch {drift::worst {}}] [catch {drift::worst [list [dict create margin 0.1] [dict create name x]]}] \
        [catch {drift::worst [list [dict create margin abc]]}]
} -result {1 1 1}
