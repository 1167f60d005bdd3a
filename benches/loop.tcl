set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib loop_measure.tcl]
source [file join $root lib calibration.tcl]
source [file join $root lib start_state.tcl]
source [file join $root lib noise_decks.tcl]
source [file join $root lib vco_decks.tcl]

set mode [lindex $argv 0]
if {$mode ni {loop model}} {
    puts stderr "usage: tclsh benches/loop.tcl loop|model"
    exit 2
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "$mode: $name is not set"
        exit 1
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)

# SETTINGS
set period 4e-9
set reference [expr {1.0 / $period}]
set ratio 16
set prescale 4
set target [expr {$ratio * $reference}]
set edge 50e-12
set reference_ohm 50
set control_ohm 1000
# 50 steps a 4 GHz cycle for every frequency and count; the oscillator fits and the
# transistor loop share it, so the model carries the trapezoidal rule's frequency error as well
set step_max 5e-12
set parallel 2
# the reset code until calibration's code is known from the fits
set reset_trim 7
set trim $reset_trim
# the trim table's limits: the step at a code in use, and the codes to spare at each end
set trim_step_limit 7.5
set trim_spare 2
# open-loop unity-gain frequency the trim aims at, MHz
set bandwidth_target 4.0
set output_load 200e-15
set logic_load 10e-15
set mid [expr {$vdd / 2}]
set window_low 0.4
set window_high [expr {$vdd - 0.4}]

# Fit points: VCTRL starts at each level and floats on the filter with vforce released and
# the pump off, as in the loop. V_mid comes first, because the band search reads it.
set fit_levels [list mid $mid low $window_low lowmid [expr {($window_low + $mid) / 2}] \
    highmid [expr {($mid + $window_high) / 2}] high $window_high]
# The trim table's other bands are read at three of them and take the first band's shape: at ff
# their lock gains came within 0.2% of a cubic through all five.
set scaled_levels {low mid high}

# oscillator fits: read after the tank, the dividers and the varactor bias have settled
set fit_stop 24e-9
set fit_from 14e-9

# tuning lag: a VCTRL step of lag_step about V_mid at lag_at, read in three windows of lag_span
# from lag_first after it, against the same run without the step, which takes out the
# oscillator's own start-up drift
set lag_step 0.1
set lag_at 20e-9
set lag_first 2e-9
set lag_span 11e-9
set lag_stop 56e-9
set lag_ohm 10

# V_L and V_H from vforce (SEL 2 and 3), read from its operating point
set force_stop 1e-9
# the model's cold start also reads V_mid, V_min and V_max (SEL 1, 4 and 5), and each tap's output
# resistance from the shift that this current drawn from VCTRL makes
set force_load 10e-6
set force_taps {1 force_mid 2 force_low 3 force_high 4 force_min 5 force_max}

# control capacitance: paired runs with +I and -I from step_at, read between two windows
set cap_levels [list [expr {$window_low + 0.1}] $mid [expr {$window_high - 0.1}]]
set cap_current 3e-6
# the pump and vforce alone have about 100 fF, so a smaller current keeps their step as small
set cap_load_current 0.5e-6
set cap_hold_ohm 10e6
set cap_step_at 8e-9
set cap_first 16e-9
set cap_last 27e-9
set cap_window 1e-9
set cap_stop [expr {$cap_last + $cap_window}]

# pump: the pump drives the filter and the oscillator's fitted capacitance, as in the loop, at a code
# that calibration picks and at that code's lock voltage. FB sits at a centre offset for pump_settle
# cycles; then for each span REF leads that by the span's offset for pump_cycles, FB sits at the
# centre again, REF lags by as much, and FB sits at the centre once more before the next span. A
# bench source holds VCTRL until pump_release cycles, through the pump's start.
# Bandwidth and phase margin are the loop's at lock, where both pulses last about the reset delay and
# an increment of error falls in their turn-on, so the gain there is larger than 200 ps away. A first
# run centred on FB at REF finds the error where the charge per cycle crosses zero, and a lock run at
# each code centred there reads the gain at lock in a span of pump_offset; at the loop's own code it
# also reads the chords to pump_far_offsets, from which the model's pump takes its far gain and the
# knee between the two (loop::pump_knee).
set pump_offset 20e-12
set pump_far_offsets {100e-12 250e-12}
# The pump runs have no oscillator: at 10 ps their gains at tt moved by under 0.6% against 5 ps and
# the lock run took half the CPU time, while at 20 ps the up gain at lock fell by a fifth (scratch copies
# of the model bench's lock run at code 6, 2026-12-26).
set pump_step 10e-12
set pump_cycles 5
set pump_settle 10
set pump_release 4
set pump_hold_ohm 100
set pump_start 1e-9

# loop: pre-run with the pump off to read the FB phase and the free-running frequency over
# free_span once the oscillator has settled, then the step run and its twin, where the pump runs
# lock_cycles in lock before REF steps. With the step at CP_EN, the first pulse moved VCTRL by
# about a quarter of what the pump fit predicts, so the loop started late against the model.
set preset 250e-12
set enable_after 48e-9
set free_span 8e-9
set lock_cycles 8
set decay_cycles 13
set loop_cycles 40
set ratio_cycles 10
set first_cycles 4
set reference_delay 1e-9

# cold start: reset released at cold_release with VCTRL at 0 V, the calibration run at cold_step
# (FB's 4 ns period in 80 steps: the logic only counts there, and the pump is off) until the logic
# enables the pump, stopped by cold_stop at the latest (the longest sequence, with the range check,
# takes 57.2 us at 245 MHz); then the acquisition run at the model's step for acquire_stop
set cold_first 1e-9
set cold_release 50e-9
set cold_step 50e-12
set cold_sample 1e-9
set cold_stop 64e-6
set acquire_stop 5e-6
# points of the calibration run a row of the cold start's plot table (20 ns), a quarter as many in
# the acquisition run's record (0.5 ns a point, so 2.5 ns a row)
set cold_plot_every 20

# a run whose log passes this fails (the logs of a sound run are below 1 MB)
set log_bytes 50000000

# model settling
set model_error 1e-9
set settle_stop 12e-6
set settle_tolerance 10e-12
set settle_final 1e-6
set settle_sample 0.5e-9
set model_edge_gain 25
set model_delay 10e-12
set pump_ramp 1e-15
# The model runs take the loop's step. At 2.5 ps the settling run at tt had not ended after 15 CPU
# minutes, and at 5 ps it took 30 s for 2.46 million points.
set model_steps {5e-12 4.2e-12 3.4e-12}
set model_points 3

# jitter estimate: charge kicks on the tank at 200 steps a cycle, and .noise at bias points.
# Sixteen kicks suffice, since the budget read on every other point of a 32-kick sensitivity
# moved by at most 0.0003 ps at any corner. The kick runs start at the preset's working point,
# so the first kick can come at 6 ns.
set kick_step 1.25e-12
set kicks 16
set kick_first 6e-9
set kick_charge 2e-15
set kick_width 3e-12
set bias_points 8
set node_load 10e-15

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
    global mode
    puts stderr "$mode: $message"
    exit 1
}

proc has_cell {cell} {
    global netlist
    set f [open $netlist]
    set text [read $f]
    close $f
    return [regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]
}

# BLOCKS PRESENT
foreach cell {bias vco_core swing_ctrl div2_cml cml2cmos tspc_div2 fbdrv refbuf pfd cp lpf vforce outbuf} {
    if {![has_cell $cell]} {
        fail "no $cell in $netlist"
    }
}
foreach level {vco div16 div4 pll_analog} {
    if {![file exists [file join $root spice $level.spice]]} {
        fail "no spice/$level.spice"
    }
}
if {![file exists [file join $root build model vco_model.osdi]]} {
    fail "no build/model/vco_model.osdi; run make model"
}
# at ff the oscillator with its chain had no DC solution until the chain's state was held
set chain_files [list $netlist [file join $root spice div16.spice] [file join $root spice div4.spice]]
if {[catch {start_state::divider_ic $chain_files xpll.xdiv xpll.xpre $vdd xpll.xclk} loop_start]} {
    fail $loop_start
}
if {[catch {start_state::divider_ic $chain_files xdiv xpre $vdd} block_start]} {
    fail $block_start
}

# RUNS
# The kit's varactor model leaves its range (cosh, or a product) in its B source while
# ngspice steps gmin or the sources for the operating point, and ngspice recovers; so does the
# body of its res_xhigh_po (a power in the field factor; the pump's VCF resistor at ss). Those
# messages are not failures before the initial transient solution; any later one is.
proc log_problem {name} {
    global folder
    set f [open [file join $folder $name.log]]
    set output [read $f]
    close $f
    set start [string first "Initial Transient Solution" $output]
    if {$start > 0} {
        set operating [string range $output 0 [expr {$start - 1}]]
        regsub -all -line {^Error: [^\n]* out of range for \S+\n\s*in line b\.\S+\.(bcg|brbody)$} $operating {} operating
        # gmin and source stepping warn on their way to a solution that was then found
        regsub -all -line {^Warning: (singular matrix|[A-Za-z ]*stepping failed)[^\n]*$} $operating {} operating
        set output "$operating[string range $output $start end]"
    }
    # the halt at the stop time (or, in a cold start, about 7 ns after the pump's enable), and the word
    # on the step it cut off
    if {[regexp {condition met: stop\s+when (time|v\(cpl\)) >} $output]} {
        regsub {doAnalyses: [^\n]*\n\s*tran simulation interrupted} $output {} output
    }
    if {[regexp -line {^.*(Error|ERROR|[Ii]nterrupted|[Tt]imestep too small|[Ss]ingular matrix|aborted|event is in the past|impossible delay).*$} $output line]} {
        return "$name: $line (see [file join $folder $name.log])"
    }
    if {![regexp {Transient timepoints|No. of Data Rows} $output]} {
        return "$name: no transient ran (see [file join $folder $name.log])"
    }
    return ""
}

proc finished {channel name log} {
    global running failures timers
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    after cancel $timers($name)
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name: $message"
    }
    incr running -1
}

# CPU time of each run, in the order run
set run_cpu [dict create]

# The children's user and system time on the last line the shell's times builtin wrote.
proc run_seconds {name} {
    global folder run_cpu
    set f [open [file join $folder $name.log]]
    set output [read $f]
    close $f
    set lines [regexp -all -inline -line {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} $output]
    if {[llength $lines] != 10} {
        fail "$name: no CPU time at the end of its log"
    }
    lassign [lrange $lines 5 end] -> user_minutes user system_minutes system
    dict set run_cpu $name [expr {60 * ($user_minutes + $system_minutes) + $user + $system}]
}

proc print_run_cpu {} {
    global run_cpu
    dict for {name seconds} $run_cpu {
        puts [format "cpu_s_%s = %.1f" $name $seconds]
    }
}

proc stalled {channel name} {
    global failures
    lappend failures "$name: stalled"
    catch {exec kill {*}[pid $channel]}
}

# A limit in seconds ends a run that takes longer; with tolerant set, failures are returned.
proc run_all {decks {limit 0} {tolerant 0}} {
    global folder parallel running failures timers
    set running 0
    set failures {}
    foreach {name text} $decks {
        while {$running >= $parallel} {
            vwait running
        }
        set deck [file join $folder $name.sp]
        set f [open $deck w]
        puts $f $text
        close $f
        set log [open [file join $folder $name.log] w]
        # the shell's times builtin closes the log with ngspice's own CPU time; a log past log_bytes
        # (a run repeating one message without end) ends the run, which then fails
        set channel [open |[list bash -c {set -o pipefail; ngspice -b "$1" 2>&1 | head -c "$2"; status=$?; times; exit $status} \
            bash $deck $::log_bytes] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $name $log]
        set timers($name) [expr {$limit > 0 ? [after [expr {int($limit * 1000)}] [list stalled $channel $name]] : ""}]
        incr running
    }
    while {$running > 0} {
        vwait running
    }
    foreach {name text} $decks {
        set problem [log_problem $name]
        if {$problem ne ""} {
            lappend failures $problem
        }
        run_seconds $name
    }
    if {[llength $failures] > 0} {
        if {$tolerant} {
            return [join $failures {; }]
        }
        fail "ngspice failed: [join $failures {; }]"
    }
    return ""
}

# The behavioural loop now and then stalls its time step at a detector event. ngspice then stops
# the run after model_points time points per maximum step of the run's length, and the run is
# repeated with a shorter maximum step, which moves the time points.
proc run_model {name arguments {method trap}} {
    global model_steps
    foreach step $model_steps {
        set problem [run_all [list $name [model_deck {*}$arguments $step $method]] 0 1]
        if {$problem eq ""} {
            return
        }
        if {![regexp {simulation interrupted} $problem]} {
            break
        }
        puts stderr "$name: stopped by its count of time points at a maximum step of $step s"
    }
    fail "ngspice failed: $problem"
}

proc read_run {name} {
    global folder
    if {[catch {wave::read [file join $folder $name.txt]} data]} {
        fail "$name: $data"
    }
    return $data
}

# DECKS
proc bits {prefix value count} {
    global vdd control_ohm
    set text ""
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        set level [expr {(($value >> $bit) & 1) ? "hi" : "0"}]
        append text "r$prefix$bit $level $prefix$bit $control_ohm\n"
    }
    return $text
}

proc preamble {title} {
    global header netlist root control_ohm
    set text "$title\n[list .include $header]\n[list .include $netlist]\n"
    append text "[list .include [file join $root spice pll_analog.spice]]\n"
    append text ".option method=trap klu\n"
    append text "vdd vdd 0 {vdd}\nvhi hi 0 {vdd}\nren hi en $control_ohm\n"
    return $text
}

# Smooth REF and CP_EN waveforms with edges of about edge (10 to 90%). Pulse and PWL corners are
# breakpoints, and at those the kit's varactor charge (log cosh) overflowed in a Newton iteration
# and stalled the whole loop's time step.
# From shift_at on, REF edges come shift earlier; shift_at lies where REF is low.
proc reference_wave {first {shift_at 0} {shift 0}} {
    global reference edge
    set gain [expr {2.2 / (2 * acos(-1) * $reference * $edge)}]
    set phase "time - $first + $shift * 0.5 * (1 + tanh((time - $shift_at) / [expr {$edge / 2.2}]))"
    return "{vdd / 2} * (1 + tanh($gain * sin([expr {2 * acos(-1) * $reference}] * ($phase))))"
}

proc enable_wave {at} {
    global edge
    return "{vdd / 2} * (1 + tanh((time - $at) / [expr {$edge / 2.2}]))"
}

# The whole loop with band, trim and SEL preset; enable is the CP_EN waveform and ref the REF one.
proc loop_deck {title band select enable ref ic} {
    global trim control_ohm reference_ohm output_load logic_load loop_start
    set text [preamble $title]
    append text [bits b $band 4] [bits t $trim 4] [bits sel $select 3]
    append text "bcpen cpensrc 0 v = $enable\nrcpen cpensrc cp_en $control_ohm\n"
    append text "bref refsrc 0 v = $ref\nrref refsrc ref $reference_ohm\n"
    append text "xpll vdd 0 en ref b3 b2 b1 b0 t3 t2 t1 t0 sel2 sel1 sel0 cp_en clkout pre clk fb pll_analog\n"
    append text "cout clkout 0 $output_load\ncpre pre 0 $logic_load\ncclk clk 0 $logic_load\n"
    # an unequal start lets the tank leave its balanced DC point at once
    append text ".ic v(xpll.tp)=1.2 v(xpll.tn)=1.0 $ic\n$loop_start"
    return $text
}

# A transient is halted by a breakpoint at its first point past the stop time and never takes its
# own final step. That step, cut short to land on the final time, failed now and then: ngspice
# cut it 13 more times as the varactor's charge (log cosh) overflowed, and the run was lost.
proc tran_line {step stop} {
    return "stop when time > $stop\ntran $step [expr {$stop + 40 * $step}] 0 $step\n"
}

# The first two vectors are the tank's, written as their difference vd.
proc control {stop vectors file} {
    global folder step_max
    set text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "save [join $vectors]\n"
    append text [tran_line $step_max $stop]
    append text "let vd = [lindex $vectors 0] - [lindex $vectors 1]\n"
    append text "wrdata [file join $folder $file.txt] vd [join [lrange $vectors 2 end]]\n"
    append text "rusage all\n.endc\n.end\n"
    return $text
}

set stage_vectors {v(xdiv.d2p) v(xdiv.d2n) v(xdiv.c2) v(xdiv.q4) v(xdiv.q8) v(fb) v(xpre.q2) v(pre)}

# The oscillator on band with its bias block, the divider chain and the output buffer, each
# loaded as in the loop, for the decks that read the oscillator alone.
proc oscillator_blocks {band} {
    global output_load logic_load block_start
    set text [bits b $band 4]
    append text "xbias vdd 0 en ib_vco ib_cml ib_buf iu_cp iu_vf bias\n"
    append text "xvco vdd 0 tp tn vctrl b3 b2 b1 b0 ib_vco vco\n"
    append text "xdiv vdd 0 tp tn ib_cml fb div16\nxpre vdd 0 fb pre div4\n"
    append text "xout vdd 0 tp tn clkout ib_buf outbuf\n"
    append text "cout clkout 0 $output_load\ncpre pre 0 $logic_load\n"
    # an unequal start lets the tank leave its balanced DC point at once
    append text ".ic v(tp)=1.2 v(tn)=1.0\n$block_start"
    return $text
}

# The pump, off, and vforce, released, on VCTRL at the present trim, as the oscillator sees them.
proc released_pump_and_force {} {
    global trim control_ohm
    set text [bits t $trim 4][bits sel 0 3]
    append text "rcpen 0 cp_en $control_ohm\nrup 0 up $control_ohm\nrupb hi upb $control_ohm\n"
    append text "rdn 0 dn $control_ohm\nrdnb hi dnb $control_ohm\n"
    append text "xcp vdd 0 up upb dn dnb cp_en t3 t2 t1 t0 iu_cp vctrl cp\n"
    append text "xforce vdd 0 vctrl sel2 sel1 sel0 iu_vf vforce\n"
    return $text
}

# Bias outputs that a deck leaves unused, each into a resistor at about a diode's voltage.
proc idle_bias_outputs {} {
    return "riucp iu_cp 0 5k\nriuvf iu_vf 0 5k\n"
}

# VCTRL starts at level and floats on the filter, as with the pump off and vforce released in the
# loop. Those two are left out: they only leak into the filter. Band 4 at tt read 61 ppm (V_mid)
# and 83 ppm (0.4 V) higher at equal mean VCTRL than in the whole idle loop, against a scatter of
# 12 to 56 ppm between decks that differ only in idle blocks, at 0.37 of the CPU time (design
# notes, CI cost).
proc fit_deck {band name level} {
    global fit_stop stage_vectors
    set text [preamble "loop fit band $band at $level V"]
    append text [oscillator_blocks $band] [idle_bias_outputs]
    append text "xlpf vctrl 0 lpf\n.ic v(vctrl)=$level v(xlpf.zero)=$level\n"
    append text [control $fit_stop [list v(tp) v(tn) v(vctrl) {*}$stage_vectors] fit_b${band}_$name]
    return $text
}

# VCTRL without the filter, held through a large resistor and stepped by a bench current, in two
# parts. Part oscillator: the oscillator with its loads; part loads: the pump (off) and vforce
# (released) with their bias block. The two are in parallel on VCTRL, so their capacitances add, and the
# pump and vforce, as many devices as the oscillator and its dividers, are not evaluated in the
# oscillator's runs.
proc cap_deck {part band level current} {
    global cap_hold_ohm cap_step_at cap_stop step_max folder
    set text [preamble "loop control capacitance, $part, $level V [expr {$current > 0 ? "up" : "down"}]"]
    if {$part eq "oscillator"} {
        append text [oscillator_blocks $band] [idle_bias_outputs]
    } else {
        append text "xbias vdd 0 en ib_vco ib_cml ib_buf iu_cp iu_vf bias\n"
        foreach port {ib_vco ib_cml ib_buf} {
            append text "r$port $port 0 5k\n"
        }
        append text [released_pump_and_force]
    }
    append text "vhold hold 0 $level\nrhold hold vctrl $cap_hold_ohm\n"
    append text "istep 0 vctrl pwl(0 0 $cap_step_at 0 [expr {$cap_step_at + 10e-12}] $current)\n"
    set name cap_${part}_[format %.3f $level]_[expr {$current > 0 ? "up" : "down"}]
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave v(vctrl)\n"
    append text [tran_line $step_max $cap_stop]
    append text "wrdata [file join $folder $name.txt] v(vctrl)\nrusage all\n.endc\n.end\n"
    return [list $name $text]
}

# Bias, vforce and the pump (off) alone, with vforce driving VCTRL at select.
proc force_deck {select name {load 0}} {
    global trim control_ohm force_stop folder
    if {$load == 0} {
        set text [preamble "loop vforce at SEL $select"]
    } else {
        set text [preamble "loop vforce at SEL $select, drawing $load A from VCTRL"]
        append text "iload vctrl 0 dc $load\n"
    }
    append text [bits t $trim 4] [bits sel $select 3]
    append text "rcpen 0 cp_en $control_ohm\nrup 0 up $control_ohm\nrupb hi upb $control_ohm\n"
    append text "rdn 0 dn $control_ohm\nrdnb hi dnb $control_ohm\n"
    append text "xbias vdd 0 en ib_vco ib_cml ib_buf iu_cp iu_vf bias\n"
    append text "xcp vdd 0 up upb dn dnb cp_en t3 t2 t1 t0 iu_cp vctrl cp\n"
    append text "xforce vdd 0 vctrl sel2 sel1 sel0 iu_vf vforce\nxlpf vctrl 0 lpf\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave v(vctrl)\n"
    append text "tran [expr {$force_stop / 100}] $force_stop\n"
    append text "wrdata [file join $folder $name.txt] v(vctrl)\nrusage all\n.endc\n.end\n"
    return $text
}

# Oscillator, dividers and outbuf, VCTRL set by the bench through lag_ohm and stepped when
# stepped is 1. The pump and vforce would only leak into that source, so they are left out.
proc lag_deck {band name stepped} {
    global lag_step lag_at lag_stop lag_ohm mid edge step_max folder
    set text [preamble "loop tuning lag on band $band, [expr {$stepped ? "stepped" : "flat"}]"]
    append text [oscillator_blocks $band] [idle_bias_outputs]
    set low [expr {$mid - $lag_step / 2}]
    append text "bstep stepsrc 0 v = $low + [expr {$stepped * $lag_step / 2}] * (1 + tanh((time - $lag_at) / [expr {$edge / 2.2}]))\n"
    append text "rstep stepsrc vctrl $lag_ohm\n"
    # an .ic on VCTRL against the stiff source overflowed the varactor's cosh at the first step
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave v(tp) v(tn) v(vctrl)\n"
    append text [tran_line $step_max $lag_stop]
    append text "let vd = v(tp) - v(tn)\n"
    append text "wrdata [file join $folder $name.txt] vd v(vctrl)\nrusage all\n.endc\n.end\n"
    return $text
}

# FB offsets of a pump run, one a cycle, about centre (s, FB later): settle, then for each offset of
# spans a lead, a settle, a lag and, before another span, a settle again
proc pump_offsets {centre spans} {
    global pump_settle pump_cycles
    set offsets [lrepeat $pump_settle $centre]
    foreach offset $spans {
        if {[llength $offsets] > $pump_settle} {
            lappend offsets {*}[lrepeat $pump_cycles $centre]
        }
        lappend offsets {*}[lrepeat $pump_cycles [expr {$centre + $offset}]] {*}[lrepeat $pump_cycles $centre] \
            {*}[lrepeat $pump_cycles [expr {$centre - $offset}]]
    }
    return $offsets
}

# Detector and pump at a code into the filter and capacitance on VCTRL, through an ammeter.
proc pump_deck {name level capacitance code centre spans} {
    global period edge reference_ohm control_ohm pump_start pump_release pump_hold_ohm pump_step folder vdd
    set text [preamble "loop pump at code $code from $level V, offsets of $spans s about [format %.4g $centre] s"]
    append text [bits t $code 4]
    append text "rcpen hi cp_en $control_ohm\n"
    set high [expr {$period / 2 - $edge}]
    append text "vref refsrc 0 pulse(0 {vdd} $pump_start $edge $edge $high $period)\n"
    set points "0 0"
    set k 0
    set offsets [pump_offsets $centre $spans]
    foreach shift $offsets {
        set rise [expr {$pump_start + $k * $period + $shift}]
        # a short FB pulse keeps the PWL rising where the offset turns over
        set fall [expr {$rise + $edge + $period / 4}]
        append points " $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0"
        incr k
    }
    append text "vfb fbsrc 0 pwl($points)\n"
    append text "rref refsrc refin $reference_ohm\nrfb fbsrc fbin $reference_ohm\n"
    append text "xbias vdd 0 en ib_vco ib_cml ib_buf iu_cp iu_vf bias\n"
    append text "xrefbuf vdd 0 refin refd refbuf\nxfbbuf vdd 0 fbin fbd refbuf\n"
    append text "xpfd vdd 0 refd fbd up upb dn dnb pfd\n"
    append text "xcp vdd 0 up upb dn dnb cp_en t3 t2 t1 t0 iu_cp pump cp\n"
    append text "vpump pump vctrl 0\nxlpf vctrl 0 lpf\ncload vctrl 0 $capacitance\n"
    set release [expr {$pump_start + $pump_release * $period}]
    append text "bhold vctrl 0 i = (v(vctrl) - $level) / $pump_hold_ohm * 0.5 * (1 - tanh((time - $release) / [expr {$edge / 2.2}]))\n"
    append text ".ic v(vctrl)=$level v(xlpf.zero)=$level\n"
    set stop [expr {$pump_start + [llength $offsets] * $period}]
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "save v(refd) v(fbd) v(up) v(dn) i(vpump)\n" [tran_line $pump_step $stop]
    append text "wrdata [file join $folder $name.txt] v(refd) v(fbd) v(up) v(dn) i(vpump)\nrusage all\n.endc\n.end\n"
    return $text
}

# The fitted oscillator with its dividers, REF and the XSPICE detector with the measured reset
# delay; offset is the node of the band offset in GHz (0 in a deck of one band).
proc model_core {fit error first offset at} {
    global edge vdd ratio prescale model_edge_gain model_delay
    set period [expr {1.0 / $at}]
    set high [expr {$period / 2 - $edge}]
    set text "vref ref 0 pulse(0 {vdd} $first $edge $edge $high $period)\n"
    append text "nvco vctrl 0 fb pre perr $offset oscillator\n"
    append text ".model oscillator vco_model"
    foreach name {f0 f1 f2 f3 vcenter vlow vhigh c0 c1 c2 s0 s1 s2 divider_delay prescaler_delay lag_direct lag_time} {
        append text " $name=[dict get $fit $name]"
    }
    append text " ratio=$ratio prescale=$prescale reference_frequency=$at"
    append text " reference_edge=[expr {$first + $edge / 2}] error_start=$error vdd=$vdd edge_gain=$model_edge_gain\n"
    set and_delay [expr {[dict get $fit reset_delay] - $model_delay}]
    if {$and_delay <= 0} {
        fail "reset delay [dict get $fit reset_delay] s is shorter than the model's flip-flop delay"
    }
    append text "aadc \[ref fb\] \[refd fbd\] detector_input\n"
    append text ".model detector_input adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=$model_delay fall_delay=$model_delay)\n"
    append text "aone one logic_high\n.model logic_high d_pullup(load=0)\n"
    append text "aup one refd NULL reset up upb detector_flop\nadn one fbd NULL reset dn dnb detector_flop\n"
    append text ".model detector_flop d_dff(clk_delay=$model_delay set_delay=$model_delay reset_delay=$model_delay"
    append text " rise_delay=$model_delay fall_delay=$model_delay ic=0)\n"
    append text "areset \[up dn\] reset detector_and\n"
    append text ".model detector_and d_and(rise_delay=$and_delay fall_delay=$model_delay)\n"
    # The fitted gains about lock differ on the two sides while both pulses last the reset delay in
    # lock, so the larger side's current starts later and the model locks with no error, as the
    # transistor loop's response does once its twin is taken out.
    if {[catch {loop::turn_on_delays [dict get $fit pump_up] [dict get $fit pump_down] [dict get $fit reset_delay]} late]} {
        fail "model pump: $late"
    }
    # Each side's current is its far gain while its pulse is on, and the difference to its gain at
    # lock while the pulse is also younger than the reset delay and its knee, a one-shot from the
    # pulse's rise: near lock the charge grows at the gain at lock, past the knee at the far gain.
    foreach side {up dn} key {up down} delay $late {
        append text "a${side}on $side ${side}on ${side}_turn_on\n"
        append text ".model ${side}_turn_on d_buffer(rise_delay=[expr {$model_delay + $delay}] fall_delay=$model_delay)\n"
        set window [expr {[dict get $fit reset_delay] + [dict get $fit pump_${key}_knee] - $model_delay}]
        append text "a${side}w one $side NULL ${side}wr ${side}w ${side}wb detector_flop\n"
        append text "a${side}wd ${side}w ${side}wr ${side}_window\n"
        append text ".model ${side}_window d_buffer(rise_delay=$window fall_delay=$model_delay)\n"
        append text "a${side}x \[${side}on ${side}w\] ${side}x excess_and\n"
    }
    append text ".model excess_and d_and(rise_delay=$model_delay fall_delay=$model_delay)\n"
    append text "adac \[upon dnon upx dnx\] \[upa dna upxa dnxa\] pump_switch\n"
    # The pump switches in 1 fs. Ramps of 20 and 50 ps each stalled ngspice's time step at
    # some detector edge, as their end breakpoints met other events.
    append text ".model pump_switch dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=$::pump_ramp t_fall=$::pump_ramp)\n"
    return $text
}

# Behavioural loop: the model's core, the pump of the measured currents and the kit's filter.
proc model_deck {title fit start error first stop sample file at step_max {method trap}} {
    global header netlist folder model_points
    set text "$title\n[list .include $header]\n[list .include $netlist]\n"
    append text ".option method=$method\n"
    if {$sample > 0} {
        append text ".option interp\n"
    }
    append text [model_core $fit $error $first 0 $at]
    append text "gup 0 vctrl upa 0 [dict get $fit pump_up_far]\ngdn vctrl 0 dna 0 [dict get $fit pump_down_far]\n"
    append text "gupx 0 vctrl upxa 0 [expr {[dict get $fit pump_up] - [dict get $fit pump_up_far]}]\n"
    append text "gdnx vctrl 0 dnxa 0 [expr {[dict get $fit pump_down] - [dict get $fit pump_down_far]}]\n"
    append text "xlpf vctrl 0 lpf\n"
    append text ".ic v(vctrl)=$start\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "save v(perr) v(vctrl) v(fb) v(ref)\n"
    append text "stop after [expr {int(ceil($model_points * $stop / $step_max))}]\n"
    append text "tran [expr {$sample > 0 ? $sample : $step_max}] $stop 0 $step_max\n"
    append text "wrdata [file join $folder $file.txt] v(perr) v(vctrl) v(fb) v(ref)\nrusage all\n.endc\n.end\n"
    return $text
}

# VCTRL where a vforce run holds it, from its operating point on.
proc forced_level {name} {
    set data [read_run $name]
    return [loop::mean [wave::column $data time] [wave::column $data v(vctrl)] 0 $::force_stop]
}

# vforce as the cold start's model sees it: each tap's voltage and output conductance, read from its
# runs with and without the load current, as lists over SEL 0 to 7 (0, 6 and 7 release VCTRL).
proc vforce_taps {} {
    global force_taps force_load
    set volts [lrepeat 8 0]
    set siemens [lrepeat 8 0]
    foreach {select name} $force_taps {
        set level [forced_level $name]
        set shift [expr {$level - [forced_level ${name}_load]}]
        if {$shift <= 0} {
            fail "vforce: SEL $select does not fall when VCTRL is loaded ([format %.4g $shift] V)"
        }
        lset volts $select $level
        lset siemens $select [expr {$force_load / $shift}]
    }
    return [list $volts $siemens]
}

# The model's fit with one band's fitted curve in place of the found band's.
proc band_fit {used} {
    global fit curves
    set tuning [dict get $curves($used) tuning]
    return [dict merge $fit [dict create f0 [lindex $tuning 0] f1 [lindex $tuning 1] f2 [lindex $tuning 2] \
        f3 [lindex $tuning 3] vlow [dict get $curves($used) vlow] vhigh [dict get $curves($used) vhigh]]]
}

# Cold start from reset release: the model's core at one reference, its band offsets from the
# search's fit points against the curve of the band the rule finds, the pump scaled by the code on
# TRIM and on while CP_EN is high, vforce from its taps, CLK at REF/4, and the RTL of pll_ctrl in
# Icarus through d_cosim with its register port held at zero. The run stops about 7 ns after the pump is
# enabled, so that the hand-over is sampled.
proc cold_deck {title at vvp taps file} {
    global header netlist folder edge vdd model_points model_delay mid found curves points mid_frequency
    global cold_first cold_release cold_step cold_sample cold_stop
    set period [expr {1.0 / $at}]
    set tuning [dict get $curves($found($at)) tuning]
    set offsets {}
    for {set band 0} {$band < 16} {incr band} {
        if {[dict exists $mid_frequency $band]} {
            set x [expr {[dict get $points($band,mid) vctrl] - $mid}]
            lappend offsets [expr {([dict get $mid_frequency $band] - [loop::polyval $tuning $x]) / 1e9}]
        } else {
            # no fit: the bench fails after the run if the logic ever set this band
            lappend offsets 0
        }
    }
    set up {}
    set down {}
    set up_excess {}
    set down_excess {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [loop_pump $code] code_up code_down code_up_far code_down_far
        lappend up $code_up_far
        lappend down $code_down_far
        lappend up_excess [expr {$code_up - $code_up_far}]
        lappend down_excess [expr {$code_down - $code_down_far}]
    }
    lassign $taps volts siemens
    set band_bits {b3 b2 b1 b0}
    set trim_bits {t3 t2 t1 t0}
    set select_bits {s2 s1 s0}
    set text "$title\n[list .include $header]\n[list .include $netlist]\n"
    # Gear: with the trapezoidal rule the co-simulation stalled at one time point of the gain count
    # (XSPICE time is behind vtime, without end), at steps of 20 and 50 ps and delays of 10 ps to 1 ns
    append text ".option method=gear\n.option interp\n"
    append text [model_core [band_fit $found($at)] 0 $cold_first foff $at]
    append text "boff foff 0 v = [calibration::code_expression $band_bits $offsets]\n"
    append text "bup 0 vctrl i = v(cpa) * (v(upa) * [calibration::code_expression $trim_bits $up]"
    append text " + v(upxa) * [calibration::code_expression $trim_bits $up_excess])\n"
    append text "bdn vctrl 0 i = v(cpa) * (v(dna) * [calibration::code_expression $trim_bits $down]"
    append text " + v(dnxa) * [calibration::code_expression $trim_bits $down_excess])\n"
    append text "bforce 0 vctrl i = ([calibration::code_expression $select_bits $volts] - v(vctrl))"
    append text " * [calibration::code_expression $select_bits $siemens]\n"
    append text "xlpf vctrl 0 lpf\n"
    append text "vclk clk 0 pulse(0 {vdd} $cold_first $edge $edge [expr {2 * $period - $edge}] [expr {4 * $period}])\n"
    append text "vrst rst 0 pwl(0 0 $cold_release 0 [expr {$cold_release + $edge}] {vdd})\n"
    append text "alogic_in \[clk rst pre fb\] \[clkd rstd pred fbl\] logic_input\n"
    append text ".model logic_input adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=$model_delay fall_delay=$model_delay)\n"
    append text "azero zero logic_low\n.model logic_low d_pulldown(load=0)\n"
    # pll_ctrl's inputs CLK, RST_N, PRE, FB, REG_ADDR[2:0], REG_WRITE and REG_WDATA[15:0], then its
    # outputs REG_RDATA[15:0], BAND, TRIM, SEL, CP_EN, LOCK and ERROR, each bus most significant first
    set outputs [concat [lmap k {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} {set x rd$k}] \
        [lmap b [concat $band_bits $trim_bits $select_bits cp lock err] {set x ${b}d}]]
    append text "actl \[clkd rstd pred fbl [lrepeat 20 zero]\] \[$outputs\] pll_ctrl\n"
    append text ".model pll_ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=$model_delay\n"
    set analog [concat $band_bits $trim_bits $select_bits cpa lock err]
    append text "alogic_out \[[lrange $outputs 16 end]\] \[$analog\] logic_output\n"
    append text ".model logic_output dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1e-12 t_fall=1e-12)\n"
    # CP_EN through a 10 ns RC crosses 0.5 V about 7 ns after CP_EN: the run stops there, past the hand-over
    append text "rcpl cpa cpl 1k\nccpl cpl 0 10p\n"
    append text ".ic v(vctrl)=0\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    set vectors [concat v(perr) v(vctrl) [lmap n $analog {set x v($n)}]]
    append text "save $vectors v(cpl)\n"
    append text "stop after [expr {int(ceil($model_points * $cold_stop / $cold_step))}]\n"
    append text "stop when v(cpl) > 0.5\n"
    append text "tran $cold_sample $cold_stop 0 $cold_step\n"
    append text "wrdata [file join $folder $file.txt] $vectors\nrusage all\n.endc\n.end\n"
    return $text
}

# The codes on groups of bit nodes (each most significant first) at every every-th point of a record
# from time from up to before time to: a list of the time and one code a group at each point.
proc record_codes {data groups from to {every 1}} {
    set times [wave::column $data time]
    set columns [lmap group $groups {lmap node $group {wave::column $data v($node)}}]
    set points {}
    for {set i 0} {$i < [llength $times]} {incr i $every} {
        set t [lindex $times $i]
        if {$t >= $from && $t < $to} {
            lappend points [list $t {*}[lmap group $columns {calibration::codes_of [list [lmap column $group {lindex $column $i}]]}]]
        }
    }
    return $points
}

# A cold start for the plot (make plots): band, trim code and VCTRL every cold_plot_every points of
# the calibration run, then VCTRL and the phase error of the acquisition run (wrapped into one
# reference period about zero, as the detector sees it), in us from reset release.
proc cold_table {name data acquired handover period} {
    global folder cold_release cold_plot_every
    set f [open [file join $folder cold_$name.csv] w]
    puts $f "time_us,band,trim,vctrl_v,error_ps"
    set times [wave::column $data time]
    set volts [wave::column $data v(vctrl)]
    foreach point [record_codes $data {{b3 b2 b1 b0} {t3 t2 t1 t0}} $cold_release $handover $cold_plot_every] {
        lassign $point t band trim
        puts $f [format "%.4f,%d,%d,%.4f," [expr {($t - $cold_release) * 1e6}] $band $trim [loop::value_at $times $volts $t]]
    }
    set band [lindex $::cold_choice 0]
    set trim [lindex $::cold_choice 1]
    set times [wave::column $acquired time]
    set vctrl [wave::column $acquired v(vctrl)]
    set error [wave::column $acquired v(perr)]
    for {set i 0} {$i < [llength $times]} {incr i [expr {$cold_plot_every / 4}]} {
        puts $f [format "%.4f,%d,%d,%.4f,%.2f" [expr {($handover + [lindex $times $i] - $cold_release) * 1e6}] \
            $band $trim [lindex $vctrl $i] [expr {[lindex $error $i] * 1e3 - $period * 1e12 * round([lindex $error $i] * 1e-9 / $period)}]]
    }
    close $f
}

# AMPLITUDE PRESET
# From a DC start the amplitude loop's integrator takes about 30 ns to reach its working point, past
# the fits' read window. One run at band 8 and V_mid, as the vco bench makes it, gives the preset
# that every later oscillator deck starts from.
set preset_stop 40e-9
set preset_span 5e-9
set integrator xvco.xswing.vz
if {[catch {
    set preset_setup [dict create header $header netlist $netlist root $root vdd $vdd integrator $integrator \
        divider_start [start_state::divider_ic $chain_files xdiv16 xdiv4 $vdd]]
    set before [cpu_seconds]
    vco::run_decks $folder 1 [list preset [vco::preset_deck $preset_setup 8 $mid $control_ohm $preset_stop \
        $step_max $integrator [file join $folder preset.txt]]]
    dict set run_cpu preset [expr {[cpu_seconds] - $before}]
    set data [wave::read [file join $folder preset.txt]]
    set amplitude_preset [loop::mean [wave::column $data time] [wave::column $data v($integrator)] \
        [expr {$preset_stop - $preset_span}] $preset_stop]
    set working [vco::read_start [file join $folder preset.txt] [expr {$preset_stop - $preset_span}] $preset_stop]
} message]} {
    fail "amplitude preset: $message"
}
set block_dividers $block_start
append block_start ".ic v($integrator)=$amplitude_preset\n"
append loop_start ".ic v(xpll.$integrator)=$amplitude_preset\n"

# BAND SEARCH
proc fit_point {band name} {
    global fit_from fit_stop
    set data [read_run fit_b${band}_$name]
    if {[catch {loop::oscillator_point [wave::column $data time] [wave::column $data vd] \
            [wave::column $data v(vctrl)] $fit_from $fit_stop 10} point]} {
        fail "band $band at $name: $point"
    }
    return [dict merge $point [dict create data $data]]
}

# BAND SEARCH AS CALIBRATION RUNS IT
# The logic's binary search from band 8 (lib/calibration.tcl): each step runs the band it tries at
# V_mid and keeps or clears the bit on the count the logic reads there, the nearest whole count.
# The model bench searches at every reference of the trim table side by side.
set table_references [expr {$mode eq "model" ? [list 245e6 $reference 255e6] : [list $reference]}]
set mid_frequency [dict create]
foreach at $table_references {
    set found($at) 0
    set counts($at) {}
}
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set decks {}
    foreach at $table_references {
        set trial [expr {$found($at) | (1 << $bit)}]
        if {![dict exists $mid_frequency $trial] && ![dict exists $decks fit_b${trial}_mid]} {
            dict set decks fit_b${trial}_mid [fit_deck $trial mid $mid]
        }
    }
    if {[dict size $decks] > 0} {
        run_all $decks
    }
    foreach at $table_references {
        set trial [expr {$found($at) | (1 << $bit)}]
        if {![dict exists $mid_frequency $trial]} {
            set points($trial,mid) [fit_point $trial mid]
            dict set mid_frequency $trial [dict get $points($trial,mid) f]
        }
        if {[catch {
            set expected [calibration::search_count [dict get $mid_frequency $trial] $at]
            set keep [calibration::keep_bit [expr {round($expected)}]]
        } message]} {
            fail "band search: $message"
        }
        lappend counts($at) $expected
        if {$keep} {
            set found($at) $trial
        }
    }
}
set band $found($reference)
set search_counts $counts($reference)
set table_bands [lsort -integer -unique [lmap at $table_references {set found($at)}]]

# TUNING FITS
set decks [list lag_step [lag_deck $band lag_step 1] lag_flat [lag_deck $band lag_flat 0] force_low [force_deck 2 force_low] force_high [force_deck 3 force_high]]
if {$mode eq "model"} {
    foreach {select name} $force_taps {
        if {$select ni {2 3}} {
            lappend decks $name [force_deck $select $name]
        }
        lappend decks ${name}_load [force_deck $select ${name}_load $force_load]
    }
}
foreach used $table_bands {
    foreach {name level} $fit_levels {
        if {($used == $band || $name in $scaled_levels) && ![info exists points($used,$name)]} {
            lappend decks fit_b${used}_$name [fit_deck $used $name $level]
        }
    }
}
run_all $decks

# f(VCTRL) of a band about V_mid: a cubic over its fit points, or for another band of the table the
# first band's cubic offset and scaled through its three points
proc tuning_fit {used {shape ""}} {
    global fit_levels scaled_levels points mid
    set volts {}
    set hertz {}
    foreach {name level} $fit_levels {
        if {$shape ne "" && $name ni $scaled_levels} {
            continue
        }
        if {![info exists points($used,$name)]} {
            set points($used,$name) [fit_point $used $name]
        }
        lappend volts [dict get $points($used,$name) vctrl]
        lappend hertz [dict get $points($used,$name) f]
    }
    set sorted [lsort -real $volts]
    set xs [lmap v $volts {expr {$v - $mid}}]
    if {$shape eq ""} {
        if {[catch {loop::polyfit $xs $hertz 3} tuning]} {
            fail "band $used tuning: $tuning"
        }
    } else {
        if {[catch {loop::scaled_fit $shape $xs $hertz} scaled]} {
            fail "band $used tuning: $scaled"
        }
        lassign $scaled tuning worst
        set span [expr {[tcl::mathfunc::max {*}$hertz] - [tcl::mathfunc::min {*}$hertz]}]
        if {$worst > $span / 100} {
            fail "band $used tuning: the first band's shape misses a fit point by [format %.3g $worst] Hz"
        }
    }
    return [dict create tuning $tuning vlow [lindex $sorted 0] vhigh [lindex $sorted end]]
}

# lock voltage and local gain of a band's fit at an oscillator target
proc lock_point {used curve target} {
    global mid
    set tuning [dict get $curve tuning]
    if {[catch {loop::solve $tuning $mid $target [dict get $curve vlow] [dict get $curve vhigh]} vctrl]} {
        fail "band $used tuning: $vctrl"
    }
    set x [expr {$vctrl - $mid}]
    return [list $vctrl [expr {[lindex $tuning 1] + $x * (2 * [lindex $tuning 2] + 3 * [lindex $tuning 3] * $x)}]]
}

set curves($band) [tuning_fit $band]
foreach used $table_bands {
    if {$used != $band} {
        set curves($used) [tuning_fit $used [dict get $curves($band) tuning]]
    }
}
set tuning [dict get $curves($band) tuning]
set vlow [dict get $curves($band) vlow]
set vhigh [dict get $curves($band) vhigh]
lassign [lock_point $band $curves($band) $target] lock_vctrl kvco
set gain [expr {[loop::polyval $tuning [expr {$vhigh - $mid}]] - [loop::polyval $tuning [expr {$vlow - $mid}]]}]
if {$gain <= 0} {
    fail "band $band: frequency falls as VCTRL rises"
}

# TUNING LAG
if {[catch {
    foreach name {lag_step lag_flat} {
        set data [read_run $name]
        lassign [loop::cycle_frequencies [wave::window [wave::crossings [wave::column $data time] \
            [wave::column $data vd] 0 rise] $fit_from $lag_stop]] lag_times($name) lag_frequencies($name)
    }
    lassign [loop::moved_against $lag_times(lag_step) $lag_frequencies(lag_step) \
        $lag_times(lag_flat) $lag_frequencies(lag_flat)] lag_times_used lag_moved
} message]} {
    fail "tuning lag: $message"
}
if {[catch {loop::lag_fit $lag_times_used $lag_moved $lag_at $lag_first $lag_span} lag_fit]} {
    fail "tuning lag: $lag_fit"
}
lassign $lag_fit lag_direct lag_time
if {$lag_direct < 0 || $lag_direct > 1} {
    fail "tuning lag: direct share [format %.3f $lag_direct] is outside 0 to 1"
}

# TRIM AS CALIBRATION PICKS IT
foreach name {force_low force_high} {
    set forced($name) [forced_level $name]
}
set span_volts [expr {$forced(force_high) - $forced(force_low)}]
if {$span_volts <= 0} {
    fail "vforce: V_H [format %.4f $forced(force_high)] V is not above V_L [format %.4f $forced(force_low)] V"
}
set span_gain [expr {([loop::polyval $tuning [expr {$forced(force_high) - $mid}]] \
    - [loop::polyval $tuning [expr {$forced(force_low) - $mid}]]) / $span_volts}]
# The logic's gain count D from its half-cycle counts at V_L and V_H, each read as the nearest
# whole count, and its code.
proc trim_pick {curve at} {
    global forced mid
    if {[catch {
        set gain_counts {}
        foreach name {force_low force_high} {
            set expected [calibration::half_cycle_count [loop::polyval [dict get $curve tuning] [expr {$forced($name) - $mid}]] $at]
            lappend gain_counts [expr {round($expected)}]
        }
        set reading [calibration::gain_reading {*}$gain_counts]
        set code [calibration::trim_code $reading]
    } message]} {
        fail "trim: $message"
    }
    return [list $reading $code]
}
lassign [trim_pick $curves($band) $reference] gain_reading trim

# CAPACITANCE FITS
set decks {}
foreach level $cap_levels {
    foreach {part size} [list oscillator $cap_current loads $cap_load_current] {
        foreach current [list $size [expr {-$size}]] {
            lassign [cap_deck $part $band $level $current] name text
            lappend decks $name $text
        }
    }
}
run_all $decks

# divider delays from the stage edges at mid window
set data [dict get $points($band,mid) data]
set times [wave::column $data time]
proc edges_of {data times vector direction from} {
    global vdd
    return [wave::window [wave::crossings $times [wave::column $data $vector] [expr {$vdd / 2}] $direction] $from [lindex $times end]]
}
if {[catch {
    set tank [wave::crossings $times [wave::column $data vd] 0 both]
    set split [lmap p [wave::column $data v(xdiv.d2p)] n [wave::column $data v(xdiv.d2n)] {expr {$p - $n}}]
    set halves [wave::crossings $times $split 0 both]
    set from $fit_from
    # the CML latch is taken to switch within half an oscillator period of its clock edge
    set divider_delay [loop::chain_delay [list $tank $halves \
        [edges_of $data $times v(xdiv.c2) rise $from] \
        [edges_of $data $times v(xdiv.q4) rise $from] \
        [edges_of $data $times v(xdiv.q8) rise $from] \
        [edges_of $data $times v(fb) rise $from]]]
    # PRE toggles once in a fit run, so either of its edges serves
    set prescaler_delay [expr {[loop::chain_delay [list [edges_of $data $times v(fb) rise 0] \
        [edges_of $data $times v(xpre.q2) rise 0]]] + [loop::chain_delay [list \
        [edges_of $data $times v(xpre.q2) rise 0] [edges_of $data $times v(pre) both 0]]]}]
} message]} {
    fail "divider delay: $message"
}
if {$divider_delay > $period / 2 || $prescaler_delay > $period / 4} {
    fail "divider delays of [format %.3g $divider_delay] and [format %.3g $prescaler_delay] s are not single edges"
}

# Spread between the +I and -I runs of one part at one level, in windows centred at times.
proc part_spreads {part level times} {
    global cap_window
    set name [format %.3f $level]
    set up [read_run cap_${part}_${name}_up]
    set down [read_run cap_${part}_${name}_down]
    set spread {}
    if {[catch {
        foreach at $times {
            set from [expr {$at - $cap_window / 2}]
            set to [expr {$at + $cap_window / 2}]
            lappend spread [expr {[loop::mean [wave::column $up time] [wave::column $up v(vctrl)] $from $to] \
                - [loop::mean [wave::column $down time] [wave::column $down v(vctrl)] $from $to]}]
        }
    } message]} {
        fail "control capacitance of the $part at $level V: $message"
    }
    return $spread
}

# The capacitance of one part at one level from its paired runs: the spread between the +I and
# -I runs grows by 2 I (last - first) / C between the two windows.
proc part_capacitance {part level current} {
    global cap_first cap_last
    set spread [part_spreads $part $level [list $cap_first $cap_last]]
    if {[catch {loop::spread_capacitance {*}$spread $current [expr {$cap_last - $cap_first}]} capacitance]} {
        fail "control capacitance of the $part at $level V: $capacitance"
    }
    return $capacitance
}
set capacitance {}
set load_capacitance {}
foreach level $cap_levels {
    set loads [part_capacitance loads $level $cap_load_current]
    lappend load_capacitance $loads
    lappend capacitance [expr {[part_capacitance oscillator $level $cap_current] + $loads}]
}
set cap_fit [loop::polyfit [lmap v $cap_levels {expr {$v - $mid}}] $capacitance 2]

# The oscillator's share read once a nanosecond from the step on: the part VCTRL sees at once
# (with the pump and vforce) and the part behind the slices' lag, each as a quadratic in VCTRL
set ages {}
for {set age $cap_window} {$cap_step_at + $age <= $cap_last + 1e-15} {set age [expr {$age + $cap_window}]} {
    lappend ages $age
}
set fast_capacitance {}
set slow_capacitance {}
foreach level $cap_levels loads $load_capacitance {
    set spreads [part_spreads oscillator $level [lmap age $ages {expr {$cap_step_at + $age}}]]
    if {[catch {loop::slice_fit $ages $spreads $cap_current $lag_time} split]} {
        fail "control capacitance of the oscillator at $level V: $split"
    }
    lappend fast_capacitance [expr {[dict get $split high] + $loads}]
    lappend slow_capacitance [dict get $split slow]
}
set fast_fit [loop::polyfit [lmap v $cap_levels {expr {$v - $mid}}] $fast_capacitance 2]
set slow_fit [loop::polyfit [lmap v $cap_levels {expr {$v - $mid}}] $slow_capacitance 2]

set lock_capacitance [loop::polyval $cap_fit [expr {$lock_vctrl - $mid}]]
if {$lock_capacitance <= 0} {
    fail "control capacitance at the lock voltage is [format %.3g $lock_capacitance] F"
}

# PUMP AND DETECTOR
# One pump run's fits, one a span of spans: up and down gains, lead and lag errors and the settled
# error and charge from loop::pump_fit. The reset delay is the late pulse's width in the last two
# cycles of the first span's lead and lag.
proc pump_read {name spans} {
    global pump_settle pump_cycles pump_start pump_release period
    set data [read_run $name]
    set times [wave::column $data time]
    set current [wave::column $data i(vpump)]
    set last [expr {[llength [pump_offsets 0.0 $spans]] - 1}]
    set lead_from $pump_settle
    set lag_from [expr {$pump_settle + 2 * $pump_cycles}]
    set wide [list [expr {$lead_from + $pump_cycles - 2}] [expr {$lead_from + $pump_cycles - 1}] \
        [expr {$lag_from + $pump_cycles - 2}] [expr {$lag_from + $pump_cycles - 1}]]
    if {[catch {
        set ref_edges [edges_of $data $times v(refd) rise 0]
        set fb_edges [edges_of $data $times v(fbd) rise 0]
        set widths {}
        # the cycles while VCTRL is held are not read; refbuf drops the first edge at start-up
        set cycles [loop::pump_cycles $times $current $ref_edges $fb_edges $pump_start $period $pump_release $last]
        dict for {k cycle} $cycles {
            set errors($k) [dict get $cycle error]
            set charges($k) [dict get $cycle charge]
            if {$k in $wide} {
                set short [expr {$k < $lag_from ? "v(dn)" : "v(up)"}]
                set rise [loop::earliest_from [edges_of $data $times $short rise 0] \
                    [expr {min([dict get $cycle ref], [dict get $cycle fb])}]]
                set fall [loop::earliest_from [edges_of $data $times $short fall 0] $rise]
                lappend widths [expr {$fall - $rise}]
            }
        }
        # Every cycle of a lead or lag counts, the first ones too, since the dummy node still moves
        # there as it does after the loop's step.
        set fits {}
        foreach offset $spans {
            lappend fits [loop::pump_fit [array get errors] [array get charges] $lead_from $lag_from $pump_cycles]
            incr lead_from [expr {4 * $pump_cycles}]
            incr lag_from [expr {4 * $pump_cycles}]
        }
    } message]} {
        fail "$name: $message"
    }
    foreach offset $spans gain $fits {
        set lead_error [dict get $gain lead_error]
        set lag_error [dict get $gain lag_error]
        if {$lead_error < $offset / 2 || $lag_error < $offset / 2 || [dict get $gain up] <= 0 || [dict get $gain down] <= 0} {
            fail "$name: up [format %.3g [dict get $gain up]] A and down [format %.3g [dict get $gain down]] A for errors of [format %.3g $lead_error] and [format %.3g $lag_error] s at offsets of $offset s"
        }
    }
    set reset_delay [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]
    if {[llength $widths] != 4 || $reset_delay <= 0} {
        fail "$name: reset delay [format %.3g $reset_delay] s from [llength $widths] pulses"
    }
    return [dict create spans $fits reset_delay $reset_delay]
}

proc pump_lock {fit} {
    return [loop::lock_error {*}[lmap key {settled_error settled_charge up down} {dict get $fit $key}]]
}

# The pump at each code of cases, a dict of the code to its lock voltage and the capacitance there,
# the loop's own code first. That code's first run is centred on FB at REF and finds the error where
# the charge per cycle crosses zero; every code's second run is centred there (the codes' lock errors
# lay within 2 ps of each other at tt, ss and ff, model bench, 2026-12-26), and the first code's
# reads the far spans too. Returns a dict of the code to the gains at lock (up, down), the reset
# delay, the centre and the code's own lock error, and at the first code the far gains (up_far,
# down_far) and the knees (up_knee, down_knee); loop_pump scales the far gains to other codes.
# The transistor loop's pre-run needs no pump fit, so it runs beside the first run.
proc pump_at_lock {cases {beside {}}} {
    global pump_offset pump_far_offsets
    set first [lindex [dict keys $cases] 0]
    run_all [list {*}$beside pump_find_$first [pump_deck pump_find_$first {*}[dict get $cases $first] $first 0.0 [list $pump_offset]]]
    set found [lindex [dict get [pump_read pump_find_$first [list $pump_offset]] spans] 0]
    set centre [expr {[pump_lock $found] - [dict get $found settled_error]}]
    set decks {}
    dict for {code case} $cases {
        set spans($code) [expr {$code == $first ? [list $pump_offset {*}$pump_far_offsets] : [list $pump_offset]}]
        lappend decks pump_lock_$code [pump_deck pump_lock_$code {*}$case $code $centre $spans($code)]
    }
    run_all $decks
    set fits {}
    dict for {code case} $cases {
        set read [pump_read pump_lock_$code $spans($code)]
        lassign [dict get $read spans] near far_first far_second
        set lock [pump_lock $near]
        if {abs($lock - [dict get $near settled_error]) > $pump_offset / 2} {
            fail "pump at code $code: the run centred at lock settled [format %.3g [dict get $near settled_error]] s, lock is at [format %.3g $lock] s"
        }
        set fit [dict create up [dict get $near up] down [dict get $near down] reset_delay [dict get $read reset_delay] \
            centre $centre lock_error $lock]
        if {$code == $first} {
            foreach side {up down} error {lead_error lag_error} {
                if {[catch {loop::pump_knee [dict get $near $side] [dict get $far_first $side] [dict get $far_first $error] \
                        [dict get $far_second $side] [dict get $far_second $error]} knee]} {
                    fail "pump at code $code, $side: $knee"
                }
                dict set fit ${side}_far [lindex $knee 0]
                dict set fit ${side}_knee [lindex $knee 1]
            }
        }
        dict set fits $code $fit
    }
    return $fits
}

# The codes calibration picks: the loop's own (its reference's) first, and in the model bench each
# reference's of the trim table, each fitted at the lock voltage of the first reference that uses it.
set pump_cases [dict create $trim [list $lock_vctrl $lock_capacitance]]
if {$mode eq "model"} {
    foreach at $table_references {
        lassign [trim_pick $curves($found($at)) $at] table_gain($at) table_code($at)
        if {![dict exists $pump_cases $table_code($at)]} {
            lassign [lock_point $found($at) $curves($found($at)) [expr {$ratio * $at}]] at_vctrl
            set at_capacitance [loop::polyval $cap_fit [expr {$at_vctrl - $mid}]]
            if {$at_capacitance <= 0} {
                fail "control capacitance at [format %.4f $at_vctrl] V is [format %.3g $at_capacitance] F"
            }
            dict set pump_cases $table_code($at) [list $at_vctrl $at_capacitance]
        }
    }
}
set pre_stop [expr {$enable_after + 2 * $period}]
set loop_vectors {v(xpll.tp) v(xpll.tn) v(xpll.vctrl) v(xpll.refi) v(xpll.fbi) v(ref) i(vdd)}
set beside {}
if {$mode eq "loop"} {
    set text [loop_deck "loop pre-run, pump off" $band 0 0 [reference_wave $reference_delay] "v(xpll.vctrl)=$lock_vctrl"]
    append text [control $pre_stop $loop_vectors prerun]
    lappend beside prerun $text
}
set pump_fits [pump_at_lock $pump_cases $beside]
set reset_delay [dict get $pump_fits $trim reset_delay]

set fit [dict create f0 [lindex $tuning 0] f1 [lindex $tuning 1] f2 [lindex $tuning 2] f3 [lindex $tuning 3] \
    vcenter $mid vlow $vlow vhigh $vhigh c0 [lindex $fast_fit 0] c1 [lindex $fast_fit 1] c2 [lindex $fast_fit 2] \
    s0 [lindex $slow_fit 0] s1 [lindex $slow_fit 1] s2 [lindex $slow_fit 2] \
    divider_delay $divider_delay prescaler_delay $prescaler_delay lag_direct $lag_direct lag_time $lag_time reset_delay $reset_delay]
foreach {key name} {pump_up up pump_down down pump_up_far up_far pump_down_far down_far pump_up_knee up_knee pump_down_knee down_knee} {
    dict set fit $key [dict get $pump_fits $trim $name]
}

# TRIM TABLE
# Pump gains per code as the loop sees it (up, down, up far and down far), each scaled by the nominal
# table from a fitted code: the gains at lock from the nearest code fitted at lock (the lower of two),
# the far gains from the loop's own code, the one whose far spans were read.
proc loop_pump {code} {
    global pump_fits trim
    set nearest ""
    foreach fitted [lsort -integer [dict keys $pump_fits]] {
        if {$nearest eq "" || abs($fitted - $code) < abs($nearest - $code)} {
            set nearest $fitted
        }
    }
    set gains {}
    foreach {name from} [list up $nearest down $nearest up_far $trim down_far $trim] {
        lappend gains [expr {[calibration::pump_current $code] / [calibration::pump_current $from] \
            * [dict get $pump_fits $from $name]}]
    }
    return $gains
}

# The loop of a band and code locked at a reference, as the margin script reads it.
proc margin_case {name used at code} {
    global curves fast_fit slow_fit mid ratio fit filter_rc
    lassign [lock_point $used $curves($used) [expr {$ratio * $at}]] vctrl gain
    lassign [loop_pump $code] up down
    set x [expr {$vctrl - $mid}]
    set loop [dict merge $fit [dict create kvco $gain pump_up $up pump_down $down \
        vctrl_cap [loop::polyval $fast_fit $x] slice_cap [loop::polyval $slow_fit $x]]]
    if {[dict get $loop vctrl_cap] <= 0 || [dict get $loop slice_cap] < 0} {
        fail "margin $name: control capacitance [format %.3g [dict get $loop vctrl_cap]] F at once, [format %.3g [dict get $loop slice_cap]] F behind the slices"
    }
    if {[catch {noise::loop_json $at $ratio $loop {*}$filter_rc} json]} {
        fail "margin $name: $json"
    }
    return [list $vctrl $gain $loop "{\"name\": \"$name\", \"loop\": $json}"]
}

proc margins {cases {file margins.json}} {
    global folder root
    set path [file join $folder $file]
    set f [open $path w]
    puts $f "{\"cases\": \[[join $cases ",\n"]\]}"
    close $f
    if {[catch {exec python3 [file join $root model jitter_budget.py] --margins $path 2>@1} output]} {
        fail "margins: $output"
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\S+)\.(crossover_mhz|phase_margin_deg) = (\S+)$} $line -> name what value] || ![string is double -strict $value]} {
            fail "margins: unread line '$line'"
        }
        dict set result $name $what $value
    }
    return $result
}

proc print_table {} {
    global table_references found table_gain table_code table_vctrl table_kvco table_loop table_margins trim fit
    global trim_step_limit trim_spare bandwidth_target
    lassign $::filter_rc resistance c1 c2
    puts [format "fit_filter_r_kohm = %.3f" [expr {$resistance / 1e3}]]
    puts [format "fit_filter_c1_pf = %.2f" [expr {$c1 * 1e12}]]
    puts [format "fit_filter_c2_pf = %.3f" [expr {$c2 * 1e12}]]
    puts [format "trim_pump_share = %.3f" [expr {([dict get $fit pump_up] + [dict get $fit pump_down]) / 2 / [calibration::pump_current $trim]}]]
    for {set code 0} {$code < 16} {incr code} {
        lassign [loop_pump $code] up down
        puts [format "trim_current_ua_%02d = %.1f" $code [expr {($up + $down) / 2 * 1e6}]]
        puts [format "trim_step_pct_%02d = %.2f" $code [calibration::trim_step_pct $code]]
    }
    set crossings {}
    set margins {}
    set deviations {}
    set codes {}
    foreach at $table_references {
        set name r[expr {round($at / 1e6)}]
        set loop $table_loop($at)
        set crossing [dict get $table_margins $name crossover_mhz]
        set margin [dict get $table_margins $name phase_margin_deg]
        set reset [dict get $table_margins ${name}_reset crossover_mhz]
        lappend crossings $crossing
        lappend margins $margin
        lappend deviations [expr {abs($reset - $bandwidth_target) / $bandwidth_target * 100}]
        lappend codes $table_code($at)
        puts "${name}_band = $found($at)"
        puts "${name}_gain_count = $table_gain($at)"
        puts "${name}_trim_code = $table_code($at)"
        puts [format "${name}_lock_vctrl_v = %.4f" $table_vctrl($at)]
        puts [format "${name}_kvco_mhz_v = %.1f" [expr {$table_kvco($at) / 1e6}]]
        puts [format "${name}_pump_ua = %.1f" [expr {([dict get $loop pump_up] + [dict get $loop pump_down]) / 2 * 1e6}]]
        puts [format "${name}_vctrl_cap_ff = %.1f" [expr {[dict get $loop vctrl_cap] * 1e15}]]
        puts [format "${name}_slice_cap_ff = %.1f" [expr {[dict get $loop slice_cap] * 1e15}]]
        set curve [dict get $::curves($found($at)) tuning]
        set span [expr {([loop::polyval $curve [expr {$::forced(force_high) - $::mid}]] \
            - [loop::polyval $curve [expr {$::forced(force_low) - $::mid}]]) / ($::forced(force_high) - $::forced(force_low))}]
        puts [format "${name}_kvco_over_span = %.3f" [expr {$table_kvco($at) / $span}]]
        puts [format "${name}_trim_product_pct = %.1f" [expr {([calibration::pump_current $table_code($at)] / $calibration::pump_unit \
            * $table_gain($at) / $calibration::trim_target - 1) * 100}]]
        puts [format "${name}_fc_mhz = %.3f" $crossing]
        puts [format "${name}_pm_deg = %.2f" $margin]
        puts [format "${name}_fc_reset_mhz = %.3f" $reset]
        puts [format "${name}_pm_reset_deg = %.2f" [dict get $table_margins ${name}_reset phase_margin_deg]]
    }
    set low [tcl::mathfunc::min {*}$crossings]
    set high [tcl::mathfunc::max {*}$crossings]
    lassign [calibration::table_check $codes $trim_step_limit $trim_spare] worst fewest ok
    puts [format "bw_min_mhz = %.3f" $low]
    puts [format "bw_max_mhz = %.3f" $high]
    puts [format "bw_spread_pct = %.1f" [expr {($high - $low) / $high * 100}]]
    puts [format "pm_min_deg = %.2f" [tcl::mathfunc::min {*}$margins]]
    puts [format "bw_spread_untrimmed_pct = %.1f" [tcl::mathfunc::max {*}$deviations]]
    puts [format "trim_step_max_pct = %.2f" $worst]
    puts "trim_spare_codes = $fewest"
    puts "trim_table_ok = $ok"
}

proc print_fit {} {
    global band trim lock_vctrl kvco fit capacitance mid_frequency forced span_gain search_counts gain_reading load_capacitance
    global fast_fit slow_fit mid
    puts "band = $band"
    puts "trim_code = $trim"
    puts [format "fit_amplitude_preset_v = %.4f" $::amplitude_preset]
    foreach count $search_counts step {1 2 3 4} {
        puts [format "search_count_%d = %.2f" $step $count]
    }
    puts "gain_count = $gain_reading"
    puts [format "fit_v_low_v = %.4f" $forced(force_low)]
    puts [format "fit_v_high_v = %.4f" $forced(force_high)]
    puts [format "fit_span_gain_mhz_v = %.1f" [expr {$span_gain / 1e6}]]
    puts [format "fit_band_mid_ghz = %.5f" [expr {[dict get $mid_frequency $band] / 1e9}]]
    puts [format "fit_lock_vctrl_v = %.4f" $lock_vctrl]
    puts [format "fit_kvco_mhz_v = %.1f" [expr {$kvco / 1e6}]]
    puts [format "fit_vctrl_cap_ff = %.1f" [expr {$::lock_capacitance * 1e15}]]
    puts [format "fit_vctrl_load_cap_mid_ff = %.1f" [expr {[lindex $load_capacitance 1] * 1e15}]]
    puts [format "fit_vctrl_fast_cap_ff = %.1f" [expr {[loop::polyval $fast_fit [expr {$lock_vctrl - $mid}]] * 1e15}]]
    puts [format "fit_vctrl_slice_cap_ff = %.1f" [expr {[loop::polyval $slow_fit [expr {$lock_vctrl - $mid}]] * 1e15}]]
    puts [format "fit_lag_direct = %.3f" [dict get $fit lag_direct]]
    puts [format "fit_lag_ns = %.2f" [expr {[dict get $fit lag_time] * 1e9}]]
    puts [format "fit_divider_delay_ps = %.1f" [expr {[dict get $fit divider_delay] * 1e12}]]
    puts [format "fit_prescaler_delay_ps = %.1f" [expr {[dict get $fit prescaler_delay] * 1e12}]]
    puts [format "fit_pump_up_ua = %.1f" [expr {[dict get $fit pump_up] * 1e6}]]
    puts [format "fit_pump_down_ua = %.1f" [expr {[dict get $fit pump_down] * 1e6}]]
    puts [format "fit_reset_delay_ps = %.1f" [expr {[dict get $fit reset_delay] * 1e12}]]
    # each fitted code's gains at lock, and at the loop's code its far gains and knees, the error at
    # the detector's pins where its charge per cycle crosses zero, and the FB offset its lock run was
    # centred on
    dict for {code pump} $::pump_fits {
        set name [format "pump_code_%02d" $code]
        foreach side {up down} {
            puts [format "${name}_${side}_ua = %.1f" [expr {[dict get $pump $side] * 1e6}]]
            if {[dict exists $pump ${side}_far]} {
                puts [format "${name}_${side}_far_ua = %.1f" [expr {[dict get $pump ${side}_far] * 1e6}]]
                puts [format "${name}_${side}_knee_ps = %.1f" [expr {[dict get $pump ${side}_knee] * 1e12}]]
            }
        }
        puts [format "${name}_lock_error_ps = %.2f" [expr {[dict get $pump lock_error] * 1e12}]]
        puts [format "${name}_centre_ps = %.2f" [expr {[dict get $pump centre] * 1e12}]]
    }
}

# MODEL SETTLING
if {$mode eq "model"} {
    set setup [dict create corner $::env(SIGNOFF_CORNER) header $header netlist $netlist root $root \
        folder $folder vdd $vdd band $band trim $trim vctrl $lock_vctrl step_max $kick_step \
        reference $reference edge $edge ratio $ratio kicks $kicks kick_first $kick_first \
        kick_charge $kick_charge kick_width $kick_width bias_points $bias_points node_load $node_load \
        temperature [noise::header_temperature $header] receivers 2 start $block_dividers \
        tank_start [vco::start_ic $working] preset $amplitude_preset]
    if {[catch {lrange [noise::filter_fit $setup "dec 1 1e3 1e4"] 1 end} filter_rc]} {
        fail "filter: $filter_rc"
    }
    dict set run_cpu filter_rc [dict get $::noise::cpu filter]

    # Every reference of the table at its own band and code, then at the reset code.
    set cases {}
    foreach at $table_references {
        set name r[expr {round($at / 1e6)}]
        lassign [margin_case $name $found($at) $at $table_code($at)] table_vctrl($at) table_kvco($at) table_loop($at) text
        lappend cases $text
        lappend cases [lindex [margin_case ${name}_reset $found($at) $at $reset_trim] 3]
    }
    set table_margins [margins $cases]
    # Gear: with the trapezoidal rule this run stalled at one time point at ss without end, for one set
    # of fits that a change in the 13th digit of any parameter cleared
    run_model settle [list "model settling from band $band, trim $trim, V_mid" $fit $mid $model_error \
        $reference_delay $settle_stop $settle_sample settle $reference] gear
    set data [read_run settle]
    set times [wave::column $data time]
    set errors [lmap v [wave::column $data v(perr)] {expr {$v * 1e-9}}]
    if {abs([lindex $errors 0] - $model_error) > 1e-12} {
        fail "settle: the model started [format %.4g [lindex $errors 0]] s from REF, not $model_error s"
    }
    lassign [loop::settle_time $times $errors $settle_tolerance $settle_final] settle final
    if {$settle > $settle_stop - $settle_final} {
        fail "settle: the phase error never stayed within [expr {$settle_tolerance * 1e12}] ps"
    }

    # COLD STARTS
    # Each reference of the table from reset release, with the RTL in the loop: the calibration run at
    # cold_step until the logic enables the pump, then the acquisition run at the model's step from
    # the state there (VCTRL, the phase error wrapped into one period, and REF's phase), with the band
    # and code the logic chose held and the pump on. The lock time is the two together.
    set vvp [file join $folder pll_ctrl.vvp]
    if {[catch {exec iverilog -g2012 -s pll_ctrl -o $vvp {*}[lsort [glob [file join $root rtl *.sv]]] 2>@1} message]} {
        fail "iverilog: $message"
    }
    set taps [vforce_taps]
    set decks {}
    foreach at $table_references {
        set name cold_r[expr {round($at / 1e6)}]
        lappend decks $name [cold_deck "model cold start at $at Hz, logic in the loop" $at $vvp $taps $name]
    }
    run_all $decks
    set lock_times {}
    foreach at $table_references {
        set name r[expr {round($at / 1e6)}]
        set data [read_run cold_$name]
        set times [wave::column $data time]
        if {[catch {
            set handover [loop::cold_handover $times [wave::column $data v(cpa)] [wave::column $data v(vctrl)] \
                [wave::column $data v(perr)] $cold_first [expr {1.0 / $at}]]
            set searched [record_codes $data {{b3 b2 b1 b0}} $cold_release [dict get $handover time]]
            set visited [lsort -integer -unique [lmap point $searched {lindex $point 1}]]
            lassign [lindex [record_codes $data {{b3 b2 b1 b0} {t3 t2 t1 t0} err} [dict get $handover time] Inf] 0] \
                -> chosen code flagged
            if {$chosen eq ""} {
                error "no record after the hand-over"
            }
        } message]} {
            fail "cold start at $name: $message"
        }
        foreach used $visited {
            if {![dict exists $mid_frequency $used]} {
                fail "cold start at $name: the logic tried band $used, which the band search's fits did not run"
            }
        }
        # Where the logic's count at the last step fell on the other side of the rule's expected count,
        # the band it chose is fitted now, as the trim table's other bands are.
        if {![info exists curves($chosen)]} {
            set decks {}
            foreach {level_name level} $fit_levels {
                if {$level_name in $scaled_levels && ![info exists points($chosen,$level_name)]} {
                    lappend decks fit_b${chosen}_$level_name [fit_deck $chosen $level_name $level]
                }
            }
            run_all $decks
            set curves($chosen) [tuning_fit $chosen [dict get $curves($band) tuning]]
        }
        lassign [loop_pump $code] up down up_far down_far
        set acquire_fit [dict merge [band_fit $chosen] [dict create pump_up $up pump_down $down \
            pump_up_far $up_far pump_down_far $down_far]]
        run_model acquire_$name [list "model acquisition at $at Hz after the cold start's calibration" $acquire_fit \
            [dict get $handover vctrl] [dict get $handover error] [dict get $handover first] $acquire_stop \
            $settle_sample acquire_$name $at]
        set acquired [read_run acquire_$name]
        lassign [loop::settle_time [wave::column $acquired time] [lmap v [wave::column $acquired v(perr)] {expr {$v * 1e-9}}] \
            $settle_tolerance $settle_final] acquire acquire_final
        if {$acquire > $acquire_stop - $settle_final} {
            fail "cold start at $name: the phase error never stayed within [expr {$settle_tolerance * 1e12}] ps"
        }
        set cold_choice [list $chosen $code]
        cold_table $name $data $acquired [dict get $handover time] [expr {1.0 / $at}]
        set calibrate [expr {[dict get $handover time] - $cold_release}]
        set cold($at) [dict create band $chosen code $code error $flagged tried [join $visited ,] calibrate $calibrate \
            acquire $acquire start_error [dict get $handover error] lock [expr {$calibrate + $acquire}]]
        lappend lock_times [expr {$calibrate + $acquire}]
    }

    # The loop as the logic leaves it: f_c and phase margin at the band and code the RTL chose, which
    # may differ from the rule's by one count of the search or the gain (printed, no row reads them)
    set cases {}
    foreach at $table_references {
        lappend cases [lindex [margin_case cold_r[expr {round($at / 1e6)}] [dict get $cold($at) band] $at \
            [dict get $cold($at) code]] 3]
    }
    set cold_margins [margins $cases cold_margins.json]

    # JITTER ESTIMATE
    if {[catch {noise::jitter_inputs $setup $table_loop($reference)} json]} {
        fail "jitter: $json"
    }
    dict for {name seconds} $::noise::cpu {
        dict set run_cpu noise_$name $seconds
    }
    set input [file join $folder jitter_input.json]
    set f [open $input w]
    puts $f $json
    close $f
    if {[catch {exec python3 [file join $root model jitter_budget.py] --table [file join $folder phase_noise.txt] $input 2>@1} budget]} {
        fail "jitter: $budget"
    }
    if {![regexp -line {^jitter_estimate_ps = (\S+)$} $budget -> jitter] || ![string is double -strict $jitter]} {
        fail "jitter: no total in the budget's output"
    }

    print_fit
    print_table
    puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
    puts [format "settle_final_error_ps = %.2f" [expr {$final * 1e12}]]
    puts [format "cold_calibration_step_ps = %.0f" [expr {$cold_step * 1e12}]]
    puts [format "cold_acquisition_step_ps = %.0f" [expr {[lindex $model_steps 0] * 1e12}]]
    foreach at $table_references {
        set name r[expr {round($at / 1e6)}]
        puts "cold_${name}_bands_tried = [dict get $cold($at) tried]"
        puts "cold_${name}_band = [dict get $cold($at) band]"
        puts "cold_${name}_trim_code = [dict get $cold($at) code]"
        puts "cold_${name}_error = [dict get $cold($at) error]"
        puts [format "cold_${name}_start_error_ps = %.1f" [expr {[dict get $cold($at) start_error] * 1e12}]]
        puts [format "cold_${name}_calibration_us = %.3f" [expr {[dict get $cold($at) calibrate] * 1e6}]]
        puts [format "cold_${name}_acquisition_us = %.3f" [expr {[dict get $cold($at) acquire] * 1e6}]]
        puts [format "cold_${name}_lock_us = %.3f" [expr {[dict get $cold($at) lock] * 1e6}]]
        puts [format "cold_${name}_fc_mhz = %.3f" [dict get $cold_margins cold_$name crossover_mhz]]
        puts [format "cold_${name}_pm_deg = %.2f" [dict get $cold_margins cold_$name phase_margin_deg]]
    }
    puts [format "lock_us = %.3f" [expr {[tcl::mathfunc::max {*}$lock_times] * 1e6}]]
    puts [string trim $budget]
    puts "jitter_ps = $jitter"
    print_run_cpu
    puts [format "cpu_s = %.1f" [cpu_seconds]]
    exit 0
}

# TRANSISTOR LOOP
# The pre-run holds the pump off and reads the free-running frequency at the fitted lock voltage
# once the oscillator has settled; the fits read it earlier, so the loop would start off lock.
set data [read_run prerun]
set times [wave::column $data time]
set ref_edges [edges_of $data $times v(xpll.refi) rise 0]
set source_edges [edges_of $data $times v(ref) rise 0]
set fb_edges [edges_of $data $times v(xpll.fbi) rise 0]
set fb_first [loop::earliest_from $fb_edges [expr {$enable_after + $period / 2}]]
set buffer_delay [expr {[lindex $ref_edges end] - [lindex $source_edges end]}]
if {$fb_first eq "" || $buffer_delay < 0 || $buffer_delay > $period / 2} {
    fail "pre-run: no FB edge after [expr {$enable_after * 1e9}] ns, or no REF edge through refbuf"
}
set tank_edges [wave::crossings $times [wave::column $data vd] 0 rise]
set free_from [expr {$enable_after - $free_span}]
set free_frequency [wave::frequency [wave::window $tank_edges $free_from $enable_after]]
set free_vctrl [loop::mean $times [wave::column $data v(xpll.vctrl)] $free_from $enable_after]
# VCTRL itself moves in the pre-run as the tank starts, so the preset is corrected, not VCTRL
if {[catch {loop::start_vctrl $lock_vctrl $free_frequency $target $kvco} start_vctrl]} {
    fail "pre-run: $start_vctrl"
}

# Step and twin: the same deck from the corrected voltage, REF on the FB edge until the step,
# then leading by the preset step in one and not in the other. Their difference is the loop's
# own response, free of what the twin does by itself.
set delay [expr {fmod($fb_first - $buffer_delay, $period)}]
set enable_at [expr {$fb_first - $period / 2}]
set step_edge [expr {$fb_first + $lock_cycles * $period}]
set shift_at [expr {$step_edge - $buffer_delay - $period / 4}]
set main_stop [expr {$step_edge + $loop_cycles * $period}]
set ic "v(xpll.vctrl)=$start_vctrl"
set step_text [loop_deck "loop step of $preset s from lock" $band 0 [enable_wave $enable_at] \
    [reference_wave $delay $shift_at $preset] $ic]
append step_text [control $main_stop $loop_vectors step]
set twin_text [loop_deck "loop twin of the step run, no step" $band 0 [enable_wave $enable_at] \
    [reference_wave $delay] $ic]
append twin_text [control $main_stop $loop_vectors twin]
run_all [list step $step_text twin $twin_text]

proc detector_errors {name} {
    global step_edge period main_stop loop_cycles
    set data [read_run $name]
    set times [wave::column $data time]
    set ref_edges [wave::window [edges_of $data $times v(xpll.refi) rise 0] [expr {$step_edge - $period / 2}] $main_stop]
    if {[catch {loop::cycle_errors $ref_edges [edges_of $data $times v(xpll.fbi) rise 0] $period $loop_cycles} pairs]} {
        fail "$name: $pairs"
    }
    return [list $data $times $ref_edges $pairs]
}

lassign [detector_errors twin] data times ref_edges pairs
set twin_errors [lmap pair $pairs {lindex $pair 1}]
lassign [detector_errors step] data times ref_edges pairs
set step_errors [lmap pair $pairs {lindex $pair 1}]
set cycle_times [lmap pair $pairs {lindex $pair 0}]
if {[catch {loop::response $step_errors $twin_errors} loop_errors]} {
    fail "step against twin: $loop_errors"
}
set start_error [lindex $loop_errors 0]

set vctrl [wave::column $data v(xpll.vctrl)]
set tank_edges [wave::crossings $times [wave::column $data vd] 0 rise]
set last_from [lindex $cycle_times [expr {$loop_cycles - 1 - $ratio_cycles}]]
set last_to [lindex $cycle_times end]
if {[catch {
    set ratio_ppm [loop::ratio_ppm $tank_edges [wave::window $ref_edges $last_from $last_to] $ratio $last_from $last_to]
    set power [expr {-$vdd * [loop::mean $times [wave::column $data i(vdd)] $last_from $last_to]}]
    set rise [expr {[loop::value_at $times $vctrl [expr {[lindex $cycle_times $first_cycles] - 0.1e-9}]] \
        - [loop::value_at $times $vctrl [expr {[lindex $cycle_times 0] - 0.1e-9}]]}]
    set correction_ok [loop::correction_ok $rise $kvco $start_error]
} message]} {
    fail "step: $message"
}

# same step in the model, from its own lock voltage
set first [expr {$period / 2}]
set model_stop [expr {$first + $loop_cycles * $period}]
run_model model_step [list "model step of $preset s from lock" $fit $lock_vctrl $start_error \
    $first $model_stop 0 model_step $reference]
set data [read_run model_step]
set times [wave::column $data time]
if {[catch {loop::cycle_errors [edges_of $data $times v(ref) rise 0] [edges_of $data $times v(fb) rise 0] \
        $period $loop_cycles} model_pairs]} {
    fail "model step: $model_pairs"
}
set model_errors [lmap pair $model_pairs {lindex $pair 1}]
set agreement [loop::agreement_pct $loop_errors $model_errors $preset]

set table [open [file join $folder step_errors.csv] w]
puts $table "cycle,step_ps,twin_ps,response_ps,model_ps"
set k 0
foreach a $step_errors b $twin_errors c $loop_errors d $model_errors {
    puts $table [format "%d,%.2f,%.2f,%.2f,%.2f" [incr k] [expr {$a * 1e12}] [expr {$b * 1e12}] [expr {$c * 1e12}] [expr {$d * 1e12}]]
}
close $table

print_fit
puts [format "free_running_error_ppm = %.0f" [expr {($free_frequency / $target - 1) * 1e6}]]
puts [format "free_running_vctrl_v = %.4f" $free_vctrl]
puts [format "start_vctrl_v = %.4f" $start_vctrl]
puts [format "twin_first_ps = %.1f" [expr {[lindex $twin_errors 0] * 1e12}]]
puts [format "twin_drift_ps = %.1f" [expr {([lindex $twin_errors end] - [lindex $twin_errors 0]) * 1e12}]]
puts [format "start_error_ps = %.1f" [expr {$start_error * 1e12}]]
puts [format "decay_%d_pct = %.1f" $decay_cycles [expr {100 * [lindex $loop_errors $decay_cycles-1] / $start_error}]]
puts [format "model_decay_%d_pct = %.1f" $decay_cycles [expr {100 * [lindex $model_errors $decay_cycles-1] / [lindex $model_errors 0]}]]
puts [format "ratio_ppm = %.1f" $ratio_ppm]
# The step run's drift over the ratio's cycles splits into the twin's and the response's
if {[catch {loop::drift_parts $step_errors $twin_errors $model_errors $ratio_cycles $period} drift]} {
    fail "drift: $drift"
}
foreach name {step twin response model} {
    puts [format "last_slope_${name}_ps = %.2f" [expr {1e12 * [dict get $drift $name slope]}]]
    puts [format "last_drift_${name}_ppm = %.1f" [dict get $drift $name ppm]]
}
puts [format "residual_step_run_pct = %.1f" [expr {100 * abs([lindex $step_errors end]) / $preset}]]
puts [format "residual_pct = %.1f" [expr {100 * abs([lindex $loop_errors end]) / $preset}]]
puts "correction_ok = $correction_ok"
puts [format "agreement_pct = %.1f" $agreement]
puts [format "power_mw = %.2f" [expr {$power * 1e3}]]
print_run_cpu
puts [format "cpu_s = %.1f" [cpu_seconds]]
