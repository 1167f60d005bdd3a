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
  follower's gate, since the magnitude of a standard PMOS threshold is about 1 V there. The output
  stage is now an LVT PMOS at VDD/2 driven by an NMOS-input amplifier.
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

- The dummy node VD walked 40 to 80 mV from VCTRL through ten-cycle lead and lag trains (review T1):
  at code 15 and tt, on the kit filter with 1 pF for the oscillator and ideal UP and DN, VD stood
  +60 to +71 mV off in a lead and -56 to -81 mV in a lag, and the charge per unit error went from 431
  to 718 uA (lead) against 625 uA held. VD was held by amplifier D (10 uA tails) through one PMOS
  against a fixed 200 uA sink, a two-stage loop whose second pole (the PMOS into 4 pF) held its
  bandwidth near 50 MHz, so each pulse's charge was not restored before the next edge. VD now has a
  fast follower beside that DC loop: an NMOS pair that sees VD and VCTRL through 0.2 pF each (biased
  at VDD/2 through 340 kohm, so it needs no common-mode range), 3.3 kohm loads, and an output XO
  coupled through 0.4 pF to the gates of a PMOS (48/0.35 LVT) and an NMOS (8/0.15 LVT) that push
  and pull VD together, their standing currents set by replica diodes through 340 kohm. Amplifier D
  keeps nulling the DC difference through its PMOS, now against a 240 uA sink so that its output
  sits where its two halves balance. With the same deck VD stays within +26/-28 mV at code 15 and
  the charge goes from 437 to 604 uA (lead) and 456 to 542 uA (lag). The standing error in lock is
  0.1 to 1.2 mV at 0.4 V, V_mid and VDD - 0.4 V at tt, ss and ff (DC, code 15), and the pump bench
  reads it in every run (pump.follower_error_mv).

  Three forms were tried on the way, each in the same scratch deck at code 7, tt. (1) The coupling
  resistors at 340 kohm with the DC loop as fast as before: VD still walked +23 mV in a lead, since a
  fast path that only sees VD through a high-pass acts below its corner as a large capacitance
  (G_f times the corner's time constant, about 400 pF), which with the DC loop's integrator rings
  near 5 MHz with a Q of about 3. (2) Coupling resistors of 2.3 Mohm: the ring grew (Q about 6) and
  VD walked +37 mV. (3) A slow DC loop (a 4/1 PMOS and 1.8 pF of compensation): no ring, but the
  amplifier's output left its balanced point and the standing error reached 6.7 mV. The adopted form
  keeps the DC loop's speed and gives it its old operating point.
- Where the first cycle's shortfall comes from (review T1). In the scratch deck at code 8, tt, with
  VD held on VCTRL by an ideal source the first lead cycle gave 0.74 of the held current and the
  tenth 1.04, so most of it is not the follower's. With 30 pF on VCTRL in place of the oscillator's
  1 pF, the pump's own follower gave 0.98 and 1.03 (lead) and 0.96 and 0.98 (lag) of the held
  current: the shortfall is the switch nodes' charge sharing with VCTRL's own step inside each pulse.
  A 250 ps error lifts VCTRL by 60 to 80 mV within the pulse on about 1.3 pF (C2 and the oscillator);
  PS (about 0.5 pF, mostly the drains and gate overlap of the 65 source units) must follow it, and
  that charge returns to VD, not VCTRL, when the pulse ends, and NS meets a VCTRL that has already
  moved when DN turns on. That share is about C_PS over the VCTRL capacitance, a third of the charge,
  and moves with the error's history as VCTRL and VD move. No change inside the pump's headroom
  removes it (a cascode between the array and the switches needs the 0.13 V left at VDD - 0.4 V);
  it needs a larger capacitance at VCTRL (the filter's C2) or a smaller source array. The enable
  transient is separate: with EN rising 23 ns before the first lead cycle, the 65 source and sink
  units' channel charge kicked PB up by 70 mV and IU down by 33 mV, and the replica amplifier (5 uA
  tails into 4 pF) took about 100 ns to restore PB, so the charge rose from 0.74 to 1.36 of held over
  the ten cycles. The loop bench enables the pump 8 cycles before its step, inside that transient.
  Neither is mended here; both are in signoff/pending.
- The source left saturation at the top of the window (review T2). At code 15 and VDD - 0.4 V the
  PMOS halves of the steering switches (16/0.15) dropped 0.20 V, leaving the source array 23 to 28 mV
  above its saturation voltage at tt, ss and ff, and nothing for the 60 to 80 mV step of VCTRL inside
  a pulse. The PMOS halves are now 40 um (20/0.15 with two fingers, twice) and drop 0.08 to 0.09 V,
  which leaves 134 to 141 mV; the replica's steering copies keep their 4/41 scale (3.9 um). The sink
  keeps 0.10 to 0.18 V at 0.4 V.
- Wire loads on the pump's long nets (review T5), from a floorplan of two rows of 65 units at a 2 um
  pitch with the switches at the array end: PS 40 fF, NS 35 fF, PB 35 fF, VD 30 fF and the leg-3 gate
  nets 12 fF each, at about 0.14 fF/um of metal 2; each value's reason is beside it in cp.sch.
- The follower's standing error under mismatch is amplifier D's offset (review T9). Eight seeds of the
  scratch operating point at tt, code 7, with the pump idle at 0.4 V, V_mid and 1.4 V gave VD - VCTRL
  a sigma of 7.9 mV (worst 17.5 mV), against 0.1 to 1.3 mV at the corners; the fast path is coupled
  through MIM and adds none. The amplifier's pairs are 2/1 (NMOS LVT) and 4/1 (PMOS LVT) and its
  mirrors 4/1 and 1/1, as when it first held VD. Larger devices, each tried on the same eight seeds:
  pairs 8/2 and mirrors twice as long, 3.3 mV; pairs 16/4, loads 16/4 and NMOS mirrors 4/4, 1.5 mV;
  pairs 32/4, 1.15 mV; PMOS loads 32/8 and NMOS mirrors 8/8 as well, 0.85 mV; pairs 64/4 with those,
  0.64 mV (worst 1.5 mV), with a standing error under 0.35 mV at tt, ss and ff. But the large
  mirrors put the amplifier's inner poles near 5 MHz, and in the code 15 trains VD then walked +140
  mV (a lag) where it walks +26 mV today; with mirrors 16/2 and 4/2 and twice the tail current the
  DC loop rang (+-50 mV) and the sigma was 1.5 mV. A 64/4 pair would also hang about 2 pF of gate on
  VCTRL, eight times the drawn C2. None was adopted: the offset needs a DC loop whose accuracy does
  not rest on the size of devices on VCTRL, for example an auto-zeroed or chopped amplifier D, or
  its input taken from a replica of VCTRL (pending).
- The static phase error under mismatch got worse: 15.6 to 49.2 ps over the 16 samples at tt, three
  above 40 (49.2, 40.3 and 40.1 ps in samples 3, 14 and 15), against 7.9 to 41.2 ps before, while the
  corners read 13.2, 10.7 and 21.9 ps at tt, ss and ff (15.5, 21.2 and 16.6 before). The follower's
  standing error, now printed in every sample, is 3.4 to 20.5 mV (16.7 mV in sample 3); the up/down
  current mismatch spread is as before (sigma 2.4 to 3.4%). The 40 um switches of T2 raise the charge
  per mV of VD - VCTRL, and amplifier D's offset was already the largest term; see the entry above.
  The rows are pending (review L6 and T9).
- The pump bench's cost with the oscillator runs: 667, 709 and 789 CPU-s at tt, ss and ff (by wall time at tt,
  the trains took about 90 s each, the ripple run with three oscillators about 270 s and the settled
  gain run about 170 s, on a machine loaded by other benches), and 99 to 196 CPU-s a mismatch sample (mean 127), which still
  stops after the charge and held-current runs.
- A scratch held-current deck wrote the switch gates as "1.8 0 0 1.8", which ngspice reads as a node
  named 1.8, so the gates floated and the held currents and the follower's DC error were wrong (43 mV
  at ss, 0.4 V). The bench's own deck names vdd; the figures above come from the corrected deck.
- Cascodes on the pump arrays (review T1, attempt 1 on the train rows). We put a PMOS cascode
  (120/0.3, eight fingers) between the 65 source units and the steering switches and an NMOS cascode
  (50/0.3) on the sink side, with gate biases from one-unit diodes (VCBP about 0.35 V, VCBN about 1.0
  V) held by 0.8 pF each, and cascode copies in the replica at the code 7 density. The array drains
  then sit on a held node (PS at about VDD - 0.27 V, NS at about 0.18 V) and only the cascode drain and
  the switches follow VCTRL. The held current is flat within 0.5% from 0.45 to 1.35 V at code 15,
  where the plain array moved 9%, and it no longer depends on VD - VCTRL. The unit current is about
  10% lower at V_mid (296 against 331 uA at code 7), since the sink units now run at 0.18 V of drain.
  On the scratch train deck at tt (code 8 and 15, 2026-12-23, schematic) q1 rose from 0.65 to 0.79
  of held and q10 from 0.92 to 0.96, a first-to-tenth spread of 18.6% against 29.9%.
- Amplifier R on a low-passed VCTRL (attempt 2). The replica loop moved PB by 12 mV inside a train
  to keep REP on VCTRL, which changed the source current of later cycles by several percent. Its
  input now comes from VCTRL through 1 Mohm (xhigh_po) and 1.8 pF, so PB follows VCTRL over
  microseconds only. With the cascodes this is acceptable because the output current barely depends
  on VCTRL. On the same scratch deck the spread fell to 9.0% and q1 and q10 read 0.80 to 0.82 and
  0.83 to 0.88 of held. The static offsets did not change (within 0.1 ps at tt).
- A cascode on each path behind the switches (attempt 3, scratch, tt, code 8 and 15). We first
  placed the switches at the held node and a cascode on each of the VCTRL and VD paths, so no switch
  node follows VCTRL. The cascode source on the idle path collapses to about VCBP + Vt and recharges
  at every pulse, and its charge reaches VCTRL over 1 to 2 ns in a subthreshold tail. The settled
  cycles then carried +19 to +35 fC a cycle (+3 to +4 fC with the plain pump), about 60 to 100 ps of
  static error, and VD stood 50 to 100 mV off VCTRL. q1 stayed at 0.70 to 0.79 of held. Not adopted.
- What stays on the switch node PD with the cascode. The held shortfall of about 18% matches
  C_PD / C_VCTRL with C_PD near 0.23 pF on about 1.3 pF. The cascode drain (120 um) is about a third
  of it and the four transmission gates (two 40 um PMOS halves and two 6 um NMOS halves) the rest.
  Halving the cascode (60/0.15) left the figures unchanged (9.5% and 21.1%), so the switches
  dominate. Because they must drop under 0.1 V at VDD - 0.4 V, they cannot shrink inside the headroom.
- The cascoded pump of attempts 1 and 2 was not adopted because it misses the static phase error
  row. The pump bench (signoff sim, 2026-12-23, schematic) gave these figures.

  ======  ==================  ==============  ================================
  Corner  first to tenth (%)  held (%)        static offset at 0.4 V, V_mid,
                                              VDD - 0.4 V (ps)
  ======  ==================  ==============  ================================
  tt      8.38                19.17           -27.5, -3.7, -39.8
  ss      14.71               24.88           -33.2, -4.1, -39.5
  ff      not read            not read        -27.8, -11.4, -57.2
  ======  ==================  ==============  ================================

  The ss run had the VCBP diode at 1.5 um and VCBN fed from PB. At ff the code 8 train run stopped
  on an ngspice error (cosh out of range), so the bench exited without train figures. The plain pump reads -6.6, 10.5 and -18.2 ps at tt. The DC up/down
  mismatch stays under 0.7% at the window ends, so the extra charge (about +10 fC a cycle at both
  ends) comes from switching transients on the small PD node. Moving the cascode bias did not help
  (-37.9 to -47.9 ps at the top for VCBP diodes of 0.7 to 3 um, scratch charge runs at tt). A first
  version fed VCBN from PB, and the bench's held-current operating point then settled with the
  replica loop and both cascodes off (0.2 to 2 uA), so VCBN was moved to PBF. The cell keeps its
  plain array until the static error at the window ends is understood.
- The planted fault that leaves the follower's DC sink at one unit was not caught in CI (clean clone,
  2026-12-23). The patched pump never balances, so the charge run finds no static error, and the bench
  then printed the follower error (487.6 mV at tt) and exited 1. signoff reads no figure from a bench
  that exits non-zero, so the follower row had no value at all, which is an error and not a catch.
  The bench now ends with exit 0 after printing the follower errors when the static error cannot be
  found, with the reason on stderr. The follower rows are judged on their figures and the static
  error and the later rows have none, so they fail as unmeasured.
- Steering devices as the cascodes (review T1, attempt 4 on the train rows, not adopted). We took the
  transmission gates out and steered each array with two saturated devices of its own type, one into
  VCTRL and one into VD. The PMOS pair (10/0.25, two fingers, four times, 40 um in all) drains PS and
  the NMOS pair (10/0.25, two fingers, three times, 30 um in all) drains NS. The on device has its gate on a bias rail
  (VCBP for the source, VCBN for the sink) and the off device sits at VDD or VSS, so PS and NS hold
  their level whichever way the current goes. Each gate has its own inverter between VDD and VCBP or
  between VCBN and VSS, fed from UP, UPB, DN or DNB. The replica's steering copies are a PMOS and an
  NMOS meant for the code 7 density (their width is corrected below), with their gates on the two
  rails, and amplifier R reads VCTRL through 1 Mohm and 1.8 pF as in attempt 2. CP_EN still switches
  the units at their sources.

  The rails were ideal sources in every run below (VCBP at VDD - 1.5 V, VCBN at 1.15 V), because no
  rail generator was built. So the attempt is a measurement of the steering, not a cell, and cp.sch
  keeps the transmission gates.

  ======  ==================  ========  =========================  ==========  =========
  Corner  first to tenth (%)  held (%)  static offset at 0.4 V,    spur (dBc)  follower
                                        V_mid, VDD - 0.4 V (ps)                (mV)
  ======  ==================  ========  =========================  ==========  =========
  tt      6.42                4.43      -16.8, -13.6, -14.9        -74.6       1.37
  ss      6.68                5.41      -18.1, -8.3, -20.7         -69.2       1.00
  ff      4.01                6.51      -12.4, -10.7, -9.0         -77.6       1.57
  ======  ==================  ========  =========================  ==========  =========

  These are pump bench runs (signoff sim, 2026-12-23, schematic) on a hand-edited cp netlist with the
  ideal rails. Against the cell in use (31.7 and 39.5% at tt, 48.2 and 50.9% at ss, 28.1 and 32.3% at
  ff) the train rows fall about sixfold and the static error stays within 21 ps at every corner. At
  ff the ripple at VDD - 0.4 V falls from 6.0 to 0.28 mV, still 3.1 times that at V_mid. The held
  current at code 7 is 315.1 uA at tt against 330.7 uA, since the array drains now sit about 0.25 V
  below VDD in place of 0.7 V. It is flat within 0.4% from 0.4 to 1.4 V at tt.

  What we met on the way, each in the bench's own charge and train decks at tt (scratch runs,
  2026-12-23, schematic):

  * With L = 0.15 the steering device's drain-induced barrier lowering moved PS by 0.1 V a volt of
    VCTRL, a tenth of the old charge sharing. L = 0.25 moves it 0.03 V a volt and L = 0.3 0.024 V
    at a larger gate, so we took 0.25 um.
  * The first sink driver pulled its gate up to VCBN through an NMOS pass device. It reached only
    0.39 V inside a 200 ps DN pulse, the sink never turned on, and the pump gave +50 fC a cycle at
    zero error. A PMOS LVT pull-up (its well on VCBN) fixed it. The static offset was -50 ps with a
    12/0.35 pull-up, -25 ps with 20/0.35, and -15 ps with 20/0.35 and the source side's pull-down at
    4 um in place of 6, which is the form measured above.
  * With amplifier R on VCTRL itself the tenth cycle carried 25% more than the first (code 8, 327
    and 415 uA up), as in the plain pump. Its low-passed input of attempt 2 brought that to 4 to 7%.
  * The rails carry the drivers' gate charge, about 30 uA on average into VCBP and 34 uA out of
    VCBN in lock at code 7. Behind 1 kohm with 10 pF the figures did not move (static -15.8 to -13.8
    ps, code 8 q1 335 and 329 uA and q10 352 uA), with 11 and 13 mV of ripple on the rails. NS still
    swings 0.24 to 0.36 V inside a cycle and PS 1.52 to 1.54 V.
  * For PS at VDD - 0.25 V at code 15, VCBP must be 0.15 V at tt, 0.20 V at ss and 0.25 V at ff
    (DC, array and steering device alone). At VCBP = VDD - 1.5 V the code 15 current is about 2% under
    its saturated value at tt. A rail generator must track that, source or sink the drivers' charge
    and hold about 1 kohm. None was drawn.

  What remains on the train rows is a growth of 4 to 7% from the first to the tenth cycle of a
  train. The worst are the code 8 trains: at ss the down charge goes from 257.6 to 276.0 uA against
  271.3 uA held, and at ff the up charge goes from 426.0 to 443.8 uA against 416.6 uA held. Neither
  the saturation of every device at 0.4 V and VDD - 0.4 V at ss and ff, nor the mismatch samples,
  nor the loop bench was run on this form.
- Bias rails for the steering devices (attempt 4 continued, scratch netlist, not adopted). We built a
  generator for each rail from kit devices and fed it from the pump's own IU, PB and PBF, so that
  the steering devices no longer sit on ideal sources. Each generator is a replica of the array and
  its steering device at the code 15 density, an error pair that holds the replica's array drain at
  a reference, and a push-pull output into 10 pF.

  The source side works as follows. A divider of three res_xhigh_po strips, 0.35 um wide and 10, 52
  and 10 um long, gives RFP at VDD - 0.25 V and RFN at 0.25 V (4 uA at tt). Four source units (12/1
  with their 2/0.15 switch held on) drive PSR, and a pfet_01v8 of 2.46/0.25 (the array's 40 um over
  65 units, times four) carries them from PSR into an nfet_01v8 diode of 20/0.5, with its gate on
  VCBP. PSR and RFP are each shifted down by an nfet_01v8_lvt follower of 4/1 on a 4/1 sink from IU,
  into an nfet_01v8_lvt pair of 20/0.5 with a tail of eight 4/1 devices on IU and pfet_01v8 4/1
  diode loads. The load on the RFP side is mirrored four times (pfet_01v8 4/1) as the pull-up into
  VCBP. The load on the PSR side is mirrored once into an nfet_01v8 diode of 16/1, which is mirrored
  six times (16/1) as the pull-down on VCBP. VCBP carries a cap_mim_m3_1 of 70 x 70 um (about 10 pF).

  The sink side is the same circuit turned over. Five sink units (4/1 with their 1/0.15 switch held
  on) drive NSR through an nfet_01v8 of 2.31/0.25 with its gate on VCBN, whose drain goes to a
  pfet_01v8 diode of 40/0.5. A pfet_01v8_lvt pair of 20/0.5 compares NSR with RFN directly, with a
  tail of sixteen pfet_01v8 4/1 on PBF and nfet_01v8 4/1 diode loads. The RFN side is mirrored four
  times (4/1) as the pull-down on VCBN, and the NSR side through a pfet_01v8 diode of 16/1 six times
  (16/1) as the pull-up. VCBN carries the same 10 pF.

  The pump bench (signoff sim, 2026-12-23, schematic, hand-edited cp netlist with the generators,
  no mismatch samples) gave these figures.

  ======  ==================  ========  =========================  ==========  =========
  Corner  first to tenth (%)  held (%)  static offset at 0.4 V,    spur (dBc)  follower
                                        V_mid, VDD - 0.4 V (ps)                (mV)
  ======  ==================  ========  =========================  ==========  =========
  tt      7.38                5.48      -12.6, -12.4, -15.1        -75.9       1.58
  ss      8.33                6.47      -11.4, -6.1, -9.1          -74.8       1.15
  ff      5.33                4.53      -10.4, -12.4, -15.1        -70.4       1.88
  ======  ==================  ========  =========================  ==========  =========

  Against the ideal rails the first-to-tenth row is 1.0 to 1.7 points worse at every corner, the
  held row is 1.0 point worse at tt and ss and 2.0 points better at ff, and the static error falls
  at tt and ss (15.1 and 11.4 ps against 16.8 and 20.7 ps) and rises at ff (15.1 against 12.4 ps).
  The ripple at VDD - 0.4 V is 1.22, 1.17 and 2.44 times that at V_mid at tt, ss and ff (0.42, 0.70
  and 0.64 mV). The bench took 598.8, 598.7 and 739.5 CPU-s at tt, ss and ff.

  The rails and the generators' supply current are read from DC runs of the same netlist (bias
  block and cp, code 15, UP on and VCTRL at 0.4 V, V_mid and VDD - 0.4 V, scratch, 2026-12-23,
  schematic). The supply current is the difference against the ideal-rail netlist.

  ======  ==========  ==========  ======================  ==================
  Corner  VCBP (V)    VCBN (V)    held up current at      generators' supply
                                  code 15 (uA)            current (mA)
  ======  ==========  ==========  ======================  ==================
  tt      0.255       1.222       498.3, 501.5, 498.4     0.62
  ss      0.323       1.212       398.7, 402.2, 398.4     0.50
  ff      0.241       1.243       620.8, 624.3, 621.2     0.79
  ======  ==========  ==========  ======================  ==================

  So the rails follow the corners the right way round. At ff the ideal VDD - 1.5 V left PS at VDD -
  0.17 V and the code 15 current fell 3.3% towards VDD - 0.4 V, and with the generator it is flat
  within 0.6%. At tt and ss it is flat within 0.7% and 1%.

  In lock the drivers move the rails from their DC values (VCBP 0.255 to about 0.285 V and VCBN
  1.222 to about 1.184 V at tt, scratch train deck at code 15). Both settle within six cycles of
  the start and move by under 4 mV across the trains. The held row now reads 5.48% at tt against
  4.43% on the ideal rails, and the worst cycle is the first of the code 15 lag train (473.1 uA
  against 500.6 uA held). Part of this is that the held currents are taken at the DC rails and the
  trains at the rails in lock, so the generators' output resistance (about 1 kohm for the drivers'
  30 and 34 uA) shows up in the row. A higher loop gain at the outputs, or the drivers' charge
  drawn in the DC runs too, would remove it. The supply current is also too high to keep, at about
  twice the code 7 pump current at ff.

  What we met on the way, each in the bench's charge and train decks or a DC run at tt (scratch,
  2026-12-23, schematic):

  * The steering devices were first counted as 80 um (PMOS) and 60 um (NMOS), but they are 40 and
    30 um in total, because the kit's W is the width over all fingers. A replica copy sized at
    80 um over 65 units left PSR 88 mV under PS at code 15, and at 40 um they agree within 20 mV.
    The replica's steering copies of the ideal-rail runs (7.8 and 5.85 um for four units) were sized
    from the first count, so they were twice as wide as the code 7 array's share and ran at half
    its current density. The cell in use keeps its 3.9 um copies, sized from the true width.
  * With nfet_01v8 followers of 4/1 the error pair's tail sat at 0.05 V and the source loop ran
    into its limit with PSR 0.12 V under RFP. The lvt followers lift the tail to 0.2 V.
  * With the sink replica's drain on a pfet_01v8 diode of 8/1 the drain sat at 0.42 V, the copy ran
    in triode and NSR read 0.21 V under NS. The 40/0.5 diode holds it at 0.73 V.
  * With four-unit tails and the outputs at four and two devices (0.29 mA at tt) the rails took the whole 97 ns
    charge run to settle (VCBP 0.264 to 0.314 V, VCBN 1.232 to 1.153 V). The static offset was -12.0
    to -14.5 ps and the code 8 trains 5.9 and 7.5% from first to tenth, close to the form above, but
    the drift reached the trains, so we doubled the tails and raised the outputs to six and four.
  * The scratch generator of the hand-edited netlist had drifted back to the first driver sizes
    (1 um source-side pull-up and 12/0.35 sink-side pull-up in place of 2 um and 20/0.35). The
    charge deck then read -36 to -47 ps of static offset on ideal rails too, and the figures above
    come from the corrected netlist, which matches the measured form of the entry above.

  A consequence for the loop follows. With the pump delivering about 0.95 of its held current in a
  train in place of 0.774, 0.548 and 0.988 at tt, ss and ff, the loop's f_c after trim rises in
  proportion. Scaled from the model bench's figures this is about
  4.8 MHz at tt and 6 MHz at ss against the 5 MHz limit with today's trim target, an estimate and
  not a run. Adopting this pump therefore needs the trim target recentred and the model and logic
  benches run again. The mismatch samples, the saturation check at the window ends, and the loop
  bench were not run on this form.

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
- The swing followed the tail's beta-multiplier bias, whose current falls with higher mobility and
  higher res_high_po while the coil's loss does not move: 0.39 to 0.43 V with 6 divider miscounts at tt,
  1.71 V, -40 C with resistors and capacitors high, 0.42 V with 32 miscounts at ss, 1.71 V, -40 C with
  them high, and 1.08 to 1.10 V at ss, 125 C with them low (design review, L8 and T4). The tail is now
  regulated by swing_ctrl, a leaf beside vco_core that drives the tail mirror's input. NMOS peak
  followers on TP and TN are compared with a replica on the tank's own common-mode tap, so a stopped
  core with both nodes at VDD reads no swing (design review, T10). The reference adds 0.2 of VDD less
  the replica's source, from a resistor divider. A PMOS-input integrating amplifier (20 kohm and 0.1 pF)
  drives a degenerated device that takes current from the tail input, and a switch in series with it
  stays open, holding the tail at its clamp of 1.75 times the plain bias, until the detector passes a
  floor.
- With a reference offset of 0.4 of VDD less the replica's source and a 250 uA clamp, the loop sat at
  its clamp with 1.37 V of swing (scratch deck at tt, band 8). The followers lose about 0.2 V to their
  short conduction near each peak at 4 GHz, so the detector read 0.48 V against 0.63 V. The offset is
  now 0.2 of it and the followers are 8/0.15.
- The amplifier's PMOS of regular threshold left its tail no headroom (about 1 V of threshold, the tail
  node at VDD), so it delivered about 1.5 uA of its 25 uA and the integrator moved at 15 mV/ns. Its
  pair, tail and bias mirror are now lvt.
- From a DC start the integrator sat at 0 V and took about 50 ns to reach the threshold of the device it
  drives (scratch deck at tt, band 8), while the vco bench reads its points 6 to 12 ns after the start.
  A replica of that device now holds the integrator near its threshold, and the loop settles within
  25 to 35 ns from DC. The vco bench runs one 40 ns preset at band 8 and V_mid and starts every deck
  with the integrator at that run's final value, then reads the points from 14 ns and the swing from 15
  to 20 ns.
- The loop ran in a limit cycle at ff in band 15, the swing moving between 0.36 and 1.17 V every 13 ns
  (scratch deck from DC), because the current-taking device's gain grows at ff. A 1.5 kohm resistor
  in its source now sets that gain, and the same start settles at 0.91 V after one dip to 0.76 V.
- With the offset at 0.2 the swing rose with temperature, from 0.85 V at tt, 1.71 V, -40 C to 1.23 V at tt,
  1.89 V, 125 C (crossing bench, schematic, 2026-12-23) and 1.13 to 1.21 V at ss, 1.71 V, 125 C with
  resistors and capacitors low (the same bench run by hand on that model set), against 0.92 to 1.00 V at
  tt. The followers' loss grows as their mobility falls, so the loop asks for more swing hot. The offset
  is now 0.17, which centres the swing nearer 0.9 V; the detector's temperature term is not cancelled.
  The vco bench then gives 0.839 to 0.914 V at tt, 0.930 to 0.973 V at ss and 0.850 to 0.900 V at ff with
  no divider miscount, in 725, 620 and 714 CPU-s on a shared machine (schematic, signoff sim,
  2026-12-23).
- The amplitude loop was checked at tt, V_mid, in bands 0 and 15 with a 10 fC kick into its integrator
  (scratch deck with the bench's settings). The swing dipped by 61 and 43 mV and recovered within about
  15 ns with no overshoot beyond 1 mV, so the loop is well damped in both bands. The frequency moved by
  about 34 and 20 MHz per volt of swing; with the swing moving by 0.07 V per volt of VCTRL in band 15
  (crossing bench at tt, -40 C, 1.71 V, offset 0.2) this is about 1.0% of K_vco (137 MHz/V there), and
  less in band 0, where the swing was flat across the window.
- The start-up bench began from all nodes at 0 V, which never meets the dead state of design review T10.
  It now starts with both tank nodes at VDD and the integrator at 0 V, and from 380 ns a kit switch on
  the oscillator's bias input holds the tail off for 200 ns. A first try put the pulse at 300 ns, and the
  bench failed because the frequency was still moving by 0.2% over the 50 ns before it, as VCTRL settles
  from vforce until about 280 ns. The run is now 720 ns at the same 5 ps step.
- The crossings of design review L8 and T4 are held by the crossing mode of the vco bench, which runs
  bands 0 and 15 at both window ends after the same 40 ns preset, each for 22 ns at 4 ps, and reads the
  swing over the last 3 ns and the divider count over the whole run. Its rows run at -40 and 125 C and
  1.71 and 1.89 V at every corner. Each run cost 80 to 115 CPU-s at 22 ns (2026-12-23).
- The crossing bench counted divider errors at all four points at ss, -40 C, 1.71 V, with a swing of
  0.79 to 0.97 V. The dividers there make their first FB edge only at 17 ns, so PRE had no whole half
  period in the 22 ns run; over 40 ns (scratch deck, band 15 at 0.4 V) FB gives 8 cycles a half period
  from 17.3 ns and PRE 32 from 24.6 ns. The crossing runs now go to 40 ns, at 142 to 169 CPU-s a run.
  Why the chain starts late there was not found.
- Open: with 40 ns runs the dividers still miscount at ss, -40 C, 1.71 V in band 0 at both window ends
  and in band 15 at the top (3 points of 4, swing 0.79 to 0.98 V, crossing bench, 2026-12-23), so the
  chain is too slow there at 3.5 GHz and above whatever the swing. The tt and ff crossings counted right
  in 22 ns runs. Raising the divider's bias (IB_CML) or speeding the chain is left open.
- After the 40 ns runs (the first attempt), two more changes to the divider chain were tried on a
  copy of the cells, each run with the crossing bench at ss, -40 C, 1.71 V (schematic, 2026-12-23).
  The first FB edges below were read from the runs' waveforms. Neither change is in the cells yet.

  - Attempt 2 raised the divider's share of the bias block by half (M14 in the bias block from 4 to 6
    units, so IB_CML and both tails of div2_cml grow 1.5 times). No point miscounted, the swing was
    0.778 to 0.973 V, and FB made its first edge at 7.5 to 8.0 ns instead of 17 ns. This meets the
    row at that combination. At ff, 125 C, 1.89 V the same copy also counted right, with a swing of
    1.192 to 1.398 V as before. From the mirror ratios the divider draws about 0.7 mA more at tt
    (about 1.3 mW), which was not simulated. It is not adopted yet because its corner runs did not
    fit this session.
  - Attempt 3 doubled the first inverters of cml2cmos (M1 to M4 and M11 to M14 from one unit to two)
    with the bias unchanged. One point still miscounted (band 0 at the top of the window, 4.414 GHz),
    against three, and FB made its first edge at 8.1 to 11.2 ns. It misses the row and is not adopted.

- signoff's at cannot pair a process with the other resistor and capacitor corner, so three crossings
  of design review L8 and T4 were run once by hand with the crossing mode on the kit's model sets
  (schematic, 2026-12-23): tt, 1.71 V, -40 C with resistors and capacitors high gave 0.761 to 0.834 V
  and no miscount, and ff, 1.89 V, -40 C with them high 0.715 to 0.785 V and no miscount (40 ns runs);
  ss, 1.71 V, 125 C with them low gave 1.125 to 1.198 V and no miscount (22 ns runs).
- Open: at ff, 125 C, 1.89 V the swing reached 1.40 V in band 15 at the top of the window (1.19 to 1.40 V
  over the four points, crossing bench, 2026-12-23), over the 1.3 V limit, and 1.20 V at tt with the
  same temperature and supply. The integrator sat at 1.40 V there, near the top of its range, so the
  loop probably runs out of range where the plain bias is strongest. A wider range for the device that
  takes the tail current, or a clamp that does not follow the beta multiplier, are the candidates.
- After the lower reference offset (the first attempt), two more changes to the amplitude loop were
  tried on a copy of the cells, each run with the crossing bench at ff, 125 C, 1.89 V (schematic,
  2026-12-23). Neither change is in the cells yet.

  - Attempt 2 doubled the width of the device that takes current from the tail input (MS in
    swing_ctrl from two units of 2/0.5 to four, RDEG unchanged). The swing was 1.116 to 1.345 V with
    the preset integrator at 1.379 V, still over the limit, so it is not adopted. The 1.5 kohm in its
    source probably limits what a wider device can take.
  - Attempt 3 lowered the tail clamp from 7 to 6 units of MPO (about 150 uA against 175 uA, 1.5 times
    the plain bias). The swing was 1.057 to 1.291 V with the preset integrator at 1.359 V, which meets
    the row at that combination by only 9 mV. The lower clamp costs swing where the loop runs near
    it. At ff, -40 C, 1.71 V the same copy gave 0.733 to 0.803 V and no miscount, and at ss, -40 C,
    1.71 V it gave 0.655 to 0.853 V (0.79 to 0.98 V with 7 units) and four divider miscounts, so it
    must be taken with a divider fix. It is not adopted yet because its corner runs did not fit this
    session.

- Both fixes are now in the cells together: the tail clamp MPO in swing_ctrl has 6 units, and M14 in
  the bias block has 6 units, so IB_CML is 150 uA at tt. Every oscillator row held at tt, ss and ff
  (schematic, signoff sim, 2026-12-23):

  ======  ===================  =====================  ====================  =============
  Corner  Crossing swing (V)   Crossing miscounts     vco bench swing (V)   vco miscounts
  ======  ===================  =====================  ====================  =============
  tt      0.773 to 1.063       0                      0.805 to 0.825        0
  ss      0.655 to 0.949       0                      0.871 to 0.927        0
  ff      0.733 to 1.290       0                      0.874 to 0.958        0
  ======  ===================  =====================  ====================  =============

  The highest swing is band 15 at the top of the window at ff, 125 C, 1.89 V, 10 mV under the limit,
  and the lowest is band 0 at 0.4 V at ss, -40 C, 1.71 V. The vco bench kept its cover (3.4835 to
  4.4461 GHz at tt, 3.3747 to 4.2915 at ss, 3.5954 to 4.5622 at ff) and its overlap. The start-up
  bench gave a start in 216, 258.2 and 176.1 ns, a restart in 25.99, 40.31 and 28.56 ns and a swing of
  0.855, 0.890 and 0.770 V at tt, ss and ff, with no miscount. From the mirror ratios the divider draws about 0.70 mA more
  (50 uA in IB_CML and 325 uA in each of the two div2_cml tails), about 1.26 mW at 1.8 V. This was
  calculated and not simulated, and the power row is judged in the loop bench. The bias change does
  not reach the buffer bench, which loads IB_CML with a resistor and measures the buffer's own
  supply, so that bench was not run again. The three crossings with the other resistor and
  capacitor corner, run by hand above, were not run again with these cells.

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
  at both ends would add 20 to 30 points. On the regulated core each point settles for 14 ns from the
  amplitude loop's preset instead of 6 ns, and the bench takes 658 CPU-s at ss and 866 at ff.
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
  with a rise of 60%.
- On the regulated core (swing control holding the tail, with the diode-footed ladder above) the drift
  grew: at ff the frequency at V_mid falls 133.3 MHz in band 7 and the least margin is -413.7 mV
  (866 CPU-s), and at ss it falls 84.6 MHz in band 4 from -40 C to 125 C (64.5 MHz at 0.4 V
  to 110.9 MHz at 1.31 V over bands 2 to 5), and the least margin is -340.9 mV, while the swing now
  rises only from 0.80 to 0.95 V to 0.91 to 1.00 V (drift bench, ss, schematic, 2026-12-23,
  658 CPU-s). The drift that remains does not follow the swing, and the larger swing, which sweeps
  the varactors over more of their curve, is a likely part of the rise at ss. It must be cancelled in the tank itself (a temperature term with a reach
  into every slice, or a wider fine range with C1 at least 25 times the VCTRL capacitance).
- We looked for where the regulated core's drift arises with scratch decks at the vco bench's
  settings (the cells with the 6-unit clamp and the 150 uA IB_CML, 40 ns from DC, read from 32 to
  40 ns): band 7 at 0.945 V at ff and band 4 at 0.855 V at ss, at -40 and 125 C. Each ran once with
  the amplitude loop and then with the tail mirror's input held by a fixed current at the value the
  loop had set at either end. The fixed current is a scratch probe only and not part of any cell.

  ======  ======================  =====================  =====================  ===========
  Corner  Tail input              -40 C                  125 C                  Drift (MHz)
  ======  ======================  =====================  =====================  ===========
  ff      amplitude loop          4.0241 GHz, 0.778 V,   3.9016 GHz, 1.186 V,   -122.5
                                  82.7 uA                193.9 uA
  ff      held at 82.7 uA         4.0241 GHz, 0.778 V    3.9695 GHz, 0.537 V    -54.6
  ff      held at 193.9 uA        3.9189 GHz, 1.390 V    3.9016 GHz, 1.186 V    -17.3
  ss      amplitude loop          4.0172 GHz, 0.756 V,   3.9379 GHz, 0.898 V,   -79.3
                                  94.6 uA                143.7 uA
  ss      held at 94.6 uA         4.0172 GHz, 0.756 V    3.9594 GHz, 0.570 V    -57.8
  ss      held at 143.7 uA        3.9893 GHz, 1.083 V    3.9379 GHz, 0.898 V    -51.4
  ======  ======================  =====================  =====================  ===========

  At a fixed tail current the drift is 17 to 58 MHz, and the rest comes from the tail current that
  the loop raises when hot (2.3 times at ff and 1.5 times at ss). At 125 C that rise alone lowers the
  frequency by 68 MHz at ff and 21.5 MHz at ss, since a larger tail current lowers the tank's common
  mode and raises the swing and the pair's capacitance. The loop is at one of its limits in both
  cases. At ff, 125 C the detector reads 138 mV over the reference with the integrator at 1.36 V, so
  the device that takes current from the tail input can take no more, and at ss, -40 C the detector
  reads 32 mV under the reference with the tail at its clamp. Both limits scale with the beta
  multiplier's current, which rises steeply with temperature, so the tail follows that current rather
  than the detector. The kit's varactor model has no temperature term in its C-V curve apart from its
  deep-depletion slope and its series resistance, so the slices move only through their stepped
  biases and the swing.
- An attempt on the drift after the regulated core, not adopted: the oscillator's bias (IB_VCO, M13 in
  the bias block) was taken from the unit-current reference (gate on GU, 5 units of 4/2, 100 uA at tt,
  set by VDD/2 across res_high_po) instead of the beta multiplier. In the same scratch decks the
  drift at V_mid fell to -72.7 MHz at ff (tail 86.4 to 125.4 uA, swing 0.812 to 0.854 V, the loop
  now in range at both ends) and to -52.3 MHz at ss (tail 129.2 and 128.2 uA, swing 1.009 to 0.801 V,
  the loop at its limits at both ends). The drift bench run by hand on a copy of the cells with this change at ff (the
  bench's own settings, 2026-12-23) gave a least margin of 45.0 mV against -413.7 mV, and the
  frequency at V_mid fell 67.0 MHz in band 7 (628.7 CPU-s). It was not adopted because the crossing,
  vco and start-up benches were not run on it in this session.
- IB_VCO from the unit-current reference was then run through every oscillator bench on the cells
  with M13 as five units of the 4/2 LVT device on GU (100 uA at tt) in place of four units of M4 on
  the beta multiplier (schematic, signoff sim, 2026-12-23). It is not adopted, because the dividers
  then miscount at two crossings where they counted right before. The drift row improves but misses
  at both corners:

  ======  =================  ===========================  ========
  Corner  Least margin (mV)  Drift at V_mid (MHz)         CPU-s
  ======  =================  ===========================  ========
  ss      -86.3              -56.9 (band 4)               445.1
  ff      45.0               -67.0 (band 7)               523.9
  ======  =================  ===========================  ========

  The worst case at ss is band 5 calibrated at -40 C at 1.004 V, which needs 1.396 V at 125 C, and
  the reverse case reaches 0.398 V in band 3. At ff the worst case is band 5 calibrated at 125 C at
  0.803 V, which needs 0.445 V at -40 C. The vco and start-up rows held:

  ======  =====================  =======  ================  =========  =============
  Corner  vco bench cover (GHz)  Overlap  vco swing (V)     Start-up   Restart
  ======  =====================  =======  ================  =========  =============
  tt      3.4834 to 4.4465       283.0%   0.800 to 0.821    236.9 ns   25.98 ns
  ss      3.3777 to 4.3026       159.9%   0.791 to 0.822    276.9 ns   40.45 ns
  ff      3.5995 to 4.5640       363.1%   0.842 to 0.901    197.4 ns   26.46 ns
  ======  =====================  =======  ================  =========  =============

  Neither bench counted a divider error, and the start-up swing was 0.850, 0.826 and 0.816 V. The vco
  bench took 555.1, 548.7 and 667.5 CPU-s and the start-up bench 385.9, 356.5 and 408.1 CPU-s at tt,
  ss and ff. The start took about 20 ns longer than on the beta multiplier at every corner. The
  crossing bench missed its divider row at ss and ff:

  ======  ===================  ==========================================  ===============
  Corner  Crossing swing (V)   Crossing miscounts                          CPU-s a run
  ======  ===================  ==========================================  ===============
  tt      0.758 to 0.888       0                                           113.0 to 121.0
  ss      0.725 to 1.081       1, band 0 at 1.31 V, -40 C, 1.71 V          102.5 to 111.7
  ff      0.761 to 0.924       1, band 0 at 0.40 V, 125 C, 1.89 V          113.3 to 120.1
  ======  ===================  ==========================================  ===============

- The ss miscount comes from the start clamp. In the crossing bench's own deck for that point, run
  again by hand with probes, SW stays low for 15.7 ns although the swing is 1.05 V, far over the
  floor. Meanwhile the integrator winds up from its 1.20 V preset to 1.35 V, since MS is cut off by
  MSW. When SW rises, MS takes a large current at once, the swing falls to 0.38 V at 22 ns, and one
  FB half period holds 21 oscillator cycles. The floor comparator's NMOS pair (MC1 and MC2, 2/0.5)
  has its gates at 0.3 to 0.6 V, near its threshold at ss and -40 C, so it switches slowly. With
  that pair made LVT in a scratch copy, SW rose at 1.8 ns, the swing stayed above 0.696 V after
  10 ns, and every FB half period held 7 to 9 cycles, so the point counted right. That change is
  not in the cells and has not been run through the benches.
- The ff miscount has another cause, since SW rises within 0.9 ns there. The tank starts at 1.35 V
  from the deck's initial condition, the integrator rises from its 1.16 V preset to 1.27 V, and the
  swing undershoots to 0.64 V at 10 ns before it settles at 0.79 V. The FB half period from 8.2 ns
  holds 14 cycles. The LVT comparator pair leaves this as it was (10 and 11 cycles in two half
  periods). Both the unit-current bias and a fix for this undershoot must be run through every
  oscillator bench again before the bias is taken.
- With the unit-current bias the amplitude loop no longer adds drift at ss. We ran scratch decks
  with those cells at the drift bench's settings at ss (band 4 at 0.855 V, the bench's integrator
  preset of 1.20 V cold and 0.60 V hot, run to 80 ns). At -40 C the loop is still moving when the
  bench reads its points: over 14 to 17 ns the swing is 1.014 V with the integrator at 1.28 V, and
  by 70 to 80 ns it has settled to 0.859 V with the integrator at 0.90 V. At 32 to 40 ns MS takes
  about 50 uA of the 126 uA clamp. At 125 C the integrator sits at its low limit (0.60 V) and the
  tail at its clamp, 1.5 times the 77 uA unit current, with a swing of 0.795 V and the detector
  about 10 mV under the reference. The drift at V_mid is -62.0 MHz read over 5 to 8 ns and -64.1 MHz
  over 62 to 77 ns, so settling moves it by about 2 MHz. That is the 51 to 58 MHz the core drifts at
  a fixed tail, and the clamp that holds the tail down when hot already moves the frequency the right
  way. What is left at ss is the core's own drift, about 20 MHz more than the row allows.
- Attempt, not adopted: a temperature term in the detector's reference. The top resistor of the
  reference divider (RA in swing_ctrl) was given an n-well-like coefficient (tc1 1.48e-3) against the
  poly body's 0.51e-3 for RB and RC, so the loop asks for less swing when hot. All three were ideal
  resistors in a scratch copy at the kit's ratio, run in the decks above to 40 ns. The drift at V_mid
  was -66.2 MHz against -69.1 MHz with equal coefficients, the swing going from 0.861 to 0.740 V
  against 0.840 to 0.791 V. The gain of 3 MHz is smaller than the decks' own scatter (the kit's
  resistors gave -56.1 MHz in the same deck, with the cold loop unsettled at 40 ns), and the swing
  has little reach over the frequency at ss, so a term in the tank itself is still needed.

- The ff miscount on the unit-current bias comes from the start of the crossing deck and the amplitude
  loop's wind-up, not from the start clamp. We ran the bench's own deck for ff, 125 C, 1.89 V, band 0 at
  0.4 V again with probes, with the LVT comparator pair in place (scratch decks, schematic, 2026-12-23).
  The deck's initial condition gives the tank 1.70 V of swing over the first nanosecond, with its common
  mode at 1.10 V against 1.27 V settled. The reference follows the common mode through the tap filter
  (RTP, RTN and CCM) and the replica, so it starts 0.12 V low, and the detector reads up to 170 mV over
  it. The amplifier's output reaches its ceiling of about 1.27 V within 1 ns through RZ (we take it to
  be where MA2 leaves saturation), and VZ rises from the 1.164 V preset to 1.25 V at 6 ns. The point
  settles at 1.064 V, so the band 8 preset alone is 0.10 V high for band 0. The tail then falls below
  its settled current, the common mode overshoots to 1.32 V and the swing falls to 0.644 V at 9 ns.
  Recovery takes about 15 ns, because the detector's error moves by only 37 mV for the 0.14 V shortfall
  while the raised common mode lifts the reference. FB slips between 6 and 11 ns. The same start dips as
  deep elsewhere without a slip (0.469 V at -40 C and 1.89 V in band 0 at 0.4 V, 0.708 V at 125 C and
  1.89 V in band 0 at 1.49 V, bench runs at ff), so at 4.18 GHz, 125 C and 1.89 V the divider slips when
  the swing stays near 0.70 V or below for a few nanoseconds. Runs whose least swing fell between 0.69
  and 0.71 V went either way.

- Attempts on the ff miscount, each a change to a scratch copy of swing_ctrl on the unit-current bias
  with the LVT comparator pair, in the bench's deck for that point (ff, 125 C, 1.89 V, band 0 at 0.4 V,
  40 ns, schematic, 2026-12-23). The swing is read over 37 to 40 ns as the bench reads it, and the least
  swing is the smallest half peak-to-peak in 1 ns windows after 5 ns. Divider counts follow the bench's
  rule, and runs 0 to 2 saved FB alone. A new reference offset needs a new preset, which was run as the
  bench runs it (band 8 at V_mid, 40 ns from DC, mean over 35 to 40 ns). It was 1.114 V for 11, 13 and
  14 and 1.142 V for 12. The other changes leave the settled point where it was and kept the bench's
  1.164 V.

  ==  ==========================================  =========  =============  =============
  #   Change in swing_ctrl                        Swing (V)  Least (V)      Divider
  ==  ==========================================  =========  =============  =============
  0   none (LVT comparator pair only)             0.788      0.644          slips
  1   CINT 10 x 10 um (from 7 x 7)                0.778      0.667          slips
  2   RZ 44 um long (from 22)                     0.786      0.657          slips
  3   CCM 5 x 5 um (from 10 x 10)                 0.787      0.679          slips
  4   1, 2 and 3 together                         0.777      0.703          slips
  5   CINT 14 x 14 um and RZ 44 um                0.760      0.675          slips
  6   RZ 44 um and CCM 5 x 5 um                   0.786      0.691          slips
  7   MAT 1/0.5 (from 4/0.5, about 6 uA)          0.784      0.676          slips
  8   MAT 1/1                                     0.769      0.695          counts right
  9   MAT 1/2                                     0.757      0.716          counts right
  10  MAT 1/0.5 and CCM 5 x 5 um                  0.783      0.696          counts right
  11  offset 0.19 (RA 158.6 um)                   0.852      0.704          counts right
  12  offset 0.18 (RA 169.5 um) and CCM 5 x 5 um  0.818      0.706          counts right
  13  offset 0.19 and CCM 5 x 5 um                0.850      0.738          counts right
  14  13 and MAT 1/0.5                            0.844      0.755          counts right
  ==  ==========================================  =========  =============  =============

  The loop's speed does not set the dip. With the amplifier all but frozen (9) the swing still fell to
  0.716 V, since the band 8 preset holds the tail low for band 0, and that run was still 31 mV under its
  settled swing at 40 ns. A smaller amplifier tail is not taken, because the bench's preset run from DC
  then no longer settles in 40 ns. With 14 at ff, 125 C, 1.89 V, VZ still rose by 13 mV between the
  means over 30 to 35 and 35 to 40 ns. A higher reference offset lifts the settled swing and the dip
  together, and the smaller CCM (the tap's time constant from about 2 ns to 0.5 ns) lets the reference
  follow the start's common-mode rise, so 13 is the candidate. At 0.18 the dip stays in the range where
  the divider goes either way.

- The LVT comparator pair alone does not release the start clamp at ss, -40 C, 1.71 V in band 15. The
  tank's common mode sits at 0.83 to 0.85 V there and RS at 0.14 to 0.18 V, so VDET is about 0.48 V and
  VFL, by the divider's ratio, about 0.22 V, at or under the pair's threshold. In band 15 at 1.31 V SW
  rose at 7.4 ns with the LVT pair alone and at 30 ns with candidate 13, whose offset also lifts VFL
  (0.045 of VDD less RS above RS, against 0.040). The swing was then still falling at 40 ns (0.896 V).
  In band 15 at 0.4 V SW never rose and the point read the clamp's swing, 1.003 V, as the bench read it
  before with the regular pair, so that crossing had probably passed with the clamp held. With candidate
  13 an LVT pair of 8/0.5 released at 14.2 ns and one of 2/0.15 never did. These inputs suit a PMOS
  pair, with MC1 and MC2 as pfet_01v8_lvt 2/0.5, their tail MCT a pfet_01v8_lvt 1/0.5 on PD (about 6 uA
  by the mirror ratio), MCP1 and MCP2 as nfet_01v8 1/1, and a new nfet_01v8 0.42/4 on IB (about 0.1 uA)
  that holds CLN low while the pair is off. The output keeps its sense. In a stopped core VDET and VFL
  sit near VDD less a threshold and turn the pair off, and the hold device then keeps the clamp on. Only
  the start-up bench's 200 ns hold tests that. With this comparator SW rose within 0.5 to 1.2 ns at
  every point below. From both tank nodes at VDD and the integrator at 0 V (ss, -40 C, 1.71 V, band 8 at
  V_mid, 80 ns) the core started at once, SW stayed low while the swing built to 1.03 V and rose at
  8.2 ns, and the swing settled at 0.960 V.

- Candidate 13 with the PMOS comparator was run at both miscount points and at the points opposite them
  (scratch decks from the bench's decks, schematic, 2026-12-23). The presets were run with the
  candidate's offset and CCM. They were 1.114 V at ff, 125 C, 1.89 V (with the offset alone, 1.115 V
  with the whole candidate), 1.311 V at ff, -40 C, 1.89 V, 0.961 V at ff, 125 C, 1.71 V, 0.838 V at ss,
  -40 C, 1.71 V and 0.529 V at ss, 125 C, 1.71 V. Before is the crossing bench on the unit-current bias
  with the regular pair, except at ss, 125 C, where it is the LVT pair alone with a 0.598 V preset.

  ==========================  ===========  =====================  ==========================
  Point                       Band, VCTRL  Before: swing, least   Candidate: swing, least, SW
  ==========================  ===========  =====================  ==========================
  ff, 125 C, 1.89 V           0, 0.40 V    0.788, 0.642, slips    0.850, 0.738, 0.7 ns
  ff, 125 C, 1.89 V           15, 1.49 V   0.924, 0.879           0.968, 0.935, 0.7 ns
  ff, -40 C, 1.89 V           0, 0.40 V    0.770, 0.469           0.838, 0.596, 0.5 ns
  ff, -40 C, 1.89 V           0, 1.49 V    0.769, 0.504           0.832, 0.619, 0.5 ns
  ff, 125 C, 1.71 V           0, 0.40 V    0.761, 0.667           0.818, 0.737, 0.6 ns
  ff, 125 C, 1.71 V           0, 1.49 V    0.786, 0.732           0.840, 0.813, 0.6 ns
  ss, -40 C, 1.71 V           0, 1.31 V    0.829, 0.380, slips    0.911, 0.909, 0.9 ns
  ss, -40 C, 1.71 V           0, 0.40 V    0.912, 0.910           0.900, 0.827, 0.9 ns
  ss, -40 C, 1.71 V           15, 1.31 V   1.081, 1.070           0.983, 0.983, 0.9 ns
  ss, -40 C, 1.71 V           15, 0.40 V   1.003, 0.991           0.985, 0.976, 0.9 ns
  ss, 125 C, 1.71 V           0, 1.31 V    0.806, 0.806           0.861, 0.861, 1.1 ns
  ss, 125 C, 1.71 V           15, 1.31 V   not run                0.858, 0.848, 1.2 ns
  ==========================  ===========  =====================  ==========================

  The other 20 crossing points at ss and ff were run the same way, with presets of 1.010 V at ss, -40 C,
  1.89 V, 0.677 V at ss, 125 C, 1.89 V and 1.166 V at ff, -40 C, 1.71 V. All of them counted right, with
  SW rising within 0.5 to 1.3 ns. Over all 32 points the swing was 0.728 V (ss, 125 C, 1.71 V, band 0 at
  0.4 V) to 1.016 V (ss, -40 C, 1.89 V, band 15 at 0.4 V), within the limits of 0.5 to 1.3 V, and the
  least swing after 5 ns was 0.596 V (ff, -40 C, 1.89 V, band 0 at 0.4 V).

  At ss and 1.71 V the integrator settles low at both ends (0.838 V at -40 C and 0.529 V at 125 C,
  against 1.20 and 0.60 V with the old offset, and 0.828 V from the dead start), so MS takes little and
  the tail sits near its clamp. How much regulation range is left there was not measured. At ff the
  settled swing rises by 0.04 to 0.07 V. The bench's own preset at ss, -40 C, 1.71 V was not settled at
  40 ns either. With the old offset VZ rose from 1.149 to 1.203 V between the means over 30 to 35 and 35
  to 40 ns. Each timed scratch run took 18.8 to 29.5 CPU-s at 40 ns and the dead start 43.0 CPU-s at
  80 ns, one thread each.

- We propose the following changes, none of which is in the cells yet.

  - M13 in the bias block as five units of the 4/2 LVT device on GU (100 uA at tt), as in the
    unit-current attempt.
  - RA in swing_ctrl 158.6 um long (res_high_po, 0.35 um wide, from 181.6 um), for an offset of 0.19 of
    VDD less the replica's source, with RB and RC unchanged.
  - CCM in swing_ctrl 5 x 5 um (from 10 x 10 um).
  - The floor comparator in swing_ctrl with the PMOS pair above, its PMOS tail on PD, NMOS mirror loads
    and the 0.42/4 hold device on CLN.

  Before adoption these need the vco, crossing, start-up and drift benches at tt, ss and ff on the
  changed cells, then the loop bench. No tt point, no start-up bench with its 200 ns hold, and none of
  the hand-run crossings with the other resistor and capacitor corner were run on them. The drift bench
  matters most, since the swing and the ss tail both move.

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

- The phase-margin script took a static K_vco and the VCTRL capacitance read 8 to 19 ns after a current
  step, and had no delay but the detector's sampling, so it overstated the margin. Read once a
  nanosecond, the same paired current-step runs show the capacitance that the oscillator puts on
  VCTRL growing from 1.17 pF over the first nanosecond to 1.35 pF over 19 ns (band 6 at 0.5 V, tt),
  more than the tuning's direct share of 0.86 explains, because slices deep in accumulation load
  VCTRL through their bias resistors while tuning little. The script now takes 0.86 of the tuning at once and the rest behind the 17.6 ns lag,
  splits the capacitance at the lock point into 1021 fF at once and 181 fF behind the same lag
  (loop::slice_fit), and adds the 519 ps divider delay and the 195 ps reset delay to the sampling
  delay. The model bench at tt (band 6, code 4, schematic fits, 2026-12-23) gives 3.300 MHz and
  61.7 deg, where the old form gives 3.379 MHz and 65.4 deg from the same fits; the tuning lag
  costs 2.6 deg and the delays 0.85 deg. The oscillator model now loads VCTRL the same way. A free
  time constant met the spread as well (7.5 ns, rms 0.24 mV against 0.25 mV) with less slow
  capacitance, so the tuning's own lag, the more cautious of the two, is used for both.

- Attempt 5 on the agreement row, not adopted as a fix: with the model's VCTRL load split into the
  part seen at once and the part behind the slices' lag, the loop bench at tt (band 6, code 4,
  2026-12-23) gives an agreement of 20.6% against 20.5% with the static load, the model decaying to
  40.3% by cycle 13 against the transistors' 29.4%. The split stays, since it is what the
  oscillator measures, but the gap lies elsewhere, and the pump's history-dependent charge remains
  the lead (design review, T1).
- The trim table was used at one end. The model bench now runs the band search and the trim rule at
  245, 250 and 255 MHz and prints the table (model bench, schematic fits, 2026-12-23): calibration
  picks codes 3 and 4 at tt (bands 7, 6 and 4), 4 and 5 at ss (bands 5, 4 and 2) and 3 and 4 at ff
  (bands 9, 8 and 6), where one step is 8.6 to 10.3% of the current, against 7.5%, with three codes to
  spare at the low end and none of the upper half in use. The other bands of the table are read at
  0.4 V, V_mid and VDD - 0.4 V and take the first band's cubic, offset and scaled. Against a cubic
  through all five points their lock gains came within 0.2% at ff (201.1 against 201.2 and 229.4
  against 229.9 MHz/V) and at tt (201.8 against 201.7 and 227.9 against 228.2 MHz/V), where D at
  255 MHz read 61 against 60 and f_c moved by 0.1%. This saves four fits, and the model bench ran
  755 CPU-s at tt against 865 with five points a band.
- The trim left the corners apart (model bench, 2026-12-23, schematic fits): at 250 MHz f_c is
  2.692 MHz at ss, 3.300 at tt and 3.898 at ff, and over the three references 2.681 to 3.898 MHz.
  f_c goes as the delivered pump current times R times the slope at the lock point, while the trim
  equalises the nominal current times D, and D goes as the slope over the V_L to V_H span times the
  span, which the bias block makes track R. The ratio of f_c to its tt value therefore splits into
  three factors, each from the bench's own fits:

  - The pump as the loop sees it, against the trim's scale (delivered share of the nominal table
    times R over the V_L to V_H span): 0.865 at ss and 1.088 at ff. The delivered share alone is
    0.564, 0.821 and 1.124 at ss, tt and ff (185 to 366 uA fitted on the filter), and R over the span
    is 15.2, 12.1 and 9.6 kohm/V.
  - The slope at the lock point over the span's slope: 0.951 at ss (band 4 locks at 1.031 V), 1.002 at
    tt and 1.055 at ff (band 8 at 1.098 V).
  - The code's own rounding: -0.8, +1.3 and +4.9% of the target.

  Their products, 0.804 at ss and 1.186 at ff, match the f_c ratios of 0.816 and 1.181 within 1.5%,
  and the rest is the filter and the lag. The pump's charge on the filter is the main cause and the
  slope at the lock point the second, so the target waits for the repaired pump.

- After the regulated oscillator and the repaired pump came in, the model bench at tt (schematic fits,
  2026-12-23) found band 5 at 250 MHz, D of 56, 60 and 61 at 245, 250 and 255 MHz, codes 4, 3 and 3,
  and a pump that gives 0.773 of its nominal table on the filter (224 uA at code 3, against 0.821
  before), so f_c was 3.03 to 3.17 MHz with a phase margin of 60.7 deg. The trim target is now 2750,
  which puts tt on codes 8 to 10 and, with the ss and ff D in their earlier proportion to tt, every
  corner and reference on codes 8 to 12, where a step is at most 6.8%. At the 10 uA pump unit that
  target takes f_c to about 4.6 MHz at tt (calculated from the same fits, phase margin 57.4 deg), and
  the ff and tt ratio before the merge (1.18) would take ff to about 5.5 MHz, over the 5 MHz row, with
  54.7 to 55.0 deg from the ff fits before the merge. A unit of about
  8.25 uA (I_u to the pump 16.5 uA) gives 3.86 to 3.90 MHz and 59.3 deg at tt by the same
  calculation, and about 4.6 MHz and 56 deg at ff from the ff fits before the merge. The bias block
  now gives the pump 16.5 uA of I_u (8.25 uA a unit), and the model bench at tt on it (2026-12-23,
  schematic fits) picks codes 10, 9 and 8 at 245, 250 and 255 MHz with f_c of 3.921, 3.952 and
  3.906 MHz and phase margins of 59.96, 59.33 and 60.04 deg, the worst step in use 6.82% with five
  codes to spare, in 1,262 CPU-s. ss and ff have not been run on it.
- The loop and model benches read their oscillator fits from 14 ns on, but the regulated core's
  amplitude loop takes about 30 ns from a DC start to reach its working point. Both benches now run
  the vco bench's preset once (band 8 at V_mid for 40 ns, the integrator read over its last 5 ns,
  1.2328 V at tt) and start every oscillator deck from it. Its first form kept the preset in the
  variable that holds the loop bench's 250 ps step, so the loop bench at tt (code 9 at the 10 uA unit,
  2026-12-23) shifted REF by 1.23 s, 3.35 ns within the 4 ns period, and the step run slipped cycles
  (ratio 12,224 ppm, agreement and residual read 0.0). The preset has its own name now; the loop
  bench has not been run again since.
- The recentred trim broke the tt ratio row. The loop bench on the 8.25 uA unit (code 9 at tt, 12 at ss
  and 7 at ff, schematic, signoff sim, 2026-12-23) gives a ratio of 1647.8, 1036.8 and 303.1 ppm, a
  residual of 13.7, 25.2 and 18.9% and an agreement of 22.4, 39.1 and 11.7%. At tt the first 13
  cycles follow the model (decay 34.5% against 34.8%), then the transistor response undershoots to -56
  ps where the model reaches -2.9 ps, and the run without the step wanders from +38 ps to -58 ps and
  back to 0 over the 40 cycles. Both point at the pump: its charge grows over the cycles after a
  change (design review, T1), and the enable kick on PB has not died out when the step comes 32 ns
  after enable. The ratio was met at 105.6 ppm with code 4 (f_c 3.3 MHz in the model), where the loop
  was slower than the trim table allows. The ratio rows stay pending until the pump's charge follows
  its error.
- Where the tt ratio comes from. We split the step run's phase error over the last ten cycles (the
  loop bench's run at tt of 2026-12-23, code 9, schematic) into the twin and the loop's own response,
  each as a least-squares slope per cycle:

  ========================= ============ =======
  Part                      ps per cycle ppm
  ========================= ============ =======
  step run                  6.91         1726
  twin (no step)            4.33         1082
  response (step less twin) 2.58         645
  model response            -0.09        -23
  ========================= ============ =======

  Scratch twins of the same deck run to 405 ns with PB, VD and the filter's inner node saved show
  where the twin's part comes from. Before CP_EN rises the twin sits 10 ps from REF and within 18 ppm
  of its target, so its own start state accounts for about 1% of the slope. When CP_EN rises, PB
  steps from 0.645 to 0.713 V and VCTRL falls by 20 mV within two cycles. The loop then rings with a
  period of 105 to 130 ns, and its frequency peaks fall by only 0.6 to 0.8 a half period, where the
  model's step response overshoots by about 1%. The enable kick is therefore about 62% of the slope
  and the pump's history about 37%. The ringing is the same effect as the response's undershoot: PB and VD
  follow VCTRL's swing with a lag (PB moves 0.628 to 0.658 V and VD - VCTRL -9 to +15 mV at the
  ringing's peaks), so the charge per error depends on what came before (design review, T1).
- The twin settles toward -15 to -22 ps, not 0. With the pump off, VCTRL sits 5.4 to 5.8 mV above
  the filter's inner node and rises, so about 0.9 uA leaks into VCTRL and on through the 6.5 kohm into
  C1. Its source was not traced. In lock the pump must return it by a static phase error of about
  12 ps at 300 uA. REF is set on the FB edge of the pump-off pre-run, so the twin also has to walk to
  that error. A start state with REF placed at the locked
  error, and the inner node at the VCTRL the twin holds at enable, would remove this part. It was not
  built, because the enable kick and the ringing are far larger.
- Attempt 6 on the ratio rows, not adopted: the pump enabled earlier before the step. In the scratch
  twins the slope of ten cycles that end 194 ns after CP_EN rises is 1082 ppm. Ten cycles that end
  270 to 390 ns after CP_EN still give 73 to 304 ppm either way, because the ringing decays so slowly.
  Enabling the pump 38 ns earlier, while the oscillator is still starting, gave -674 ppm in the
  window that the bench reads. Getting the twin under 100 ppm needs about 300 ns more in both the step
  and the twin run, more than doubling their 245 ns. The 405 ns scratch twins took 907 and 927 s of
  ngspice analysis, where each 245 ns run took 789 to 800 s in CI on a machine loaded otherwise, and
  the two runs are about three quarters of the loop bench's CPU. The response alone would still give
  about 645 ppm. The enable is left 8 cycles before the step. Moving it would be fair only because the
  product enables the pump long before any step reaches a locked loop, and the enable transient
  itself stays listed for the pump.
- The jitter budget's tank and varactor noise decks ran vco_core straight on the bias current, so the
  core's tail was not regulated. They now run the vco subcircuit with swing_ctrl, with the integrator
  held at the amplitude preset, because a static tank would drive it to a rail at the operating point.
  The coil shorts the forced tank nodes, so its share still comes from its own deck. The model bench
  at tt (schematic, signoff sim, 2026-12-23) gives:

  ======================================= ====== =====
  Figure                                  Before After
  ======================================= ====== =====
  core (ps)                               0.0484 0.0523
  bias tail, with swing_ctrl after (ps)   0.0009 0.0028
  free oscillator at 1 MHz (dBc/Hz)       -117.9 -117.3
  jitter estimate (ps)                    0.2319 0.2327
  ======================================= ====== =====

  The pump (0.2107 ps) still dominates, and the row (1.5 ps) is met. At ss the estimate is 0.3265 ps
  against 0.3264 (core 0.0525 against 0.0501 ps, bias tail 0.0026 against 0.0008 ps, model bench,
  840 CPU-s). The figures before are from CI of 2026-12-23. ff has not been run on the new decks.
- The loop bench had its own amplitude preset deck. It now runs the vco bench's (vco::preset_deck,
  VCTRL held at V_mid through 1 kohm instead of floating on the filter), once, and every oscillator
  deck starts from it. The preset reads 1.2147 V at tt against 1.2328 V. In the model bench at tt
  (722 CPU-s) the lock voltage moved from 0.8964 to 0.8972 V, the phase margin from 59.33 to 59.34 deg,
  the settling from 0.679 to 0.675 us, and the code and bands did not move. At ss the preset reads
  0.9206 V against 0.9555 V, f_c 3.320 MHz against 3.343 and the phase margin 61.80 deg against
  61.73, with the same codes and bands. The loop bench at tt
  (schematic, signoff sim, 2026-12-23, 1,713.5 CPU-s) gives a ratio of 1650.8 ppm against 1647.8, a
  residual of 13.8% against 13.7%, and the same agreement of 22.4%.
- The loop bench's reading of the tuning lag against its flat run, the capacitance from the paired
  current runs, the pump cycles, the oscillator fit points and the detector's cycle errors are now
  procedures in lib/loop_measure.tcl with their own tests. The first two were in the run above. The
  other three, run on the files of the tt loop run in CI of 2026-12-23, give exactly what the bench's
  code before gave (pump fit 280.1 and 320.4 uA, the eight fit points, and the 40 step, twin and model
  errors of the step table). The loop bench at tt run again with all five (signoff sim, 2026-12-23, 1,892.2 CPU-s)
  printed every figure as the run above.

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
- The sequencer moved TRIM from code 7 to the chosen code on the CLK edge that raised CP_EN and set SEL
  to 0, so the kick that a code change gives PB and IU (about 26 and 12 mV from code 7 to 8, worked by
  hand in the design review, U7) fell on the start of acquisition. The loop bench presets the code and
  the logic bench did not look at the order, so neither saw it. TRIM now takes the code with VCTRL
  forced to V_mid and the pump off, a pump settle state keeps both so for 13 CLK cycles, and TRIM can
  move only while CP_EN is low and SEL is not 0, which also puts the return to code 7 on a restart
  behind vforce. The logic bench checks the order in every case (47 cases, no failure, 2026-12-24);
  the earlier sequencer misses 21 of them.
