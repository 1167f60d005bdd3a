source [file join $::root lib noise_decks.tcl]

proc noise_close {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set noise_setup [dict create corner tt header /h.spice netlist /n.spice root /r folder /f vdd 1.8 band 5 trim 3 \
    vctrl 0.83 step_max 1.25e-12 reference 250e6 edge 50e-12 preset 1.23 tank_start ".ic v(tp)=1.1 v(tn)=1.0\n"]

# Tank voltage sin(2 pi f t + phase(t)), where each kick adds step(position) to the phase.
proc noise_kicked_sine {frequency stop sample kicks amplitude offset} {
    set times {}
    set twin {}
    set kicked {}
    set phase 0.0
    set next 0
    set count [llength $kicks]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $sample}]} {
        while {$next < $count && [lindex $kicks $next] <= $t} {
            set position [expr {fmod([lindex $kicks $next] * $frequency, 1.0)}]
            set phase [expr {$phase + $amplitude * cos(2 * acos(-1) * $position) + $offset}]
            incr next
        }
        lappend times $t
        lappend twin [expr {sin(2 * acos(-1) * $frequency * $t)}]
        lappend kicked [expr {sin(2 * acos(-1) * $frequency * $t + $phase)}]
    }
    return [list $times $twin $kicked]
}

# KICKS

test noise-kick-1 {kick times walk once round the cycle} -body {
    set times [noise::kick_times 1e-9 250e-12 8]
    list [llength $times] [noise_close [lindex $times 1] [expr {1e-9 + 250e-12 * 1.125}] 1e-18] \
        [noise_close [expr {[lindex $times 7] - [lindex $times 0]}] [expr {7 * 250e-12 * 1.125}] 1e-18]
} -result {8 1 1}

test noise-kick-2 {a phase step of known size and sign is read at its position} -body {
    set frequency 4e9
    set kicks [noise::kick_times 2.01e-9 [expr {1 / $frequency}] 16]
    lassign [noise_kicked_sine $frequency 8e-9 0.5e-12 $kicks 2e-3 0] times twin kicked
    lassign [noise::kick_response $times $twin $times $kicked $kicks 3e-12] measured response
    set worst 0.0
    foreach pair $response {
        lassign $pair position step
        set worst [expr {max($worst, abs($step - 2e-3 * cos(2 * acos(-1) * $position)))}]
    }
    list [noise_close $measured $frequency 1e3] [llength $response] [expr {$worst < 2e-5}] \
        [noise_close [lindex $response 0 0] 0.04 1e-6] [noise_close [lindex $response 4 0] 0.29 1e-6]
} -result {1 16 1 1 1}

test noise-kick-3 {a kick that delays the edges reads as a negative step} -body {
    set frequency 4e9
    set kicks [noise::kick_times 2e-9 [expr {1 / $frequency}] 8]
    lassign [noise_kicked_sine $frequency 6e-9 0.5e-12 $kicks 0 -1e-3] times twin kicked
    lassign [noise::kick_response $times $twin $times $kicked $kicks 3e-12] measured response
    lmap pair $response {expr {abs([lindex $pair 1] + 1e-3) < 1e-5}}
} -result {1 1 1 1 1 1 1 1}

test noise-kick-4 {runs with unequal crossings fail} -body {
    set frequency 4e9
    set kicks [noise::kick_times 2e-9 [expr {1 / $frequency}] 8]
    lassign [noise_kicked_sine $frequency 6e-9 0.5e-12 $kicks 0 0] times twin kicked
    noise::kick_response $times $twin [lrange $times 0 end-400] [lrange $kicked 0 end-400] $kicks 3e-12
} -returnCodes error -match glob -result {*crossings against*}

test noise-kick-5 {a run that stops before the last kick is read fails} -body {
    set frequency 4e9
    set kicks [noise::kick_times 2e-9 [expr {1 / $frequency}] 8]
    lassign [noise_kicked_sine $frequency 4e-9 0.5e-12 $kicks 0 0] times twin kicked
    noise::kick_response $times $twin $times $kicked $kicks 3e-12
} -returnCodes error -match glob -result {*ends before the last kick*}

test noise-kick-6 {the twin and the kicked deck differ only in the charge} -body {
    set times [noise::kick_times 12e-9 250e-12 4]
    set twin [split [noise::kick_deck $noise_setup $times 0 3e-12 14e-9 run] \n]
    set kicked [split [noise::kick_deck $noise_setup $times 2e-15 3e-12 14e-9 run] \n]
    set differ {}
    foreach a $twin b $kicked {
        if {$a ne $b} {
            lappend differ [lindex $a 0]
        }
    }
    list $differ [llength [lsearch -all -glob $twin {*pulse*}]] [llength [lsearch -all -glob $twin {*pwl*}]]
} -result {{oscillator bkick} 0 0}

test noise-kick-8 {the kick deck starts the tank at the setup's start, once} -body {
    set text [noise::kick_deck $noise_setup {1e-9 2e-9} 1e-15 3e-12 3e-9 run]
    list [regexp -all {v\(tp\)=} $text] [regexp {v\(tp\)=1.1 v\(tn\)=1.0} $text]
} -result {1 1}

test noise-kick-9 {a kick deck without a tank start fails} -body {
    noise::kick_deck [dict remove $noise_setup tank_start] {1e-9 2e-9} 1e-15 3e-12 3e-9 run
} -returnCodes error -match glob -result {*setup has no tank_start}

test noise-kick-7 {a kick deck without a lock voltage fails} -body {
    noise::kick_deck [dict remove $noise_setup vctrl] {1e-9 2e-9} 1e-15 3e-12 3e-9 run
} -returnCodes error -match glob -result {*setup has no vctrl}

# NOISE DECKS

test noise-deck-1 {noise decks keep the default solver, the kick deck uses KLU} -body {
    list [regexp {klu} [noise::tank_deck $noise_setup 1.4 0.8 4e9 t]] \
        [regexp {klu} [noise::pump_deck $noise_setup on "dec 10 1e3 1e9" p]] \
        [regexp {klu} [noise::kick_deck $noise_setup {1e-9 2e-9} 1e-15 3e-12 3e-9 k]]
} -result {0 0 1}

test noise-deck-2 {the pump deck turns both switches on or both off} -body {
    set on [noise::pump_deck $noise_setup on "dec 10 1e3 1e9" p]
    set off [noise::pump_deck $noise_setup off "dec 10 1e3 1e9" p]
    list [regexp -line {^rup hi up } $on] [regexp -line {^rdn hi dn } $on] [regexp -line {^rupb 0 upb } $on] \
        [regexp -line {^rup 0 up } $off] [regexp -line {^rdnb hi dnb } $off]
} -result {1 1 1 1 1}

test noise-deck-3 {a pump state that is neither on nor off fails} -body {
    noise::pump_deck $noise_setup up "dec 10 1e3 1e9" p
} -returnCodes error -match glob -result {*must be on or off}

test noise-deck-4 {the tank deck reads half the difference of the forcing currents} -body {
    set deck [noise::tank_deck $noise_setup 1.4 0.8 4e9 t]
    list [regexp -line {^hsense sense 0 poly\(2\) vp vn 0 0.5 -0.5$} $deck] [regexp -line {^vp tp 0 dc 1.4$} $deck] \
        [regexp -line {^vn tn 0 dc 0.8$} $deck]
} -result {1 1 1}

test noise-deck-5 {the tank deck runs the vco subcircuit with its integrator held at the preset} -body {
    set deck [noise::tank_deck $noise_setup 1.4 0.8 4e9 t]
    list [regexp -line {^xvco vdd 0 tp tn vctrl b3 b2 b1 b0 ib_vco vco$} $deck] \
        [regexp -line {^vpreset xvco.xswing.vz 0 dc 1.23$} $deck] [regexp -line {^xcore } $deck] \
        [regexp {/r/spice/vco.spice} $deck]
} -result {1 1 0 1}

test noise-deck-6 {the varactor deck reads the slices inside the vco subcircuit} -body {
    set deck [noise::varactor_deck $noise_setup 0.9 {1 45 2 43} "dec 10 1e3 1e9" v]
    list [regexp {v\(xvco.xcore.gp1\)} $deck] [regexp {v\(xcore.gp1\)} $deck] [regexp -line {^vpreset xvco.xswing.vz 0 dc 1.23$} $deck]
} -result {1 0 1}

test noise-deck-7 {an oscillator deck without a preset, or with a garbled one, fails} -body {
    list [catch {noise::tank_deck [dict remove $noise_setup preset] 1.4 0.8 4e9 t} a] $a \
        [catch {noise::tank_deck [dict replace $noise_setup preset 1.2x] 1.4 0.8 4e9 t} b] $b
} -match glob -result {1 {*setup has no preset} 1 {*not a number}}

# READING

test noise-block-1 {devices are summed by block in squares, parts of a device are not counted} -body {
    set data [dict create frequency {1e3 1e6} onoise_spectrum {5.0 5.0} \
        onoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8 {3.0 3.0} \
        onoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8.id {2.0 2.0} \
        onoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8.1overf {2.2 2.2} \
        onoise_r.xbias.xr1.rbody {4.0 0.0} onoise_r.xbias.xr1.rbody_thermal {4.0 0.0}]
    set blocks [noise::by_block $data]
    list [dict get $blocks xcp] [dict get $blocks xbias] [dict get $blocks total]
} -result {{9.0 9.0} {16.0 0.0} {25.0 25.0}}

test noise-block-4 {sub-blocks of a listed instance are kept apart, others are not} -body {
    set data [dict create frequency {1e3} onoise_spectrum {5.0} \
        onoise.m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8 {3.0} \
        onoise.m.xvco.xswing.xm2.msky130_fd_pr__nfet_01v8 {2.0} \
        onoise.m.xbias.xm3.xm4.msky130_fd_pr__nfet_01v8 {1.0}]
    set apart [noise::by_block $data xvco]
    set joined [noise::by_block $data]
    list [dict get $apart xvco.xcore] [dict get $apart xvco.xswing] [dict get $apart xbias] \
        [dict get $joined xvco] [dict exists $joined xvco.xcore]
} -result {9.0 4.0 1.0 13.0 0}

test noise-block-2 {a noise output with no devices fails} -body {
    noise::by_block [dict create frequency {1e3 1e6} onoise_spectrum {1 1}]
} -returnCodes error -match glob -result {*names no device}

test noise-block-3 {a garbled density fails} -body {
    noise::by_block [dict create frequency {1e3 1e6} onoise_spectrum {1 1} onoise.m.xa.m1 {1 nan}]
} -returnCodes error -match glob -result {*not a number}

test noise-filter-1 {R, C1 and C2 come back from the admittance, in either order of points} -body {
    set r 6.5e3
    set c1 34e-12
    set c2 0.25e-12
    set samples {}
    foreach f {1e3 1e9} {
        set w [expr {2 * acos(-1) * $f}]
        set x [expr {1.0 / ($w * $c1)}]
        lappend samples $f [expr {$r / ($r * $r + $x * $x)}] [expr {$x / ($r * $r + $x * $x) + $w * $c2}]
    }
    set forward [noise::filter_values $samples]
    set backward [noise::filter_values [concat [lrange $samples 3 5] [lrange $samples 0 2]]]
    set result {}
    foreach values [list $forward $backward] {
        lassign $values rr cc1 cc2
        lappend result [noise_close $rr $r 0.01] [noise_close $cc1 $c1 1e-15] [noise_close $cc2 $c2 1e-16]
    }
    set result
} -result {1 1 1 1 1 1}

test noise-filter-2 {an admittance with a negative conductance fails} -body {
    noise::filter_values {1e3 1e-10 2e-7 1e9 -1e-4 1e-3}
} -returnCodes error -match glob -result {*not that of a passive*}

test noise-filter-3 {a short or garbled admittance fails} -body {
    list [catch {noise::filter_values {1e3 1e-10 2e-7}}] [catch {noise::filter_values {1e3 x 2e-7 1e9 1e-4 1e-3}}]
} -result {1 1}

test noise-integrate-1 {white and falling densities integrate exactly} -body {
    list [noise_close [noise::integrate {1e3 1e6 1e9} {2.0 2.0 2.0}] [expr {2.0 * (1e9 - 1e3)}] 1e-3] \
        [noise_close [noise::integrate {1e4 1e8} {1e-2 1e-10}] [expr {1e6 * (1 / 1e4 - 1 / 1e8)}] 1e-9]
} -result {1 1}

test noise-integrate-2 {falling frequencies fail} -body {
    noise::integrate {1e6 1e3} {1 1}
} -returnCodes error -match glob -result {*positive and rising*}

test noise-edge-1 {1 mV rms on a 1 V/ns edge is 1 ps} -body {
    noise_close [noise::edge_jitter 1e-6 1e9] 1e-12 1e-18
} -result 1

test noise-edge-2 {no noise or no edge fails} -body {
    list [catch {noise::edge_jitter 0 1e9}] [catch {noise::edge_jitter 1e-6 0}]
} -result {1 1}

test noise-edge-3 {the edge rate of a ramp up and down} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set values {0 1.8 1.8 0.9 0.0}
    list [noise_close [noise::edge_rate $times $values 0.9 0] [expr {(1.8e9 + 0.9e9) / 2}] 1] \
        [catch {noise::edge_rate $times $values 2.0 0}]
} -result {1 1}

test noise-bias-1 {bias points sit evenly over the last whole cycle} -body {
    set times {}
    set vd {}
    set tp {}
    set tn {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-12}]
        set v [expr {0.8 * sin(2 * acos(-1) * 4e9 * $t)}]
        lappend times $t
        lappend vd $v
        lappend tp [expr {1.1 + $v / 2}]
        lappend tn [expr {1.1 - $v / 2}]
    }
    set points [noise::bias_points $times $tp $tn $vd 3.1e-9 4]
    lmap point $points {
        lassign $point position p n
        format "%.2f %.2f %.2f" $position $p $n
    }
} -result {{0.00 1.10 1.10} {0.25 1.50 0.70} {0.50 1.10 1.10} {0.75 0.70 1.50}}

# BUDGET INPUT

proc noise_measured {} {
    set table [dict create frequency {1e3 1e9} total {1e-24 1e-24} xcp {1e-21 1e-22} xbias {1e-25 1e-25}]
    return [dict create resistance 6.5e3 c1 34e-12 c2 0.25e-12 pump_on $table pump_off $table filter $table \
        varactor $table refbuf 1e-13 dividers 7e-14 frequency 4e9 positions {0 0.25 0.5 0.75} \
        sensitivity {1e12 0 -1e12 0} tank_positions {0 0.5} core {2e-22 2e-22} tail {1e-25 1e-25} coil 5e-23]
}

proc noise_fit {} {
    return [dict create kvco 217e6 pump_up 290e-6 pump_down 310e-6 vctrl_cap 0.3e-12 slice_cap 0.7e-12 \
        lag_direct 0.86 lag_time 18e-9 divider_delay 300e-12 reset_delay 200e-12]
}

test noise-json-1 {duty, pump current and sampling delay come from the fits} -body {
    set fit [noise_fit]
    set json [noise::budget_json [dict merge $noise_setup {ratio 16}] $fit [noise_measured]]
    regexp {"pump_a": ([^,]+),} $json -> current
    regexp {"duty": ([^,]+),} $json -> duty
    regexp {"sampling_delay_s": ([^,\}]+)} $json -> delay
    list [noise_close $current 300e-6 1e-12] [noise_close $duty 0.05 1e-12] [noise_close $delay 2e-9 1e-18] \
        [regexp {"on": \{"frequency_hz": \[1e3, 1e9\], "density": \[1e-21, 1e-22\]\}} $json]
} -result {1 1 1 1}

test noise-json-2 {a garbled measurement fails rather than reaching the budget} -body {
    set fit [noise_fit]
    noise::budget_json [dict merge $noise_setup {ratio 16}] $fit [dict replace [noise_measured] core {2e-22 nan}]
} -returnCodes error -match glob -result {*'nan', not a number}

test noise-json-4 {the slices' lag and capacitance and the loop delay reach the budget unchanged} -body {
    set json [noise::loop_json 245e6 16 [dict replace [noise_fit] reset_delay 150e-12] 6.5e3 34e-12 0.25e-12]
    foreach key {vctrl_cap_f slice_cap_f lag_direct lag_time_s loop_delay_s sampling_delay_s} {
        regexp "\"$key\": (\[^,\}\]+)" $json -> value($key)
    }
    list [noise_close $value(vctrl_cap_f) 0.3e-12 1e-20] [noise_close $value(slice_cap_f) 0.7e-12 1e-20] \
        [noise_close $value(lag_direct) 0.86 1e-12] [noise_close $value(lag_time_s) 18e-9 1e-20] \
        [noise_close $value(loop_delay_s) 450e-12 1e-18] [noise_close $value(sampling_delay_s) [expr {0.5 / 245e6}] 1e-18]
} -result {1 1 1 1 1 1}

test noise-json-5 {a fit without the slices' lag fails} -body {
    noise::loop_json 250e6 16 [dict remove [noise_fit] lag_time] 6.5e3 34e-12 0.25e-12
} -returnCodes error -match glob -result {*fit has no lag_time}

test noise-json-3 {a table of unequal lengths fails} -body {
    noise::json_table {1e3 1e6 1e9} {1 2}
} -returnCodes error -match glob -result {*3 frequencies against 2 densities}

test noise-header-1 {the corner temperature is read from the header, and a header without one fails} -body {
    set cold [makeFile "* ss\n.include models.spice\n.temp -40\n.param vdd=1.71\n" cold.spice]
    set none [makeFile "* tt\n.param vdd=1.8\n" none.spice]
    list [noise::header_temperature $cold] [catch {noise::header_temperature $none} message] $message
} -result {-40 1 {noise: */none.spice has no .temp line}} -match glob
