source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval noise {
    variable control_ohm 1000
    variable reference_ohm 50
    variable hold_ohm 10
    variable output_load 200e-15
    variable logic_load 10e-15
    variable boltzmann 1.380649e-23
}

proc noise::require {setup keys} {
    foreach key $keys {
        if {![dict exists $setup $key]} {
            error "noise: setup has no $key"
        }
    }
}

proc noise::require_numbers {what values} {
    if {[llength $values] == 0} {
        error "noise: $what is empty"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "noise: $what holds '$value', not a number"
        }
    }
}

# DECKS
proc noise::bits {prefix value count} {
    variable control_ohm
    set text ""
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        set level [expr {(($value >> $bit) & 1) ? "hi" : "0"}]
        append text "r$prefix$bit $level $prefix$bit $control_ohm\n"
    }
    return $text
}

# KLU breaks .noise, so noise decks keep the default solver.
proc noise::preamble {setup title solver} {
    variable control_ohm
    noise::require $setup {header netlist root}
    set text "$title\n[list .include [dict get $setup header]]\n[list .include [dict get $setup netlist]]\n"
    append text ".option method=trap[expr {$solver eq "klu" ? " klu" : ""}]\n"
    append text "vdd vdd 0 {vdd}\nvhi hi 0 {vdd}\nren hi en $control_ohm\n"
    return $text
}

proc noise::control {} {
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
}

# Kick times one cycle and a step apart, so that count kicks walk once round the cycle.
proc noise::kick_times {first period count} {
    noise::require_numbers "kick timing" [list $first $period $count]
    if {$count < 2 || $period <= 0} {
        error "noise: $count kicks of period $period s"
    }
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$first + $k * $period * (1.0 + 1.0 / $count)}]
    }
    return $times
}

# Oscillator with its real loads, VCTRL held at the lock voltage, and a differential charge
# kick of charge (TN to TP) at each time. The unkicked twin is the same deck with charge 0, so
# the oscillator's start-up drift and the integration's own phase error cancel between them.
proc noise::kick_deck {setup times charge width stop name} {
    variable control_ohm
    variable hold_ohm
    variable reference_ohm
    variable output_load
    variable logic_load
    noise::require $setup {root folder band trim vctrl step_max reference edge tank_start}
    noise::require_numbers "kick times" $times
    set text [noise::preamble $setup "oscillator kicks of [format %.3g $charge] C, [llength $times] cycles" klu]
    append text "[list .include [file join [dict get $setup root] spice pll_analog.spice]]\n"
    append text [noise::bits b [dict get $setup band] 4] [noise::bits t [dict get $setup trim] 4] [noise::bits sel 0 3]
    append text "rcpen 0 cp_en $control_ohm\nrup 0 up $control_ohm\nrupb hi upb $control_ohm\n"
    append text "rdn 0 dn $control_ohm\nrdnb hi dnb $control_ohm\n"
    append text "xbias vdd 0 en ib_vco ib_cml ib_buf iu_cp iu_vf bias\n"
    append text "xcp vdd 0 up upb dn dnb cp_en t3 t2 t1 t0 iu_cp vctrl cp\n"
    append text "xforce vdd 0 vctrl sel2 sel1 sel0 iu_vf vforce\n"
    append text "xvco vdd 0 tp tn vctrl b3 b2 b1 b0 ib_vco vco\n"
    append text "xdiv vdd 0 tp tn ib_cml fb div16\nxpre vdd 0 fb pre div4\n"
    append text "xout vdd 0 tp tn clkout ib_buf outbuf\n"
    append text "cout clkout 0 $output_load\ncpre pre 0 $logic_load\n"
    append text "vhold hold 0 [dict get $setup vctrl]\nrhold hold vctrl $hold_ohm\n"

    # reference receiver on a smooth source, for its edge rate only
    set reference [dict get $setup reference]
    set gain [expr {2.2 / (2 * acos(-1) * $reference * [dict get $setup edge])}]
    append text "bref refsrc 0 v = {vdd / 2} * (1 + tanh($gain * sin([expr {2 * acos(-1) * $reference}] * time)))\n"
    append text "rref refsrc refin $reference_ohm\nxref vdd 0 refin refd refbuf\ncref refd 0 $logic_load\n"

    # Gaussian kicks keep breakpoints out of the run
    set peak [expr {$charge / ($width * sqrt(2 * acos(-1)))}]
    set terms [lmap t $times {format "exp(-0.5 * ((time - %.6e) / %.4e) ** 2)" $t $width}]
    append text "bkick tn tp i = [format %.6e $peak] * ([join $terms { + }])\n"
    # the tank and the amplitude loop at a preset's working point (vco::start_ic)
    append text [dict get $setup tank_start]
    # the divider chain's held start, where the bench gives one
    if {[dict exists $setup start]} {
        append text [dict get $setup start]
    }
    set step [dict get $setup step_max]
    set file [file join [dict get $setup folder] $name.txt]
    append text [noise::control]
    append text "save v(tp) v(tn) v(xdiv.d2p) v(xdiv.d2n) v(xdiv.c2) v(xdiv.q4) v(xdiv.q8) v(fb) v(xref.b) v(refd)\n"
    # halted past the stop by a breakpoint: the final step, cut short to land on the final time,
    # now and then overflowed the varactor's charge (log cosh)
    append text "stop when time > $stop\ntran $step [expr {$stop + 40 * $step}] 0 $step\n"
    append text "let vd = v(tp) - v(tn)\nlet vdiv = v(xdiv.d2p) - v(xdiv.d2n)\n"
    append text "wrdata $file vd v(tp) v(tn) vdiv v(xdiv.c2) v(xdiv.q4) v(xdiv.q8) v(fb) v(xref.b) v(refd)\n"
    append text "rusage all\n.endc\n.end\n"
    return $text
}

# Noise of the circuit at one operating point, written per device. The output is the
# voltage on node sense, which a current-controlled source sets from the currents of
# interest, so the density reads in A^2/Hz.
proc noise::noise_control {setup input sweep name {more ""}} {
    set file [file join [dict get $setup folder] $name.txt]
    set text [noise::control]
    append text "noise v(sense) $input $sweep 1\nsetplot noise1\nwrdata $file all\n$more"
    append text "rusage all\n.endc\n.end\n"
    return $text
}

# The oscillator (core, swing control and coil) with its tank nodes forced to one point of the
# cycle. The density is that of the differential current (i(TP) - i(TN)) / 2 taken by the forcing
# sources, which is what a differential kick stands for. Common-mode noise is left out. The coil
# shorts the forced nodes, so its share is read from its own deck and not from this one.
proc noise::tank_deck {setup tp tn frequency name} {
    noise::require $setup {band vctrl}
    set text [noise::preamble $setup "oscillator core noise at TP [format %.4f $tp] V, TN [format %.4f $tn] V" ""]
    append text [noise::oscillator $setup]
    append text "vp tp 0 dc $tp\nvn tn 0 dc $tn\nvhold vctrl 0 dc [dict get $setup vctrl] ac 1\n"
    append text "hsense sense 0 poly(2) vp vn 0 0.5 -0.5\n"
    append text [noise::noise_control $setup vhold "lin 2 $frequency [expr {1.01 * $frequency}]" $name]
    return $text
}

# Bias block and the vco subcircuit on band, with the amplitude loop's integrator held at its
# preset. A static tank would otherwise drive the integrator to a rail at the operating point and
# leave the core on another tail current than in the cycle.
proc noise::oscillator {setup} {
    noise::require $setup {root band preset}
    noise::require_numbers "amplitude preset" [list [dict get $setup preset]]
    set text "[list .include [file join [dict get $setup root] spice vco.spice]]\n"
    append text [noise::bits b [dict get $setup band] 4]
    append text "xbias vdd 0 en ib_vco ib_cml ib_buf iu_cp iu_vf bias\n"
    append text "xvco vdd 0 tp tn vctrl b3 b2 b1 b0 ib_vco vco\n"
    append text "vpreset xvco.xswing.vz 0 dc [dict get $setup preset]\n"
    return $text
}

# Coil alone, both ends held at 0 V, same differential current as the core.
proc noise::coil_deck {setup frequency name} {
    noise::require $setup {root}
    set text "coil noise\n[list .include [dict get $setup header]]\n"
    append text "[list .include [file join [dict get $setup root] spice coil.spice]]\n.option method=trap\n"
    append text "xcoil tp tn 0 coil\nvp tp 0 dc 0 ac 1\nvn tn 0 dc 0\n"
    append text "hsense sense 0 poly(2) vp vn 0 0.5 -0.5\n"
    append text [noise::noise_control $setup vp "lin 2 $frequency [expr {1.01 * $frequency}]" $name]
    return $text
}

# Noise of the varactor slices' bias ladder and resistors, with the core at its DC point and
# the tank held at the cycle's mean voltage. The output is the mean slice voltage (gate less
# VCTRL) weighted by slice size, so it reads as noise on VCTRL. This takes every slice to have
# the same gain per unit size.
proc noise::varactor_deck {setup level slices sweep name} {
    noise::require $setup {band vctrl}
    set text [noise::preamble $setup "varactor bias noise" ""]
    append text [noise::oscillator $setup]
    append text "vp tp 0 dc $level\nvn tn 0 dc $level\nvhold vctrl 0 dc [dict get $setup vctrl] ac 1\n"
    set total 0
    set terms {}
    foreach {slice size} $slices {
        set total [expr {$total + 2 * $size}]
        lappend terms "$size * (v(xvco.xcore.gp$slice) + v(xvco.xcore.gn$slice) - 2 * v(vctrl))"
    }
    if {$total <= 0} {
        error "noise: no varactor slices"
    }
    append text "bsense sense 0 v = -([join $terms { + }]) / $total\n"
    append text [noise::noise_control $setup vhold $sweep $name]
    return $text
}

# Bias and pump with VCTRL held at the lock voltage and UP and DN both on (state on) or both
# off. The density is that of the pump's output current.
proc noise::pump_deck {setup state sweep name} {
    variable control_ohm
    noise::require $setup {trim vctrl}
    if {$state ni {on off}} {
        error "noise: pump state must be on or off"
    }
    set text [noise::preamble $setup "pump noise, UP and DN $state" ""]
    set high [expr {$state eq "on" ? "hi" : "0"}]
    set low [expr {$state eq "on" ? "0" : "hi"}]
    append text [noise::bits t [dict get $setup trim] 4]
    append text "rcpen hi cp_en $control_ohm\nrup $high up $control_ohm\nrupb $low upb $control_ohm\n"
    append text "rdn $high dn $control_ohm\nrdnb $low dnb $control_ohm\n"
    append text "xbias vdd 0 en ib_vco ib_cml ib_buf iu_cp iu_vf bias\n"
    append text "xcp vdd 0 up upb dn dnb cp_en t3 t2 t1 t0 iu_cp vctrl cp\n"
    append text "vhold vctrl 0 dc [dict get $setup vctrl] ac 1\nhsense sense 0 vhold 1\n"
    append text [noise::noise_control $setup vhold $sweep $name]
    return $text
}

# Filter with VCTRL held: the noise is the resistor's short-circuit current through C1, and
# an AC run of the same deck gives the admittance from which R, C1 and C2 are read.
proc noise::filter_deck {setup sweep low high name} {
    noise::require $setup {vctrl folder}
    set text "filter noise\n[list .include [dict get $setup header]]\n[list .include [dict get $setup netlist]]\n"
    append text ".option method=trap\n"
    append text "xlpf vctrl 0 lpf\nvhold vctrl 0 dc [dict get $setup vctrl] ac 1\nhsense sense 0 vhold 1\n"
    set file [file join [dict get $setup folder] ${name}_admittance.txt]
    set admittance "ac dec 1 $low $high\nlet admittance = -i(vhold)\nwrdata $file admittance\n"
    append text [noise::noise_control $setup vhold $sweep $name $admittance]
    return $text
}

# Reference receiver alone, its input AC-coupled as in use. The output is its first stage,
# which self-biases at its trip point and sees the slowest edge.
proc noise::refbuf_deck {setup sweep name} {
    variable reference_ohm
    variable logic_load
    set text [noise::preamble $setup "reference receiver noise" ""]
    append text "vin refsrc 0 dc 0 ac 1\nrref refsrc refin $reference_ohm\n"
    append text "xref vdd 0 refin refd refbuf\ncref refd 0 $logic_load\nesense sense 0 xref.b 0 1\n"
    append text [noise::noise_control $setup vin $sweep $name]
    return $text
}

# The filter's noise by block, and its R, C1 and C2 from the same run's admittance.
proc noise::filter_fit {setup {sweep "dec 10 1e3 1e9"}} {
    set filter [noise::by_block [noise::run $setup filter [noise::filter_deck $setup $sweep 1e3 1e9 filter]]]
    set f [open [file join [dict get $setup folder] filter_admittance.txt]]
    set lines [lrange [split [string trim [read $f]] \n] 1 end]
    close $f
    set samples {}
    foreach line $lines {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            error "noise: filter admittance line '$line' is not f, re, im"
        }
        lappend samples {*}$values
    }
    return [list $filter {*}[noise::filter_values $samples]]
}

# READING
# Noise densities of a noise1 file by block, as a dict from block to A^2/Hz per frequency, with
# the frequencies under "frequency" and the whole under "total". A device is a vector that no
# other vector name prefixes, and its block is the first instance (x...) on its path, or the
# first two where the first is listed in within (xvco.xcore).
proc noise::by_block {data {within {}}} {
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $data $name]} {
            error "noise: no $name in the noise output"
        }
    }
    set names [lsort [lsearch -all -inline -glob [dict keys $data] onoise*]]
    set devices {}
    foreach name $names {
        if {$name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        foreach other $names {
            set n [string length $other]
            if {$other ne $name && [string range $name 0 [expr {$n - 1}]] eq $other
                    && [string index $name $n] in {. _}} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    if {[llength $devices] == 0} {
        error "noise: the noise output names no device"
    }
    set frequency [dict get $data frequency]
    set total [lmap v [dict get $data onoise_spectrum] {expr {$v * $v}}]
    set blocks [dict create frequency $frequency total $total]
    foreach name $devices {
        set block ""
        foreach segment [lrange [split $name .] 1 end] {
            if {[string index $segment 0] ne "x"} {
                continue
            }
            if {$block eq ""} {
                set block $segment
                if {$block in $within} {
                    continue
                }
            } else {
                append block .$segment
            }
            break
        }
        if {$block eq ""} {
            set block top
        }
        set values [dict get $data $name]
        noise::require_numbers $name $values
        set squares [lmap v $values {expr {$v * $v}}]
        if {[dict exists $blocks $block]} {
            set squares [lmap a [dict get $blocks $block] b $squares {expr {$a + $b}}]
        }
        dict set blocks $block $squares
    }
    return $blocks
}

# R, C1 and C2 of a series R-C1 branch beside C2, from admittance samples {f re im ...}. The
# lowest frequency gives C1 + C2, the highest R and C2.
proc noise::filter_values {samples} {
    noise::require_numbers "admittance" $samples
    if {[llength $samples] < 6 || [llength $samples] % 3} {
        error "noise: admittance needs at least two points of f, re, im"
    }
    set sorted [lsort -real -index 0 [lmap {f re im} $samples {list $f $re $im}]]
    lassign [lindex $sorted 0] f_low re_low im_low
    lassign [lindex $sorted end] f_high re_high im_high
    if {$re_high <= 0 || $im_low <= 0 || $im_high <= 0} {
        error "noise: the admittance is not that of a passive R-C filter"
    }
    set total [expr {$im_low / (2 * acos(-1) * $f_low)}]
    set r [expr {1.0 / $re_high}]
    set c2 [expr {$im_high / (2 * acos(-1) * $f_high)}]
    # the R-C1 branch still carries a little reactive current at the top frequency
    set c1 [expr {$total - $c2}]
    for {set i 0} {$i < 20} {incr i} {
        set w [expr {2 * acos(-1) * $f_high}]
        set x [expr {1.0 / ($w * $c1)}]
        set g [expr {$r / ($r * $r + $x * $x)}]
        set b [expr {$x / ($r * $r + $x * $x)}]
        set r [expr {$r * $g / $re_high}]
        set c2 [expr {($im_high - $b) / $w}]
        set c1 [expr {$total - $c2}]
    }
    if {$c1 <= 0 || $c2 <= 0} {
        error "noise: C1 [format %.3g $c1] F and C2 [format %.3g $c2] F are not both positive"
    }
    return [list $r $c1 $c2]
}

# Phase of each kick on the unkicked twin's cycle (0 at a rising crossing of the tank's
# differential voltage), and the phase step it caused in rad, from the crossings of both runs.
# A step is read from the last crossing before each kick to the last crossing before the next,
# so the kick's own ringing falls in it. Returns a list of {position step}.
proc noise::kick_response {twin_times twin_values kicked_times kicked_values kicks width} {
    noise::require_numbers "kick times" $kicks
    set twin [wave::crossings $twin_times $twin_values 0 both]
    set kicked [wave::crossings $kicked_times $kicked_values 0 both]
    set rising [wave::crossings $twin_times $twin_values 0 rise]
    if {[llength $twin] != [llength $kicked]} {
        error "noise: the kicked run has [llength $kicked] crossings against [llength $twin]"
    }
    if {[llength $rising] < 3} {
        error "noise: the twin holds fewer than three cycles"
    }
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1)}]
    set frequency [expr {1.0 / $period}]

    set guard [expr {3 * $width}]
    set response {}
    set ends [concat [lrange $kicks 1 end] [expr {[lindex $kicks end] + $period * (1.0 + 1.0 / [llength $kicks])}]]
    if {[lindex $ends end] > [lindex $twin end]} {
        error "noise: the run ends before the last kick has been read"
    }
    foreach kick $kicks next $ends {
        set before [noise::phase_before $twin $kicked $frequency [expr {$kick - $guard}]]
        set after [noise::phase_before $twin $kicked $frequency [expr {$next - $guard}]]
        set start [noise::latest_before $rising $kick]
        set end [wave::window $rising $kick [lindex $rising end]]
        if {$start eq "" || [llength $end] == 0} {
            error "noise: kick at [format %.4g $kick] s lies outside the twin's whole cycles"
        }
        set position [expr {fmod(($kick - $start) / ([lindex $end 0] - $start), 1.0)}]
        lappend response [list $position [expr {$after - $before}]]
    }
    return [list $frequency $response]
}

# Phase difference in rad at the last crossing before t, from paired crossing lists.
proc noise::phase_before {twin kicked frequency t} {
    set found ""
    foreach a $twin b $kicked {
        if {$a >= $t} {
            break
        }
        set found [expr {-2 * acos(-1) * $frequency * ($b - $a)}]
    }
    if {$found eq ""} {
        error "noise: no crossing before [format %.4g $t] s"
    }
    return $found
}

# Latest value strictly before t in a rising list, or an empty string.
proc noise::latest_before {edges t} {
    set found ""
    foreach edge $edges {
        if {$edge >= $t} {
            break
        }
        set found $edge
    }
    return $found
}

# Values of TP and TN at count points evenly over the last whole cycle before t.
proc noise::bias_points {times tp tn vd t count} {
    set rising [wave::window [wave::crossings $times $vd 0 rise] 0 $t]
    if {[llength $rising] < 2} {
        error "noise: no whole cycle before [format %.4g $t] s"
    }
    set start [lindex $rising end-1]
    set period [expr {[lindex $rising end] - $start}]
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        set at [expr {$start + $period * $k / double($count)}]
        lappend points [list [expr {$k / double($count)}] [wave::resample $times $tp [list $at]] [wave::resample $times $tn [list $at]]]
    }
    return $points
}

# Slope at the crossings of level after from, mean of the absolute values in V/s.
proc noise::edge_rate {times values level from} {
    set rates {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t0 >= $from && $t1 > $t0 && (($v0 < $level && $v1 >= $level) || ($v0 > $level && $v1 <= $level))} {
            lappend rates [expr {abs($v1 - $v0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    if {[llength $rates] == 0} {
        error "noise: no crossing of [format %.3g $level] V after [format %.4g $from] s"
    }
    return [expr {[tcl::mathop::+ {*}$rates] / [llength $rates]}]
}

# Density in A^2/Hz (or V^2/Hz) integrated over a sweep, exact for a power law between points.
proc noise::integrate {frequency density} {
    noise::require_numbers "frequencies" $frequency
    noise::require_numbers "densities" $density
    if {[llength $frequency] != [llength $density] || [llength $frequency] < 2} {
        error "noise: integration needs two or more points of equal length"
    }
    set total 0.0
    foreach f1 [lrange $frequency 0 end-1] f2 [lrange $frequency 1 end] s1 [lrange $density 0 end-1] s2 [lrange $density 1 end] {
        if {$f2 <= $f1 || $f1 <= 0} {
            error "noise: frequencies must be positive and rising"
        }
        if {$s1 < 0 || $s2 < 0} {
            error "noise: negative density"
        }
        if {$s1 == 0 || $s2 == 0} {
            set total [expr {$total + 0.5 * ($s1 + $s2) * ($f2 - $f1)}]
            continue
        }
        set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
        if {abs($slope + 1) < 1e-9} {
            set total [expr {$total + $s1 * $f1 * log($f2 / $f1)}]
        } else {
            set total [expr {$total + $s1 * $f1 / ($slope + 1) * (pow($f2 / $f1, $slope + 1) - 1)}]
        }
    }
    return $total
}

# Edge jitter of a switching node from its integrated noise voltage and its edge rate.
proc noise::edge_jitter {variance rate} {
    noise::require_numbers "edge jitter inputs" [list $variance $rate]
    if {$variance <= 0 || $rate <= 0} {
        error "noise: variance [format %.3g $variance] V^2 and rate [format %.3g $rate] V/s must be positive"
    }
    return [expr {sqrt($variance) / $rate}]
}

# Temperature in degrees C from the .temp line of a corner header.
proc noise::header_temperature {header} {
    if {![file readable $header]} {
        error "noise: no header $header"
    }
    set f [open $header]
    set text [read $f]
    close $f
    if {![regexp -line -nocase {^\s*\.temp\s+(\S+)\s*$} $text -> temperature]} {
        error "noise: $header has no .temp line"
    }
    noise::require_numbers ".temp" [list $temperature]
    return $temperature
}

# RUNS
proc noise::cpu_seconds {} {
    set f [open /proc/self/stat]
    set stat [read $f]
    close $f
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# One ngspice run at a time. A run that fails or writes no data fails the estimate.
proc noise::run {setup name text} {
    set folder [dict get $setup folder]
    set deck [noise::write_deck $folder $name $text]
    set log [file join $folder $name.log]
    set before [noise::cpu_seconds]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "noise: $name: ngspice failed: $message (see $log)"
    }
    set data [noise::check_run $folder $name]
    dict set ::noise::cpu $name [expr {[noise::cpu_seconds] - $before}]
    return $data
}

# Two runs at once, each on its own thread; returns a dict from name to data. The shell's
# times builtin ends each log with that run's own CPU time.
proc noise::run_two {setup decks} {
    set folder [dict get $setup folder]
    set ::noise::running 0
    set ::noise::failures {}
    foreach {name text} $decks {
        while {$::noise::running >= 2} {
            vwait ::noise::running
        }
        set deck [noise::write_deck $folder $name $text]
        set log [open [file join $folder $name.log] w]
        set channel [open |[list sh -c {ngspice -b "$1" 2>&1; status=$?; times; exit $status} sh $deck] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list noise::finished $channel $name $log]
        incr ::noise::running
    }
    while {$::noise::running > 0} {
        vwait ::noise::running
    }
    if {[llength $::noise::failures] > 0} {
        error "noise: ngspice failed: [join $::noise::failures {; }]"
    }
    set results [dict create]
    foreach {name text} $decks {
        dict set results $name [noise::check_run $folder $name]
        set f [open [file join $folder $name.log]]
        set lines [regexp -all -inline -line {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [read $f]]
        close $f
        if {[llength $lines] != 10} {
            error "noise: $name: no CPU time at the end of its log"
        }
        lassign [lrange $lines 5 end] -> user_minutes user system_minutes system
        dict set ::noise::cpu $name [expr {60 * ($user_minutes + $system_minutes) + $user + $system}]
    }
    return $results
}

proc noise::finished {channel name log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::noise::failures "$name: $message"
    }
    incr ::noise::running -1
}

proc noise::write_deck {folder name text} {
    set deck [file join $folder $name.sp]
    set f [open $deck w]
    puts $f $text
    close $f
    return $deck
}

proc noise::check_run {folder name} {
    set log [file join $folder $name.log]
    set f [open $log]
    set output [read $f]
    close $f
    # The kit's varactor leaves the range of its cosh while the operating point steps gmin,
    # and ngspice recovers. Those messages are no failure before the transient starts.
    set start [string first "Initial Transient Solution" $output]
    set operating [expr {$start > 0 ? [string range $output 0 [expr {$start - 1}]] : $output}]
    regsub -all -line {^Error: [^\n]* out of range for \S+\n\s*in line b\.\S+\.bcg$} $operating {} operating
    regsub -all -line {^Warning: (singular matrix|[A-Za-z ]*stepping failed)[^\n]*$} $operating {} operating
    set output [expr {$start > 0 ? "$operating[string range $output $start end]" : $operating}]
    if {[regexp {condition met: stop\s+when time >} $output]} {
        regsub {doAnalyses: [^\n]*\n\s*tran simulation interrupted} $output {} output
    }
    if {[regexp -line {^.*([Aa]borted|without convergence|[Ss]ingular matrix|[Tt]imestep too small|^Error).*$} $output line]} {
        error "noise: $name: $line (see $log)"
    }
    return [wave::read [file join $folder $name.txt]]
}

# ESTIMATE
# Runs every deck for one corner and returns the budget's input as JSON. The fit dict carries
# the loop bench's fitted kvco (Hz/V), pump_up and pump_down (A), vctrl_cap and slice_cap (F),
# lag_direct, lag_time, divider_delay and reset_delay (s) at the lock point. The tank noise is
# taken at the oscillation frequency only, so the oscillator's flicker upconversion is not in the
# estimate.
proc noise::jitter_inputs {setup fit} {
    variable boltzmann
    noise::require $setup {corner folder vdd reference ratio kicks kick_first kick_charge kick_width bias_points node_load temperature receivers}
    foreach key {kvco pump_up pump_down vctrl_cap slice_cap lag_direct lag_time divider_delay reset_delay} {
        if {![dict exists $fit $key]} {
            error "noise: fit has no $key"
        }
        noise::require_numbers $key [list [dict get $fit $key]]
    }
    set ::noise::cpu [dict create]
    set reference [dict get $setup reference]
    set carrier [expr {$reference * [dict get $setup ratio]}]
    set period [expr {1.0 / $carrier}]
    set vdd [dict get $setup vdd]
    set sweep "dec 10 1e3 1e9"

    # kicks against the unkicked twin
    set count [dict get $setup kicks]
    set width [dict get $setup kick_width]
    set charge [dict get $setup kick_charge]
    set times [noise::kick_times [dict get $setup kick_first] $period $count]
    set stop [expr {[lindex $times end] + 3 * $period}]
    set runs [noise::run_two $setup [list twin [noise::kick_deck $setup $times 0 $width $stop twin] \
        kicked [noise::kick_deck $setup $times $charge $width $stop kicked]]]
    set twin [dict get $runs twin]
    set kicked [dict get $runs kicked]
    set twin_times [wave::column $twin time]
    set twin_vd [wave::column $twin vd]
    lassign [noise::kick_response $twin_times $twin_vd [wave::column $kicked time] [wave::column $kicked vd] $times $width] frequency response
    set positions [lmap pair $response {lindex $pair 0}]
    set sensitivity [lmap pair $response {expr {[lindex $pair 1] / $charge}}]

    # tank noise over the cycle before the first kick
    set points [noise::bias_points $twin_times [wave::column $twin v(tp)] [wave::column $twin v(tn)] $twin_vd [lindex $times 0] [dict get $setup bias_points]]
    set decks {}
    foreach point $points {
        lassign $point position tp tn
        set name tank_[format %02d [expr {[llength $decks] / 2}]]
        lappend decks $name [noise::tank_deck $setup $tp $tn $frequency $name]
    }
    set runs [noise::run_two $setup $decks]
    set tank_positions {}
    set core {}
    set tail {}
    set levels {}
    foreach point $points {
        lassign $point position tp tn
        set name tank_[format %02d [llength $tank_positions]]
        set blocks [noise::by_block [dict get $runs $name] xvco]
        foreach block {xvco.xcore xvco.xswing xbias} {
            if {![dict exists $blocks $block] || [lindex [dict get $blocks $block] 0] <= 0} {
                error "noise: $name gives no positive density for $block"
            }
        }
        lappend tank_positions $position
        lappend core [lindex [dict get $blocks xvco.xcore] 0]
        # the tail current comes from the bias block through the swing control
        lappend tail [expr {[lindex [dict get $blocks xbias] 0] + [lindex [dict get $blocks xvco.xswing] 0]}]
        lappend levels $tp $tn
    }
    set coil [dict get [noise::by_block [noise::run $setup coil [noise::coil_deck $setup $frequency coil]]] total]

    # control line
    set level [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
    set varactor [noise::by_block [noise::run $setup varactor [noise::varactor_deck $setup $level {1 45 2 43 3 41 4 39} $sweep varactor]]]
    foreach state {on off} {
        set pump($state) [noise::by_block [noise::run $setup pump_$state [noise::pump_deck $setup $state $sweep pump_$state]]]
    }
    lassign [noise::filter_fit $setup $sweep] filter resistance c1 c2

    # reference receiver and divider edges
    set receiver [noise::by_block [noise::run $setup refbuf [noise::refbuf_deck $setup "dec 10 1e3 1e11" refbuf]]]
    set from [lindex $times 0]
    set first [wave::column $twin v(xref.b)]
    set settled [lmap t $twin_times v $first {expr {$t >= $from ? $v : [continue]}}]
    set trip [expr {[tcl::mathop::+ {*}$settled] / [llength $settled]}]
    # Each receiver on the detector's inputs (REF, and FB where it has one) adds the same jitter.
    set refbuf_jitter [expr {sqrt([dict get $setup receivers]) * [noise::edge_jitter \
        [noise::integrate [dict get $receiver frequency] [dict get $receiver total]] [noise::edge_rate $twin_times $first $trip $from]]}]
    # Divider stages are dynamic and have no DC point to run .noise at. Each is given the
    # kT/C noise of its output node over its own edge rate, and the stages add, because each
    # is clocked by the one before.
    set node_variance [expr {$boltzmann * ([dict get $setup temperature] + 273.15) / [dict get $setup node_load]}]
    set divider_variance 0.0
    foreach {vector threshold} [list vdiv 0 v(xdiv.c2) [expr {$vdd / 2}] v(xdiv.q4) [expr {$vdd / 2}] v(xdiv.q8) [expr {$vdd / 2}] v(fb) [expr {$vdd / 2}]] {
        set jitter [noise::edge_jitter $node_variance [noise::edge_rate $twin_times [wave::column $twin $vector] $threshold $from]]
        set divider_variance [expr {$divider_variance + $jitter * $jitter}]
    }

    set measured [dict create resistance $resistance c1 $c1 c2 $c2 \
        pump_on $pump(on) pump_off $pump(off) filter $filter varactor $varactor \
        refbuf $refbuf_jitter dividers [expr {sqrt($divider_variance)}] frequency $frequency \
        positions $positions sensitivity $sensitivity tank_positions $tank_positions core $core tail $tail \
        coil [lindex $coil 0]]
    return [noise::budget_json $setup $fit $measured]
}

proc noise::json_list {values} {
    noise::require_numbers "budget input" $values
    return "\[[join $values ", "]\]"
}

proc noise::json_table {frequency density} {
    if {[llength $frequency] != [llength $density]} {
        error "noise: [llength $frequency] frequencies against [llength $density] densities"
    }
    return "{\"frequency_hz\": [noise::json_list $frequency], \"density\": [noise::json_list $density]}"
}

# The loop as the budget and the margin read it. The pump current is the mean of UP and DN, the
# detector samples half a reference period late, and the divider and the pump's reset delay
# delay the loop further. vctrl_cap is the capacitance on VCTRL outside the slices, slice_cap the
# slices' own, both at the lock point.
proc noise::loop_json {reference ratio fit resistance c1 c2} {
    foreach key {kvco pump_up pump_down vctrl_cap slice_cap lag_direct lag_time divider_delay reset_delay} {
        if {![dict exists $fit $key]} {
            error "noise: fit has no $key"
        }
        noise::require_numbers $key [list [dict get $fit $key]]
    }
    noise::require_numbers "loop inputs" [list $reference $ratio $resistance $c1 $c2]
    set pump_current [expr {([dict get $fit pump_up] + [dict get $fit pump_down]) / 2.0}]
    return "{\"reference_hz\": $reference, \"ratio\": $ratio, \"pump_a\": $pump_current,\
 \"kvco_hz_v\": [dict get $fit kvco], \"r_ohm\": $resistance, \"c1_f\": $c1, \"c2_f\": $c2,\
 \"vctrl_cap_f\": [dict get $fit vctrl_cap], \"slice_cap_f\": [dict get $fit slice_cap],\
 \"lag_direct\": [dict get $fit lag_direct], \"lag_time_s\": [dict get $fit lag_time],\
 \"sampling_delay_s\": [expr {0.5 / $reference}],\
 \"loop_delay_s\": [expr {[dict get $fit divider_delay] + [dict get $fit reset_delay]}]}"
}

# The budget's input. The pump's on-time share of a cycle is the reset delay times f_ref.
proc noise::budget_json {setup fit measured} {
    set reference [dict get $setup reference]
    set duty [expr {[dict get $fit reset_delay] * $reference}]
    set on [dict get $measured pump_on]
    set off [dict get $measured pump_off]
    set filter [dict get $measured filter]
    set varactor [dict get $measured varactor]
    set json "\{\n"
    append json "  \"corner\": \"[dict get $setup corner]\",\n"
    append json "  \"band_hz\": {\"low\": 1e4, \"high\": 1e8},\n"
    append json "  \"loop\": [noise::loop_json $reference [dict get $setup ratio] $fit [dict get $measured resistance]\
        [dict get $measured c1] [dict get $measured c2]],\n"
    append json "  \"pump\": {\n"
    set rows {}
    foreach {name block} {pump xcp bias_pump xbias} {
        lappend rows "    \"$name\": {\"duty\": $duty,\
 \"on\": [noise::json_table [dict get $on frequency] [dict get $on $block]],\
 \"off\": [noise::json_table [dict get $off frequency] [dict get $off $block]]}"
    }
    append json "[join $rows ",\n"]\n  },\n"
    append json "  \"vctrl_current\": {\"filter\": [noise::json_table [dict get $filter frequency] [dict get $filter total]]},\n"
    append json "  \"vctrl_voltage\": {\"varactor_bias\": [noise::json_table [dict get $varactor frequency] [dict get $varactor total]]},\n"
    append json "  \"edge_jitter_s\": {\"refbuf\": [dict get $measured refbuf], \"dividers\": [dict get $measured dividers]},\n"
    append json "  \"oscillator\": {\n"
    append json "    \"frequency_hz\": [dict get $measured frequency],\n"
    append json "    \"isf\": {\"position\": [noise::json_list [dict get $measured positions]],\
 \"rad_per_c\": [noise::json_list [dict get $measured sensitivity]]},\n"
    append json "    \"tank\": {\"position\": [noise::json_list [dict get $measured tank_positions]],\
 \"sources\": {\"core\": [noise::json_list [dict get $measured core]], \"bias_tail\": [noise::json_list [dict get $measured tail]]}},\n"
    append json "    \"stationary\": {\"coil\": [dict get $measured coil]}\n  }\n\}\n"
    return $json
}
