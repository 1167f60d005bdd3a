Design notes
============

Each entry is a design failure met while building a block: what failed, its cause and the fix. Figures are
from schematic (transistor) runs unless an entry says otherwise.

Dividers and reference receiver
-------------------------------

- div2_cml held OUTP equal to OUTN and never toggled. A perfectly symmetric latch stays balanced in a
  noiseless simulation, so one load resistor was made 3% longer than the other.
- The div2_cml tail sat in triode at 0.04 V and the block drew about 0.6 mA. With the clock common mode
  at VDD/2, nfet_01v8 needs about 0.85 V of Vgs at L = 0.15 um. The clock is now AC-coupled and biased at
  0.64 VDD, the pairs are LVT, and the tail is 104/0.3.
- No division with 2 and 4 um track and latch pairs, because the latch had too little gain to regenerate.
  The pairs are now 8 um LVT.
- ngspice stopped with a negative Eta0 at ff on multi-finger devices, from the model bins for nf > 1 at
  some widths. Every device now uses nf = 1 with mult.
- cml2cmos swung only 0 to 0.6 V at 2.6 GHz at ss, because its 1/0.5 um first inverters were too slow.
  They are now 2/1 um (0.18 mA).
- The divide-by-16 delay was 736 ps at tt, because the TSPC output inverter (1/0.5 um) drove about 30 fF
  on FB. It is now 2/1 um and the delay is 578 ps.
- The divider bench sat for over 13 minutes in the transient operating point at ff. The self-biased
  refbuf settled mid-rail at DC and left the detector with no DC solution. Its second stage is now skewed
  so that OUT sits high with no reference.

Bias, vforce and output buffer
------------------------------

- The outbuf duty cycle was 30 to 38% at ss with a 0.5 V input. The inverter chain was too slow at
  4 GHz, so its edges never reached the rails and each stage's mean drifted off the next trip point. The
  CML loads are now 1.1 kohm with 100 fF coupling, and a duty loop (the mean of OUT against VDD/2) feeds
  the first inverter's input.
- Feedback from OUT straight into an odd-length chain dropped cycles, because the loop oscillated
  through the bias resistor. The first inverter keeps its own bias resistor and a slow correction
  amplifier closes the duty loop.
- The duty loop swallowed pulses (output at half rate) at ss, 4.08 GHz and 0.5 V input, because its
  correction range was too wide. The correction tail is now 7.5 uA, and the duty measurement checks
  the edge rate.
- outbuf missed pulses at ss, -40 C, 1.71 V with a 0.5 V input, because standard-Vt NMOS were too slow
  there. Every inverter now has LVT NMOS at 3:1 P/N.
- The bias I_u loop did not regulate (its node sat 40 mV low). The amplifier output could not reach the
  follower's gate, since standard PMOS |Vt| is about 1 V there. The output stage is now an LVT PMOS at
  VDD/2 driven by an NMOS-input amplifier.
- vforce gave V_mid 50 mV low, because an enable switch in a mirror's source cut the reference by 8% and
  the source and sink mismatch flowed into the mid node. The switches moved to the drain side.
- vforce took 824 ns for its first step at ss with a 60 uA output stage. The stages are now 120 uA and
  are on only while forcing.
- The buffer bench fed outbuf from an ideal 100 uA source, so its corners and mismatch samples missed
  the bias block's own spread. It now takes IB_BUF from the bias block, on a supply of its own so that
  the buffer's power is read alone. The duty cycle at tt is 50.58 to 50.90%, and 49.88 to 51.46% over 16
  mismatch samples; a run costs 63 to 86 CPU-s on a loaded machine (buffer bench, schematic, signoff sim,
  2026-12-22). An earlier try had cost about 280 CPU-s a run; its deck was not kept, so that cost is not
  explained, and a single transient with the bias block costs 2.3 times one with the ideal source.
- Early scratch runs left out the kit's specialised-cell models and ngspice's hsa mode and misread the
  duty cycle by about 2 points. Every figure since uses the header and start-up file that signoff writes.

Detector, pump and filter
-------------------------

- The pump's replica loop lost control above VCTRL = 1.2 V. The five-transistor amplifier's output could
  not reach the source gate (0.62 V) above its NMOS tail. The amplifier now has NMOS and PMOS LVT pairs
  feeding one full-swing output.
- The PMOS steering switch dropped 0.16 V at 410 uA near the top of the window, since the regular PMOS
  threshold is about 1 V there. The steering switches are now transmission gates.
- The static offset was 25 to 43 ps, worst at the window ends. The NMOS and PMOS switch thresholds gave
  unequal effective UP and DN widths across the window, and the detector outputs had unequal loads. All
  four outputs now see equal gate loads, and the UP reset device is 1.8 um against 4 um to centre it.
- The charge per cycle drifted for tens of ns in the bench. The detector's dynamic nodes have no DC
  state, drain kicks disturbed the pump's bias nodes, and the dummy-node loop was too weak. The bench
  sets an idle initial state, the source gate and IU carry 4 pF of MIM each, and the dummy-node
  amplifier runs at 200 uA with 4 pF.
- The charge never crossed zero once the real refbuf was in, because of about 150 ps of REF path delay.
  The bench now measures that delay first and times FB from it.
- The ripple measurement showed a false second harmonic, because a straight-line detrend leaked 3%. The
  drift is now taken from the means of the first and last periods.
- I_up and I_dn taken from the charge slope differed by up to 70%, because the dummy node moves inside
  the pulse. The model's currents now come from a DC operating point.
- Open: the reset delay is 254 ps at ss and 143.5 ps at ff, against a plan of 150 to 250 ps. Under
  mismatch the DC up/down mismatch reaches 8.3% (sample 15 at VDD - 0.4 V) against a plan of 3%; the
  static phase error still meets its row in every sample.

Oscillator
----------

- The swing was 0.45 to 0.53 V at tt, because cap_var_lvt has a Q of only 2 to 4 through its turn-over
  at 4 GHz. The slices are now cap_var_hvt at L = 0.25 um, with a Q above 15.
- The varactor came out 22 times too large in the netlist. The kit's xschem symbol writes both VM and m,
  and ngspice multiplies them. Each varactor instance overrides the format to write VM alone.
- The swing was 0.39 V at ss in band 15. The pfet_01v8 pair was too weak, the tank common mode sat at
  0.87 V and the tail was in triode. The pair is now pfet_01v8_lvt 96/0.35 and the tail units are 3 um
  wide.
- A bank branch had a Q of 12 at 4.4 GHz with a 12 um switch and 20 kohm of switch bias. The switches are
  now 24 x 2^i um with 60 kohm, for a Q of 25.
- A tuning curve read from a VCTRL ramp was 16 MHz low, with a slope spread of 15% (mid) and 20% (wide).
  The slice taps were 25 to 40 kohm with no decoupling, so the network settled in about 66 ns. The taps
  are now 2.3 kohm with 5 kohm to each gate, and the bench reads static points.
- The bench counted 7 divider errors at tt, because the count window's edge landed on an oscillator
  edge (17 then 15). The bench now counts half periods, allows one cycle per period, and holds the
  total exactly.
- The ff run stopped in its DC operating point, singular at the varactor's inner node. The bench sets
  rshunt = 1e12.
- The oscillator bench cost about 40 CPU-minutes a corner. The step is now 4 ps with each frequency
  corrected for the trapezoidal rule's known phase error (2.5 ps and 4.4 ps then agree within 0.1 MHz),
  the divider count moved into the window-end points, and three runs go at once. A VCTRL staircase
  was measured and rejected, because the frequency is still 1.9 MHz low 10 ns after a 0.1 V step. The
  bench now takes about 24 CPU-minutes at tt and ss and 37 at ff, where most operating points need
  source stepping.
- The VCTRL capacitance read 37 pF at ff at the bottom of the window. VCTRL was still drifting as the
  oscillator settled, by as much as the 5 uA test step moved it. Each level now runs a second time
  without the step, and the capacitance is taken from the difference of the two runs.
- Open: the VCTRL capacitance is 0.78 to 1.40 pF at tt, about three times the plan's 0.2 to 0.45 pF, which
  lowers the filter's effective capacitor ratio (see the design review, R1).
- One calibration did not hold from -40 C to 125 C. The drift bench takes the band and lock VCTRL that
  the logic's rules pick at one end of the range, for five targets 12 MHz apart around 4.0 GHz and every
  band the window's phase can leave, and the VCTRL that holds the same frequency at the other end. Its
  least margin to the window was -74.4 mV at ss and -222.5 mV at ff against 50 mV, and the frequency at
  V_mid fell 66.1 MHz (ss, band 4) and 101.3 MHz (ff, band 7) from -40 C to 125 C (drift bench,
  schematic, signoff sim, 2026-12-23, slice ladder 2 um wide). The drift grows with VCTRL: at ff in
  band 5 it is 92 MHz at 0.4 V and 122 MHz at 1.49 V, which is about the same added capacitance when hot
  (near 4.6% of the tank) seen against a smaller varactor share. The slices' stepped biases now fall when
  hot. The ladder's foot is an NMOS diode (1000/0.5) in weak inversion, whose V_GS falls about
  0.7 mV/C, so from -40 C to 125 C the taps VT1 to VT4 fall by about 0.12, 0.08, 0.05 and 0.01 V
  (ladder alone, ss and ff), with the taps at tt and 27 C within 3 mV of before. The margin is now
  7.7 mV at ss and -140.4 mV at ff, and the drift at V_mid 53.2 MHz (ss, band 4) and 88.7 MHz (ff,
  band 7) (drift bench, schematic, 2026-12-23). The row stays open. The upper taps move little, because
  a tap's share of the foot's change is the share of the ladder above it, while the drift is largest at
  high VCTRL.
- The drift bench reads five static points a band (0.4 V to VDD - 0.4 V) only for the bands the search
  tries or keeps, and runs the search one bit at a time, so it costs 255 to 284 CPU-s at ss (35 points)
  and 351 to 372 CPU-s at ff (45 to 53 points), against about 600 planned. Reading all 16 bands at V_mid
  at both ends would add 20 to 30 points.
- Three stronger temperature terms were tried on the ladder alone (DC runs of the ladder at tt, ss and
  ff, -40 C to 125 C) and not taken into the core. A PMOS in triode above VT4 (gate at VSS) lowered VT4
  by only 0.02 to 0.03 V more over the range, because VT4 sits 0.105 V below VDD at tt and the PMOS's
  resistance rises by less than half, and it pulled VT4 50 mV low at tt. Two diodes at the foot would
  put the foot above VT1's 0.67 V. A second ladder for VT3 and VT4 with two diodes at its foot lowered
  VT3 by 0.22 V but VT4 by only 0.05 V, so the hot curve would bend, and its taps would no longer scale
  with VDD (VT3 130 mV low at ff), at 0.15 mA more. What remains must be cancelled in the tank or its
  bias rather than in the slice ladder.
- In the drift bench's points the differential swing, read 6 to 9 ns after each start, rose when hot:
  at ss from 0.34 to 0.46 V (-40 C) to 0.56 to 0.70 V (125 C) over bands 3 to 8, at ff from 0.90 to
  1.05 V to 1.08 to 1.21 V over bands 4 to 12 (drift bench, schematic, 2026-12-23). The core's tail
  follows the beta multiplier, and the varactors' large-signal capacitance follows the swing. The swing
  is not the whole cause, though, since ff drifts more (88.7 MHz) with a rise of 18% than ss (53.2 MHz)
  with a rise of 60%. The drift is to be measured again on the regulated core.

Behavioural model and loop bench
--------------------------------

- The transistor pre-run and step stopped with "Timestep too small" at the corners of the REF pulse. The
  kit varactor's log(cosh) charge overflows in a Newton iteration at a breakpoint. REF and CP_EN are now
  smooth tanh sources with 50 ps edges, which have no breakpoints.
- The behavioural loop stalled ngspice's time step at a detector edge, first with 1 ps XSPICE delays and
  then with 20 and 50 ps pump ramps, from the interplay of breakpoints in the bridges. The XSPICE delays
  are now 10 ps and the model pump switches in 1 fs.
- The pump fit read the wrong cycles. refbuf drops the first edge at start-up, and overlapping FB pulses
  let the detector slip a cycle. The fit now picks cycles by time and uses 1 ns FB pulses.
- Oscillator fits with VCTRL forced by vforce read 2.5 MHz higher than with VCTRL floating on the filter.
  The fits now preset VCTRL by an initial condition with vforce released, as in the loop.
- The first 40-cycle transistor loop at tt locked with the right sign but was underdamped: ratio 1184 ppm
  and model agreement 44%. VCTRL carries 1.27 pF of oscillator, pump and vforce capacitance besides the
  filter's 0.9 pF, so C1/C2 was about 16, the trim was left at its reset code (f_c about 5.7 MHz), and the
  oscillator follows VCTRL with a lag of several ns through the varactor slices' bias network, which the
  model did not have.
- The loop bench left the trim at its reset code, so f_c was 5.07 MHz at tt with a phase margin of about
  51 deg once the oscillator's lag is counted. The bench now picks the trim as calibration would: two
  short vforce runs measure V_L and V_H, the fit gives the gain between them, and the code makes I_cp
  times that gain equal its nominal (code 3 at tt, f_c 3.92 MHz).
- The drawn C2 was 0.9 pF, so with the 1.27 pF on VCTRL at lock the effective C1/C2 was about 16. C2 is
  now 0.25 pF (C1/C2 of 23 with the oscillator, 138 drawn), which moves the pole from 12.0 to 16.8 MHz
  and the calculated phase margin from 55.1 to 59.6 deg.
- The step came at the moment the pump was enabled, and the first pulses moved VCTRL about a quarter as
  far as expected. The pump now runs five cycles in lock before REF steps by 250 ps, and the first 12
  cycles then track the model within about 10 ps.
- The model had no VCTRL-to-frequency lag. It now has a direct share of a VCTRL step plus a first-order
  lag (0.86 and 17.9 ns at tt), fitted from a 0.1 V step against the same run without it. Lowering the
  slice bias resistance from 5 to 1.5 kohm changed the lag little (20.1 to 14.4 ns) and cost 0.07 to
  0.09 V of swing, so the oscillator was left as it was.
- An initial condition on VCTRL against the 10 ohm step source overflowed the varactor model at the first
  time step and voided a whole bench run. It was removed.
- The behavioural loop's time step sometimes stalls at a detector event, and hysteresis on the detector
  input did not cure it. The model run was stopped after 300 s and rerun with a shorter maximum step,
  so a slower machine could get other time points and figures. Each model run now carries a breakpoint
  after three times as many time points as its length has maximum steps (stop after N), and only a run
  stopped there is rerun with the next shorter step. The watchdog in seconds remains, at an hour, and
  only fails a run.
- The transistor phase error after the 250 ps step settled toward about -110 ps, so the residual read
  43.2% against 40 and the agreement 21.2% against 20 (attempt 2; attempt 1 with the reset trim gave a
  residual of 34.2% and a ratio of 1184 ppm). Three causes were found, and attempt 3 mends each.

  - The run did not start in lock. The fits read the oscillator 14 to 24 ns after it starts, while
    VCTRL is still falling back from the 15 to 60 mV kick of the tank's start through the filter
    resistor, and the slice bias network lags VCTRL by about 18 ns. Each fit point therefore pairs a
    frequency with a VCTRL that it does not yet follow, and the fitted lock voltage left the loop's own
    oscillator 254 to 361 ppm fast. The pre-run now runs 48 ns with the pump off, reads the free-running
    frequency over its last 8 ns, and moves the preset VCTRL by that error over the fitted gain (6.7 mV
    at tt). The pump is enabled there and runs 8 cycles before the step.
  - The step run carried a drift of its own. A twin of the step run with the step removed drifts from
    10 to -23 ps over the same 40 cycles, so the bench now runs both and reads residual and agreement
    from their difference, which is the loop's own response to the step. The step run's own residual
    is printed beside it (residual_step_run_pct).
  - FB reached the detector with a 275 ps edge against 114 ps for REF through refbuf, so the detector
    tripped the two inputs at different points. FB now passes through its own refbuf, as REF does.

  At tt the loop bench then gave a residual of 14.0% (23.1% in the step run alone), an agreement of
  19.4% and a ratio of 172 ppm. The transistor response still fell at half the model's rate (decay to
  34% by cycle 13 against the model's 16%).
- That gap came from the model's pump, which was fitted with VCTRL held by a source. Schematic runs of
  bias, refbuf, pfd and cp at code 3, with REF leading FB by 175 ps, gave a charge slope of 313 uA with
  VCTRL held and 222 uA on the filter with 1.1 pF of oscillator load (177 to 192 uA in the first two
  cycles). The charge is lost only while VCTRL moves fast: held at 0.90 V, or with 30 pF on VCTRL, the
  pump gives its full charge. On the filter each pulse lifts VCTRL by about 35 mV while the source node
  stays at 1.11 V, so the steering gate's 0.22 V drop shrinks and the current in the pulse falls from
  about 310 to 265 uA. The dummy node has a small share (tied to VCTRL by an ideal source in a scratch
  run, the charge did not rise), and halving the drain capacitance at the source node raised the slope
  only to 240 and 256 uA. After a step the dummy-node loop sags by about 18 mV and rings at about
  40 MHz for five cycles, which deepens the loss in the first cycles. The model's pump fit now drives
  the kit filter and the fitted VCTRL capacitance through an ammeter and reads the charge per cycle
  against the error at the detector pins over five cycles of 200 ps lead and lag: 222.6 and 225.9 uA
  at tt against about 296 uA held. The loop bench at tt (band 5, code 3) then gave a decay to 34.4% by
  cycle 13 against the model's 38.7%, an agreement of 10.7%, a residual of 14.0% and 197 ppm. The loop
  gain is therefore about 0.75 of the plan's, and the trim target has not been recentred for it yet.
- An attempt on the pump's first-cycle charge and the spur, not adopted. In the loop the pump delivered
  about half its charge in the first cycles after the step. The attempt took the cause to be the trim
  legs and the replica starting from off when CP_EN rises, kept every enabled trim leg conducting and let CP_EN steer the current between the
  switches and the dummy node, drove the pump bench's FB from the divider's output stage, and ran the
  ripple with the oscillator on VCTRL at codes 3 and 4 with K_vco from a settled oscillator. The pump
  bench then read a spur of -60.1, -61.6 and -59.6 dBc at tt, ss and ff and a first-cycle charge of
  188 against 293 uA held (147 before), but a static phase error of 27.4, 29.8 and 29.6 ps against
  15.5, 21.2 and 16.6, and each run with the oscillator took 20 to 21 CPU-minutes, so 19 runs would
  not fit CI. It was not run in the whole loop. The pump and its bench stay as they were.
- Open (attempt 4 on the agreement row): with the pump fitted on the filter and band and code from the
  logic's rules (6 and 4 at tt, 4 and 5 at ss, 8 and 4 at ff), the loop bench gives an agreement of
  20.7, 33.3 and 4.5% and a ratio of 103.9, 776.8 and 371.3 ppm. The model now decays more slowly than
  the transistor loop (39.9 against 29.4% by cycle 13 at tt, 54.7 against 43% at ss), and at ss the
  model's crossover is 2.74 MHz: the trim aims at the plan's pump current, which the pump gives only
  when VCTRL is held, so the trim target must be recentred on the charge the pump gives on the filter.
- Open: with C2 at 0.25 pF the pump bench reads a spur of -43.1 dBc at tt and a static phase error of
  41.2 ps in one of 16 mismatch samples. Its ripple run loads VCTRL with the filter alone, without the
  oscillator's 0.8 to 1.4 pF that the loop has there, so it overstates the ripple.
- At ff (1.89 V, -40 C) the whole loop and the oscillator fits found no DC operating point. Gmin
  stepping, source stepping and the transient operating point all failed, with the varactor model's
  log(cosh) overflowing at the slices, but the varactor was a symptom: the oscillator with its divider
  chain failed also with linear capacitors in place of the varactors, while each side alone converged.
  With the clock frozen at DC the TSPC dynamic nodes are held by leakage alone and the CML latch sits
  balanced, so the chain has no single DC state for the solver to find. The benches now hold the
  divider chain's latches and dynamic nodes by initial conditions, for the operating point only, in the
  state the chain takes by itself at tt and ss (lib/start_state.tcl, with its tests), and the transient
  starts from there. The vco bench runs at ff with the same rows as before and in 1190 CPU-s against
  1600, and at tt and ss its figures did not move.
- With the start state the ff fit decks reached the transient, but the bench still failed them on a
  "Warning: singular matrix" that ngspice prints while it steps gmin before the transient. The loop
  bench and the noise decks now drop that warning and "stepping failed" when they come before the
  transient; a failure in the transient itself still fails the run.
- Capacitance decks at ff, and then at tt, were lost at their very last time point: ngspice cut the final
  step, which it shortens to land on the stop time, 13 times while the varactor's charge (log cosh)
  overflowed, and aborted without writing the data. The same deck with a stop time 0.5 ns later ran
  through that time, and rshunt did not help. Every transient of the loop bench and the noise decks now
  runs 40 maximum steps past its stop time and is halted by a breakpoint (stop when time > stop) at the
  first point beyond it, so the shortened final step is never taken.

- CI cost. The clean-clone CI of 2026-12-22 (commit 93e082b) ran the loop and model benches at 26,345
  CPU-s over the three corners (about 440 CPU-minutes; a first count from loaded single runs had said
  about 520), the vco bench at 9,350 and the pump bench at about 8,830 over its 19 runs: at least 740
  CPU-minutes against the 200 planned. The cost is the transistor oscillator with its dividers at a
  2.5 ps step, about 400 steps a nanosecond and 3 Newton iterations a step, with the device load taking
  75% of the time. An attempt with ``.option bypass=1`` ran an 8 ns fit deck of band 6 at V_mid in
  25.7 s against 35.8 s but moved the band's frequency from 3.9673 to 3.9065 GHz (-1.5%), so it was not
  adopted. A 4 ps step in place of 2.5 ps cut a fit's Newton iterations by a third (20,082 against
  30,253 for band 8 at V_mid), but the trapezoidal rule's frequency error grows from about 330 to 840
  ppm at 4 GHz and the band search at tt chose band 5 in place of 6, so it was not adopted either. The
  changes made, each checked at tt with ``signoff sim`` (schematic, 2026-12-22):

  - The loop's oscillator fits and lag runs ran the whole loop with the pump off, vforce released and
    the detector idle: a 24 ns fit of band 4 at V_mid cost 67 s, against 25 s for the oscillator with
    its bias, dividers, output buffer and filter alone (46 s with the pump and vforce kept). Those
    decks now hold only those blocks. At equal mean VCTRL the frequency read 61 and 83 ppm higher than
    in the whole loop (band 4 at V_mid and at 0.4 V, tt); two decks that differ only in idle blocks
    scatter by 12 to 56 ppm, and VCTRL itself moves by about 15 mV in a fit as the oscillator starts.
  - The capacitance on VCTRL is read in two parts that add: the oscillator with its loads, and the pump
    and vforce with their bias block, whose run has no oscillator (about 8 s against 35 s). At band 6
    and 0.5 V, tt, the sum was 1525 fF against 1493 fF from the old single deck (+2.1%); at the lock
    voltage 1121.2 fF against 1119.6 fF.
  - The pump run has no oscillator and now takes a 10 ps step, as the pump bench does: the fitted
    currents moved by under 0.05% (317.7 and 320.4 uA against 317.7 and 320.6 uA at code 7) in a third
    of the time.
  - The vco bench in CI reads three points a band (the ends and V_mid), which is all its rows use;
    ``make curves`` reads the eleven points, the slope spreads and the VCTRL capacitance. Coverage,
    overlap, swing and divider count are the same runs as before (tt: 3.4966 to 4.4519 GHz, 275.1%,
    0.735 to 0.877 V, 0 errors).
  - A mismatch sample of the pump bench stops after the static phase error, the only figure its row
    reads; the ripple and gain runs that give the spur run at the corners. A sample costs about 175
    CPU-s against about 350 for a corner (tt, machine loaded), and sample 4 still reads 41.18 ps.

  With these, the loop bench at tt ran 3,879 CPU-s before the capacitance split and 3,691 after it, and
  the model bench 1,360 CPU-s, against 5,375 and 3,160 in the CI above, with every row within 1.7 ppm, 0.2 points
  or 0.001 us of before (lock ratio 105.6 against 103.9 ppm, residual 13.9 against 13.8%, agreement
  20.5 against 20.7%, settle 0.581 against 0.58 us, jitter 0.1952 ps). The step and twin runs of the
  whole loop, about 1,300 CPU-s each a corner, and its pre-run, about 300, are now three quarters of
  the loop bench, and the loop and model benches still repeat every fit, since benches share no results.
  The clean-clone CI of these changes (commit bdd1d01, 2026-12-22, empty HOME) took 4,010 s wall
  against 6,755 s before, with every row within 6.4 ppm (lock ratio at ff, 364.9 against 371.3),
  0.6 points and 0.013 us of before. Its CPU by bench, as each bench printed it (the startup bench
  prints none; its figure is ngspice's analysis time): loop 3,771, 3,715 and 4,144 CPU-s at tt, ss
  and ff; model 1,600, 1,575 and 1,629; vco 1,065, 1,037 and 1,086; pump 401, 399 and 435 at the
  corners and 3,181 over 16 samples; startup 829, 1,442 and 1,386; buffer 1,093 over 19 runs; logic
  108. That is about 480 CPU-minutes, still above the 200 planned. The levers left are the loop's step
  and twin (about 2,600 CPU-s a corner), the startup bench's 600 ns at a 5 ps step (about 1,200 a
  corner, for a start that is over within 260 ns), and the fits that the model bench repeats.

Control logic
-------------

- Over the 16 FB start phases of the logic bench, D read 62 to 64 at tt, a spread of two counts against
  the one allowed (design review, R2), and 7 of the 9 corner and reference cases spread by two. D is the
  difference of two FB counts, each quantised to one FB period on its own, so the difference could move
  by two. FB is now counted in half cycles, with a second synchroniser of the window on the falling edge
  of FB, and D is half the difference. D now spreads by at most one count in every case (logic bench on
  the RTL, 40 cases, no failure). This holds for a 50% duty cycle of FB, which is not measured yet.
- The band search kept a band 46 MHz slow of its target in a few percent of window phases. Such a band
  reads 253.06 counts at V_mid, so with the threshold at 254 (W_s less half a band step) its count
  reads 254 whenever the window catches the extra PRE edge, and the search error grew to nearly one band
  step, which leaves too little of the fine range for drift (design review, T6). The threshold is now
  W_s - 1 (255), which holds the error within about 0.67 band step. With the RTL at 254, a target
  where band 8 at tt counts 253.06 ended in band 8 in 4 of 64 FB start phases (41 to 44, one PRE
  period). The logic bench now runs that target at six start phases, those four among them, and the
  search ends in band 7 in each (logic bench on the RTL, tables from the schematic, 46 cases, no
  failure, 2026-12-23).
