# Oscillator decks with their real loads, and the runs that read them.

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] vco_measure.tcl]

namespace eval vco {
    variable bit_ohm 100
    variable output_load 200e-15
    # slow nodes of the amplitude loop, held at the preset's working point in a start
    variable start_nodes {xvco.xswing.vz xvco.xswing.vdet xvco.xswing.rs xvco.xswing.vcm xvco.xswing.vint xvco.it}
    variable coil_q 10
}

# Header, cells, supplies, bias block, oscillator, divider chain and output buffer, with the
# band bits as parameters band_bit3 to band_bit0 so that one deck can step through bands.
# The setup dict holds header, netlist, root, vdd and divider_start (the chain's .ic lines), and
# may hold integrator and preset, or start (from vco::read_start).
proc vco::deck_common {setup band} {
    variable bit_ohm
    variable output_load
    foreach key {header netlist root vdd divider_start} {
        if {![dict exists $setup $key]} {
            error "vco: setup has no $key"
        }
    }
    if {![string is entier -strict $band] || $band < 0 || $band > 15} {
        error "vco: band '$band' is not 0 to 15"
    }
    set root [dict get $setup root]
    set vdd [dict get $setup vdd]
    set text "[list .include [dict get $setup header]]\n[list .include [dict get $setup netlist]]\n"
    foreach level {vco div16 div4} {
        append text "[list .include [file join $root spice $level.spice]]\n"
    }
    # at ff the operating point failed on the varactor's inner node until every node had a 1 Tohm shunt
    append text ".option method=trap rshunt=1e12\n"
    append text "vdd vdd 0 {vdd}\nvddvco vddvco 0 {vdd}\n"
    foreach bit {3 2 1 0} {
        append text ".param band_bit$bit=[expr {(($band >> $bit) & 1) * $vdd}]\n"
        append text "vb$bit b${bit}src 0 {band_bit$bit}\nrb$bit b${bit}src b$bit $bit_ohm\n"
    }
    append text "xbias vdd 0 vdd ibvco ibcml ibbuf iucp iuvf bias\n"
    append text "riucp iucp 0 5k\nriuvf iuvf 0 5k\n"
    append text "xvco vddvco 0 tp tn vctrl b3 b2 b1 b0 ibvco vco\n"
    append text "xdiv16 vdd 0 tp tn ibcml fb div16\nxdiv4 vdd 0 fb pre div4\n"
    append text "xbuf vdd 0 tp tn clkout ibbuf outbuf\ncout clkout 0 $output_load\n"
    if {[dict exists $setup start]} {
        append text [vco::start_ic [dict get $setup start]]
    } else {
        # an unequal start lets the tank leave its balanced DC point at once
        append text ".ic v(tp)=1.2 v(tn)=1.0\n"
    }
    append text [dict get $setup divider_start]
    # the amplitude loop's integrator, where a preset run has given its working point
    if {[dict exists $setup preset] && ![dict exists $setup start]} {
        append text ".ic v([dict get $setup integrator])=[dict get $setup preset]\n"
    }
    return $text
}

# One run at band and VCTRL level from a DC start, writing the integrator's voltage, the tank's
# difference vd, the start nodes and any extra vectors into file.
proc vco::preset_deck {setup band level control_ohm stop step_max integrator file {extra {}}} {
    variable start_nodes
    set saved [list v($integrator) vd {*}$extra]
    foreach node $start_nodes {
        if {"v($node)" ni $saved} {
            lappend saved v($node)
        }
    }
    set text "vco amplitude preset\n[vco::deck_common $setup $band]"
    append text "vcs vcsrc 0 $level\nrcs vcsrc vctrl $control_ohm\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $step_max $stop 0 $step_max\n"
    append text "let vd = v(tp) - v(tn)\n"
    append text "wrdata $file [join $saved]\n.endc\n.end\n"
    return $text
}

# The start nodes' means and the tank's swing within [from, to] of a preset record.
proc vco::read_start {file from to} {
    variable start_nodes
    set data [wave::read $file]
    set times [wave::column $data time]
    set start [dict create swing [vco::swing $times [wave::column $data vd] $from $to]]
    foreach node $start_nodes {
        dict set start $node [vco::mean $times [wave::column $data v($node)] $from $to]
    }
    return $start
}

# .ic lines that start the tank and the amplitude loop near the working point in start. The
# tank's nodes sit about the common-mode tap, a swing over Q apart: the coil's series resistance
# then carries a current that rings up to about the preset's swing, where the 0.2 V of the DC
# start gave 1.5 to 1.8 V and a long wind-down of the loop. A suffix names a copy's tank nodes
# and oscillator instance (tp2, tn2 and xvco2 for suffix 2).
proc vco::start_ic {start {suffix ""}} {
    variable start_nodes
    variable coil_q
    foreach key [list swing {*}$start_nodes] {
        if {![dict exists $start $key]} {
            error "vco: start has no $key"
        }
        if {![string is double -strict [dict get $start $key]]} {
            error "vco: start $key is '[dict get $start $key]', not a number"
        }
    }
    set swing [dict get $start swing]
    if {$swing <= 0} {
        error "vco: start swing $swing V is not positive"
    }
    set centre [dict get $start xvco.xswing.vcm]
    set kick [expr {$swing / $coil_q}]
    set text [format ".ic v(tp%s)=%.4f v(tn%s)=%.4f\n.ic" $suffix [expr {$centre + $kick / 2}] $suffix [expr {$centre - $kick / 2}]]
    foreach node $start_nodes {
        regsub {^xvco\.} $node "xvco$suffix." name
        append text [format " v(%s)=%.4f" $name [dict get $start $node]]
    }
    return "$text\n"
}

# Control lines that run on a transient stopped before limit, spacing at a time, until the
# divider output node has crossed level twice after the tank's first rising edge past start and
# then margin more, or until limit. Crossings are counted on the record, since a meas that
# finds none writes an error into the log.
proc vco::divider_wait {node level start margin spacing limit} {
    foreach value [list $level $start $margin $spacing $limit] {
        if {![string is double -strict $value]} {
            error "vco: divider wait setting '$value' is not a number"
        }
    }
    if {$spacing <= 0 || $limit <= $start} {
        error "vco: divider wait needs a positive spacing and a limit after $start s"
    }
    set text "let waited = 0\nwhile waited < [expr {int(ceil($limit / $spacing))}]\n"
    append text "let now = time\[length(time) - 1\]\n"
    append text "if now > [expr {$limit - $spacing / 10}]\nbreak\nend\n"
    append text "let vd = v(tp) - v(tn)\n"
    append text "meas tran tank_first when vd=0 rise=1 td=$start > /dev/null\n"
    append text "let last = length(time) - 1\n"
    append text "let high = $node gt $level\n"
    append text "let inside = (time gt tank_first) and (time lt (now - $margin))\n"
    append text "let toggles = (high\[1,last\] ne high\[0,last - 1\]) and inside\[1,last\]\n"
    append text "if mean(toggles) * last > 1.5\nbreak\nend\n"
    append text "let next = now + $spacing\ndelete all\nstop when time > \$&next\nresume\n"
    append text "let waited = waited + 1\nend\n"
    return $text
}

# alterparam lines that move a deck written by vco::deck_common to another band.
proc vco::band_params {band vdd} {
    if {![string is entier -strict $band] || $band < 0 || $band > 15} {
        error "vco: band '$band' is not 0 to 15"
    }
    set text ""
    foreach bit {3 2 1 0} {
        append text "alterparam band_bit$bit=[expr {(($band >> $bit) & 1) * $vdd}]\n"
    }
    return $text
}

proc vco::has_cell {netlist cell} {
    set f [open $netlist]
    set text [read $f]
    close $f
    return [regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]
}

# RUNS
# A deck's own stop prints its condition, a doAnalyses line and "simulation interrupted". After an
# operating point found by gmin stepping the first stop's line read "Too many iterations without
# convergence" and the run went on unchanged. Only an interruption without such a stop fails.
proc vco::check_log {folder name} {
    set f [open [file join $folder $name.log]]
    set output [read $f]
    close $f
    regsub -all {condition met: stop[^\n]*\ndoAnalyses:[^\n]*\n\s*[^\n]*simulation interrupted\n} $output "\n" checked
    if {[regexp -line {^.*(Error|[Ii]nterrupted|[Tt]imestep too small|[Ss]ingular|aborted).*$} $checked line]} {
        error "$name: $line"
    }
    return $output
}

proc vco::finished {channel name log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::vco::failures "$name: $message"
    }
    incr ::vco::running -1
}

# Writes each deck (a list of name and text) into folder and runs them, at most parallel at once.
# Returns a dict from name to its log; a failed run or an error in a log fails.
proc vco::run_decks {folder parallel decks} {
    set ::vco::running 0
    set ::vco::failures {}
    foreach {name text} $decks {
        while {$::vco::running >= $parallel} {
            vwait ::vco::running
        }
        set deck [file join $folder $name.sp]
        set f [open $deck w]
        puts $f $text
        close $f
        set log [open [file join $folder $name.log] w]
        set channel [open "|ngspice -b [list $deck] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list vco::finished $channel $name $log]
        incr ::vco::running
    }
    while {$::vco::running > 0} {
        vwait ::vco::running
    }
    if {[llength $::vco::failures] > 0} {
        error "ngspice failed: [join $::vco::failures {; }]"
    }
    set logs [dict create]
    foreach {name text} $decks {
        dict set logs $name [vco::check_log $folder $name]
    }
    return $logs
}

# One static point from a wrdata file of vd, v(vctrl), vcm and i(vddvco): the tank frequency
# corrected for the trapezoidal rule, with at least cycle_points steps a cycle, and the means.
proc vco::read_point {file from to cycle_points} {
    set data [wave::read $file]
    set times [wave::column $data time]
    set difference [wave::column $data vd]
    set edges [wave::window [wave::crossings $times $difference 0 rise] $from $to]
    set step [vco::mean_step $times $from $to]
    set simulated [wave::frequency $edges]
    if {$simulated * $step > 1.0 / $cycle_points} {
        error "[format %.0f [expr {1 / ($simulated * $step)}]] points a cycle in [file tail $file]"
    }
    return [dict create \
        f [vco::trap_frequency $simulated $step] \
        vctrl [vco::mean $times [wave::column $data v(vctrl)] $from $to] \
        swing [vco::swing $times $difference $from $to] \
        current [expr {-[vco::mean $times [wave::column $data i(vddvco)] $from $to]}] \
        common [vco::mean $times [wave::column $data vcm] $from $to] \
        data $data edges $edges]
}

# VCTRL held through hold_ohm at each level of levels (name and volts), with a current step from
# settle to settle + step. Each level runs again with no step: VCTRL still drifts while the
# oscillator settles (at ff by as much as the step moves it), and the run alike but for the step
# cancels that. Writes PREFIX_NAME_step.txt and PREFIX_NAME_still.txt.
proc vco::cap_deck {setup band levels current hold_ohm settle step step_max folder prefix} {
    set stop [expr {$settle + $step + 1e-9}]
    set on [expr {$settle + $step}]
    set text "vco control capacitance\n[vco::deck_common $setup $band]"
    append text ".param level=[lindex $levels 1]\n"
    append text "vhold holdsrc 0 {level}\nrhold holdsrc vctrl $hold_ohm\n"
    append text ".param scale=1\n"
    append text "istep 0 vctrl PWL(0 0 $settle 0 [expr {$settle + 10e-12}] {scale*$current} $on {scale*$current} [expr {$on + 10e-12}] 0)\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    foreach {name level} $levels {
        foreach {run scale} {step 1 still 0} {
            append text "alterparam level=$level\nalterparam scale=$scale\nreset\n"
            append text "tran $step_max $stop 0 $step_max\n"
            append text "wrdata [file join $folder ${prefix}_${name}_$run.txt] v(vctrl)\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Capacitance on VCTRL from one level's step and still runs, as vco::step_capacitance reads it.
proc vco::read_capacitance {folder stem current settle on window hold_ohm} {
    set step [wave::read [file join $folder ${stem}_step.txt]]
    set still [wave::read [file join $folder ${stem}_still.txt]]
    set times [wave::column $step time]
    set moved [lmap v [wave::column $step v(vctrl)] r [wave::resample [wave::column $still time] \
        [wave::column $still v(vctrl)] $times] {expr {$v - $r}}]
    return [vco::step_capacitance $times $moved $current $settle $on $window $hold_ohm 0]
}
