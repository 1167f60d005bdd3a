set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib pump_measure.tcl]
source [file join $root lib loop_measure.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_SEED} {
    if {![info exists ::env($name)]} {
        puts stderr "pump: $name is not set"
        exit 1
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
# signoff sets a seed in a mismatch sample and leaves it empty at a corner
set sample [expr {$::env(SIGNOFF_SEED) ne ""}]

# SETTINGS
set period 4e-9
set fref [expr {1.0 / $period}]
set edge 50e-12
set start 1e-9
set source_ohm 1000
set offsets {-80e-12 -40e-12 0 40e-12 80e-12}
set warm_cycles 4
set cycles_each 4
set lock_cycles 10
set ripple_periods 4
set points [list low 0.4 mid [expr {$vdd / 2}] high [expr {$vdd - 0.4}]]
set gain_step 0.05
set vco_band {1 0 0 0}
# the oscillator fits read the tank after it has settled, at their 2.5 ps step
set gain_stop 24e-9
set gain_from 14e-9
set gain_max_step 2.5e-12
# the static phase error row reads the reset trim code (7, as in supplies); the trains and the
# spur run at the code calibration is to pick at typical (the mid-table code 8 until the trim
# target is recentred) and the trains also at the highest code
set reset_code 7
set spur_code 8
set train_codes {8 15}
set held_codes {6 7 8 9 10 11 12 13 14 15}
# trains: VCTRL is held for train_hold cycles while the oscillator starts, then REF sits on FB for
# train_settle cycles, FB lags REF by train_offset for train_cycles (lead), sits on it again
# for train_settle cycles, and leads by as much (lag)
set train_offset 250e-12
set train_cycles 10
set train_hold 6
set train_settle 5
set hold_ohm 100
# Runs that only load VCTRL with the oscillator (trains, ripple) take a 10 ps maximum step, as the
# pump runs without it do: no frequency is read from them, and the oscillator there is a load. The
# code 8 trains at tt at 2.5 ps read q1 278.4 and 304.3 uA and q10 385.0 and 380.7 uA (up and down)
# against 272.9, 296.1, 390.2 and 376.5 uA at 10 ps, within 3%, in 2.6 times the time. The gain
# run, which reads frequencies, keeps the fits' 2.5 ps.
set load_step 10e-12
set ripple_hold 5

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
    puts stderr "pump: $message"
    exit 1
}

proc has_cell {netlist cell} {
    set f [open $netlist]
    set text [read $f]
    close $f
    return [regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]
}

# A transient of the deck with its tran arguments, and the vectors it wrote.
proc run_transient {name text arguments vectors} {
    global folder
    set file [file join $folder $name.txt]
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $arguments\nwrdata $file [join $vectors]\n.endc\n.end\n"
    run_deck $name $text
    if {[catch {wave::read $file} data]} {
        fail "$name: $data"
    }
    return $data
}

proc run_deck {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set f [open $deck w]
    puts $f $text
    close $f
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $name: $message (see $log)"
    }
    set f [open $log]
    set output [read $f]
    close $f
    if {[regexp -line {^.*(Error|[Ii]nterrupted|[Tt]imestep too small).*$} $output line]} {
        fail "$name: $line"
    }
}

# REQUIRED CELLS
foreach cell {refbuf bias tspc_div2 pfd cp vco_core swing_ctrl} {
    if {![has_cell $netlist $cell]} {
        fail "the netlist has no $cell"
    }
}
set vco_deck [file join $root spice vco.spice]
if {![file exists $vco_deck]} {
    fail "no $vco_deck"
}

proc supplies {} {
    global header netlist
    return "[list .include $header]\n[list .include $netlist]\nvdd vdd 0 {vdd}\nven en 0 {vdd}\nvt3 t3 0 0\nvt2 t2 0 {vdd}\nvt1 t1 0 {vdd}\nvt0 t0 0 {vdd}\n"
}

# Trim bits for a code on nets t3SUFFIX to t0SUFFIX, and the four nets for a pump instance.
proc trim_sources {code suffix} {
    set text ""
    foreach bit {3 2 1 0} {
        append text "vt$bit$suffix t$bit$suffix 0 [expr {(($code >> $bit) & 1) ? "{vdd}" : 0}]\n"
    }
    return $text
}
proc trim_nets {suffix} {
    return "t3$suffix t2$suffix t1$suffix t0$suffix"
}

# The oscillator with its own bias block on a control node, band bits from vco_band, as the gain
# run uses it; an unequal start lets the tank leave its balanced point at once.
proc band_sources {} {
    global vco_band vdd
    lassign $vco_band b3 b2 b1 b0
    return "vb3 b3 0 [expr {$b3 * $vdd}]\nvb2 b2 0 [expr {$b2 * $vdd}]\nvb1 b1 0 [expr {$b1 * $vdd}]\nvb0 b0 0 [expr {$b0 * $vdd}]\n"
}
proc oscillator_load {k node} {
    set text [bias_block osc$k iucposc$k ibosc$k]
    append text "riucposc$k iucposc$k 0 20k\n"
    append text "xvco$k vdd 0 tp$k tn$k $node b3 b2 b1 b0 ibosc$k vco\n"
    return $text
}
proc oscillator_ics {k} {
    return [list "v(tp$k)=1.2" "v(tn$k)=1.0"]
}

# A bench current that holds node at level through hold_ohm until release, then lets go smoothly.
proc release_hold {name node level release} {
    global hold_ohm edge
    return "b$name $node 0 i = (v($node) - $level) / $hold_ohm * 0.5 * (1 - tanh((time - $release) / [expr {$edge / 2.2}]))\n"
}

# REF through refbuf, loaded by the detector and a div4 stage, and the unit current from bias.
proc front {k} {
    set text "rrefsrc$k refsrc refin$k 50\nxrefbuf$k vdd 0 refin$k ref$k refbuf\n"
    append text "xdiv$k vdd 0 ref$k divq$k divqb$k tspc_div2\n"
    append text [bias_block $k iu$k ibvco$k]
    append text "ribvco$k ibvco$k 0 5k\n"
    return $text
}

# The outputs that a run does not use are loaded by resistors at about a diode's voltage.
proc bias_block {k pump oscillator} {
    set text "xbias$k vdd 0 vdd $oscillator ibcml$k ibbuf$k $pump iuvf$k bias\n"
    foreach port {ibcml ibbuf iuvf} {
        append text "r$port$k $port$k 0 5k\n"
    }
    return $text
}

# The detector's dynamic nodes have no defined DC state, so the run starts them idle.
proc idle_detector {k} {
    global vdd
    set ics {}
    foreach node {xu yu xd yd} {
        lappend ics "v(xpfd$k.$node)=$vdd"
    }
    return $ics
}

proc pulse_wave {delay} {
    global vdd edge period
    set high [expr {$period / 2 - $edge}]
    return "PULSE(0 $vdd $delay $edge $edge $high $period)"
}

# REFERENCE PATH DELAY
# FB is timed against REF at the detector pin, so the delay of the REF path is measured first.
set cycles 10
set text "reference path delay\n[supplies]vref refsrc 0 [pulse_wave $start]\n[front 0]"
append text "xpfd0 vdd 0 ref0 0 up0 upb0 dn0 dnb0 pfd\n"
set data [run_transient delay $text "2p [expr {$start + $cycles * $period}] 0 10p" {v(refsrc) v(ref0)}]
set times [wave::column $data time]
set from [expr {$start + ($cycles - 2) * $period - $period / 4}]
set to [expr {$from + $period}]
set ref_delay [expr {[pump::edge $times [wave::column $data v(ref0)] [expr {$vdd / 2}] $from $to] \
    - [pump::edge $times [wave::column $data v(refsrc)] [expr {$vdd / 2}] $from $to]}]

# CHARGE AGAINST OFFSET
# The warm-up runs at the first offset, so every step after it is one offset step.
set schedule {}
for {set n 0} {$n < $warm_cycles} {incr n} {
    lappend schedule [lindex $offsets 0]
}
foreach offset $offsets {
    for {set n 0} {$n < $cycles_each} {incr n} {
        lappend schedule $offset
    }
}
set pwl "0 0"
set n 0
foreach offset $schedule {
    set rise [expr {$start + $n * $period + $ref_delay + $offset}]
    set fall [expr {$rise + $period / 2}]
    append pwl " $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0"
    incr n
}
set stop [expr {$start + [llength $schedule] * $period}]

set text "pump charge against REF-FB offset\n[supplies]"
append text "vref refsrc 0 [pulse_wave $start]\nvfb fbsrc 0 PWL($pwl)\n"
set saved {}
set k 0
foreach {point level} $points {
    append text [front $k]
    append text "rfbsrc$k fbsrc fb$k $source_ohm\n"
    append text "xpfd$k vdd 0 ref$k fb$k up$k upb$k dn$k dnb$k pfd\n"
    append text "xcp$k vdd 0 up$k upb$k dn$k dnb$k en t3 t2 t1 t0 iu$k out$k cp\n"
    # a 0 V source between the pump pin and VCTRL reads the pump current alone
    append text "vm$k out$k vc$k 0\n"
    append text "xlpf$k vc$k 0 lpf\n"
    append text "rhold$k vc$k hold$k 10\nvhold$k hold$k 0 $level\n"
    lappend saved i(vm$k) v(ref$k) v(fb$k) v(up$k) v(dn$k) v(vc$k) v(xcp$k.vd)
    incr k
}
append text ".ic [join [concat [idle_detector 0] [idle_detector 1] [idle_detector 2]]]\n"
set data [run_transient charge $text "1p $stop 0 10p" $saved]
set times [wave::column $data time]
set level [expr {$vdd / 2}]
set results {}
set static_failures {}
set k 0
foreach {point vctrl} $points {
    set current [wave::column $data i(vm$k)]
    set ref [wave::column $data v(ref$k)]
    set fb [wave::column $data v(fb$k)]
    set pin_offsets {}
    set charges {}
    set j 0
    foreach offset $offsets {
        set cycle [expr {$warm_cycles + ($j + 1) * $cycles_each - 1}]
        set t_ref [expr {$start + $cycle * $period}]
        set from [expr {$t_ref - $period / 4}]
        set to [expr {$from + $period}]
        set ref_edge [pump::edge $times $ref $level $from $to]
        set fb_edge [pump::edge $times $fb $level $from $to]
        lappend pin_offsets [expr {$fb_edge - $ref_edge}]
        # ngspice counts a source's current from its + node, the pump pin, into the source
        lappend charges [pump::integral $times $current $from $to]
        if {$offset == 0} {
            # the dummy node against VCTRL over the last cycle in lock (review T9)
            set follower [expr {([pump::integral $times [wave::column $data v(xcp$k.vd)] $from $to] \
                - [pump::integral $times [wave::column $data v(vc$k)] $from $to]) / ($to - $from)}]
            set follower_at($point) $follower
        }
        if {$point eq "mid" && $offset == 0} {
            set up_width [pump::pulse_width $times [wave::column $data v(up$k)] $level $from $to]
            set dn_width [pump::pulse_width $times [wave::column $data v(dn$k)] $level $from $to]
            set reset_delay [expr {min($up_width, $dn_width)}]
        }
        incr j
    }
    if {[catch {pump::zero_offset $pin_offsets $charges} static]} {
        lappend static_failures "$point: $static"
        incr k
        continue
    }
    # FB source time that puts the pins at the static offset, from the last (most settled) group
    set drive [expr {$static + $ref_delay + [lindex $offsets end] - [lindex $pin_offsets end]}]
    dict set results $point [dict create static $static drive $drive]
    incr k
}

# A pump whose charge never balances has no static error. Its follower error is still printed and
# the bench ends there with exit 0, so that signoff judges the follower rows on their figures and
# finds no figure for the static error and the later rows, which then fail as unmeasured.
proc print_followers {} {
    global points follower_at
    set followers {}
    foreach {point vctrl} $points {
        set follower [expr {$follower_at($point) * 1e3}]
        puts [format "follower_error_%s_mv = %.3f" $point $follower]
        lappend followers $follower
    }
    puts [format "follower_error_mv = %.3f" [pump::worst $followers 1]]
}
if {[llength $static_failures] > 0} {
    print_followers
    puts stderr "pump: no static phase error, so no later run is made: [join $static_failures "; "]"
    puts [format "cpu_s = %.1f" [cpu_seconds]]
    exit 0
}

# STEADY UP AND DOWN CURRENTS
# One pump holds UP on and another DN on, each with its own unit current, at every point.
set text "pump steady currents\n[supplies]"
set k 0
foreach {point vctrl} $points {
    foreach side {up down} steering [list "vdd 0 0 vdd" "0 vdd vdd 0"] {
        set copy $side$k
        append text [bias_block $copy iu$copy ibvco$copy]
        append text "ribvco$copy ibvco$copy 0 5k\n"
        append text "xcp$copy vdd 0 $steering en t3 t2 t1 t0 iu$copy out$copy cp\n"
        append text "vm$copy out$copy vc$k 0\n"
    }
    append text "vhold$k vc$k 0 $vctrl\n"
    incr k
}
# At a corner, the held currents of the trim table at mid window, for the trains and the trim.
if {!$sample} {
    append text "vholdcodes vccodes 0 [dict get $points mid]\n"
    foreach code $held_codes {
        append text [trim_sources $code c$code]
        foreach side {up down} steering [list "vdd 0 0 vdd" "0 vdd vdd 0"] {
            set copy ${side}c$code
            append text [bias_block $copy iu$copy ibvco$copy]
            append text "ribvco$copy ibvco$copy 0 5k\n"
            append text "xcp$copy vdd 0 $steering en [trim_nets c$code] iu$copy out$copy cp\n"
            append text "vm$copy out$copy vccodes 0\n"
        }
    }
}
append text ".control\nset num_threads=1\nop\n"
for {set k 0} {$k < [llength $points] / 2} {incr k} {
    append text "print i(vmup$k) i(vmdown$k)\n"
}
if {!$sample} {
    foreach code $held_codes {
        append text "print i(vmupc$code) i(vmdownc$code)\n"
    }
}
append text ".endc\n.end\n"
run_deck steady $text
set f [open [file join $folder steady.log]]
set log [read $f]
close $f

set errors {}
set k 0
foreach {point vctrl} $points {
    foreach side {up down} sign {1 -1} {
        if {![regexp -line "^i\\(vm$side$k\\) = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            fail "no steady $side current at $point"
        }
        dict set results $point $side [expr {$sign * $value}]
    }
    set r [dict get $results $point]
    puts [format "static_offset_%s_ps = %.2f" $point [expr {[dict get $r static] * 1e12}]]
    puts [format "up_dn_mismatch_%s_pct = %.3f" $point [pump::mismatch_pct [dict get $r up] [dict get $r down]]]
    puts [format "i_up_%s_ua = %.1f" $point [expr {[dict get $r up] * 1e6}]]
    puts [format "i_dn_%s_ua = %.1f" $point [expr {[dict get $r down] * 1e6}]]
    lappend errors [expr {[dict get $r static] * 1e12}]
    incr k
}
puts [format "static_phase_error_ps = %.2f" [pump::worst $errors 1]]
print_followers
puts [format "i_up_ua = %.1f" [expr {[dict get $results mid up] * 1e6}]]
puts [format "i_dn_ua = %.1f" [expr {[dict get $results mid down] * 1e6}]]
puts [format "reset_delay_ps = %.1f" [expr {$reset_delay * 1e12}]]
if {!$sample} {
    foreach code $held_codes {
        foreach side {up down} sign {1 -1} {
            if {![regexp -line "^i\\(vm${side}c$code\\) = (\\S+)" $log -> value] || ![string is double -strict $value]} {
                fail "no held $side current at code $code"
            }
            set held($side,$code) [expr {$sign * $value}]
        }
        puts [format "held_up_code%d_ua = %.1f" $code [expr {$held(up,$code) * 1e6}]]
        puts [format "held_dn_code%d_ua = %.1f" $code [expr {$held(down,$code) * 1e6}]]
    }
}

# A mismatch sample is judged on its static phase error and its follower error alone; the spur
# and train rows are read at the corners, so a sample stops here and leaves out the runs with
# the oscillator.
if {$sample} {
    puts [format "cpu_s = %.1f" [cpu_seconds]]
    exit 0
}

# TRAINS
# Ten cycles of lead and ten of lag on the real filter with the oscillator on VCTRL, from V_mid, at
# each train code. REF and FB each pass through refbuf. The charge per cycle against the error at
# the detector pins is fitted by the loop and model benches' procedure, for the first and the
# tenth cycle of each train alone (review T1).
proc train_offsets {} {
    global train_hold train_settle train_cycles train_offset
    set offsets [lrepeat [expr {$train_hold + $train_settle}] 0.0]
    lappend offsets {*}[lrepeat $train_cycles $train_offset] {*}[lrepeat $train_settle 0.0] \
        {*}[lrepeat $train_cycles [expr {-$train_offset}]] 0.0 0.0
    return $offsets
}
set mid [dict get $points mid]
set lead_from [expr {$train_hold + $train_settle}]
set lag_from [expr {$lead_from + $train_cycles + $train_settle}]
set train_figures {}
foreach code $train_codes {
    set pwl "0 0"
    set n 0
    foreach offset [train_offsets] {
        set rise [expr {$start + $n * $period + $offset}]
        set fall [expr {$rise + $period / 2}]
        append pwl " $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0"
        incr n
    }
    set stop [expr {$start + [llength [train_offsets]] * $period}]
    set release [expr {$start + $train_hold * $period}]
    set text "pump trains at code $code\n[supplies][trim_sources $code c][band_sources][list .include $vco_deck]\n"
    append text "vref refsrc 0 [pulse_wave $start]\nvfb fbsrc 0 PWL($pwl)\n"
    append text [front 0]
    append text "rfbsrc0 fbsrc fbin0 50\nxfbbuf0 vdd 0 fbin0 fb0 refbuf\n"
    append text "xpfd0 vdd 0 ref0 fb0 up0 upb0 dn0 dnb0 pfd\n"
    append text "xcp0 vdd 0 up0 upb0 dn0 dnb0 en [trim_nets c] iu0 out0 cp\nvm0 out0 vc0 0\nxlpf0 vc0 0 lpf\n"
    append text [oscillator_load 0 vc0]
    append text [release_hold hold0 vc0 $mid $release]
    append text ".ic [join [concat [list "v(vc0)=$mid" "v(xlpf0.zero)=$mid"] [idle_detector 0] [oscillator_ics 0]]]\n"
    set data [run_transient train_code$code $text "1p $stop 0 $load_step" {i(vm0) v(ref0) v(fb0) v(vc0) v(xcp0.vd)}]
    set times [wave::column $data time]
    set current [wave::column $data i(vm0)]
    set level [expr {$vdd / 2}]
    set ref_edges [wave::crossings $times [wave::column $data v(ref0)] $level rise]
    set fb_edges [wave::crossings $times [wave::column $data v(fb0)] $level rise]
    set errors {}
    set charges {}
    if {[catch {
        set cycles [loop::pump_cycles $times $current $ref_edges $fb_edges $start $period $train_hold \
            [expr {[llength [train_offsets]] - 2}]]
        dict for {k cycle} $cycles {
            dict set errors $k [dict get $cycle error]
            dict set charges $k [dict get $cycle charge]
        }
        set first [loop::pump_fit $errors $charges $lead_from $lag_from 1]
        set tenth [loop::pump_fit $errors $charges $lead_from $lag_from 1 [expr {$train_cycles - 1}]]
    } message]} {
        fail "trains at code $code: $message"
    }
    foreach {name fit} [list first $first tenth $tenth] {
        foreach side {lead lag} {
            if {[dict get $fit ${side}_error] < $train_offset / 2} {
                fail "trains at code $code: the detector saw [format %.3g [dict get $fit ${side}_error]] s in the $name $side cycle"
            }
        }
    }
    foreach {name fit} [list first $first tenth $tenth] cycle {1 10} {
        foreach side {up down} short {up dn} {
            set value [dict get $fit $side]
            puts [format "train_q%d_%s_code%d_ua = %.1f" $cycle $short $code [expr {$value * 1e6}]]
            dict set train_figures $code $side $cycle $value
        }
    }
    # the dummy node against VCTRL just before the first REF edge of each train and at its end
    foreach {name k} [list lead [expr {$lead_from + $train_cycles}] lag [expr {$lag_from + $train_cycles}]] {
        set at [expr {[loop::earliest_from $ref_edges [expr {$start + $k * $period}]] - 0.1e-9}]
        set walk [expr {[loop::value_at $times [wave::column $data v(xcp0.vd)] $at] - [loop::value_at $times [wave::column $data v(vc0)] $at]}]
        puts [format "train_vd_walk_%s_code%d_mv = %.2f" $name $code [expr {$walk * 1e3}]]
    }
}
set spreads {}
set helds {}
foreach code $train_codes {
    foreach side {up down} {
        set q1 [dict get $train_figures $code $side 1]
        set q10 [dict get $train_figures $code $side 10]
        lappend spreads [expr {100.0 * abs($q1 - $q10) / abs($q10)}]
        foreach q [list $q1 $q10] {
            lappend helds [expr {100.0 * abs($q / $held($side,$code) - 1)}]
        }
    }
}
puts [format "train_first_tenth_pct = %.2f" [pump::worst $spreads]]
puts [format "train_held_pct = %.2f" [pump::worst $helds]]

# RIPPLE IN LOCK
# Each copy runs free on its own filter, with the oscillator on VCTRL as in the loop (review L5)
# and the pump at the spur code, FB at the static offset of that point. VCTRL is held at its
# point while the oscillators start, then released for lock_cycles.
set stop [expr {$start + ($ripple_hold + $lock_cycles) * $period}]
set release [expr {$start + $ripple_hold * $period}]
set text "pump ripple in lock\n[supplies][trim_sources $spur_code s][band_sources][list .include $vco_deck]\n"
append text "vref refsrc 0 [pulse_wave $start]\n"
set ics {}
set saved {}
set k 0
foreach {point vctrl} $points {
    set delay [expr {$start + [dict get $results $point drive]}]
    append text [front $k]
    append text "vfb$k fbsrc$k 0 [pulse_wave $delay]\nrfbsrc$k fbsrc$k fb$k $source_ohm\n"
    append text "xpfd$k vdd 0 ref$k fb$k up$k upb$k dn$k dnb$k pfd\n"
    append text "xcp$k vdd 0 up$k upb$k dn$k dnb$k en [trim_nets s] iu$k vc$k cp\n"
    append text "xlpf$k vc$k 0 lpf\n"
    append text [oscillator_load $k vc$k]
    append text [release_hold hold$k vc$k $vctrl $release]
    lappend ics "v(vc$k)=$vctrl" "v(xlpf$k.zero)=$vctrl" {*}[idle_detector $k] {*}[oscillator_ics $k]
    lappend saved v(vc$k)
    incr k
}
append text ".ic [join $ics]\n"
set data [run_transient ripple $text "1p $stop 0 $load_step" $saved]
set times [wave::column $data time]
set from [expr {$start + ($ripple_hold + $lock_cycles - $ripple_periods) * $period - $period / 4}]
set k 0
foreach {point vctrl} $points {
    set amplitude [pump::first_harmonic $times [wave::column $data v(vc$k)] $fref $from $ripple_periods]
    dict set results $point ripple $amplitude
    puts [format "ripple_%s_uv = %.1f" $point [expr {$amplitude * 1e6}]]
    incr k
}
# review T2: the ripple at the top of the window against mid window
puts [format "ripple_high_to_mid = %.2f" [expr {[dict get $results high ripple] / [dict get $results mid ripple]}]]

# OSCILLATOR GAIN
# Each oscillator runs gain_stop from an ideal control voltage at the fits' step, and its frequency
# is read once it has settled, from gain_from (review L5; a 10 ns run had read 10 MHz/V).
set text "oscillator gain at the three control voltages\n[supplies][list .include $vco_deck]\n[band_sources]"
set saved {}
set copy 0
foreach {point vctrl} $points {
    set low [expr {$point eq "high" ? $vctrl - 2 * $gain_step : $vctrl - ($point eq "mid" ? $gain_step : 0)}]
    set high [expr {$low + 2 * $gain_step}]
    foreach v [list $low $high] {
        append text "vvc$copy vc$copy 0 $v\n"
        append text [bias_block $copy iucp$copy ib$copy]
        append text "riucp$copy iucp$copy 0 20k\n"
        append text "ikick$copy 0 tp$copy PULSE(0 200u 0 10p 10p 100p 1)\n"
        append text "xvco$copy vdd 0 tp$copy tn$copy vc$copy b3 b2 b1 b0 ib$copy vco\n"
        lappend saved v(tp$copy) v(tn$copy)
        incr copy
    }
    dict set results $point span [list $low $high]
}
set data [run_transient gain $text "1p $gain_stop 0 $gain_max_step" $saved]
set times [wave::column $data time]
set spurs {}
set copy 0
foreach {point vctrl} $points {
    set frequencies {}
    foreach side {0 1} {
        set difference {}
        foreach p [wave::column $data v(tp$copy)] n [wave::column $data v(tn$copy)] {
            lappend difference [expr {$p - $n}]
        }
        set edges [wave::window [wave::crossings $times $difference 0 rise] $gain_from $gain_stop]
        lappend frequencies [wave::frequency $edges]
        incr copy
    }
    lassign [dict get $results $point span] low high
    set kvco [expr {abs([lindex $frequencies 1] - [lindex $frequencies 0]) / ($high - $low)}]
    set spur [pump::spur_dbc $kvco [dict get $results $point ripple] $fref]
    puts [format "kvco_%s_mhz_per_v = %.1f" $point [expr {$kvco / 1e6}]]
    puts [format "spur_%s_dbc = %.1f" $point $spur]
    lappend spurs $spur
}
puts [format "spur_dbc = %.1f" [pump::worst $spurs]]
puts [format "cpu_s = %.1f" [cpu_seconds]]
