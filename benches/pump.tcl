set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib pump_measure.tcl]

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
    lappend saved i(vm$k) v(ref$k) v(fb$k) v(up$k) v(dn$k)
    incr k
}
append text ".ic [join [concat [idle_detector 0] [idle_detector 1] [idle_detector 2]]]\n"
set data [run_transient charge $text "1p $stop 0 10p" $saved]
set times [wave::column $data time]
set level [expr {$vdd / 2}]
set results {}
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
        if {$point eq "mid" && $offset == 0} {
            set up_width [pump::pulse_width $times [wave::column $data v(up$k)] $level $from $to]
            set dn_width [pump::pulse_width $times [wave::column $data v(dn$k)] $level $from $to]
            set reset_delay [expr {min($up_width, $dn_width)}]
        }
        incr j
    }
    set static [pump::zero_offset $pin_offsets $charges]
    # FB source time that puts the pins at the static offset, from the last (most settled) group
    set drive [expr {$static + $ref_delay + [lindex $offsets end] - [lindex $pin_offsets end]}]
    dict set results $point [dict create static $static drive $drive]
    incr k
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
append text ".control\nset num_threads=1\nop\n"
for {set k 0} {$k < [llength $points] / 2} {incr k} {
    append text "print i(vmup$k) i(vmdown$k)\n"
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
puts [format "i_up_ua = %.1f" [expr {[dict get $results mid up] * 1e6}]]
puts [format "i_dn_ua = %.1f" [expr {[dict get $results mid down] * 1e6}]]
puts [format "reset_delay_ps = %.1f" [expr {$reset_delay * 1e12}]]

# A mismatch sample is judged on its static phase error alone; the spur row is read at the
# corners, so a sample stops here and leaves out the ripple and gain runs.
if {$sample} {
    puts [format "cpu_s = %.1f" [cpu_seconds]]
    exit 0
}

# RIPPLE IN LOCK
# Each copy runs free on its own filter with FB at its static offset, from the control
# voltage of that point; the varactor is left off VCTRL, which makes the ripple larger.
set stop [expr {$start + $lock_cycles * $period}]
set text "pump ripple in lock\n[supplies]"
append text "vref refsrc 0 [pulse_wave $start]\n"
set ics {}
set saved {}
set k 0
foreach {point vctrl} $points {
    set delay [expr {$start + [dict get $results $point drive]}]
    append text [front $k]
    append text "vfb$k fbsrc$k 0 [pulse_wave $delay]\nrfbsrc$k fbsrc$k fb$k $source_ohm\n"
    append text "xpfd$k vdd 0 ref$k fb$k up$k upb$k dn$k dnb$k pfd\n"
    append text "xcp$k vdd 0 up$k upb$k dn$k dnb$k en t3 t2 t1 t0 iu$k vc$k cp\n"
    append text "xlpf$k vc$k 0 lpf\n"
    lappend ics "v(vc$k)=$vctrl" "v(xlpf$k.zero)=$vctrl" {*}[idle_detector $k]
    lappend saved v(vc$k)
    incr k
}
append text ".ic [join $ics]\n"
set data [run_transient ripple $text "1p $stop 0 10p" $saved]
set times [wave::column $data time]
set from [expr {$start + ($lock_cycles - $ripple_periods) * $period - $period / 4}]
set k 0
foreach {point vctrl} $points {
    set amplitude [pump::first_harmonic $times [wave::column $data v(vc$k)] $fref $from $ripple_periods]
    dict set results $point ripple $amplitude
    puts [format "ripple_%s_uv = %.1f" $point [expr {$amplitude * 1e6}]]
    incr k
}

# OSCILLATOR GAIN
set text "oscillator gain at the three control voltages\n[supplies][list .include $vco_deck]\n"
lassign $vco_band b3 b2 b1 b0
append text "vb3 b3 0 [expr {$b3 * $vdd}]\nvb2 b2 0 [expr {$b2 * $vdd}]\nvb1 b1 0 [expr {$b1 * $vdd}]\nvb0 b0 0 [expr {$b0 * $vdd}]\n"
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
set data [run_transient gain $text "1p 10n 0 2.5p" $saved]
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
        set edges [wave::window [wave::crossings $times $difference 0 rise] 4e-9 10e-9]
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
