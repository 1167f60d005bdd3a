# Oscillator bench: each band read at static points across the control window with its real loads.
# "rows" reads the three points a band that the rows need; "curves" reads eleven points a band,
# the slope spreads and the VCTRL capacitance, for the tuning plot (make curves); "crossing" reads
# the swing and divider count of the lowest and highest band at both window ends.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib vco_decks.tcl]
source [file join $root lib start_state.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "vco: $name is not set"
        exit 1
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set mode [lindex $argv 0]
if {$mode ni {rows curves crossing}} {
    puts stderr "usage: tclsh benches/vco.tcl rows|curves|crossing"
    exit 2
}

# SETTINGS
set bands 16
set parallel 3
# runs at once on a shared machine
if {[info exists ::env(VCO_PARALLEL)]} {
    set parallel $::env(VCO_PARALLEL)
}
set window_low 0.4
set window_high [expr {$vdd - 0.4}]
set mid [expr {$vdd / 2}]
# The ends and the middle give coverage, overlap, swing and the divider count. The slope spreads
# need the eleven points: read over five at tt they came out at 1.8% against 2.8 and 8.3%.
set intervals [dict get {rows 2 curves 10 crossing 1} $mode]
set band_list [expr {$mode eq "crossing" ? {0 15} : [lsearch -all [lrepeat $bands x] x]}]
# Each point starts from its own operating point: after a VCTRL step the varactor bias
# network still holds the frequency 1.9 MHz low 10 ns later and 0.4 MHz low 34 ns later,
# so a staircase would cost more than a restart. Points with the same start are read over the
# same span after it, so the start-up's small pull on the frequency is common to them.
# The tank and the amplitude loop start at the preset's working point (vco::start_ic), which
# holds the frequency within about 6 MHz of its value 50 ns later from 6 ns on.
set point_settle 6e-9
set point_read 3e-9
set point_stop [expr {$point_settle + $point_read}]
# The middle point runs on for the swing, which neither start settles within 20 ns. From the
# preset start its swing moved by up to 95 mV at ff, where the amplitude loop rings, so in rows
# mode it keeps the DC start, the prescaler's usual state and its frequency read over 14 to 17 ns,
# which enters only the step between neighbouring bands' middle points.
set swing_from 15e-9
set swing_to 20e-9
set middle_settle 14e-9
set middle_stop 17e-9
# The end points run past the frequency read until PRE has crossed twice after the tank's
# first edge, so that one whole PRE half period is counted, checked every 0.5 ns up to
# end_stop. With the chain started in its early state (start_state::early_chain) PRE first
# toggles at 1.6 to 2.2 ns, so the count starts at 0.5 ns and the points end at 9.6 to 11.6 ns
# at tt in place of 12.1 to 15.1 ns. The crossing points keep the prescaler's early state alone
# and count from 3 ns, since they run to crossing_stop anyway. A stop is a breakpoint, so the
# first one sits 0.1 ns past the frequency read: at its end a short last step moved the read by
# about 10 kHz.
set divider_from [expr {$mode eq "crossing" ? 3e-9 : 0.5e-9}]
set divider_margin 0.5e-9
set divider_spacing 0.5e-9
set end_stop 40e-9
# The crossing points start at the preset's working point too and give the swing over their
# last 3 ns, so they run to crossing_stop and on until PRE has counted. From the DC start the
# swing at ff, -40 C, 1.89 V still rang by 40 mV at 40 ns, and from the working point the reads
# at 22 to 25 ns came within 2 mV of the DC start's at 37 to 40 ns where the rows are set.
set crossing_stop 25e-9
# Frequencies are corrected for the trapezoidal rule's phase error, so 5 ps (50 points a
# cycle at 4 GHz) serves every deck, the fits of the loop bench included. The check allows
# 40 points, since the top of the cover at ff runs near 4.6 GHz.
set step_max 5e-12
set cycle_points 40
set control_ohm 1000
set target 4.0e9
set cap_band 8
set cap_levels [list low $window_low mid $mid high $window_high]
set cap_current 5e-6
set cap_hold_ohm 1e6
set cap_settle 10e-9
set cap_step 10e-9
set cap_window 1e-9
set cap_step_max 5e-12
# From a DC start the amplitude loop's integrator sits at its low rail and takes about 30 ns to
# reach its working point, so one run at band 8 and V_mid gives the preset for every deck.
set preset_band 8
set preset_stop 40e-9
set preset_span 5e-9
set integrator xvco.xswing.vz
# high once the start clamp in swing_ctrl has let the amplitude loop take the tail
set clamp xvco.xswing.sw

proc cpu_seconds {} {
    set f [open /proc/self/stat]
    set stat [read $f]
    close $f
    # user and system time of this process and its waited-for children, in ticks
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / 100.0}]
}

proc fail {message} {
    puts stderr "vco: $message"
    exit 1
}

# BLOCKS PRESENT
foreach cell {vco_core swing_ctrl bias div2_cml cml2cmos tspc_div2 fbdrv outbuf} {
    if {![vco::has_cell $netlist $cell]} {
        fail "no $cell in $netlist"
    }
}
foreach level {vco div16 div4} {
    if {![file exists [file join $root spice $level.spice]]} {
        fail "no spice/$level.spice"
    }
}
# at ff the oscillator with its chain had no DC solution until the chain's state was held
if {[catch {
    set divider_start [start_state::divider_ic [list $netlist [file join $root spice div16.spice] \
        [file join $root spice div4.spice]] xdiv16 xdiv4 $vdd]
    set early_start [start_state::early_prescaler $divider_start xdiv4 $vdd]
    set chain_start [start_state::early_chain $divider_start xdiv16 xdiv4 $vdd]
} message]} {
    fail $message
}

set plain_setup [dict create header $header netlist $netlist root $root vdd $vdd divider_start $divider_start \
    integrator $integrator]
set setup $plain_setup
dict set setup divider_start [expr {$mode eq "crossing" ? $early_start : $chain_start}]

# DECKS
proc point_level {i} {
    global window_low window_high intervals
    return [expr {$window_low + $i * ($window_high - $window_low) / $intervals}]
}

# one deck for the given points of a band
proc band_deck {band indices deck_setup} {
    global folder window_low intervals point_stop swing_to end_stop step_max control_ohm mode clamp
    global vdd divider_from divider_margin divider_spacing crossing_stop
    set text "vco band $band\n[vco::deck_common $deck_setup $band]"
    append text ".param level=[point_level [lindex $indices 0]]\n"
    append text "vcs vcsrc 0 {level}\nrcs vcsrc vctrl $control_ohm\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    foreach i $indices {
        set saved {vd v(vctrl) vcm i(vddvco)}
        set stop $point_stop
        set end_point [expr {$i == 0 || $i == $intervals}]
        if {$i == $intervals / 2} {
            set stop $swing_to
        }
        if {$end_point} {
            set stop $end_stop
            lappend saved v(fb) v(pre)
        }
        if {$mode eq "crossing"} {
            lappend saved v($clamp)
        }
        append text "alterparam level=[point_level $i]\nreset\ndelete all\n"
        if {$end_point} {
            set first_stop [expr {$mode eq "crossing" ? $crossing_stop : $point_stop + $divider_spacing / 5}]
            append text "stop when time > $first_stop\n"
            append text "tran $step_max $end_stop 0 $step_max\n"
            append text [vco::divider_wait v(pre) [expr {$vdd / 2}] $divider_from $divider_margin \
                $divider_spacing $end_stop]
        } else {
            append text "tran $step_max $stop 0 $step_max\n"
        }
        append text "let vd = v(tp) - v(tn)\nlet vcm = (v(tp) + v(tn)) / 2\n"
        append text "wrdata [file join $folder band${band}_point$i.txt] [join $saved]\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc run_all {decks} {
    global folder parallel
    if {[catch {vco::run_decks $folder $parallel $decks} message]} {
        fail $message
    }
}

run_all [list preset [vco::preset_deck $plain_setup $preset_band $mid $control_ohm $preset_stop $step_max \
    $integrator [file join $folder preset.txt] [expr {$mode eq "crossing" ? [list v($clamp)] : {}}]]]
if {[catch {
    set data [wave::read [file join $folder preset.txt]]
    set preset [vco::mean [wave::column $data time] [wave::column $data v($integrator)] \
        [expr {$preset_stop - $preset_span}] $preset_stop]
    dict set setup start [vco::read_start [file join $folder preset.txt] [expr {$preset_stop - $preset_span}] \
        $preset_stop]
    if {$mode eq "crossing"} {
        set preset_release [vco::clamp_release [wave::column $data time] [wave::column $data v($clamp)] \
            [expr {$vdd / 2}] [expr {$preset_stop - $preset_span}]]
    }
} message]} {
    fail "amplitude preset: $message"
}
dict set setup preset $preset
dict set plain_setup preset $preset

set decks {}
if {$mode eq "curves"} {
    # the capacitance runs keep the DC start, which their still runs were sized for
    lappend decks cap [vco::cap_deck $plain_setup $cap_band $cap_levels $cap_current $cap_hold_ohm $cap_settle \
        $cap_step $cap_step_max $folder cap]
}
set half [expr {$intervals / 2}]
set all_points [lsearch -all [lrepeat [expr {$intervals + 1}] x] x]
foreach band $band_list {
    if {$mode eq "rows"} {
        lappend decks band$band [band_deck $band [lsearch -all -inline -not $all_points $half] $setup]
        lappend decks band${band}_middle [band_deck $band $half $plain_setup]
    } else {
        lappend decks band$band [band_deck $band $all_points $setup]
    }
}
run_all $decks


# TUNING CURVES
proc read_point {file from to} {
    global cycle_points
    return [vco::read_point $file $from $to $cycle_points]
}

# Divider half periods at one end: a toggle output spends ratio/2 oscillator cycles high
# and as many low, so both edges count.
proc end_errors {data oscillator from to} {
    global vdd
    set times [wave::column $data time]
    set bad 0
    foreach {divider ratio} {v(fb) 16 v(pre) 64} {
        set divider_edges [wave::window [wave::crossings $times [wave::column $data $divider] [expr {$vdd / 2}] both] \
            [expr {max($from, [lindex $oscillator 0])}] $to]
        lassign [vco::divider_check $oscillator $divider_edges [expr {$ratio / 2}]] wrong checked
        if {$wrong > 0 || $checked == 0} {
            set bad 1
        }
    }
    return $bad
}

# divider errors of an end point, counted once the oscillator runs
proc point_errors {point} {
    global divider_from
    set data [dict get $point data]
    set times [wave::column $data time]
    set end [lindex $times end]
    set oscillator [wave::window [wave::crossings $times [wave::column $data vd] 0 rise] $divider_from $end]
    return [end_errors $data $oscillator 0 $end]
}

# CROSSING
# The swing is read over the last 3 ns of each end point, after the amplitude loop has settled.
# A point read while the start clamp still holds the tail shows the clamp's swing, not the
# loop's, so it gives no swing figure and both swing rows go unmeasured. The points start at the
# working point, where the clamp lets go at the first step, so the preset run, which starts from DC
# with the integrator at its rail, shows whether the clamp lets go by itself at this crossing. A
# preset still clamped over its last 5 ns leaves the swing rows unmeasured too.
if {$mode eq "crossing"} {
    set swings {}
    set divider_errors 0
    set held 0
    if {$preset_release eq {}} {
        incr held
        puts "preset, band $preset_band at V_mid from DC: clamp held"
    } else {
        puts [format "preset, band %d at V_mid from DC: clamp released at %.1f ns" $preset_band [expr {$preset_release * 1e9}]]
    }
    foreach band $band_list {
        foreach i {0 1} {
            if {[catch {
                set file [file join $folder band${band}_point$i.txt]
                set end [lindex [wave::column [wave::read $file] time] end]
                set swing_from [expr {$end - $point_read}]
                set point [read_point $file $swing_from $end]
                set errors [point_errors $point]
                set data [dict get $point data]
                set release [vco::clamp_release [wave::column $data time] [wave::column $data v($clamp)] \
                    [expr {$vdd / 2}] $swing_from]
            } message]} {
                fail "band $band point $i: $message"
            }
            if {$release eq {}} {
                incr held
                set clamp_text "clamp held"
            } else {
                lappend swings [dict get $point swing]
                set clamp_text [format "clamp released at %.1f ns" [expr {$release * 1e9}]]
            }
            incr divider_errors $errors
            puts [format "band %d at %.3f V: swing %.3f V, %.4f GHz, divider %s, %s" $band [dict get $point vctrl] \
                [dict get $point swing] [expr {[dict get $point f] / 1e9}] [expr {$errors ? "miscounts" : "counts right"}] \
                $clamp_text]
        }
    }
    if {$held == 0} {
        puts [format "swing_min_v = %.3f" [tcl::mathfunc::min {*}$swings]]
        puts [format "swing_max_v = %.3f" [tcl::mathfunc::max {*}$swings]]
    }
    puts "clamp_held_points = $held"
    puts "divider_errors = $divider_errors"
    puts [format "integrator_preset_v = %.3f" $preset]
    puts [format "cpu_s = %.1f" [cpu_seconds]]
    exit 0
}

set table [open [file join $folder vco_table.csv] w]
puts $table "band,vctrl,f_hz,swing"
set summary [open [file join $folder vco_bands.csv] w]
puts $summary "band,f_low_hz,f_mid_hz,f_high_hz,kvco_hz_v,spread_mid_pct,spread_wide_pct,swing_mid_v,current_a,common_mode_v"
set wide_margin [expr {0.1 * ($window_high - $window_low)}]
set tolerance 1e-6
set spans {}
set triples {}
set swings {}
set gains {}
set spreads_mid {}
set spreads_wide {}
set divider_errors 0
for {set band 0} {$band < $bands} {incr band} {
    if {[catch {
        set points {}
        for {set i 0} {$i <= $intervals} {incr i} {
            lassign [list $point_settle $point_stop] from to
            if {$mode eq "rows" && $i == $half} {
                lassign [list $middle_settle $middle_stop] from to
            }
            lappend points [read_point [file join $folder band${band}_point$i.txt] $from $to]
        }
        set low [lindex $points 0]
        set settled [read_point [file join $folder band${band}_point$half.txt] $swing_from $swing_to]
        set high [lindex $points end]
        set volts {}
        set hertz {}
        foreach point $points {
            lappend volts [dict get $point vctrl]
            lappend hertz [dict get $point f]
            puts $table [format "%d,%.4f,%.6e,%.4f" $band [dict get $point vctrl] [dict get $point f] [dict get $point swing]]
        }
        set middle [lindex $points $half]
        # left empty in the table where not read
        set spread_mid ""
        set spread_wide ""
        if {$mode eq "curves"} {
            lassign [vco::point_spread $volts $hertz [expr {$mid - 0.3 - $tolerance}] [expr {$mid + 0.3 + $tolerance}]] spread_mid
            lassign [vco::point_spread $volts $hertz [expr {$window_low + $wide_margin - $tolerance}] \
                [expr {$window_high - $wide_margin + $tolerance}]] spread_wide
        }
        set f_low [dict get $low f]
        set f_high [dict get $high f]
        set gain [expr {($f_high - $f_low) / ([dict get $high vctrl] - [dict get $low vctrl])}]
        if {$gain <= 0} {
            error "frequency falls as VCTRL rises"
        }
        foreach end [list $low $high] {
            incr divider_errors [point_errors $end]
        }
    } message]} {
        fail "band $band: $message"
    }
    lappend spans [list $f_low $f_high]
    lappend triples [list $f_low [dict get $middle f] $f_high]
    lappend swings [dict get $settled swing]
    lappend gains $gain
    lappend spreads_mid $spread_mid
    lappend spreads_wide $spread_wide
    set spread_fields [lmap spread [list $spread_mid $spread_wide] {expr {$spread eq "" ? "" : [format %.2f $spread]}}]
    puts $summary [format "%d,%.6e,%.6e,%.6e,%.4e,%s,%.4f,%.4e,%.4f" $band $f_low [dict get $middle f] $f_high \
        $gain [join $spread_fields ,] [dict get $settled swing] [dict get $settled current] [dict get $settled common]]
}
close $table
close $summary

# CONTROL CAPACITANCE
# in curves mode only; the loop bench reads the capacitance on the locked band for its model
set on [expr {$cap_settle + $cap_step}]
set capacitances {}
foreach {name level} [expr {$mode eq "curves" ? $cap_levels : {}}] {
    if {[catch {
        lappend capacitances $name [vco::read_capacitance $folder cap_$name $cap_current $cap_settle $on \
            $cap_window $cap_hold_ohm]
    } message]} {
        fail "control capacitance at $name: $message"
    }
}

# FIGURES
if {[catch {
    lassign [vco::cover $spans $target] cover_low cover_high
    lassign [vco::overlap_min $triples] overlap overlap_band
} message]} {
    fail $message
}
proc mean_of {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
puts [format "cover_low_ghz = %.4f" [expr {$cover_low / 1e9}]]
puts [format "cover_high_ghz = %.4f" [expr {$cover_high / 1e9}]]
puts [format "overlap_min_pct = %.1f" $overlap]
puts [format "swing_min_v = %.3f" [tcl::mathfunc::min {*}$swings]]
puts [format "swing_max_v = %.3f" [tcl::mathfunc::max {*}$swings]]
puts "divider_errors = $divider_errors"
puts [format "kvco_mhz_v = %.1f" [expr {[mean_of $gains] / 1e6}]]
if {$mode eq "curves"} {
    puts [format "slope_spread_mid_pct = %.1f" [tcl::mathfunc::max {*}$spreads_mid]]
    puts [format "slope_spread_wide_pct = %.1f" [tcl::mathfunc::max {*}$spreads_wide]]
}
foreach {name value} $capacitances {
    puts [format "vctrl_cap_%s_ff = %.1f" $name [expr {$value * 1e15}]]
}
puts [format "integrator_preset_v = %.3f" $preset]
puts [format "cpu_s = %.1f" [cpu_seconds]]
