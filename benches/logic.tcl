set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib calibration.tcl]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# SETTINGS
set tables [file join $root tests cases analog_tables.svh]
set references {245e6 250e6 255e6}
set beyond 85e6
set phases 16
set loss_offsets {20e6 -20e6 45e6 -45e6}
# Band 8 at tt counts as a band 46 MHz slow of 4.0 GHz does at V_mid (253.06), which a threshold of
# 254 kept in a few window phases.
set slow_band 8
set slow_count 253.06
# with 254 the logic kept band 8 in start phases 41 to 44 of 64 (one PRE period)
set slow_phases {0 21 41 42 43 44}
# CLK cycles that TRIM must hold its code, with VCTRL forced, before CP_EN rises
set trim_settle 13

proc cpu_seconds {} {
    set f [open /proc/self/stat]
    set stat [read $f]
    close $f
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / 100.0}]
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# ANALOG TABLES
# The bench's model reads the same file, so both interpolate the same points.
proc read_tables {path} {
    if {![file readable $path]} {
        fail "no analog tables at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set table [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*table_(\w+)\[(\d+)\](?:\[(\d+)\]\[(\d+)\])? = (.*);$} $line -> name corner band point value]} {
            set value [string trim $value \"]
            if {$band eq ""} {
                dict set table $corner $name $value
            } else {
                dict set table $corner $name $band $point $value
            }
        }
    }
    if {[dict size $table] == 0} {
        fail "no table in $path"
    }
    foreach corner [dict keys $table] {
        foreach name {corner vdd v_low v_high vctrl frequency} {
            if {![dict exists $table $corner $name]} {
                fail "corner $corner of $path has no $name"
            }
        }
    }
    return $table
}

proc tuning {corner band volts} {
    global table
    set volts_list [dict get $table $corner vctrl $band]
    set last [expr {[dict size $volts_list] - 1}]
    set i 0
    while {$i < $last - 1 && $volts > [dict get $volts_list [expr {$i + 1}]]} {
        incr i
    }
    set v0 [dict get $table $corner vctrl $band $i]
    set v1 [dict get $table $corner vctrl $band [expr {$i + 1}]]
    set f0 [dict get $table $corner frequency $band $i]
    set f1 [dict get $table $corner frequency $band [expr {$i + 1}]]
    return [expr {$f0 + ($f1 - $f0) * ($volts - $v0) / ($v1 - $v0)}]
}

proc window {corner} {
    global table
    return [list 0.4 [expr {[dict get $table $corner vdd] - 0.4}]]
}

# EXPECTED RESULTS FROM THE CALIBRATION RULES
proc expected {corner reference} {
    global table
    set vdd [dict get $table $corner vdd]
    lassign [window $corner] v_min v_max
    set counts [dict create]
    for {set band 0} {$band < 16} {incr band} {
        dict set counts $band [calibration::search_count [tuning $corner $band [expr {$vdd / 2}]] $reference]
    }
    set result [dict create bands [calibration::search_bands $counts]]
    foreach band [dict get $result bands] {
        if {$band == 0 || $band == 15} {
            set errors [calibration::range_errors [calibration::search_count [tuning $corner $band $v_min] $reference] \
                [calibration::search_count [tuning $corner $band $v_max] $reference]]
        } else {
            set errors 0
        }
        set target [expr {16 * $reference}]
        set reachable [expr {[tuning $corner $band $v_min] <= $target && $target <= [tuning $corner $band $v_max]}]
        set low [tuning $corner $band [dict get $table $corner v_low]]
        set high [tuning $corner $band [dict get $table $corner v_high]]
        # The model rounds every FB and CLK half period to the femtosecond, so a count within 0.01
        # of a whole number may land on either side of it.
        dict set result band $band [dict create errors $errors lock $reachable \
            gain [calibration::gain_count $low $high $reference] gains [calibration::gain_readings $low $high $reference "" 0.01]]
    }
    return $result
}

# RUNS
proc run_case {arguments} {
    global folder
    if {[catch {exec vvp -n [file join $folder logic.vvp] {*}$arguments 2>@1} output]} {
        return [dict create bench_failures 1 notes [list "vvp: [lindex [split $output \n] end]"] output $output]
    }
    set result [dict create bench_failures -1 notes {} output $output]
    foreach line [split $output \n] {
        if {[regexp {^result band (\d+) trim (\d+) gain (\d+) error (\d+) lock (\d+) lost (\d+) lock_us (\S+)} $line \
                -> band trim gain error lock lost lock_us]} {
            dict set result band $band
            dict set result trim $trim
            dict set result gain $gain
            dict set result error $error
            dict set result lock $lock
            dict set result lock_us $lock_us
        } elseif {[regexp {^order pump_enables (\d+) trim_changes (\d+) settled_min (-?\d+)} $line \
                -> enables changes settled]} {
            dict set result order [dict create enables $enables changes $changes settled $settled]
        } elseif {[regexp {^failures (\d+)} $line -> count]} {
            dict set result bench_failures $count
        } elseif {[regexp {^fail (.*)$} $line -> message]} {
            dict lappend result notes $message
        } elseif {[regexp {^(watchdog|loss|after) (.*)$} $line -> what rest]} {
            dict lappend result notes "$what $rest"
        }
    }
    if {[dict get $result bench_failures] < 0} {
        dict set result bench_failures 1
        dict lappend result notes "the bench printed no failure count"
    }
    return $result
}

# Checks a calibration's outcome against the rules; returns the misses.
proc check_calibration {result corner reference} {
    set misses {}
    if {![dict exists $result band]} {
        return [list "no result"]
    }
    set rules [expected $corner $reference]
    set band [dict get $result band]
    if {$band ni [dict get $rules bands]} {
        lappend misses "band $band, rules give [join [dict get $rules bands] { or }]"
        return $misses
    }
    set rule [dict get $rules band $band]
    if {[dict get $result error] ni [dict get $rule errors]} {
        lappend misses "error [dict get $result error], rules give [join [dict get $rule errors] { or }]"
    }
    set gain [dict get $result gain]
    if {$gain ni [dict get $rule gains]} {
        lappend misses [format "D %d, rules give %s for %.2f" $gain [join [dict get $rule gains] { or }] [dict get $rule gain]]
    }
    set code [calibration::trim_code $gain]
    if {[dict get $result trim] != $code} {
        lappend misses "trim [dict get $result trim], rules give $code for D $gain"
    }
    set lock [expr {[dict get $rule lock] && [dict get $result error] == 0}]
    if {[dict get $result lock] != $lock} {
        lappend misses "lock [dict get $result lock], expected $lock"
    }
    return $misses
}

# Checks that the pump came on in the case and only after TRIM had held its code; returns the misses.
proc check_order {result} {
    global trim_settle
    if {![dict exists $result order]} {
        return [list "the bench printed no order of TRIM and CP_EN"]
    }
    set order [dict get $result order]
    if {[dict get $order enables] == 0} {
        return [list "CP_EN never rose"]
    }
    if {[dict get $order settled] < $trim_settle} {
        return [list "CP_EN rose [dict get $order settled] CLK cycles after TRIM moved"]
    }
    return {}
}

# CASES
set table [read_tables $tables]
set cases {}
foreach corner [lsort -integer [dict keys $table]] {
    set name [dict get $table $corner corner]
    foreach reference $references {
        lappend cases [list calibrate_${name}_[expr {round($reference / 1e6)}] calibration $corner $reference \
            [list +scenario=calibrate +corner=$corner +reference=$reference]]
    }
    lassign [window $corner] v_min v_max
    set high [expr {([tuning $corner 0 $v_max] + $beyond) / 16}]
    set low [expr {([tuning $corner 15 $v_min] - $beyond) / 16}]
    lappend cases [list beyond_band0_$name calibration $corner $high [list +scenario=calibrate +corner=$corner +reference=$high]]
    lappend cases [list beyond_band15_$name calibration $corner $low [list +scenario=calibrate +corner=$corner +reference=$low]]
}
lappend cases [list dead_oscillator dead 0 250e6 [list +scenario=dead_oscillator +corner=0 +reference=250e6]]
lappend cases [list dead_reference bench 0 250e6 [list +scenario=dead_reference +corner=0 +reference=250e6]]
# at 245 MHz the code is 8, so the restart moves TRIM back to 7 and the relock moves it to 8 again
lappend cases [list dead_reference_245 bench 0 245e6 [list +scenario=dead_reference +corner=0 +reference=245e6]]
lappend cases [list reset_in_search calibration 0 250e6 [list +scenario=reset_search +corner=0 +reference=250e6]]
lappend cases [list manual_override bench 0 250e6 [list +scenario=manual +corner=0 +reference=250e6]]
foreach offset $loss_offsets {
    lappend cases [list loss_[expr {round($offset / 1e6)}]mhz bench 0 250e6 [list +scenario=loss +corner=0 +reference=250e6 +offset=$offset]]
}
set slow_reference [expr {16 * [tuning 0 $slow_band [expr {[dict get $table 0 vdd] / 2}]] / $slow_count}]
foreach phase $slow_phases {
    lappend cases [list slow_band_$phase slow 0 $slow_reference \
        [list +scenario=calibrate +corner=0 +reference=$slow_reference +phase=$phase]]
}
for {set phase 0} {$phase < $phases} {incr phase} {
    lappend cases [list fb_phase_$phase phase 0 250e6 [list +scenario=calibrate +corner=0 +reference=250e6 +phase=$phase]]
}

# BUILD
set sources [lsort [glob -directory [file join $root rtl] *.sv]]
if {[llength $sources] == 0} {
    fail "no RTL in [file join $root rtl]"
}
if {[catch {exec iverilog -g2012 -I [file join $root tests cases] -o [file join $folder logic.vvp] \
        [file join $root benches logic.sv] {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}

# RUN AND CHECK
set failures 0
set rows {}
set gains {}
set lock_times {}
set settled {}
foreach case $cases {
    lassign $case name kind corner reference arguments
    set result [run_case $arguments]
    set misses [dict get $result notes]
    set bench_failures [dict get $result bench_failures]
    if {$kind in {calibration phase slow}} {
        set misses [concat $misses [check_calibration $result $corner $reference]]
    }
    if {$kind eq "slow" && [dict exists $result band] && [dict get $result band] == $slow_band} {
        lappend misses "kept band $slow_band, which counts $slow_count at V_mid"
    } elseif {$kind eq "dead"} {
        if {![dict exists $result band]} {
            lappend misses "no result"
        } else {
            foreach {field wanted} {band 0 error 1 gain 0 trim 15 lock 0} {
                if {[dict get $result $field] != $wanted} {
                    lappend misses "$field [dict get $result $field], expected $wanted"
                }
            }
        }
    }
    if {$kind eq "phase" && [dict exists $result gain]} {
        lappend gains [dict get $result gain]
    }
    if {[dict exists $result lock_us] && [dict get $result lock_us] > 0 && $kind eq "calibration"} {
        lappend lock_times [dict get $result lock_us]
    }
    set missed [expr {$bench_failures > 0 || ([llength $misses] > 0 && $kind ni {bench})}]
    if {$kind eq "bench" && $bench_failures == 0} {
        set missed 0
    }
    set order_misses [check_order $result]
    if {[llength $order_misses] > 0} {
        set missed 1
        set misses [concat $misses $order_misses]
    } else {
        lappend settled [dict get $result order settled]
    }
    incr failures $missed
    set outcome ""
    if {[dict exists $result band]} {
        set outcome [format "band %2d  trim %2d  D %3d  error %d  lock %d" [dict get $result band] [dict get $result trim] \
            [dict get $result gain] [dict get $result error] [dict get $result lock]]
        if {[dict get $result lock]} {
            append outcome [format " at %.1f us" [dict get $result lock_us]]
        }
    }
    # CLK cycles from TRIM's last move to CP_EN, where TRIM moved at all
    set held -
    if {[dict exists $result order] && [dict get $result order changes] > 0} {
        set held [dict get $result order settled]
    }
    lappend rows [list $name [format %.3f [expr {$reference / 1e6}]] $outcome $held [expr {$missed ? "miss" : "pass"}] \
        [join $misses {; }]]
}

# the gain count over the FB start phase spreads by at most one count
set spread [expr {[llength $gains] == $phases ? [tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains] : -1}]
set spread_ok [expr {$spread >= 0 && $spread <= 1}]
if {!$spread_ok} {
    incr failures
}
lappend rows [list gain_spread 250.000 "D from [join [lsort -integer -unique $gains] {, }]" - [expr {$spread_ok ? "pass" : "miss"}] \
    [expr {$spread_ok ? "" : "D spreads by $spread over $phases FB start phases"}]]

# REPORT
set f [open $tables]
gets $f source
close $f
puts "tables: [string trimleft $source {/ }]"
puts [format "%-22s %-10s %-57s %-5s %-5s %s" case "ref MHz" outcome held check notes]
foreach row $rows {
    puts [format "%-22s %-10s %-57s %-5s %-5s %s" {*}$row]
}
puts "failures = $failures"
puts "cases = [llength $rows]"
if {[llength $lock_times] > 0} {
    puts [format "lock_us_max = %.2f" [tcl::mathfunc::max {*}$lock_times]]
}
puts "gain_spread = $spread"
if {[llength $settled] == [llength $cases]} {
    puts "trim_settle_min = [tcl::mathfunc::min {*}$settled]"
} else {
    puts "trim_settle_min = -1"
}
puts [format "cpu_s = %.1f" [cpu_seconds]]
