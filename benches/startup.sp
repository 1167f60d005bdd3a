start-up of bias and oscillator from a discharged state

* All nodes start at 0 V with the supply up, but for the tank nodes at VDD and the amplitude
* loop's integrator at 0 V. EN rises at 1 ns; the oscillator sits in band 8 with VCTRL forced
* to V_mid (SEL = 1) by vforce. Once the oscillator has settled, a switch takes the oscillator's
* bias current for 200 ns, which holds the tail off, and the oscillator must start again.

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven enable 0 pwl(0 0 1n 0 1.1n {vdd})
ren enable en 1k
vsel sel_high 0 {vdd}
rsel0 sel_high sel0 1k
rsel1 vss sel1 1k
rsel2 vss sel2 1k
rband3 sel_high b3 1k
rband2 vss b2 1k
rband1 vss b1 1k
rband0 vss b0 1k

* BIAS
* vprobe is an ammeter on the oscillator's bias current.
xbias vdd vss en ib_vco ib_cml ib_buf iu_cp iu_vf bias
vprobe ib_vco ib_vco_core 0

* TAIL-OFF PULSE
* set by the control section
voff off_source 0 0
roff off_source off 1k
xoff ib_vco_core off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* CONTROL VOLTAGE
xforce vdd vss vctrl sel2 sel1 sel0 iu_vf vforce
xfilter vctrl vss lpf

* OSCILLATOR AND ITS LOADS
.include spice/vco.spice
xvco vdd vss tp tn vctrl b3 b2 b1 b0 ib_vco_core vco
xdivider vdd vss tp tn div_p div_n ib_cml div2_cml
xconverter vdd vss div_p div_n div_out cml2cmos
xbuffer vdd vss tp tn out ib_buf outbuf
cload out 0 200f

* The pump is off during start-up; a kit diode of its size stands in for its I_u input.
xpump iu_cp iu_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

.ic v(tp)={vdd} v(tn)={vdd} v(xvco.xswing.vz)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CHECKPOINTS
* Each part (the start from EN, the restart from the end of the pulse) ends at the first
* checkpoint at least 'after' cycles past its event (the oscillator within 0.5% of the
* frequency it then holds), with that frequency steady within 'steady' over the last 55 ns and
* VCTRL's mean over the last 27 ns within 'forced' of V_mid. The post script holds the last
* 50 ns to 0.05%, so 'steady' is 0.04%; at 0.02% the start at tt ran 10 ns longer. Until
* vforce's bias has settled, VCTRL sits 70 to 140 mV low and the frequency can stand still
* there for 60 ns, so the frequency alone ends a part too early. The event is taken from one
* 32-cycle window a checkpoint, and the post script reads every figure again from the whole
* record. A part that runs out of checkpoints writes no startup.txt. The measures write to
* /dev/null, or their lines would read as figures.
let spacing = 5n
let after = 300
let checkpoints = 300
let steady = 4e-4
let forced = 15m
let pulse = 200n
let part_start = 1n
let next = 31n
let part = 0
stop when time > $&next
tran 1p 4u 0 5p uic

while part < 2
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
      let from = now - 56n
      let to = now - 55n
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
      * 80 cycles from 55 and from 27 ns back
      let window = now - 55n
      meas tran early_a when vd=0 rise=1 td=$&window > /dev/null
      meas tran early_b when vd=0 rise=81 td=$&window > /dev/null
      let window = now - 27n
      meas tran late_a when vd=0 rise=1 td=$&window > /dev/null
      meas tran late_b when vd=0 rise=81 td=$&window > /dev/null
      let final = 80 / (late_b - late_a)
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
      let from = now - 27n
      meas tran vctrl_mean avg v(vctrl) from=$&from to=$&now > /dev/null
      let offset = abs(vctrl_mean - v(vdd)[length(time) - 1] / 2)
      if drift < steady & offset < forced
        if (now - event) * final > after
          let settled = 1
          break
        end
      end
    end
    let checked = checked + 1
    let next = next + spacing
    delete all
    stop when time > $&next
    resume
  end
  if settled = 0
    break
  end
  echo "startup: part $&part ends at $&now s, VCTRL $&vctrl_mean V"
  if part = 0
    let supply = v(vdd)[length(time) - 1]
    alter voff = $&supply
    let next = now + pulse
    delete all
    stop when time > $&next
    resume
    alter voff = 0
    let part_start = time[length(time) - 1]
    let next = part_start + 20n
    delete all
    stop when time > $&next
    resume
  end
  let part = part + 1
end
* RECORD
* Only a run whose two parts settled writes startup.txt; the post script fails on the other.
if settled = 0
  echo "startup: part $&part not settled after $&checkpoints checkpoints"
  wrdata startup_unsettled.txt v(tp) v(tn) v(en) i(vprobe) v(off) v(div_out) v(vctrl) v(xfilter.zero)
else
  wrdata startup.txt v(tp) v(tn) v(en) i(vprobe) v(off) v(div_out) v(vctrl) v(xfilter.zero)
end
rusage all
.endc

.end
