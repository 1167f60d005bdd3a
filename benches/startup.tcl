# Start-up of bias and oscillator from a discharged state, and the restart after a 200 ns tail-off
# pulse, run in three parts that each continue from the state the one before ended in.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib startup_measure.tcl]
source [file join $root lib vco_decks.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "startup: $name is not set"
        exit 1
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set folder $::env(SIGNOFF_DIR)

# SETTINGS
set step_max 5e-12
set pulse 200e-9
# The tank never comes to rest in the pulse. Its ring falls to about 0.2 mV within 14 ns, and
# then the divider, its clock inputs balanced, runs by itself and holds 0.15 to 0.2 mV across
# the tank, from which the restart grows. wrnodev writes six digits, which leave about 0.4 mV
# across the tank at the start of a part, and that falls back to the divider's level within
# 2 ns, so the restart part starts guard before the pulse ends. The quiet part holds the rest
# of the pulse, its ring included, and its points are set by Newton iterations: 25 ps took
# fewer than 50, 100 or 200 ps.
set guard 5e-9
set quiet_step 25e-12
set quiet_span [expr {$pulse - $guard}]
# Cycles from each part's event to its end. The start's count covers vforce's settling at the
# slow crossing, where VCTRL reaches V_mid about 45 ns after the event, and the 25 ns read. The
# restart's count covers the amplitude loop's ringing, which lasts longest at ff.
set start_after 300
set restart_after 250
set vectors "v(tp) v(tn) v(en) i(vprobe) v(off) v(div_out) v(vctrl) v(xfilter.zero)"
set coil {l.xvco.xcoil.lp l.xvco.xcoil.ln}
set held {tp tn off vctrl xvco.xswing.vz}

# CIRCUIT
# All nodes start at 0 V with the supply up, but for the tank nodes at VDD and the amplitude
# loop's integrator at 0 V. EN rises at 1 ns; the oscillator sits in band 8 with VCTRL forced to
# V_mid (SEL = 1) by vforce. Once the oscillator has settled, a switch takes the oscillator's bias
# current for 200 ns, which holds the tail off, and the oscillator must start again.
proc circuit {title enable off} {
    global header netlist root
    set text "$title\n[list .include $header]\n[list .include $netlist]\n"
    append text "[list .include [file join $root spice vco.spice]]\n"
    append text "vdd vdd 0 {vdd}\nvss vss 0 0\n"
    append text "ven enable 0 $enable\nren enable en 1k\n"
    append text {vsel sel_high 0 {vdd}
rsel0 sel_high sel0 1k
rsel1 vss sel1 1k
rsel2 vss sel2 1k
rband3 sel_high b3 1k
rband2 vss b2 1k
rband1 vss b1 1k
rband0 vss b0 1k
xbias vdd vss en ib_vco ib_cml ib_buf iu_cp iu_vf bias
vprobe ib_vco ib_vco_core 0
xforce vdd vss vctrl sel2 sel1 sel0 iu_vf vforce
xfilter vctrl vss lpf
xvco vdd vss tp tn vctrl b3 b2 b1 b0 ib_vco_core vco
xdivider vdd vss tp tn div_p div_n ib_cml div2_cml
xconverter vdd vss div_p div_n div_out cml2cmos
xbuffer vdd vss tp tn out ib_buf outbuf
cload out 0 200f
}
    # the pump is off during start-up; a kit diode of its size stands in for its I_u input
    append text "xpump iu_cp iu_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1\n"
    append text "voff off_source 0 $off\nroff off_source off 1k\n"
    append text "xoff ib_vco_core off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
    return $text
}

# A part that continues from a saved state gets the coil's currents too, since uic would start
# them at zero.
proc control_head {currents} {
    global coil
    set text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    if {[llength $currents] > 0} {
        foreach inductor $coil current $currents {
            append text "alter @$inductor\[ic\] = $current\n"
        }
    }
    return $text
}

proc control_save {record} {
    global coil vectors
    set text "wrnodev state.ic\n"
    foreach inductor $coil {
        append text "let current = $inductor#branch\[length(time) - 1\]\n"
        append text "echo \"startup: i($inductor) = \$&current\"\n"
    }
    append text "wrdata $record $vectors\n"
    return $text
}

# CHECKPOINTS
# A part (the start from EN, the restart from the end of the pulse) ends 'after' cycles past its
# event (the oscillator within 0.5% of the frequency it then holds), once that frequency has held
# within 'steady' between the halves of the last 25 ns and VCTRL's mean over them within 'forced'
# of V_mid. The figures allow 0.025% between those halves, so 'steady' is 0.02%. Until vforce's
# bias has settled, VCTRL sits 70 to 140 mV low and the frequency can stand still there for 60 ns,
# so the frequency alone ends a part too early. The event is taken from one 32-cycle window a
# checkpoint, and the figures are read again from the whole record. Once only the count is left,
# the next stop is set on it. The measures write to /dev/null, or their lines would read as
# figures.
proc checkpoints {after} {
    return [string map [list @after@ $after] {
let spacing = 5n
let after = @after@
let checkpoints = 300
let read = 25n
let steady = 2e-4
let forced = 15m
let history_f = vector(200) * 0
let history_a = vector(200) * 0
let history_b = vector(200) * 0
let count = 0
let checked = 0
let settled = 0
while checked < checkpoints
  let now = time[length(time) - 1]
  let vd = v(tp) - v(tn)
  * offset, so that a stopped tank never reads as exactly 0
  let lifted = vd + 2
  let recent = 0
  let running = 0
  let held = 0
  let from = now - 4n
  meas tran peak_now max lifted from=$&from to=$&now > /dev/null
  if peak_now > 2.2
    let from = now - 13n
    let to = now - 12n
    if from > part_start
      meas tran peak_recent max lifted from=$&from to=$&to > /dev/null
      if peak_recent > 2.2
        let recent = 1
      end
    end
    let from = now - read - 1n
    let to = now - read
    if from > part_start
      meas tran peak_early max lifted from=$&from to=$&to > /dev/null
      if peak_early > 2.2
        let running = 1
      end
    end
  end
  if recent > 0
    let window = now - 12n
    meas tran edge_a when vd=0 rise=1 td=$&window > /dev/null
    meas tran edge_b when vd=0 rise=33 td=$&window > /dev/null
    let history_f[count] = 32 / (edge_b - edge_a)
    let history_a[count] = edge_a
    let history_b[count] = edge_b
    let count = count + 1
  end
  if running > 0
    * 40 cycles from the start of each half
    let window = now - read
    meas tran early_a when vd=0 rise=1 td=$&window > /dev/null
    meas tran early_b when vd=0 rise=41 td=$&window > /dev/null
    let window = now - read / 2
    meas tran late_a when vd=0 rise=1 td=$&window > /dev/null
    meas tran late_b when vd=0 rise=41 td=$&window > /dev/null
    let final = 40 / (late_b - late_a)
    let drift = abs((late_b - late_a) / (early_b - early_a) - 1)
    * event: the end of the window after the last one off by more than 0.5%
    let event = history_a[0]
    let k = 0
    while k < count
      if abs(history_f[k] / final - 1) > 0.005
        let event = now + 1
        if k + 1 < count
          let event = history_b[k + 1]
        end
      end
      let k = k + 1
    end
    let from = now - read
    meas tran vctrl_mean avg v(vctrl) from=$&from to=$&now > /dev/null
    let offset = abs(vctrl_mean - v(vdd)[length(time) - 1] / 2)
    if drift < steady & offset < forced
      let held = 1
      if (now - event) * final > after
        let settled = 1
        break
      end
    end
  end
  let checked = checked + 1
  let next = next + spacing
  if held > 0
    let target = event + (after + 1) / final
    if target > now & target < next
      let next = target
    end
  end
  delete all
  stop when time > $&next
  resume
end
}]
}

# DECKS
# The start runs from EN until it has settled. Only a settled part writes its record and state.
proc start_deck {} {
    global step_max start_after vectors
    set text [circuit "start-up of bias and oscillator from a discharged state" \
        "pwl(0 0 1n 0 1.1n {vdd})" 0]
    append text ".ic v(tp)={vdd} v(tn)={vdd} v(xvco.xswing.vz)=0\n"
    append text [control_head {}]
    append text "let part_start = 1n\nlet next = 31n\nstop when time > \$&next\n"
    append text "tran 1p 4u 0 $step_max uic\n"
    append text [checkpoints $start_after]
    append text "if settled = 0\n"
    append text "  echo \"startup: the start did not settle after \$&checkpoints checkpoints\"\n"
    append text "  wrdata start_unsettled.txt $vectors\nelse\n"
    append text "  echo \"startup: the start ends at \$&now s, VCTRL \$&vctrl_mean V\"\n"
    append text [control_save start.txt]
    append text "end\nrusage all\n.endc\n.end\n"
    return $text
}

# The pulse from its rising edge, which the gate's own source makes at the start of the part, to
# its last guard, at a longer step.
proc quiet_deck {state currents} {
    global quiet_step quiet_span
    set text [circuit "start-up bench, the tail held off" {{vdd}} {{vdd}}]
    append text "$state\n"
    append text [control_head $currents]
    append text "tran 1p [format %.6g $quiet_span] 0 $quiet_step uic\n"
    append text [control_save quiet.txt]
    append text "rusage all\n.endc\n.end\n"
    return $text
}

# The pulse's last guard at step_max, then the restart until it has settled.
proc restart_deck {state currents} {
    global step_max guard restart_after vectors
    set text [circuit "start-up bench, the restart" {{vdd}} {{vdd}}]
    append text "$state\n"
    append text [control_head $currents]
    append text "let next = $guard\nstop when time > \$&next\n"
    append text "tran 1p 4u 0 $step_max uic\n"
    append text "alter voff = 0\nlet part_start = time\[length(time) - 1\]\n"
    append text "let next = part_start + 20n\ndelete all\nstop when time > \$&next\nresume\n"
    append text [checkpoints $restart_after]
    append text "if settled = 0\n"
    append text "  echo \"startup: the restart did not settle after \$&checkpoints checkpoints\"\n"
    append text "  wrdata restart_unsettled.txt $vectors\nelse\n"
    append text "  echo \"startup: the restart ends at \$&now s, VCTRL \$&vctrl_mean V\"\n"
    append text "  wrdata restart.txt $vectors\nend\nrusage all\n.endc\n.end\n"
    return $text
}

# RUNS
# Each part runs in the run folder, so that its records and state land there.
proc run_part {name text} {
    global folder
    vco::run_decks $folder 1 [list $name $text]
    set seconds [startup::cpu_seconds [file join $folder $name.log]]
    puts stderr [format "startup: the %s part took %.1f s" $name $seconds]
    startup::part_record $folder $name
    return $seconds
}

# The node voltages and coil currents that a part ended in, for the next one.
proc saved_state {name} {
    global folder held coil
    set f [open [file join $folder $name.log]]
    set log [read $f]
    close $f
    set currents [lmap inductor $coil {startup::logged $log i($inductor)}]
    set path [file join $folder $name.ic]
    file rename -force [file join $folder state.ic] $path
    lassign [startup::state $path $held] time state
    return [list $state $currents]
}

set header [file normalize $header]
set netlist [file normalize $netlist]
set folder [file normalize $folder]
cd $folder
if {[catch {
    set cpu [run_part start [start_deck]]
    lassign [saved_state start] state currents
    set cpu [expr {$cpu + [run_part quiet [quiet_deck $state $currents]]}]
    lassign [saved_state quiet] state currents
    set cpu [expr {$cpu + [run_part restart [restart_deck $state $currents]]}]
    set record [file join $folder startup.txt]
    startup::join_parts [lmap part {start quiet restart} {startup::part_record $folder $part}] $record
    set figures [startup::measure $record]
    dict set figures cpu_s $cpu
} message]} {
    puts stderr $message
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}
