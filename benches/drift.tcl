set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib vco_decks.tcl]
source [file join $root lib drift_measure.tcl]
source [file join $root lib start_state.tcl]
source [file join $root lib noise_decks.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "drift: $name is not set"
        exit 1
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)

# SETTINGS
# Both ends of the range run in one bench at the corner's process, supply and resistor corner.
# Each end's decks include the corner header and then a .temp line of their own, which
# overrides the header's; the log's analysis temperature is checked.
set temperatures {-40 125}
set names {-40 cold 125 hot}
# five targets across about one band step at band 8
set target 4.0e9
set target_offsets {-24e6 -12e6 0 12e6 24e6}
set window_low 0.4
set window_high [expr {$vdd - 0.4}]
set mid [expr {$vdd / 2}]
# the gain taps as the logic bench's tables place them
set gain_low [expr {$vdd / 3}]
set gain_high [expr {2 * $vdd / 3}]
set intervals 4
# As the vco bench reads its end points, from the preset's working point (vco::start_ic). From the
# DC start the points at ff, -40 C still rose by 12 to 26 MHz between reads over 10 to 13 and 14 to
# 17 ns, because the amplitude loop there rings with a period of about 16 ns.
set point_settle 6e-9
set point_read 3e-9
set step_max 5e-12
set cycle_points 40
set control_ohm 1000
# VCTRL capacitance at the drifted lock point, as the vco bench takes it with a shorter settle
set cap_current 5e-6
set cap_hold_ohm 1e6
set cap_settle 6e-9
set cap_step 6e-9
set cap_window 1e-9
set cap_step_max 5e-12
# From a DC start the amplitude loop's integrator sits at its low rail and takes about 30 ns to reach
# its working point, so one run at band 8 and V_mid at each end gives the preset for that end's decks.
set preset_band 8
set preset_stop 40e-9
set preset_span 5e-9
set integrator xvco.xswing.vz

proc fail {message} {
    puts stderr "drift: $message"
    exit 1
}

# BLOCKS PRESENT
foreach cell {vco_core swing_ctrl bias div2_cml cml2cmos tspc_div2 fbdrv outbuf lpf} {
    if {![vco::has_cell $netlist $cell]} {
        fail "no $cell in $netlist"
    }
}
if {[catch {start_state::divider_ic [list $netlist [file join $root spice div16.spice] \
        [file join $root spice div4.spice]] xdiv16 xdiv4 $vdd} divider_start]} {
    fail $divider_start
}
foreach temperature $temperatures {
    set file [file join $folder header_[dict get $names $temperature].spice]
    set f [open $file w]
    puts $f "[list .include $header]\n.temp $temperature"
    close $f
    set setup($temperature) [dict create header $file netlist $netlist root $root vdd $vdd divider_start $divider_start]
    set name preset_[dict get $names $temperature]
    set text [vco::preset_deck $setup($temperature) $preset_band $mid $control_ohm $preset_stop $step_max $integrator \
        [file join $folder $name.txt]]
    if {[catch {
        vco::run_decks $folder 1 [list $name $text]
        set data [wave::read [file join $folder $name.txt]]
        set preset [vco::mean [wave::column $data time] [wave::column $data v($integrator)] \
            [expr {$preset_stop - $preset_span}] $preset_stop]
    } message]} {
        fail "amplitude preset at $temperature C: $message"
    }
    dict set setup($temperature) integrator $integrator
    dict set setup($temperature) preset $preset
    set from [expr {$preset_stop - $preset_span}]
    if {[catch {vco::read_start [file join $folder $name.txt] $from $preset_stop} start]} {
        fail "amplitude preset at $temperature C: $start"
    }
    dict set setup($temperature) start $start
}

# STATIC POINTS
# Every point read so far, by temperature, band and VCTRL level in mV.
set points [dict create]
set run_count 0

proc point_key {temperature band level} {
    return [list $temperature $band [expr {round($level * 1000)}]]
}

# Runs the points (band and level pairs) not read yet at one temperature in one deck.
proc read_points {temperature wanted} {
    global setup points run_count folder names control_ohm point_settle point_read step_max cycle_points vdd
    set missing {}
    foreach {band level} $wanted {
        if {![dict exists $points [point_key $temperature $band $level]] && [list $band $level] ni $missing} {
            lappend missing [list $band $level]
        }
    }
    if {[llength $missing] == 0} {
        return
    }
    incr run_count
    set name [dict get $names $temperature]_$run_count
    lassign [lindex $missing 0] first_band first_level
    set stop [expr {$point_settle + $point_read}]
    set text "drift points $name\n[vco::deck_common $setup($temperature) $first_band]"
    append text ".param level=$first_level\nvcs vcsrc 0 {level}\nrcs vcsrc vctrl $control_ohm\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    set index 0
    foreach point $missing {
        lassign $point band level
        append text [vco::band_params $band $vdd]
        append text "alterparam level=$level\nreset\ntran $step_max $stop 0 $step_max\n"
        append text "let vd = v(tp) - v(tn)\nlet vcm = (v(tp) + v(tn)) / 2\n"
        append text "wrdata [file join $folder ${name}_$index.txt] vd v(vctrl) vcm i(vddvco)\n"
        incr index
    }
    append text ".endc\n.end\n"
    if {[catch {vco::run_decks $folder 1 [list $name $text]} logs]} {
        fail $logs
    }
    set log [dict get $logs $name]
    if {![regexp {Doing analysis at TEMP = (\S+)} $log -> simulated] || abs($simulated - $temperature) > 1e-6} {
        fail "$name: the log gives no analysis at $temperature C"
    }
    set index 0
    foreach point $missing {
        lassign $point band level
        if {[catch {vco::read_point [file join $folder ${name}_$index.txt] $point_settle $stop $cycle_points} read]} {
            fail "$name, band $band at $level V: $read"
        }
        dict set points [point_key $temperature $band $level] [dict create f [dict get $read f] vctrl [dict get $read vctrl] \
            swing [dict get $read swing]]
        incr index
    }
}

proc point {temperature band level} {
    global points
    return [dict get $points [point_key $temperature $band $level]]
}

proc curve_levels {} {
    global window_low window_high intervals
    set levels {}
    for {set i 0} {$i <= $intervals} {incr i} {
        lappend levels [expr {$window_low + $i * ($window_high - $window_low) / $intervals}]
    }
    return $levels
}

# Measured VCTRL and frequency of a band's curve at one temperature.
proc curve {temperature band} {
    set volts {}
    set hertz {}
    foreach level [curve_levels] {
        lappend volts [dict get [point $temperature $band $level] vctrl]
        lappend hertz [dict get [point $temperature $band $level] f]
    }
    return [list $volts $hertz]
}

# CALIBRATION AT EACH END
# The logic's search at V_mid, walked one bit at a time over every target and every band the
# window's phase can leave it in.
set targets [lmap offset $target_offsets {expr {$target + $offset}}]
foreach temperature $temperatures {
    foreach goal $targets {
        set paths($temperature,$goal) 0
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set wanted {}
        foreach goal $targets {
            foreach band [drift::trial_bands $paths($temperature,$goal) $bit] {
                lappend wanted $band $mid
            }
        }
        read_points $temperature $wanted
        foreach goal $targets {
            set counts [dict create]
            foreach band [drift::trial_bands $paths($temperature,$goal) $bit] {
                dict set counts $band [calibration::search_count [dict get [point $temperature $band $mid] f] [expr {$goal / 16}]]
            }
            if {[catch {drift::search_step $paths($temperature,$goal) $bit $counts} next]} {
                fail $next
            }
            set paths($temperature,$goal) $next
        }
    }
}

# TUNING CURVES OF THE BANDS KEPT, AT BOTH ENDS
set kept {}
foreach temperature $temperatures {
    foreach goal $targets {
        lappend kept {*}$paths($temperature,$goal)
    }
}
set kept [lsort -integer -unique $kept]
foreach temperature $temperatures {
    set wanted {}
    foreach band $kept {
        foreach level [curve_levels] {
            lappend wanted $band $level
        }
    }
    read_points $temperature $wanted
}

# MARGIN BOTH WAYS
set cases {}
foreach {calibrated running} [list [lindex $temperatures 0] [lindex $temperatures 1] [lindex $temperatures 1] [lindex $temperatures 0]] {
    foreach goal $targets {
        foreach band $paths($calibrated,$goal) {
            if {[catch {
                lassign [curve $calibrated $band] volts hertz
                set locked [drift::vctrl_at $volts $hertz $goal]
                set gain [calibration::gain_count [drift::frequency_at $volts $hertz $gain_low] \
                    [drift::frequency_at $volts $hertz $gain_high] [expr {$goal / 16}]]
                lassign [curve $running $band] volts hertz
                set drifted [drift::vctrl_at $volts $hertz $goal]
                set margin [expr {min([drift::window_margin $locked $window_low $window_high], \
                    [drift::window_margin $drifted $window_low $window_high])}]
            } message]} {
                fail "band $band at [format %.1f [expr {$goal / 1e6}]] MHz: $message"
            }
            lappend cases [dict create calibrated $calibrated running $running target $goal band $band \
                locked $locked drifted $drifted margin $margin gain $gain]
        }
    }
}

# LOOP AT THE DRIFTED LOCK POINT
# The worst case each way: pump current from the trim the calibration end's D picks, K_vco from
# the running end's curve, filter and VCTRL capacitance measured at the running end, and the
# project's margin script. A lock point beyond the window is taken at the window's edge.
# This bench fits no tuning lag, so the script runs in its static form (all tuning direct, the
# step capacitance at once, no loop delay), which reads the margin about 3 deg high at 4 to 5 MHz.
proc filter_values {temperature} {
    global setup folder names
    set name filter_[dict get $names $temperature]
    set filter_setup [dict merge $setup($temperature) [dict create vctrl 0.9 folder $folder]]
    noise::run $filter_setup $name [noise::filter_deck $filter_setup "dec 1 1e3 1e9" 1e3 1e9 $name]
    set f [open [file join $folder ${name}_admittance.txt]]
    set samples [regexp -all -inline {\S+} [join [lrange [split [string trim [read $f]] \n] 1 end]]]
    close $f
    return [noise::filter_values $samples]
}

proc loop_figures {case} {
    global root folder names window_low window_high cap_current cap_hold_ohm cap_settle cap_step cap_window cap_step_max
    global setup
    set running [dict get $case running]
    set band [dict get $case band]
    set goal [dict get $case target]
    set level [expr {min(max([dict get $case drifted], $window_low), $window_high)}]
    set name cap_[dict get $names $running]
    # the capacitance runs keep the DC start, which their still runs were sized for
    set cap_setup [dict remove $setup($running) start]
    if {[catch {vco::run_decks $folder 1 [list $name [vco::cap_deck $cap_setup $band [list lock $level] \
            $cap_current $cap_hold_ohm $cap_settle $cap_step $cap_step_max $folder $name]]} message]} {
        fail $message
    }
    set capacitance [vco::read_capacitance $folder ${name}_lock $cap_current $cap_settle \
        [expr {$cap_settle + $cap_step}] $cap_window $cap_hold_ohm]
    lassign [filter_values $running] resistance c1 c2
    lassign [curve $running $band] volts hertz
    set code [calibration::trim_code [expr {round([dict get $case gain])}]]
    set reference [expr {$goal / 16}]
    set json [file join $folder loop_[dict get $names $running].json]
    set f [open $json w]
    puts $f "{\"loop\": {\"reference_hz\": $reference, \"ratio\": 16, \"pump_a\": [calibration::pump_current $code],\
 \"kvco_hz_v\": [drift::slope_at $volts $hertz $level], \"r_ohm\": $resistance, \"c1_f\": $c1, \"c2_f\": $c2,\
 \"vctrl_cap_f\": $capacitance, \"slice_cap_f\": 0, \"lag_direct\": 1, \"lag_time_s\": 0,\
 \"loop_delay_s\": 0, \"sampling_delay_s\": [expr {0.5 / $reference}]}}"
    close $f
    set script "import json, sys\nsys.path.insert(0, sys.argv\[1\])\nimport jitter_budget as budget\n"
    append script "loop = budget.loop_parameters(json.load(open(sys.argv\[2\])))\n"
    append script "crossing, margin = budget.crossover(loop)\nprint(crossing, margin)\n"
    if {[catch {exec python3 -c $script [file join $root model] $json 2>@1} output]} {
        fail "margin script: $output"
    }
    set values [regexp -all -inline {\S+} $output]
    if {[llength $values] != 2} {
        fail "margin script printed '$output'"
    }
    drift::require_numbers "crossover and phase margin" $values
    return [list {*}$values $code $capacitance]
}

# REPORT
set table [open [file join $folder drift_cases.csv] w]
puts $table "calibrated_c,running_c,target_hz,band,gain_count,locked_v,drifted_v,margin_v"
foreach case $cases {
    puts $table [format "%d,%d,%.6e,%d,%.2f,%.4f,%.4f,%.4f" [dict get $case calibrated] [dict get $case running] \
        [dict get $case target] [dict get $case band] [dict get $case gain] [dict get $case locked] \
        [dict get $case drifted] [dict get $case margin]]
}
close $table
set f [open [file join $folder drift_points.csv] w]
puts $f "temperature_c,band,level_v,vctrl_v,f_hz,swing_v"
foreach key [lsort [dict keys $points]] {
    lassign $key temperature band level
    puts $f [format "%d,%d,%.3f,%.4f,%.6e,%.4f" $temperature $band [expr {$level / 1000.0}] \
        [dict get $points $key vctrl] [dict get $points $key f] [dict get $points $key swing]]
}
close $f

foreach {calibrated running label} [list [lindex $temperatures 0] [lindex $temperatures 1] cold_hot \
        [lindex $temperatures 1] [lindex $temperatures 0] hot_cold] {
    set worst [drift::worst [lmap case $cases {expr {[dict get $case calibrated] == $calibrated ? $case : [continue]}}]]
    lassign [loop_figures $worst] crossing phase code capacitance
    puts [format "drift_margin_%s_mv = %.1f" $label [expr {[dict get $worst margin] * 1e3}]]
    puts [format "drift_band_%s = %d" $label [dict get $worst band]]
    puts [format "drift_vctrl_%s_v = %.3f" $label [dict get $worst drifted]]
    puts [format "drift_fc_%s_mhz = %.2f" $label [expr {$crossing / 1e6}]]
    puts [format "drift_pm_%s_deg = %.1f" $label $phase]
    puts [format "drift_trim_%s = %d" $label $code]
    puts [format "drift_vctrl_cap_%s_ff = %.1f" $label [expr {$capacitance * 1e15}]]
}
puts [format "drift_margin_mv = %.1f" [expr {[dict get [drift::worst $cases] margin] * 1e3}]]

# Drift at V_mid of the band the middle target keeps cold, hot less cold.
set middle [lindex $targets [expr {[llength $targets] / 2}]]
set band [lindex $paths([lindex $temperatures 0],$middle) 0]
set shift [expr {[dict get [point [lindex $temperatures 1] $band $mid] f] - [dict get [point [lindex $temperatures 0] $band $mid] f]}]
puts "drift_band = $band"
puts [format "drift_mhz = %.1f" [expr {$shift / 1e6}]]
puts "drift_points = [dict size $points]"
puts [format "cpu_s = %.1f" [noise::cpu_seconds]]
