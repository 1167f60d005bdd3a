set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib pump_measure.tcl]
source [file join $root lib loop_measure.tcl]
source [file join $root lib vco_decks.tcl]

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
set mode [expr {$argc > 0 ? [lindex $argv 0] : "rows"}]
if {$mode ni {rows trains crossing steps follower low}} {
    puts stderr "pump: unknown mode '$mode' (rows, trains, crossing, steps, follower or low)"
    exit 1
}

# SETTINGS
set period 4e-9
set fref [expr {1.0 / $period}]
set edge 50e-12
set start 1e-9
# FB leaves the divider's last TSPC stage, whose clock from the stage before runs at twice the
# reference; a high phase of an eighth of the reference period keeps that clock low at every part's end.
# The wire is div16's estimate.
set fb_clock_high [expr {$period / 8}]
set fb_wire 10e-15
# a zero beyond the last offset, about 50 ps at the pins, is printed as the range's end and misses
# the static error row either way
set offsets {-80e-12 -40e-12 0 40e-12}
set warm_cycles 4
set cycles_each 4
# The follower's DC loop rings for tens of ns after an offset step, so offset 0, where its standing
# error is read, is held longer than the others
set zero_cycles 30
set lock_cycles 10
set ripple_periods 4
set points [list low 0.4 mid [expr {$vdd / 2}] high [expr {$vdd - 0.4}]]
# the low mode reads the static error at the window's low end alone, where the mismatch tail is
# widest, so that many samples cost a third of the rows' charge runs
if {$mode eq "low"} {
    set points [lrange $points 0 1]
}
set gain_step 0.05
set vco_band {1 0 0 0}
# the oscillator gain is read after the tank has settled, at the 5 ps step of the loop and
# oscillator fits
set gain_stop 24e-9
set gain_from 14e-9
set gain_max_step 5e-12
# the static phase error row reads the reset trim code (7, as in supplies); the trains and the
# spur run at the code calibration is to pick at typical (the mid-table code 8 until the trim
# target is recentred) and the trains also at the highest code
set reset_code 7
set spur_code 8
set train_codes {8 15}
set held_codes {6 7 8 9 10 11 12 13 14 15}
# trains: the pumps switch with REF on FB and VCTRL held by a source for train_warm cycles, then
# the oscillators start and VCTRL is held for train_hold cycles more and free for train_free, FB lags
# REF by train_offset for train_cycles (lead), sits on it again for train_settle cycles, and leads by
# as much (lag)
set train_offset 250e-12
set train_cycles 10
set train_warm 6
set train_hold 2
set train_free 3
set train_settle 5
set preset_stop 40e-9
set preset_span 5e-9
set hold_ohm 100
# The held and train runs, whose charges fit the model's pump, take the 5 ps maximum step of the
# loop and its fits. The charge run reads a time, the offset of zero net charge, and keeps 10 ps,
# which halves a mismatch sample's cost: at 5 ps the three offsets at tt moved 0.35 to 0.42 ps. The
# ripple and step runs read voltages only and take 10 ps too.
set fit_step 5e-12
set load_step 10e-12
# The charge run's cycles between its reads are solved at the settling step, which leaves the step
# to the integrator's error control up to this bound.
set settle_step 400e-12
set ripple_hold 5
# enable and trim steps: the drivers start at once in the copies whose code changes, so their
# rails settle before the step
set step_at 80e-9
set step_after 120e-9
set step_base 8e-9
set top_code 15

proc cpu_seconds {} {
    set f [open /proc/self/stat]
    set stat [read $f]
    close $f
    # user and system time of this process and its waited-for children, in ticks
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / 100.0}]
}

# each run's CPU time goes to stderr, where signoff keeps it in the command's log
proc report_cpu {name seconds} {
    puts stderr [format "pump: %s cpu_s %.1f" $name $seconds]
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
proc transient_text {name text arguments vectors} {
    global folder
    set file [file join $folder $name.txt]
    # only the vectors read are kept: three copies holding every node took 1.3 GB a run, and
    # runs side by side in CI ran the machine out of memory
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave [join $vectors]\n"
    append text "tran $arguments\nwrdata $file [join $vectors]\n.endc\n.end\n"
    return $text
}
proc run_transient {name text arguments vectors} {
    run_deck $name [transient_text $name $text $arguments $vectors]
    return [read_transient $name]
}
proc read_transient {name} {
    global folder
    if {[catch {wave::read [file join $folder $name.txt]} data]} {
        fail "$name: $data"
    }
    return $data
}

proc write_deck {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set f [open $deck w]
    puts $f $text
    close $f
    return $deck
}
proc check_log {name} {
    global folder
    set log [file join $folder $name.log]
    set f [open $log]
    set output [read $f]
    close $f
    if {[regexp -line {^.*(Error|[Ii]nterrupted|[Tt]imestep too small).*$} $output line]} {
        fail "$name: $line"
    }
}
proc run_deck {name text} {
    global folder
    set deck [write_deck $name $text]
    set log [file join $folder $name.log]
    set before [cpu_seconds]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $name: $message (see $log)"
    }
    report_cpu $name [expr {[cpu_seconds] - $before}]
    check_log $name
}

# BACKGROUND RUNS
# The long transients after the charge run do not depend on one another, so they are queued at
# once and run at most 'parallel' at a time, one ngspice thread each; each figure waits for its
# own deck.
set parallel 3
# runs at once on a shared machine
if {[info exists ::env(PUMP_PARALLEL)]} {
    set parallel $::env(PUMP_PARALLEL)
}
set queue {}
set active 0
set deck_events 0
proc start_transient {name text arguments vectors} {
    global queue deck_state
    write_deck $name [transient_text $name $text $arguments $vectors]
    set deck_state($name) queued
    lappend queue $name
    launch_queued
}
proc launch_queued {} {
    global queue active parallel folder deck_state
    while {$active < $parallel && [llength $queue] > 0} {
        set queue [lassign $queue name]
        set log [open [file join $folder $name.log] w]
        set channel [open |[list ngspice -b [file join $folder $name.sp] 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list deck_output $channel $name $log]
        set deck_state($name) running
        incr active
    }
}
proc deck_output {channel name log} {
    global active deck_state deck_events
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    # a child's time reaches this process only when close waits for it
    set before [cpu_seconds]
    set deck_state($name) [expr {[catch {close $channel} message] ? "failed: $message" : "done"}]
    report_cpu $name [expr {[cpu_seconds] - $before}]
    incr active -1
    launch_queued
    incr deck_events
}
proc finish_transient {name} {
    global deck_state deck_events folder
    if {![info exists deck_state($name)]} {
        fail "$name was never started"
    }
    while {$deck_state($name) in {queued running}} {
        vwait deck_events
    }
    if {$deck_state($name) ne "done"} {
        fail "ngspice failed on $name: [string range $deck_state($name) 8 end] (see [file join $folder $name.log])"
    }
    check_log $name
    return [read_transient $name]
}

# REQUIRED CELLS
foreach cell {refbuf bias tspc_div2 fbdrv pfd cp vco_core swing_ctrl} {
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

# FB from the divider's last TSPC stage and its line driver, with its wire and the prescaler's first
# stage, through its own refbuf into the detector, as div16 and pll_analog connect it. The stage's
# clock comes in on fbclk.
proc fb_path {k} {
    global fb_wire
    set text "rfbclk$k fbclk fbclk$k 50\nxfbdiv$k vdd 0 fbclk$k fbq$k fbqb$k tspc_div2\n"
    append text "xfbdrv$k vdd 0 fbq$k fbport$k fbdrv\n"
    append text "cfbwire$k fbport$k 0 $fb_wire\nxfbpre$k vdd 0 fbport$k preq$k preqb$k tspc_div2\n"
    append text "xfbbuf$k vdd 0 fbport$k fb$k refbuf\n"
    return $text
}

# The stage starts with FB low and its first clock edge raising FB.
proc fb_divider_ics {k} {
    global vdd
    return [list "v(xfbdiv$k.s3)=$vdd" "v(xfbdiv$k.s2)=0" "v(xfbdiv$k.s4)=$vdd"]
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

# A square wave from delay on, high for high (half of repeat unless given) every repeat (a period
# unless given).
proc pulse_wave {delay {high {}} {repeat {}}} {
    global vdd edge period
    if {$repeat eq ""} {
        set repeat $period
    }
    if {$high eq ""} {
        set high [expr {$repeat / 2}]
    }
    return "PULSE(0 $vdd $delay $edge $edge [expr {$high - $edge}] $repeat)"
}

# The source on FB's node for a schedule of offsets, one a cycle. It rises at each fraction of a
# period in rises, each rise following REF's at the source by the path delay and that cycle's
# offset, and stays high for high. FB itself is driven with rises {0}; the FB stage's clock rises
# twice a period, and its first rise raises FB.
proc fb_pwl {offsets part} {
    foreach key {start period delay edge vdd rises high} {
        set $key [dict get $part $key]
    }
    set pwl "0 0"
    set n 0
    foreach offset $offsets {
        foreach fraction $rises {
            set rise [expr {$start + ($n + $fraction) * $period + $delay + $offset}]
            set fall [expr {$rise + $high}]
            append pwl " $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0"
        }
        incr n
    }
    return "PWL($pwl)"
}
set fb_source [dict create fb_node fbsrc rises {0} high [expr {$period / 2}]]
set fb_clock [dict create fb_node fbclk rises {0 0.5} high $fb_clock_high]

# Each point's static error between the ports and at the detector's inputs, from a dict of the
# point to both in s, and the worst of each, in ps.
proc print_static {figures} {
    set ports {}
    set pins {}
    dict for {point pair} $figures {
        lassign $pair port pin
        puts [format "static_offset_%s_ps = %.2f" $point [expr {$port * 1e12}]]
        puts [format "static_pin_offset_%s_ps = %.2f" $point [expr {$pin * 1e12}]]
        lappend ports [expr {$port * 1e12}]
        lappend pins [expr {$pin * 1e12}]
    }
    puts [format "static_phase_error_ps = %.2f" [pump::worst $ports 1]]
    puts [format "static_pin_error_ps = %.2f" [pump::worst $pins 1]]
}

# The FB stage's clock from delay on, rising twice a reference period.
proc clock_wave {delay} {
    global fb_clock_high period
    return [pulse_wave $delay $fb_clock_high [expr {$period / 2}]]
}

# Each point's follower error in V, and the worst, in mV.
proc print_followers {followers} {
    set worst {}
    dict for {point follower} $followers {
        puts [format "follower_error_%s_mv = %.3f" $point [expr {$follower * 1e3}]]
        lappend worst [expr {$follower * 1e3}]
    }
    puts [format "follower_error_mv = %.3f" [pump::worst $worst 1]]
}

# SCHEDULE PARTS
# A run cut into parts, each from the .ic card of the state at the end of the part before. Every
# part ends a whole number of periods in, 1 ns before a REF edge with REF and FB low, so the next
# part's sources start at the same phase. The part dict holds title, deck (supplies and sources),
# ref (REF's source), copies, saved, fb_node and the FB timing of fb_pwl, fine_step and settle_step.
proc part_deck {name cycles start_card part} {
    set text "[dict get $part title], $name
[dict get $part deck]"
    append text "vref refsrc 0 [dict get $part ref]\nvfb [dict get $part fb_node] 0 [fb_pwl $cycles $part]\n"
    append text "[dict get $part copies]$start_card"
    return $text
}

# One part run at once, which returns its last state. A settling part is left to the integrator's
# error control up to settle_step and keeps every vector of its last 0.2 ns only, since the copies'
# nodes over a whole run take about a GB.
proc schedule_part {name cycles start_card fine part} {
    global folder
    set stop [expr {[llength $cycles] * [dict get $part period]}]
    set text [part_deck $name $cycles $start_card $part]
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset filetype=ascii\n"
    if {$fine} {
        append text "tran 1p $stop 0 [dict get $part fine_step]\nwrdata [file join $folder $name.txt] [join [dict get $part saved]]\n"
    } else {
        append text "tran 10p $stop [expr {$stop - 0.2e-9}] [dict get $part settle_step]\n"
    }
    append text "write [file join $folder $name.raw]\n.endc\n.end\n"
    run_deck $name $text
    if {[catch {pump::final_state [file join $folder $name.raw]} state]} {
        fail "$name: $state"
    }
    file delete [file join $folder $name.raw]
    if {abs([dict get $state time] - $stop) > 1e-12} {
        fail "$name: the run ended at [dict get $state time] s, not $stop s"
    }
    return $state
}

# The trains run their own schedule, with REF and FB each through refbuf, so they need neither
# the REF path delay nor the static offsets.
if {$mode ne "trains"} {
    # PATH DELAYS
    # Offsets are set at the detector pins, so the delays of the REF path and of the FB path from its
    # stage's clock are measured first.
    set cycles 10
    set level [expr {$vdd / 2}]
    set text "path delays\n[supplies]vref refsrc 0 [pulse_wave $start]\nvfb fbclk 0 [clock_wave $start]\n"
    append text "[front 0][fb_path 0]xpfd0 vdd 0 ref0 fb0 up0 upb0 dn0 dnb0 pfd\n.ic [join [fb_divider_ics 0]]\n"
    set data [run_transient delay $text "2p [expr {$start + $cycles * $period}] 0 10p" {v(refsrc) v(ref0) v(fbclk) v(fb0)}]
    set times [wave::column $data time]
    set from [expr {$start + ($cycles - 2) * $period - $period / 4}]
    set to [expr {$from + $period}]
    set ref_delay [expr {[pump::edge $times [wave::column $data v(ref0)] $level $from $to] \
        - [pump::edge $times [wave::column $data v(refsrc)] $level $from $to]}]
    # FB rises on every other clock edge, so its delay runs from the clock edge just before it
    set fb_edge [pump::edge $times [wave::column $data v(fb0)] $level $from $to]
    set fb_delay [expr {$fb_edge - [pump::edge $times [wave::column $data v(fbclk)] $level [expr {$fb_edge - $period / 2}] $fb_edge]}]
    # the FB clock's lead on REF's source that puts both pins together
    set fb_lead [expr {$ref_delay - $fb_delay}]

    # CHARGE AGAINST OFFSET
    # The warm-up runs at the first offset, so every step after it is one offset step, and the last
    # cycle of each group is read. Only the read cycles take the 10 ps step. The schedule is cut into
    # parts at each read cycle, and each part is a run of its own that starts from the last state of
    # the part before, so that the cycles between the reads can take the settling step.
    set schedule {}
    set reads {}
    for {set n 0} {$n < $warm_cycles} {incr n} {
        lappend schedule [lindex $offsets 0]
    }
    foreach offset $offsets {
        for {set n 0} {$n < ($offset == 0 ? $zero_cycles : $cycles_each)} {incr n} {
            lappend schedule $offset
        }
        lappend reads [expr {[llength $schedule] - 1}]
    }

    # the follower mode reads the cycle in lock at offset 0 alone, so it stops after that read
    set lock_read [lsearch -exact $offsets 0]
    if {$lock_read < 0} {
        fail "the charge run has no read at offset 0"
    }
    if {$mode eq "follower"} {
        set reads [lrange $reads 0 $lock_read]
    }

    # Each point's copy runs its parts in decks of its own, as the trains do. A copy alone draws the
    # same mismatch as each other copy alone, so a sample reads one pump at its three points, as one
    # die would. read_data holds each copy's list of reads.
    set read_data {}
    set k 0
    foreach {point level} $points {
        set copy [front $k]
        append copy [fb_path $k]
        append copy "xpfd$k vdd 0 ref$k fb$k up$k upb$k dn$k dnb$k pfd\n"
        append copy "xcp$k vdd 0 up$k upb$k dn$k dnb$k en t3 t2 t1 t0 iu$k out$k cp\n"
        # a 0 V source between the pump pin and VCTRL reads the pump current alone
        append copy "vm$k out$k vc$k 0\n"
        append copy "xlpf$k vc$k 0 lpf\n"
        append copy "rhold$k vc$k hold$k 10\nvhold$k hold$k 0 $level\n"
        set charge [dict create title "pump charge against REF-FB offset" deck [supplies] \
            ref [pulse_wave $start] copies $copy saved [list i(vm$k) v(refin$k) v(fbport$k) v(ref$k) v(fb$k) v(up$k) v(dn$k) v(vc$k) v(xcp$k.vd)] \
            start $start period $period delay $fb_lead edge $edge vdd $vdd fine_step $load_step settle_step $settle_step]
        set charge [dict merge $charge $fb_clock]
        set card ".ic [join [concat [idle_detector $k] [fb_divider_ics $k]]]\n"
        set first 0
        set part 0
        set copy_reads {}
        foreach read $reads {
            if {$read > $first} {
                set card [pump::ic_card [schedule_part settle${part}_$k [lrange $schedule $first [expr {$read - 1}]] $card 0 $charge]]
            }
            set state [schedule_part charge${part}_$k [list [lindex $schedule $read]] $card 1 $charge]
            set card [pump::ic_card $state]
            lappend copy_reads [read_transient charge${part}_$k]
            set first [expr {$read + 1}]
            incr part
        }
        lappend read_data $copy_reads
        incr k
    }

    # FOLLOWER ERROR
    # the dummy node against VCTRL over the last cycle in lock (review T9)
    set from [expr {$start - $period / 4}]
    set to [expr {$from + $period}]
    set followers {}
    set k 0
    foreach {point vctrl} $points {
        set data [lindex $read_data $k $lock_read]
        set times [wave::column $data time]
        dict set followers $point [expr {([pump::integral $times [wave::column $data v(xcp$k.vd)] $from $to] \
            - [pump::integral $times [wave::column $data v(vc$k)] $from $to]) / ($to - $from)}]
        incr k
    }
    if {$mode eq "follower"} {
        print_followers $followers
        puts [format "cpu_s = %.1f" [cpu_seconds]]
        exit 0
    }

    # The static error is read between the REF and FB ports, both receivers included, and at the
    # detector's inputs beside it.
    set level [expr {$vdd / 2}]
    set results {}
    set static_failures {}
    set k 0
    foreach {point vctrl} $points {
        set pin_offsets {}
        set port_offsets {}
        set charges {}
        foreach offset $offsets data [lindex $read_data $k] {
            set times [wave::column $data time]
            set current [wave::column $data i(vm$k)]
            set from [expr {$start - $period / 4}]
            set to [expr {$from + $period}]
            set edges {}
            foreach node [list ref$k fb$k refin$k fbport$k] {
                lappend edges [pump::edge $times [wave::column $data v($node)] $level $from $to]
            }
            lassign $edges ref_edge fb_edge ref_port fb_port
            lappend pin_offsets [expr {$fb_edge - $ref_edge}]
            lappend port_offsets [expr {$fb_port - $ref_port}]
            # ngspice counts a source's current from its + node, the pump pin, into the source
            lappend charges [pump::integral $times $current $from $to]
            if {$point eq "mid" && $offset == 0} {
                set up_width [pump::pulse_width $times [wave::column $data v(up$k)] $level $from $to]
                set dn_width [pump::pulse_width $times [wave::column $data v(dn$k)] $level $from $to]
                set reset_delay [expr {min($up_width, $dn_width)}]
            }
        }
        if {[catch {pump::zero_offset $port_offsets $charges} static]} {
            # a charge of one sign over the whole range puts the error beyond it, which the row
            # reads as the range's end and so as a miss (design review, U4)
            if {[catch {pump::beyond_range $port_offsets $charges} bound]} {
                lappend static_failures "$point: $static"
            } else {
                set beyond_at($point) $bound
                set beyond_pins($point) [pump::beyond_range $pin_offsets $charges]
                lappend static_failures "$point: the net charge does not cross zero within [format %.0f [expr {abs($bound) * 1e12}]] ps"
            }
            incr k
            continue
        }
        # FB clock time that puts the ports at the static offset, from the last (most settled) group
        set drive [expr {$static + $fb_lead + [lindex $offsets end] - [lindex $port_offsets end]}]
        dict set results $point [dict create static $static pins [pump::zero_offset $pin_offsets $charges] drive $drive]
        incr k
    }

    # A pump whose charge keeps one sign over the offsets has its static error printed as the range's
    # end, beyond which it lies, and its follower error as measured. The bench ends there with exit 0,
    # so that signoff judges those rows on their figures and finds none for the later rows, which then
    # fail as unmeasured.
    if {[llength $static_failures] > 0} {
        set figures {}
        foreach {point vctrl} $points {
            if {[info exists beyond_at($point)]} {
                dict set figures $point [list $beyond_at($point) $beyond_pins($point)]
                puts [format "static_beyond_range_%s = 1" $point]
            } elseif {[dict exists $results $point static]} {
                dict set figures $point [list [dict get $results $point static] [dict get $results $point pins]]
            } else {
                # a charge that changes sign without crossing upward gives no figure at all
                set figures {}
                break
            }
        }
        if {[dict size $figures] > 0} {
            print_static $figures
        }
        print_followers $followers
        puts stderr "pump: no later run is made: [join $static_failures "; "]"
        puts [format "cpu_s = %.1f" [cpu_seconds]]
        exit 0
    }

    # STATIC PHASE ERROR
    set figures {}
    foreach {point vctrl} $points {
        dict set figures $point [list [dict get $results $point static] [dict get $results $point pins]]
    }
    print_static $figures
    print_followers $followers
    # the reset delay is read at mid window, which the low mode does not run
    if {$mode ne "low"} {
        puts [format "reset_delay_ps = %.1f" [expr {$reset_delay * 1e12}]]
    }

    # A mismatch sample is judged on its static phase error and its follower error alone, so it
    # stops here; the spur is read at the corners. The low mode stops here too.
    if {$sample || $mode eq "low"} {
        puts [format "cpu_s = %.1f" [cpu_seconds]]
        exit 0
    }
}

proc device_vector {instance device model quantity} {
    return "@m.$instance.$device.msky130_fd_pr__$model\[$quantity\]"
}
proc logged {log name} {
    if {![regexp -line "^[string map {( \\( ) \\) [ \\[ ] \\] . \\.} $name] = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no value of $name in the steady run"
    }
    return $value
}

# No row reads the steady currents or the steps, so they run outside CI (make pump-steps).
if {$mode eq "steps"} {
    # STEADY UP AND DOWN CURRENTS
    # One pump holds UP on and another DN on, each with its own unit current, at the reset code and at
    # the top code with VCTRL held at each point in turn, and two more at each code of the trim table
    # at mid window. The points and codes are solved one after another on the same six copies, since
    # each pump copy takes about 0.25 GB of device models and 32 copies in one deck ran CI out of memory.
    set steering_of {up "vdd 0 0 vdd" down "0 vdd vdd 0"}
    set text "pump steady currents\n[supplies][trim_sources $top_code top][trim_sources [lindex $held_codes 0] c]"
    foreach {side steering} $steering_of {
        foreach {copy trim out} [list $side "t3 t2 t1 t0" vc top$side [trim_nets top] vc ${side}c [trim_nets c] vccodes] {
            append text [bias_block $copy iu$copy ibvco$copy]
            append text "ribvco$copy ibvco$copy 0 5k\n"
            append text "xcp$copy vdd 0 $steering en $trim iu$copy out$copy cp\n"
            append text "vm$copy out$copy $out 0\n"
        }
    }
    append text "vhold vc 0 [dict get $points low]\nvholdcodes vccodes 0 [dict get $points mid]\n"
    # device figures: the top code's units and steering devices, and the rail generators' supply
    # branches of the reset code pump
    set device_vectors {}
    foreach {side unit steer model} {up xmp3 xmsu pfet_01v8 down xmn3 xmsd nfet_01v8} {
        foreach device [list $unit $steer] {
            foreach quantity {vds vdsat} {
                lappend device_vectors [device_vector xcptop$side $device $model $quantity]
            }
        }
    }
    set rail_branches {xmgpd pfet_01v8 xmgp4 pfet_01v8 xmgp5 pfet_01v8 xmgpf nfet_01v8_lvt xmgns pfet_01v8 xmgn6 pfet_01v8 xmgn2 pfet_01v8_lvt}
    foreach {device model} $rail_branches {
        lappend device_vectors [device_vector xcpup $device $model id]
    }
    append text ".control\nset num_threads=1\nsave all [join $device_vectors]\n"
    foreach {point vctrl} $points {
        append text "alter vhold = $vctrl\nop\necho steady_point $point\n"
        append text "print i(vmup) i(vmdown) i(vmtopup) i(vmtopdown)\n"
        foreach vector $device_vectors {
            append text "print $vector\n"
        }
    }
    foreach code $held_codes {
        foreach bit {3 2 1 0} {
            append text "alter vt${bit}c = [expr {(($code >> $bit) & 1) * $vdd}]\n"
        }
        append text "op\necho steady_code $code\nprint i(vmupc) i(vmdownc)\n"
    }
    append text ".endc\n.end\n"
    run_deck steady $text
    set f [open [file join $folder steady.log]]
    set log [read $f]
    close $f
    # the log's part after each point's or code's mark
    proc steady_part {log mark} {
        set from [string first "\n$mark\n" $log]
        if {$from < 0} {
            fail "no $mark in the steady run"
        }
        set to [string first "\nsteady_" $log [expr {$from + 1}]]
        return [string range $log $from [expr {$to < 0 ? "end" : $to}]]
    }

    foreach {point vctrl} $points {
        set part [steady_part $log "steady_point $point"]
        foreach side {up down} sign {1 -1} {
            dict set results $point $side [expr {$sign * [logged $part i(vm$side)]}]
            dict set results $point top$side [expr {$sign * [logged $part i(vmtop$side)]}]
        }
        set r [dict get $results $point]
        puts [format "up_dn_mismatch_%s_pct = %.3f" $point [pump::mismatch_pct [dict get $r up] [dict get $r down]]]
        puts [format "i_up_%s_ua = %.1f" $point [expr {[dict get $r up] * 1e6}]]
        puts [format "i_dn_%s_ua = %.1f" $point [expr {[dict get $r down] * 1e6}]]
        puts [format "i_up_top_%s_ua = %.1f" $point [expr {[dict get $r topup] * 1e6}]]
        puts [format "i_dn_top_%s_ua = %.1f" $point [expr {[dict get $r topdown] * 1e6}]]
        # review U5: the top code's stacks at both window ends
        foreach {side unit steer model name} {up xmp3 xmsu pfet_01v8 source down xmn3 xmsd nfet_01v8 sink} {
            set values {}
            foreach device [list $unit $steer] {
                foreach quantity {vds vdsat} {
                    lappend values [logged $part [device_vector xcptop$side $device $model $quantity]]
                }
            }
            set margins [pump::saturation {*}$values]
            foreach part_name {unit steer spare} {
                puts [format "saturation_%s_%s_%s_mv = %.1f" $name $part_name $point [expr {[dict get $margins $part_name] * 1e3}]]
            }
        }
    }
    puts [format "i_up_ua = %.1f" [expr {[dict get $results mid up] * 1e6}]]
    puts [format "i_dn_ua = %.1f" [expr {[dict get $results mid down] * 1e6}]]
    set supply 0.0
    set part [steady_part $log "steady_point mid"]
    foreach {device model} $rail_branches {
        set supply [expr {$supply + abs([logged $part [device_vector xcpup $device $model id]])}]
    }
    puts [format "rail_supply_dc_ua = %.1f" [expr {$supply * 1e6}]]
    foreach code $held_codes {
        foreach side {up down} sign {1 -1} {
            set held($side,$code) [expr {$sign * [logged [steady_part $log "steady_code $code"] i(vm${side}c)]}]
        }
        puts [format "held_up_code%d_ua = %.1f" $code [expr {$held(up,$code) * 1e6}]]
        puts [format "held_dn_code%d_ua = %.1f" $code [expr {$held(down,$code) * 1e6}]]
    }
}

# The trains run as a bench of their own, so that a mismatch sample or a planted fault on the
# rows above does not run them again.
if {$mode eq "trains"} {
    # PIN CAPACITANCE
    # The pump's own capacitance on VCTRL, idle at V_mid, from the pin's current at 100 MHz. In a
    # train it takes back its share of each cycle's VCTRL change, which the fits below read as pump
    # charge, so the bench prints the train figures with that share returned as well.
    set text "pump capacitance on VCTRL\n[supplies][trim_sources $spur_code c]"
    append text [bias_block pin iupin ibvcopin]
    append text "ribvcopin ibvcopin 0 5k\n"
    append text "xcppin vdd 0 0 vdd 0 vdd en [trim_nets c] iupin outpin cp\n"
    append text "vmpin outpin vcpin 0\nvpin vcpin 0 dc [dict get $points mid] ac 1\n"
    append text ".control\nset num_threads=1\nac lin 1 100e6 100e6\nprint imag(i(vmpin))\n.endc\n.end\n"
    run_deck pin $text
    set f [open [file join $folder pin.log]]
    set pin_log [read $f]
    close $f
    set pin_capacitance [expr {abs([logged $pin_log imag(i(vmpin))]) / (2 * acos(-1) * 100e6)}]
    puts [format "pin_capacitance_ff = %.1f" [expr {$pin_capacitance * 1e15}]]
}

# LONG RUNS
# Every later transient is queued here, the longest first, and read below in order.
if {$mode eq "trains"} {
    # TRAINS
    # Ten cycles of lead and ten of lag at each train code, from 0.4 V, V_mid and VDD - 0.4 V, one copy
    # a point. In the trains VCTRL is free on the real filter with the oscillator on it; in the held
    # runs a source holds VCTRL at the point, so each copy's drivers switch as in the trains while
    # VCTRL stands still. REF and FB each pass through refbuf. The charge per cycle against the error
    # at the detector pins is fitted by the loop and model benches' procedure, for the first and the
    # tenth cycle of each train, and over all ten cycles of the held run (review T1, U3).
    proc train_offsets {} {
        global train_warm train_hold train_free train_settle train_cycles train_offset
        set offsets [lrepeat [expr {$train_warm + $train_hold + $train_free}] 0.0]
        lappend offsets {*}[lrepeat $train_cycles $train_offset] {*}[lrepeat $train_settle 0.0] \
            {*}[lrepeat $train_cycles [expr {-$train_offset}]] 0.0 0.0
        return $offsets
    }
    # the held runs take the trains' own schedule: with six settling cycles and four-cycle trains the
    # held charge at tt moved 4 to 10%, as the rails had not settled
    set train_schedule [train_offsets]
    set lead_from [expr {$train_warm + $train_hold + $train_free}]
    set lag_from [expr {$lead_from + $train_cycles + $train_settle}]
    set rail_vectors {}
    foreach device {xmgp2 xmgn2} model {nfet_01v8_lvt pfet_01v8_lvt} {
        lappend rail_vectors [device_vector xcp1 $device $model id]
    }

    # OSCILLATOR WORKING POINT
    # The train runs' oscillators start at the working point of one at V_mid after 40 ns from the DC
    # start, as the vco bench's end points do (vco::start_ic).
    set start_vectors [lmap node $vco::start_nodes {string cat v( $node )}]
    set file [file join $folder preset.txt]
    set text "oscillator preset at V_mid\n[supplies][band_sources][list .include $vco_deck]\n"
    append text "[oscillator_load {} vcpreset]vvcpreset vcpreset 0 [dict get $points mid]\n"
    append text ".ic [join [oscillator_ics {}]]\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave v(tp) v(tn) [join $start_vectors]\n"
    append text "tran 1p $preset_stop 0 $fit_step\nlet vd = v(tp) - v(tn)\nwrdata $file vd [join $start_vectors]\n.endc\n.end\n"
    run_deck preset $text
    if {[catch {vco::read_start $file [expr {$preset_stop - $preset_span}] $preset_stop} oscillator_start]} {
        fail "preset: $oscillator_start"
    }

    # WARM-UP
    # The cycles before the oscillators start are solved at the settling step with every VCTRL held
    # as in the held runs, and each code's train run starts from their last state. The held run goes
    # on at the settling step up to the two settled cycles before the lead. A tank cannot be started
    # again from node voltages, since its coils' currents are not in the state, so each train run
    # solves every cycle after its oscillators start at the fits' step.
    # Each point's copy runs in a deck of its own. Three copies in one deck took 2.6 times the CPU time
    # of three decks of one, for the same time points and a pump current within 3 uA (13 ns of the code
    # 8 train run at tt, scratch, 2026-12-25).
    set held_first [expr {$lead_from - 2}]
    dict set read_from train $train_warm
    dict set read_from held $held_first
    set k 0
    foreach {point level} $points {
        set copy [front $k]
        append copy "rfbsrc$k fbsrc fbin$k 50\nxfbbuf$k vdd 0 fbin$k fb$k refbuf\n"
        append copy "xpfd$k vdd 0 ref$k fb$k up$k upb$k dn$k dnb$k pfd\n"
        append copy "xcp$k vdd 0 up$k upb$k dn$k dnb$k en [trim_nets c] iu$k out$k cp\nvm$k out$k vc$k 0\nxlpf$k vc$k 0 lpf\n"
        set train_copy "$copy[oscillator_load $k vc$k][release_hold hold$k vc$k $level [expr {$start + $train_hold * $period}]]"
        append copy "rhold$k vc$k hold$k 10\nvhold$k hold$k 0 $level\n"
        set saved [list i(vm$k) v(ref$k) v(fb$k) v(vc$k) v(xcp$k.vd)]
        set held_saved $saved
        if {$k == 1} {
            lappend held_saved v(xcp1.vcbp) v(xcp1.vcbn) {*}$rail_vectors
        }
        foreach code $train_codes {
            set held_run [dict create title "pump held run at code $code" deck "[supplies][trim_sources $code c]" \
                ref [pulse_wave $start] copies $copy saved $held_saved start $start period $period delay 0.0 \
                edge $edge vdd $vdd fine_step $fit_step settle_step $settle_step]
            set held_run [dict merge $held_run $fb_source]
            set card ".ic [join [idle_detector $k]]\n"
            set warm [schedule_part warm_code${code}_$k [lrange $train_schedule 0 [expr {$train_warm - 1}]] $card 0 $held_run]
            set held_state [schedule_part start_code${code}_$k [lrange $train_schedule $train_warm [expr {$held_first - 1}]] \
                [pump::ic_card $warm] 0 $held_run]
            dict set cards held $code $k [pump::ic_card $held_state]
            # the hold source's node is the held deck's alone
            set nodes [dict filter [dict get $warm nodes] script {node value} {expr {![string match hold* $node]}}]
            dict set cards train $code $k "[pump::ic_card [dict replace $warm nodes $nodes]][vco::start_ic $oscillator_start $k]"
            dict set decks held $code $k $held_run
            dict set decks train $code $k [dict replace $held_run title "pump train run at code $code" \
                deck "[supplies][trim_sources $code c][band_sources][list .include $vco_deck]\n" \
                copies $train_copy saved $saved]
        }
        incr k
    }

    # Each read part ends a quarter period after the REF edge that follows the lag, which the VD walk
    # reads; the fits read no later cycle.
    foreach run {train held} {
        set first [dict get $read_from $run]
        set stop [expr {$start + ($lag_from + $train_cycles - $first) * $period + $period / 4}]
        foreach code $train_codes {
            for {set k 0} {$k < [llength $points] / 2} {incr k} {
                set name ${run}_code${code}_$k
                set part [dict get $decks $run $code $k]
                start_transient $name [part_deck $name [lrange $train_schedule $first end] [dict get $cards $run $code $k] $part] \
                    "1p $stop 0 $fit_step" [dict get $part saved]
            }
        }
    }
}

if {$mode eq "steps"} {
    # ENABLE AND TRIM STEPS
    # Three copies at V_mid with VCTRL held and FB at that point's static offset: one is enabled at
    # step_at at the spur code, and two change code at step_at with EN high, from the reset code to
    # the spur code and to the top code. The bias nodes PB and IU and the rails are read for their
    # largest move against the mean before the step (review U2, U7).
    set stop [expr {$step_at + $step_after}]
    set mid [dict get $points mid]
    set delay [expr {$start + [dict get $results mid drive]}]
    set up [expr {$step_at + $edge}]
    set text "pump enable and trim steps\n[supplies]"
    append text "vref refsrc 0 [pulse_wave $start]\nvfb fbclk 0 [clock_wave $delay]\n"
    append text "venstep enstep 0 PWL(0 0 $step_at 0 $up $vdd)\n"
    append text [trim_sources $spur_code s]
    foreach {from to} [list $reset_code $spur_code $reset_code $top_code] suffix {a b} {
        foreach bit {3 2 1 0} {
            set before [expr {(($from >> $bit) & 1) * $vdd}]
            set after [expr {(($to >> $bit) & 1) * $vdd}]
            append text "vt$bit$suffix t$bit$suffix 0 PWL(0 $before $step_at $before $up $after)\n"
        }
    }
    set saved {}
    set ics {}
    foreach k {0 1 2} controls [list "enstep [trim_nets s]" "en [trim_nets a]" "en [trim_nets b]"] {
        append text [front $k][fb_path $k]
        append text "xpfd$k vdd 0 ref$k fb$k up$k upb$k dn$k dnb$k pfd\n"
        append text "xcp$k vdd 0 up$k upb$k dn$k dnb$k $controls iu$k out$k cp\nvm$k out$k vc$k 0\n"
        append text "xlpf$k vc$k 0 lpf\nrhold$k vc$k hold$k 10\nvhold$k hold$k 0 $mid\n"
        lappend saved v(xcp$k.pb) v(iu$k) v(xcp$k.vcbp) v(xcp$k.vcbn) i(vm$k)
        lappend ics {*}[idle_detector $k] {*}[fb_divider_ics $k]
    }
    append text ".ic [join $ics]\n"
    start_transient steps $text "1p $stop 0 $load_step" $saved
}

if {$mode in {rows crossing}} {
    # RIPPLE IN LOCK
    # Each copy runs free on its own filter, with the oscillator on VCTRL as in the loop (review L5)
    # and the pump at the spur code, FB at the static offset of that point. VCTRL is held at its
    # point while the oscillators start, then released for lock_cycles.
    set stop [expr {$start + ($ripple_hold + $lock_cycles) * $period}]
    set release [expr {$start + $ripple_hold * $period}]
    # Each copy runs in a deck of its own, as the trains do.
    set k 0
    foreach {point vctrl} $points {
        set text "pump ripple in lock, $point\n[supplies][trim_sources $spur_code s][band_sources][list .include $vco_deck]\n"
        append text "vref refsrc 0 [pulse_wave $start]\n"
        set delay [expr {$start + [dict get $results $point drive]}]
        append text [front $k][fb_path $k]
        append text "vfb fbclk 0 [clock_wave $delay]\n"
        append text "xpfd$k vdd 0 ref$k fb$k up$k upb$k dn$k dnb$k pfd\n"
        append text "xcp$k vdd 0 up$k upb$k dn$k dnb$k en [trim_nets s] iu$k vc$k cp\n"
        append text "xlpf$k vc$k 0 lpf\n"
        append text [oscillator_load $k vc$k]
        append text [release_hold hold$k vc$k $vctrl $release]
        set ics [list "v(vc$k)=$vctrl" "v(xlpf$k.zero)=$vctrl" {*}[idle_detector $k] {*}[fb_divider_ics $k] {*}[oscillator_ics $k]]
        append text ".ic [join $ics]\n"
        start_transient ripple_$k $text "1p $stop 0 $load_step" [list v(vc$k)]
        incr k
    }

    # OSCILLATOR GAIN
    # Each oscillator runs gain_stop in a deck of its own from an ideal control voltage at the fits'
    # step, and its frequency is read once it has settled, from gain_from (review L5; a 10 ns run had
    # read 10 MHz/V).
    set copy 0
    foreach {point vctrl} $points {
        set low [expr {$point eq "high" ? $vctrl - 2 * $gain_step : $vctrl - ($point eq "mid" ? $gain_step : 0)}]
        set high [expr {$low + 2 * $gain_step}]
        foreach v [list $low $high] {
            set text "oscillator gain at $v V\n[supplies][list .include $vco_deck]\n[band_sources]"
            append text "vvc$copy vc$copy 0 $v\n"
            append text [bias_block $copy iucp$copy ib$copy]
            append text "riucp$copy iucp$copy 0 20k\n"
            append text "ikick$copy 0 tp$copy PULSE(0 200u 0 10p 10p 100p 1)\n"
            append text "xvco$copy vdd 0 tp$copy tn$copy vc$copy b3 b2 b1 b0 ib$copy vco\n"
            start_transient gain_$copy $text "1p $gain_stop 0 $gain_max_step" [list v(tp$copy) v(tn$copy)]
            incr copy
        }
        dict set results $point span [list $low $high]
    }
}

# The crossing mode reads the static error, the follower and the spur alone, as the cold
# crossings need (design review, U9).
if {$mode eq "trains"} {
    # TRAINS
    set train_figures {}
    foreach code $train_codes {
        foreach run {held train} {
            # the read part's time starts at its first cycle
            set origin [expr {$start - [dict get $read_from $run] * $period}]
            set level [expr {$vdd / 2}]
            set k 0
            foreach {point vctrl} $points {
                set data [finish_transient ${run}_code${code}_$k]
                set times [wave::column $data time]
                set current [wave::column $data i(vm$k)]
                set ref_edges [wave::crossings $times [wave::column $data v(ref$k)] $level rise]
                set fb_edges [wave::crossings $times [wave::column $data v(fb$k)] $level rise]
                set errors {}
                set charges {}
                if {[catch {
                    set cycles [loop::pump_cycles $times $current $ref_edges $fb_edges $origin $period \
                        [expr {$lead_from - 2}] [expr {$lag_from + $train_cycles - 1}]]
                    dict for {n cycle} $cycles {
                        dict set errors $n [dict get $cycle error]
                        dict set charges $n [dict get $cycle charge]
                    }
                    if {$run eq "train"} {
                        set fits [list 1 [loop::pump_fit $errors $charges $lead_from $lag_from 1] \
                            10 [loop::pump_fit $errors $charges $lead_from $lag_from 1 [expr {$train_cycles - 1}]]]
                        set net [pump::net_charges $cycles $times [wave::column $data v(vc$k)] $period $pin_capacitance]
                        lappend fits net1 [loop::pump_fit $errors $net $lead_from $lag_from 1] \
                            net10 [loop::pump_fit $errors $net $lead_from $lag_from 1 [expr {$train_cycles - 1}]]
                    } else {
                        set fits [list held [loop::pump_fit $errors $charges $lead_from $lag_from $train_cycles]]
                    }
                } message]} {
                    fail "$run run at code $code, $point: $message"
                }
                foreach {cycle fit} $fits {
                    foreach side {lead lag} {
                        if {[dict get $fit ${side}_error] < $train_offset / 2} {
                            fail "$run run at code $code, $point: the detector saw [format %.3g [dict get $fit ${side}_error]] s in the $side cycles"
                        }
                    }
                    foreach side {up down} short {up dn} {
                        set value [dict get $fit $side]
                        dict set train_figures $code $point $side $cycle $value
                        if {$cycle eq "held"} {
                            puts [format "held_switching_%s_%s_code%d_ua = %.1f" $short $point $code [expr {$value * 1e6}]]
                        } elseif {[string match net* $cycle]} {
                            puts [format "train_%s_%s_%s_code%d_ua = %.1f" $cycle $short $point $code [expr {$value * 1e6}]]
                        } else {
                            puts [format "train_q%d_%s_%s_code%d_ua = %.1f" $cycle $short $point $code [expr {$value * 1e6}]]
                        }
                    }
                }
                if {$run eq "train"} {
                    # the dummy node against VCTRL just before the first REF edge after each train
                    foreach {name n} [list lead [expr {$lead_from + $train_cycles}] lag [expr {$lag_from + $train_cycles}]] {
                        set at [expr {[loop::earliest_from $ref_edges [expr {$origin + $n * $period}]] - 0.1e-9}]
                        set walk [expr {[loop::value_at $times [wave::column $data v(xcp$k.vd)] $at] - [loop::value_at $times [wave::column $data v(vc$k)] $at]}]
                        puts [format "train_vd_walk_%s_%s_code%d_mv = %.2f" $name $point $code [expr {$walk * 1e3}]]
                    }
                }
                incr k
            }
            if {$run eq "held"} {
                # the rails of the mid-window copy over the last ten cycles, drivers switching
                set data [finish_transient held_code${code}_1]
                set times [wave::column $data time]
                set to [expr {$origin + ($lag_from + $train_cycles) * $period}]
                set from [expr {$to - 10 * $period}]
                foreach rail {vcbp vcbn} {
                    set values [wave::column $data v(xcp1.$rail)]
                    set low {}
                    set high {}
                    foreach t $times v $values {
                        if {$t >= $from && $t <= $to} {
                            if {$low eq {} || $v < $low} {set low $v}
                            if {$high eq {} || $v > $high} {set high $v}
                        }
                    }
                    puts [format "rail_%s_code%d_v = %.4f" $rail $code [expr {[pump::integral $times $values $from $to] / ($to - $from)}]]
                    puts [format "rail_%s_swing_code%d_mv = %.2f" $rail $code [expr {($high - $low) * 1e3}]]
                }
                foreach vector $rail_vectors name {shunt_vcbp shunt_vcbn} {
                    set current [expr {abs([pump::integral $times [wave::column $data $vector] $from $to] / ($to - $from))}]
                    puts [format "rail_%s_code%d_ua = %.1f" $name $code [expr {$current * 1e6}]]
                }
            }
        }
    }
    set spreads {}
    set helds {}
    foreach code $train_codes {
        foreach {point vctrl} $points {
            foreach side {up down} {
                set figures [dict get $train_figures $code $point $side]
                lappend spreads [pump::spread_pct [dict get $figures 1] [dict get $figures 10]]
                foreach cycle {1 10} {
                    lappend helds [pump::held_pct [dict get $figures $cycle] [dict get $figures held]]
                }
            }
        }
    }
    puts [format "train_first_tenth_pct = %.2f" [pump::worst $spreads]]
    puts [format "train_held_pct = %.2f" [pump::worst $helds]]
    # the same with the pin capacitance's share returned, as a model that counts that capacitance
    # in VCTRL's would see the pump
    set spreads {}
    set helds {}
    foreach code $train_codes {
        foreach {point vctrl} $points {
            foreach side {up down} {
                set figures [dict get $train_figures $code $point $side]
                lappend spreads [pump::spread_pct [dict get $figures net1] [dict get $figures net10]]
                foreach cycle {net1 net10} {
                    lappend helds [pump::held_pct [dict get $figures $cycle] [dict get $figures held]]
                }
            }
        }
    }
    puts [format "train_net_first_tenth_pct = %.2f" [pump::worst $spreads]]
    puts [format "train_net_held_pct = %.2f" [pump::worst $helds]]
}

if {$mode eq "steps"} {
    # ENABLE AND TRIM STEPS
    set data [finish_transient steps]
    set times [wave::column $data time]
    foreach k {0 1 2} name [list enable code_${reset_code}_$spur_code code_${reset_code}_$top_code] {
        foreach node [list pb vcbp vcbn] vector [list v(xcp$k.pb) v(xcp$k.vcbp) v(xcp$k.vcbn)] {
            set step [pump::step_peak $times [wave::column $data $vector] $step_at $step_base $step_after]
            puts [format "%s_%s_step_mv = %.2f" $name $node [expr {$step * 1e3}]]
        }
        set step [pump::step_peak $times [wave::column $data v(iu$k)] $step_at $step_base $step_after]
        puts [format "%s_iu_step_mv = %.2f" $name [expr {$step * 1e3}]]
    }
    # the disabled pump's current into VCTRL before the enable, a lead on the loop's twin that settles
    # off lock (review T15)
    set leak [expr {[pump::integral $times [wave::column $data i(vm0)] [expr {$step_at - $step_base}] $step_at] / $step_base}]
    puts [format "disabled_vctrl_current_na = %.2f" [expr {$leak * 1e9}]]
}

if {$mode in {rows crossing}} {
    # RIPPLE IN LOCK
    set from [expr {$start + ($ripple_hold + $lock_cycles - $ripple_periods) * $period - $period / 4}]
    set k 0
    foreach {point vctrl} $points {
        set data [finish_transient ripple_$k]
        set times [wave::column $data time]
        set amplitude [pump::first_harmonic $times [wave::column $data v(vc$k)] $fref $from $ripple_periods]
        dict set results $point ripple $amplitude
        puts [format "ripple_%s_uv = %.1f" $point [expr {$amplitude * 1e6}]]
        incr k
    }
    # review T2: the ripple at the top of the window against mid window
    puts [format "ripple_high_to_mid = %.2f" [expr {[dict get $results high ripple] / [dict get $results mid ripple]}]]
    puts [format "ripple_low_to_mid = %.2f" [expr {[dict get $results low ripple] / [dict get $results mid ripple]}]]

    # OSCILLATOR GAIN
    set spurs {}
    set copy 0
    foreach {point vctrl} $points {
        set frequencies {}
        foreach side {0 1} {
            set data [finish_transient gain_$copy]
            set times [wave::column $data time]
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
}
puts [format "cpu_s = %.1f" [cpu_seconds]]
