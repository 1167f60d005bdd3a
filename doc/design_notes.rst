Design notes
============

Each entry is a failure met while building a block, with its cause and its fix, or "Open" and the
reason. An attempt that was not adopted has an entry of its own, and attempts on rows still open carry
a bold label that signoff/pending cites. Every figure is from a schematic (transistor) run, except the
model bench's f_c, phase margin and jitter, which are model figures on schematic fits. Each names its
bench, how it ran (signoff sim, the CI of a commit, or a scratch deck, which is a copy of a bench's
deck run by hand) and its date.

Dividers and reference receiver
-------------------------------

- div2_cml held OUTP equal to OUTN and never toggled (divider bench, 2026-12-21), because a perfectly
  symmetric latch stays balanced in a noiseless simulation. One load resistor is 3% longer than the
  other.
- The div2_cml tail sat in triode at 0.04 V and the block drew about 0.6 mA (divider bench, 2026-12-21),
  because nfet_01v8 at L = 0.15 um needs about 0.85 V of Vgs with the clock's common mode at VDD/2. The
  clock is now AC-coupled and biased at 0.64 VDD, the pairs are LVT and the tail is 104/0.3.
- Track and latch pairs of 2 and 4 um did not divide (divider bench, 2026-12-21), because the latch had
  too little gain to regenerate. The pairs are 8 um LVT.
- ngspice stopped with a negative Eta0 at ff on multi-finger devices, from the kit's bins for nf > 1 at
  some widths. Every device uses nf = 1 with mult.
- cml2cmos swung only 0 to 0.6 V at 2.6 GHz at ss (divider bench, 2026-12-21), because its 1/0.5 um
  first inverters were too slow. They are 2/1 um (0.18 mA).
- The divide-by-16 delay was 736 ps at tt (divider bench, 2026-12-21), because the TSPC output inverter
  (1/0.5 um) drove about 30 fF on FB. At 2/1 um the delay is 578 ps.
- The divider bench spent over 13 minutes in the transient operating point at ff, because the
  self-biased refbuf settled mid-rail at DC and left the detector with no DC solution. Its second stage
  is skewed so that OUT sits high with no reference.

Bias, vforce and output buffer
------------------------------

- The outbuf duty cycle was 30 to 38% at ss with a 0.5 V input (buffer bench, 2026-12-21), because the
  inverter chain was too slow at 4 GHz. Its edges never reached the rails, so each stage's mean drifted
  off the next trip point. The CML loads are now 1.1 kohm with 100 fF coupling, and a duty loop (the
  mean of OUT against VDD/2) feeds the first inverter's input.
- Feedback from OUT straight into an odd-length chain dropped cycles, because the loop oscillated
  through the bias resistor. The first inverter keeps its own bias resistor and a slow correction
  amplifier closes the duty loop.
- The duty loop swallowed pulses (output at half rate) at ss, 4.08 GHz and a 0.5 V input (buffer bench,
  2026-12-21), because its correction range was too wide. The correction tail is 7.5 uA, and the duty
  measurement checks the edge rate.
- outbuf missed pulses at ss, -40 C, 1.71 V with a 0.5 V input (buffer bench, 2026-12-21), because
  standard-Vt NMOS were too slow there. Every inverter has LVT NMOS at 3:1 P/N.
- The bias block's I_u loop did not regulate, its node sitting 40 mV low (scratch deck, 2026-12-21),
  because the amplifier's output could not reach the follower's gate with a standard PMOS threshold of
  about 1 V. The output stage is an LVT PMOS at VDD/2 driven by an NMOS-input amplifier.
- vforce gave V_mid 50 mV low (scratch deck, 2026-12-21). An enable switch in a mirror's source cut the
  reference by 8%, and the source and sink mismatch flowed into the mid node. The switches are on the
  drain side.
- vforce took 824 ns for its first step at ss with a 60 uA output stage (scratch deck, 2026-12-21). The
  stages are 120 uA and are on only while forcing.
- The buffer bench fed outbuf from an ideal 100 uA source, so it missed the bias block's spread (design
  review, L7). It takes IB_BUF from the bias block, on a supply of its own so that the buffer's power is
  read alone. The duty cycle is 50.58 to 50.90% at tt and 49.88 to 51.46% over 16 mismatch samples, at
  63 to 86 CPU-s a run on a loaded machine (buffer bench, signoff sim, 2026-12-22). An earlier form cost
  about 280 CPU-s a run and its deck was not kept, so that cost is unexplained. A single transient with
  the bias block costs 2.3 times one with the ideal source.
- Early scratch runs left out the kit's specialised-cell models and ngspice's hsa mode and misread the
  duty cycle by about 2 points. Every figure since uses the header and start-up file that signoff
  writes.

Detector, pump and filter
-------------------------

- The replica loop lost control above VCTRL = 1.2 V (pump bench, 2026-12-21), because the
  five-transistor amplifier's output could not reach the source gate (0.62 V) above its NMOS tail. The
  amplifier has NMOS and PMOS LVT pairs feeding one full-swing output.
- A PMOS steering switch dropped 0.16 V at 410 uA near the top of the window (pump bench, 2026-12-21),
  since the regular PMOS threshold is about 1 V there. The steering switches became transmission gates.
- The static offset was 25 to 43 ps, worst at the window ends (pump bench, 2026-12-21), because the
  switches' NMOS and PMOS thresholds gave unequal effective UP and DN widths and the detector's outputs
  had unequal loads. All four outputs see equal gate loads, and the UP reset device is 1.8 um against
  4 um to centre the offset.
- The charge per cycle drifted for tens of ns in the pump bench (2026-12-21). The detector's dynamic
  nodes have no DC state, drain kicks disturbed the pump's bias nodes and the dummy-node loop was too
  weak. The bench sets an idle initial state, the source gate and IU carry 4 pF of MIM each, and the
  dummy-node amplifier runs at 200 uA with 4 pF.
- The charge never crossed zero with the real refbuf in (pump bench, 2026-12-21), because of about
  150 ps of delay in the REF path. The bench measures that delay first and times FB from it.
- The ripple showed a false second harmonic (pump bench, 2026-12-21), because a straight-line detrend
  leaked 3%. The drift is taken from the means of the first and last periods.
- I_up and I_dn taken from the charge slope differed by up to 70% (pump bench, 2026-12-21), because the
  dummy node moves inside the pulse. The held currents come from a DC operating point.
- Open: the reset delay is 254 ps at ss and 143.5 ps at ff against the plan's 150 to 250 ps, and the DC
  up/down mismatch reaches 8.3% under mismatch (sample 15 at VDD - 0.4 V) against 3% (pump bench,
  2026-12-21).
- A scratch held-current deck wrote the switch gates as "1.8 0 0 1.8", which ngspice reads as a node
  named 1.8, so its held currents and follower error (43 mV at ss, 0.4 V) were wrong. The bench's own
  deck names vdd, and the figures below come from the corrected deck.
- VD walked 40 to 80 mV from VCTRL through ten-cycle trains (design review, T1). At code 15, tt, on the
  kit filter with 1 pF for the oscillator, VD stood +60 to +71 mV off in a lead and -56 to -81 mV in a
  lag, and the charge per unit error went from 431 to 718 uA against 625 uA held (scratch train deck,
  2026-12-23). Amplifier D (10 uA tails) held VD through one PMOS against a 200 uA sink, and that loop's
  second pole (the PMOS into 4 pF) held its bandwidth near 50 MHz, too slow to restore a pulse's charge
  before the next edge. A fast follower now works beside that DC loop. An NMOS pair sees VD and VCTRL
  through 0.2 pF each (biased at VDD/2 through 340 kohm) into 3.3 kohm loads, and its output XO drives,
  through 0.4 pF, a PMOS (48/0.35 LVT) and an NMOS (8/0.15 LVT) that push and pull VD, their standing
  currents set by replica diodes through 340 kohm. Amplifier D nulls the DC difference against a 240 uA
  sink, where its two halves balance. VD then stays within +26/-28 mV and the charge goes from 437 to
  604 uA (lead) and 456 to 542 uA (lag). The standing error is 0.1 to 1.2 mV over the window at tt, ss
  and ff (DC, code 15), and the bench prints it in every run (pump.follower_error_mv).
- **Follower, attempt 1** (not adopted). Coupling resistors of 340 kohm with the DC loop as fast as
  before let VD walk +23 mV in a lead (scratch train deck at code 7, tt, 2026-12-23). Below its corner
  the high-passed fast path acts as a large capacitance (G_f times the corner's time constant, about
  400 pF), which rings with the DC loop's integrator near 5 MHz with a Q of about 3.
- **Follower, attempt 2** (not adopted). Coupling resistors of 2.3 Mohm raised the ring's Q to about 6
  and VD walked +37 mV (same deck).
- **Follower, attempt 3** (not adopted). A slow DC loop (a 4/1 PMOS and 1.8 pF of compensation) did not
  ring, but the amplifier's output left its balanced point and the standing error reached 6.7 mV (same
  deck).
- Open: the train rows read 31.71, 48.24 and 28.14% from the first to the tenth cycle and 39.54, 50.88
  and 32.25% against the held current at tt, ss and ff, against 5% (CI of cf9a3fe, 2026-12-23). The
  cause is charge sharing at the switch nodes (design review, T1). At code 8, tt, VD held on VCTRL by an
  ideal source still gave 0.74 of the held current in the first lead cycle and 1.04 in the tenth, while
  30 pF on VCTRL in place of the oscillator's 1 pF gave 0.96 to 1.03 in both (scratch train deck,
  2026-12-23). A 250 ps error lifts VCTRL by 60 to 80 mV within the pulse on about 1.3 pF. PS (about
  0.5 pF, mostly the 65 source units' drains and gate overlap) follows it, and that charge returns to
  VD, not VCTRL, when the pulse ends, while NS meets a VCTRL that has already moved. The share, about
  C_PS over the VCTRL capacitance or a third of the charge, moves with the error's history. We see three
  ways out: switch nodes that do not follow VCTRL (Pump, attempts 1 to 4, below), a larger C2 or a
  smaller source array.
- **Pump, attempt 1** (cascodes on the arrays, not adopted). A PMOS cascode (120/0.3, eight fingers)
  sits between the source units and the switches and an NMOS cascode (50/0.3) on the sink side, biased
  from one-unit diodes (VCBP about 0.35 V, VCBN about 1.0 V) on 0.8 pF each, with cascode copies in the
  replica. PS holds about VDD - 0.27 V and NS about 0.18 V, and the held current is flat within 0.5%
  from 0.45 to 1.35 V at code 15 (9% for the plain array), but the unit current is about 10% lower (296
  against 331 uA at code 7). The scratch train deck at tt (2026-12-23) gave a first to tenth spread of
  18.6% against 29.9% (q1 0.65 to 0.79 of held, q10 0.92 to 0.96).
- **Pump, attempt 2** (attempt 1 with amplifier R on a low-passed VCTRL, not adopted). The replica loop
  moved PB by 12 mV inside a train. Fed from VCTRL through 1 Mohm (res_xhigh_po) and 1.8 pF it follows
  over microseconds only, and the spread fell to 9.0% in the same deck (q1 0.80 to 0.82 and q10 0.83 to
  0.88 of held). The pump bench figures are in the table under attempt 4, where at ff the code 8 train
  stopped on a cosh overflow. Not adopted, because the static error misses its 40 ps row at the window
  ends (design review, T14), where the plain pump reads -6.6, 10.5 and -18.2 ps at tt. The DC up/down
  mismatch stays under 0.7%, so the extra charge (about +10 fC a cycle) comes from switching transients
  on the small node PD between cascode and switches, and VCBP diodes of 0.7 to 3 um did not help (-37.9
  to -47.9 ps at the top, scratch charge runs at tt). The held shortfall of about 18% is C_PD over
  C_VCTRL (about 0.23 pF on 1.3 pF), mostly the transmission gates, since halving the cascode left 9.5%
  and 21.1%. VCBN comes from PBF, because fed from PB it let the operating point settle with the
  cascodes off.
- **Pump, attempt 3** (a cascode on each path behind the switches, not adopted). With the switches at
  the held node, the idle path's cascode source collapses to about VCBP + Vt and recharges at every
  pulse, reaching VCTRL over 1 to 2 ns in a subthreshold tail. Settled cycles carried +19 to +35 fC (+3
  to +4 fC with the plain pump), about 60 to 100 ps of static error, and q1 stayed at 0.70 to 0.79 of
  held (scratch train deck at tt, 2026-12-23).
- **Pump, attempt 4** (saturated steering devices, not adopted). Each array steers through two saturated
  devices of its own type, one into VCTRL and one into VD, in place of the transmission gates. The PMOS
  devices are 10/0.25, two fingers, four times (40 um, the kit's W counting every finger) and the NMOS
  the same three times (30 um). The on device has its gate on a rail (VCBP or VCBN) and the off device
  at VDD or VSS, so PS and NS hold their level. Each gate has its own inverter between VDD and VCBP or
  VCBN and VSS, with a 20/0.35 PMOS LVT pull-up (well on VCBN) on the sink side. Amplifier R reads VCTRL
  as in attempt 2, and CP_EN still switches the units at their sources. It ran as a hand-edited cp
  netlist on ideal rails (VCBP at VDD - 1.5 V, VCBN at 1.15 V) and then on the rail generators below.
  The table gives the pump bench on attempts 2 and 4 (signoff sim, 2026-12-23, no mismatch samples, the
  attempt 2 rows with the cascoded pump of attempt 1 in).

  ============  ======  =========  ========  =======================  ======  ========  ======
  Form          Corner  first to   held (%)  static offset at 0.4 V,  spur    follower  CPU-s
                        tenth (%)            V_mid, VDD - 0.4 V (ps)  (dBc)   (mV)
  ============  ======  =========  ========  =======================  ======  ========  ======
  attempt 2     tt      8.38       19.17     -27.5, -3.7, -39.8
  attempt 2     ss      14.71      24.88     -33.2, -4.1, -39.5
  attempt 2     ff      not read   not read  -27.8, -11.4, -57.2
  4, ideal      tt      6.42       4.43      -16.8, -13.6, -14.9      -74.6   1.37
  4, ideal      ss      6.68       5.41      -18.1, -8.3, -20.7       -69.2   1.00
  4, ideal      ff      4.01       6.51      -12.4, -10.7, -9.0       -77.6   1.57
  4, rails      tt      7.38       5.48      -12.6, -12.4, -15.1      -75.9   1.58      598.8
  4, rails      ss      8.33       6.47      -11.4, -6.1, -9.1        -74.8   1.15      598.7
  4, rails      ff      5.33       4.53      -10.4, -12.4, -15.1      -70.4   1.88      739.5
  ============  ======  =========  ========  =======================  ======  ========  ======

  On ideal rails the code 7 current is 315.1 against 330.7 uA at tt, flat within 0.4% from 0.4 to 1.4 V,
  and the ripple at VDD - 0.4 V at ff falls from 6.0 to 0.28 mV. On the generators that ripple is 1.22,
  1.17 and 2.44 times that at V_mid. What remains grows 4 to 7% from the first to the tenth cycle, worst
  in the code 8 trains (at ss the down charge from 257.6 to 276.0 uA against 271.3 uA held, at ff the up
  charge from 426.0 to 443.8 uA against 416.6 uA). Not adopted, because the generators draw 0.50 to
  0.79 mA and are not in the cell, and five of the six train figures on them still miss 5% (design
  review, U3). Saturation at the window ends (design review, U5), mismatch samples and the loop bench
  were not run on it. A pump giving about 0.95 of its held current in place of 0.774, 0.548 and 0.988
  would take the trimmed f_c to about 4.8 MHz at tt and 6 MHz at ss (scaled from the model bench, not
  run), so it needs the trim recentred (design review, U6).
- Sizes on the way to Pump, attempt 4 (charge and train decks at tt, scratch, 2026-12-23). L is 0.25 um,
  because DIBL moved PS by 0.1 V a volt of VCTRL at L = 0.15 and 0.03 V at 0.25. An NMOS pass pull-up on
  the sink gates reached only 0.39 V in a 200 ps DN pulse, and the PMOS pull-up gave -50 ps of offset at
  12/0.35, -25 ps at 20/0.35 and -15 ps with the source side's pull-down at 4 um in place of 6. With
  amplifier R on VCTRL itself the tenth cycle carried 25% more than the first. The drivers draw about 30
  and 34 uA from VCBP and VCBN at code 7, and rails behind 1 kohm with 10 pF moved no figure, while NS
  still swings 0.24 to 0.36 V in a cycle (design review, U3). The ideal-rail runs had replica steering
  copies of 7.8 and 5.85 um for four units, twice the code 7 share of the cell's 3.9 um copies.
- Rail generators for Pump, attempt 4 (scratch netlist, 2026-12-23). Each rail has a replica of the
  array and its steering device at the code 15 density (four source units into a 2.46/0.25 PMOS, five
  sink units into a 2.31/0.25 NMOS), a 20/0.5 LVT error pair holding the replica's drain at RFP (VDD -
  0.25 V) or RFN (0.25 V) from res_xhigh_po strips of 10, 52 and 10 um (0.35 um wide), and push-pull
  mirror outputs (six 16/1 against four 4/1) into 10 pF of cap_mim_m3_1 (70 x 70 um). The source pair
  sees PSR and RFP through nfet_01v8_lvt followers of 4/1, and the tails are eight 4/1 devices on IU and
  sixteen on PBF. At code 15 (DC) VCBP is 0.255, 0.323 and 0.241 V and VCBN 1.222, 1.212 and 1.243 V at
  tt, ss and ff, the held current is flat within 0.7, 1 and 0.6% over the window (it fell 3.3% at ff on
  the ideal rail), and the supply current is 0.62, 0.50 and 0.79 mA. The held currents are read at the
  DC rails while the trains run on rails that the drivers move (VCBP to about 0.285 V at tt), so the
  generators' output resistance of about 1 kohm shows in the held row. Failed sizes were nfet_01v8
  followers (the pair's tail at 0.05 V), an 8/1 diode on the sink copy's drain (in triode), a replica
  steering device of 80 um over 65 units (PSR 88 mV under PS) and four-unit tails with smaller outputs
  (the rails drifted through the 97 ns charge run).
- **Pump, attempt 5** (attempt 4 in the cell, adopted). The steering devices are 200 um PMOS and 100 um
  NMOS at L = 0.25 (20/0.25, two fingers, ten and five times) on source units of 24/0.5, and EN steers
  both arrays into VD through NAND and NOR gates while every unit keeps running (design review, U2 and
  U5). Each rail is a diode copy of the steering device at the code 15 density on two units and a
  res_high_po strip (PS at about VDD - 0.22 V and NS at about 0.23 V), held by a flipped follower whose
  LVT shunt takes the drivers' charge, with 20 pF of MIM on VCBP and 10 pF on VCBN. The rails draw 141
  and 114 uA at rest at tt and ss, their DC output resistance is about 10 ohm (VCBP 1.5 mV higher in lock
  with 153 uA more in its shunt), and each still swings 28 to 33 mV inside a cycle, since a steering
  gate moves about 0.6 pC onto its rail at every edge (pump bench, signoff sim, 2026-12-24). A few mV
  would take about 100 pF a rail. The top code at the window ends leaves 43 to 84 mV beyond each
  saturation voltage and 125 to 127 mV beyond both at ss, and 62 to 95 mV and 149 to 172 mV at tt (same
  runs), so both saturation voltages and 50 mV fit in 0.4 V.
- The static error of Pump, attempt 5 read 51.6 to 56.7 ps at ss against 5.7 to 10.2 ps at tt (pump
  bench, signoff sim, 2026-12-24). The source side's turn-on driver pulls the gate down to VCBP with its
  body at VSS, so at ss its edge came 60 ps later after UP than at tt, against 29 ps on the sink side,
  and the source's share of each UP pulse was about 40 ps shorter than at tt (charge deck of the bench
  at mid window, scratch, 2026-12-24). The two turn-on drivers are 30/0.15 LVT, and the same deck gives
  -7.9, 12.3 and -11.5 ps at tt, ss and ff (-13.1, -0.6 and -14.1 ps at 40 um). The bench reads -3.2
  to -7.8 ps at tt and 14.3 to 18.9 ps at ss (signoff sim, 2026-12-24).
- Open: the train rows of Pump, attempt 5 (figures in signoff/pending). What is left is the pump's own
  capacitance on VCTRL, not its history. At the pin it is 174.6 fF at tt and 185.4 fF at ss (AC
  current at 100 MHz, idle, pump bench, signoff sim, 2026-12-24), mostly the drains and overlap of the
  two steering devices on VCTRL, and it takes back C times VCTRL's change over each cycle, which the
  fit reads as pump charge. In a code 8 lead train at mid window, tt, VCTRL rises 45 mV over the first
  cycle and under 10 mV by the tenth. Fitted against that change over the ten cycles, the lead charge
  is 92.0 fC less 0.208 pF times the change with a worst residual of 1.1 fC, and the lag charge -101.6
  fC less 0.164 pF times it within 0.8 fC, while the pin charge moved 5.7% (up) and 9.8% (down) from
  the first to the tenth cycle (one-copy train deck at 5 ps, scratch, 2026-12-24). NS's swing of about
  0.14 V and the rails' ripple repeat in every cycle and leave no more than that residual. A model
  that counts the pump's capacitance in VCTRL's sees the returned charge, which the bench prints as
  train_net_first_tenth_pct and train_net_held_pct beside the rows. Pin charge within 5% would need
  under about 0.06 pF of pump on VCTRL, which steering devices sized for U5 cannot give. At mid
  window, code 8, the pin charge spreads 7.6% at tt and 12.9% at ss from the first to the tenth cycle
  and lies up to 12.2% and 13.2% under the held train, while the returned charge spreads 2.3% and 1.2%
  and lies within 4.3% and 3.6% of it (pump bench, signoff sim, 2026-12-24).
- Open: the trains at the window ends leave the window. Each train moves VCTRL about 0.2 V, since ten
  cycles of 90 fC pass through the filter resistor, so at code 8, tt, the lead train from VDD - 0.4 V
  reaches 1.586 V and the lag train from 0.4 V falls to 0.254 V (pump bench, signoff sim, 2026-12-24).
  There the top of the stack leaves saturation, and the worst of both rows comes from those cycles (the
  tenth lead cycle at VDD - 0.4 V delivers 273.7 against 365.7 uA held at tt). Trains at the window
  ends that stay inside it (a lead train ending at VDD - 0.4 V and a lag train ending at 0.4 V) are not
  built yet.
- Open: enabling Pump, attempt 5 moves PB by 5.9 mV and IU by 4.3 mV (70 and 33 mV before), but VCBP
  rises 50 mV and VCBN falls 70 mV over the first 16 ns and both settle within about 40 ns, since the
  drivers start switching only when EN rises and each rail's shunt steps from about 20 to 170 uA (copy
  of the bench's step run at tt, scratch, 2026-12-24). A change from code 7 to 8 moves PB by 15.4 mV
  and IU by 6.3 mV, and from 7 to 15 by 20.1 and 11.4 mV (same run). The disabled pump sinks 0.08 nA
  from VCTRL at V_mid there, so the 0.9 uA that the loop bench's twin sees with the pump off (design
  review, T15) does not come from the pump.
- On Pump, attempt 5 the follower's standing error costs almost no static error (design review, U4).
  With VD held 10 mV under and over VCTRL by an ideal source at mid window, tt, the static error read
  -7.40 and -8.11 ps against -7.82 ps with the follower free, about 0.04 ps a mV against about 1.5 ps a
  mV through the transmission gates (copy of the bench's charge run, scratch, 2026-12-24; 0.03 ps a mV
  before the LVT turn-on drivers). The 16 mismatch samples were not run on it.
- Open: the cold crossings (design review, U9). At VDD - 0.4 V the charge deck of the bench gives
  -19.4 ps at ff, 1.89 V, -40 C and -46.0 ps at ss, 1.71 V, -40 C, both with resistors and capacitors
  high (one copy, nominal, scratch, 2026-12-24), against 12.3 ps at ss, 125 C. The source's and the
  sink's paths switch on through logic of opposite polarity (a series PMOS pull-up before the source
  driver, a series NMOS pull-down before the sink driver), so the difference of their on and off delays
  follows the NMOS to PMOS skew over process and temperature. make pump-cold runs both crossings with
  16 samples each (signoff/crossings/pump_cold.toml, the bench's crossing mode). It gave (make
  pump-cold, schematic, 2026-12-25):

  ==============================  ======================  ======================
  Figure                          ff, 1.89 V, -40 C       ss, 1.71 V, -40 C
  ==============================  ======================  ======================
  static error, nominal           16.86 ps                46.87 ps (miss)
  static error, 16 samples        10.05 to 33.11 ps       26.24 to 65.16 ps
  samples over 40 ps              0                       15
  VD - VCTRL, nominal             2.927 mV                3.259 mV
  VD - VCTRL, 16 samples          2.942 to 24.624 mV      3.585 to 21.635 mV
  spur, nominal                   -73.8 dBc               -66.1 dBc
  ==============================  ======================  ======================

  Against the transmission-gate pump (11 and 4 of 16 samples over 40 ps) the saturated steering mends
  the fast cold crossing and leaves the slow one worse. With FB through its receiver and fbdrv, read
  between the ports, the static error is 24.33 ps nominal and 16.10 to 35.41 ps over 16 samples at ff
  cold, and 76.93 ps and 35.40 to 92.13 ps (15 over 40) at ss cold, where the spur is -64.9 dBc (make
  pump-cold's two runs side by side, schematic, 2026-12-26). With the DN reset device at 2.2 um (U13)
  they read 12.82 ps nominal and 3.97 to 23.69 ps at ff cold, and 63.57 ps nominal, FB early, and
  24.28 to 86.88 ps (13 over 40) at ss cold, where the spur is -64.2 dBc (make pump-cold's two signoff
  sim runs, at 8 jobs, schematic, 2026-12-26). The bench before read the slow crossing about 30 ps
  low. At ss cold every sample's offset at 0.4 V and
  V_mid has the nominal's sign. signoff sim draws the samples at the first corner of a configuration
  only, so the target runs each crossing on its own.
- The pump bench at the 5 ps step of the loop costs about 100 CPU-minutes a corner (two held and two
  train runs of three copies at 14 and 25 minutes each, the steady run 3 minutes, the charge run 4), so
  its time-out is 120 minutes (signoff sim, 2026-12-24). The charge run keeps 10 ps, since at 5 ps its
  three offsets at tt moved 0.35 to 0.42 ps, and a mismatch sample (delay and charge runs only) costs
  about 4 minutes. At 10 ps the code 8 train at mid window read q10 372.2 uA (up) against 353.9 uA at
  5 ps in a one-copy deck, so the trains cannot take the longer step.
- The pump bench's runs after the charge run do not depend on one another, so they are queued at once
  and run three at a time, one ngspice thread each. At tt the bench then took 36 minutes wall for 5,717
  CPU-s (signoff sim, 2026-12-24, on a machine shared with four other runs). Held runs of four-cycle
  trains after six settling cycles, in place of the trains' own schedule, moved the held charge at tt by
  4 to 10% (code 8 up 357.4 to 342.3 uA, code 15 down 565.2 to 595.5 uA) and doubled the rails' swing in
  the read cycles, since the rails had not settled, so the held runs keep the trains' schedule.
- In the CI of 20103c3 the pump bench at ff failed: the kernel killed its steady run for memory. That
  run solved 32 pump copies in one operating point and held 3.7 GB when it was killed, beside three
  train and held runs of about 1.3 GB each in the same corner and the other corners' runs. A pump copy
  with its bias block takes about 0.25 GB of device models, whatever the run's length. The steady run now
  solves the points and the trim table's codes one after another on six copies, with ``alter``, and
  runs before the long runs are queued, and every transient keeps only the vectors it reads (the charge
  run at ff fell from 0.73 to 0.54 GB).
- The same CI had not finished the pump bench at tt and ss after 67 minutes, with 21 runs on eight
  cores, and a clean CI with the trains at every corner would take well over 120 minutes (about 70
  CPU-minutes of trains a corner beside about 650 for the rest). The trains, held runs and steps now run
  as a bench of their own (``benches/pump.tcl trains``), so that the 16 mismatch samples and the
  follower fault do not run them, and CI reads their rows at tt only, with that reason in
  signoff/pll.toml. ss and ff run with ``signoff sim``, and their figures stand in signoff/pending.
  The bench's modes were run end to end on the records of earlier runs in place of ngspice, to check
  the order of its reads (2026-12-24).
- CI cost of the pump benches (schematic, signoff sim at tt, 2026-12-24). Each run's CPU time now goes
  to the bench's stderr log beside cpu_s. The rows bench took 1,081 CPU-s: the ripple run 456, the
  charge run 319, the gain run 182, the steady run 116 and the delay run 4. A mismatch sample, which
  stops after the charge run, took 278 CPU-s (seed 3, scratch). No row reads the steady currents or
  the enable and code steps, so both moved to a bench of their own (``benches/pump.tcl steps``, bench
  steps in signoff/pll.toml), which ``make pump-steps`` runs outside CI and which prints the same
  figures (856 CPU-s at tt, 495 of them the step run, with the steady figures unchanged). The trains
  bench had run the delay and charge runs (6 and 282 CPU-s) only to time FB in the step run. It now
  runs the pin capacitance and the four train and held runs alone, from decks equal to the earlier
  ones but for their paths, so its figures cannot move. It took 4,356 CPU-s (held runs 706 and 733,
  train runs 1,421 and 1,472) and read 15.78 and 32.63% as before, so CI still reads the train rows at
  tt only. Ten cycles of lead and of lag after the pump's ten or so settling cycles leave little to
  cut at the loop's step.
- The charge run's sweep ends at +40 ps, without the +80 ps offset. At every corner the zero lies
  between the -40 and +40 ps reads (from -10.80 ps at ff to 18.86 ps at ss in the CI of 20103c3), and
  those offsets are read at the same cycles as before, so the static errors, follower errors and reset
  delay are unchanged at tt, and in a mismatch sample (seed 3, 10.21 ps and 5.630 mV, scratch). The
  +40 ps offset lies at about 53 ps at the pins at tt and 46 ps at ss, so a zero beyond it still
  prints a range end past the 40 ps row. FB in the ripple run is now timed from the +40 ps read, four
  cycles earlier, and the ripple moved from 811.6, 934.6 and 878.2 uV to 817.5, 935.9 and 882.4 uV,
  with the spur at -68.7 dBc as before. The rows bench then took 924 CPU-s (charge 262, ripple 469,
  gain 187) and the sample 258. Both stay above the 700 and 120 CPU-s aimed for, since every run the
  rows read needs about ten cycles for the pump to settle (attempts 1 and 2 below), and near its read
  the ripple run's amplitude still moves by up to 7% between windows a cycle apart (887.2, 825.0 and
  817.5 uV at 0.4 V).
- **Charge run, attempt 1** (not adopted). A sweep from offset 0 with one or two cycles at each other
  offset (nine cycles, 131 CPU-s) moved the static errors at tt from -3.21, -7.82 and -6.65 ps to
  -19.97, -21.79 and -21.02 ps and the follower error from 1.013 to 5.382 mV (the bench's charge run
  with the tt models, scratch, 2026-12-24). Once its drivers switch, the pump delivers about 10 fC a
  cycle more than when settled, and the excess decays over about ten cycles. We take it to be the
  rails' shunts stepping up as they do at enable, which was not checked. The REF path's delay also
  settles over that time (refbuf's input coupling), but the charge is read against the offset at the
  pins, which absorbs it.
- **Charge run, attempt 2** (not adopted). Two cycles at each offset after the same eight at -80 ps
  (16 cycles, 184 CPU-s) moved the static errors at tt by about 1.5 ps (to -1.72, -6.19 and -5.20 ps)
  and the follower error from 1.013 to 1.949 mV, and at ss the static errors from 18.86, 14.29 and
  15.56 ps to 13.72, 10.27 and 11.68 ps and the follower error from 2.173 to 1.208 mV (same deck,
  scratch, 2026-12-24). At ss the charge at offset 0 still falls through all four cycles of its group
  (-0.37 to -3.63 fC at 0.4 V), so the reads need the cycles they have. A sample under 120 CPU-s
  needs a pump that settles within a few cycles or a run that starts from a settled state.
- **Charge run, attempt 3** (adopted). The schedule and its four read cycles are kept, and only the
  read cycles take the 10 ps step. The run is cut at each read into a part of settling cycles and a
  part of one read cycle, eight ngspice runs in all, and each part starts from a .ic card of every node
  voltage at the end of the part before. The settling parts take a 400 ps bound, so the integrator's
  error control sets their step (about 45 ps on average). Every part ends 1 ns before a REF edge, with
  REF and FB low, so the next part's sources start in phase. The figures before and after (follower
  bench, signoff sim, schematic, 2026-12-24, against the pump bench at tt and the CI of fa759fb at ss
  and ff):

  ======  ===================================  ===================================  ===============
  Corner  static offsets before (ps)           static offsets after (ps)            follower (mV)
  ======  ===================================  ===================================  ===============
  tt      -3.21, -7.82, -6.65                  -3.22, -7.82, -6.65                  1.013 to 1.005
  ss      18.86, 14.29, 15.56                  18.83, 14.28, 15.54                  2.173 to 2.075
  ff      worst 10.80                          -6.09, -10.79, -9.62                 1.567 to 1.555
  ======  ===================================  ===================================  ===============

  The reset delay at tt moved from 192.1 to 192.0 ps. The delay and charge runs took 141, 171 and
  188 CPU-s at tt, ss and ff, against 261 at tt before. Mismatch sample 1 at tt took 166 CPU-s and read
  18.07 ps and 21.979 mV, against 228 CPU-s, 18.09 ps and 21.909 mV with the bench before (both run by
  hand on signoff's header for that sample, 2026-12-24, on a machine loaded with other runs). The
  pump bench then took 644, 690 and 917 CPU-s at tt, ss and ff against 921 at tt (the same bench
  before) and 994 and 1,212 at ss and ff in the CI of fa759fb, with the spur at -68.7, -69.1 and
  -72.3 dBc as before (pump bench, signoff sim, schematic, 2026-12-24 and 25). The same deck's CPU time varies by about 25% with the machine's load (the
  unchanged gain run took 145 to 196 CPU-s at tt).
- Ways to the charge run that were not adopted (copies of the charge run at tt, scratch, 2026-12-24):

  * Settling 12 cycles at offset 0 at the 400 ps bound and then reading one cycle an offset (0, -80,
    -40, 0 and +40 ps) put the static errors at -4.42, -9.19 and -8.04 ps and the follower error at
    2.36 mV. The -40 ps cycle that follows a single -80 ps cycle carries about 0.8 fC more than one
    that follows four.
  * The follower error does not settle within these runs. After 26 cycles at -80 ps and 6 at -40 ps it
    still moves by up to 0.3 mV a cycle at offset 0, and at 0.4 V it reads -2.84 to -3.07 mV there,
    against -1.01 mV in the bench's schedule. Its figure depends on the schedule before its read, so
    the cut keeps that schedule.
  * Odd and even cycles lie about 1 ps apart at the pins, because the div4 stage on REF loads refbuf
    differently in alternate cycles, and zeros read from odd and from even cycles lie 0.3 to 0.8 ps
    apart. The reads stay on the cycles they had.
  * A settling part at a 50 ps bound took about 107 s for 20 cycles against 92 s at 400 ps, for the same
    reads within 0.01 ps, so the bound is left to the error control.
  * Settling parts at a reltol of 0.003 in place of 0.001 (follower bench on a copy of the project)
    took 132 against 141 CPU-s at tt, but moved the static errors by about 0.45 ps (to -2.79, -7.37
    and -6.20 ps), the follower error at V_mid from 0.969 to -0.681 mV and the reset delay from 192.0
    to 194.8 ps.
- The follower row reads a bench of its own (``benches/pump.tcl follower``, bench follower in
  signoff/pll.toml), which runs the pump bench's delay and charge runs and stops there, as a mismatch
  sample does. The planted follower fault reruns its row's bench at every corner, so it now runs
  those two runs (about 150 to 190 CPU-s a corner) in place of the whole pump bench. With the fault at
  tt the follower error reads 787.6 mV against 3 (copy of the project with the fault's patch, follower
  bench, signoff sim, 2026-12-24). The sample row still reads the pump bench's samples, and a CI runs
  the delay and charge runs twice at each corner, once in each bench.
- The follower mode now stops after the charge run's read at offset 0, the cycle its figure comes from,
  so it skips the last settling part and the +40 ps read and prints the follower figures alone. The
  follower bench read 1.005, 2.075 and 1.555 mV at tt, ss and ff as before, at 59.2, 55.2 and 72.5
  CPU-s, against 73.7 CPU-s at tt for the bench before on the same day (signoff sim, schematic,
  2026-12-25, on a machine shared with other runs). With the planted fault at tt it read 787.57 mV in
  61.3 CPU-s (copy of the project with the fault's patch). The pump bench at tt, whose charge run is
  the same procedure with its inputs in a dict, read the spur, the static errors and all 16 samples
  as in the CI of f99491e (-68.7 dBc, 7.82 ps, 3.67 to 24.42 ps and 4.263 to 23.216 mV), at 334.4
  CPU-s and 65 to 89 CPU-s a sample with eight samples at once (signoff sim, 2026-12-25). The pump and
  follower benches still both run the delay run and the charge run up to offset 0 at each corner. The
  pump bench needs them for the static error and the ripple run's FB timing, the follower row reads
  a figure of its own bench, and benches share no results.
- **Trains, attempt 1** (adopted). The train and held runs solved every cycle at the 5 ps step, and
  each oscillator started from a DC kick while VCTRL was held for 6 cycles. From that start the
  oscillator's VCTRL took 31 to 60 fC a cycle over its first three cycles and still -7 to -13 fC a
  cycle at 21 to 33 ns, where the trains began. From the working point of a 40 ns preset at V_mid
  (vco::start_ic) it took 19 to 31 fC in its first cycle, 6 to 12 fC in its second and within 4.7 fC
  after that (three oscillators on ideal sources, scratch decks at tt, 2026-12-25). The bench now runs
  the first 6 cycles at the settling step with VCTRL held, as in the held runs, and each train run
  starts from that state with its oscillators at the preset's working point, held for 2 cycles and
  free for 3 before the lead. The held run goes on at the settling step up to the two settled cycles
  before the lead. Every cycle from the oscillators' start keeps the 5 ps step, since a tank cannot be
  started again from node voltages, and each run stops a quarter period after the REF edge that
  follows the lag. The 5 ps span fell from 152 to 121 ns in the train runs and to 109 ns in the held
  runs. The middle settle keeps its 5 cycles: in the held run at 0.4 V, code 8, the zero-offset charge
  read 2.8 and 3.8 fC before the lead and 5.2, 6.1, 5.0, 5.8 and 4.7 fC after it.

  The rows moved from 16.02 to 21.34% (first against tenth) and from 32.67 to 33.09% (against held) at
  tt (trains bench, signoff sim, 2026-12-25, against the CI of f99491e). The bench took 1,940 CPU-s
  (train runs 698 and 674, held runs 252 and 240, preset and warm-up 66) on a machine shared with other
  runs, so that figure cannot be set against the CI's 4,812. The old code 8 train deck, run again by
  hand, read the CI's 16.02%. Its charges per unit error at code 8 against the new ones (uA, up and
  down):

  ========  ===============================  ===============================
  Point     pin charge, q1 and q10           returned charge, q1 and q10
  ========  ===============================  ===============================
  0.4 V     304.0/344.6, 362.0/333.0 before  335.3/381.1, 357.0/336.9 before
            276.6/379.3, 351.6/357.2 after   331.6/385.8, 359.5/337.1 after
  V_mid     321.5/363.6, 348.5/384.0 before  350.8/402.8, 359.2/396.2 before
            317.0/366.9, 361.6/401.3 after   350.7/403.3, 360.6/397.3 after
  1.4 V     279.2/337.1, 273.9/389.9 before  319.5/387.2, 277.0/398.0 before
            291.5/352.1, 264.9/412.4 after   325.9/387.5, 270.9/398.4 after
  ========  ===============================  ===============================

  The old held decks were not run again, and the code 8 held current up at 1.4 V read 365.8 against
  365.7 uA in the bench of 2026-12-24. VCTRL carries 42 to 46 mV peak to
  peak of the tank's ripple in the train runs, and the pump's 175 fF on the pin takes C times that
  ripple's change between the ends of each cycle's window, up to about 8 fC of a 90 fC cycle,
  depending on the tank's phase at those ends. A new start moves that phase, so single-cycle pin
  charges moved by up to 10%, while the returned charges, which take that term back, moved by at most
  2.2% (at 1.4 V, where the lead train leaves the window). At ss the bench read 27.77 and 32.77% over
  both codes, the first time code 15 was read there, and 12.5 and 22.9% at code 8 against 19.3 and
  28.0% before, in 1,440 CPU-s (signoff sim, 2026-12-25). ff was not run.
- **Trains, attempt 2** (adopted). Each point's copy runs in a deck of its own, for the warm-up
  parts and the train and held runs alike. In 13 ns of the code 8 train run at tt, three copies in
  one deck took 93.6 s against 12.0 s for the V_mid copy alone, with the same 2,647 time points and
  about as many iterations (9,174 against 8,595). Nearly all of it is device load, 74.9 s against
  9.0 s, so the load of a deck of three copies costs about 2.8 times that of three decks of one. The
  lone copy's pump current stayed within 3.2 uA of the same copy's in the deck of three, and its
  charge per cycle within 0.004 fC (scratch decks, 2026-12-25). The trains bench at tt then read
  21.34 and 33.09% as in attempt 1, with every printed figure within its last digit, in 870 CPU-s
  against 1,940 CPU-s 20 minutes before (train runs 88 to 97 CPU-s a copy, held runs 42 to 46,
  preset and warm-up 32; signoff sim, 2026-12-25). At ss it read 27.77 and 32.78% in 997 CPU-s
  against 27.77 and 32.77% in 1,440 CPU-s, and at ff, its first run there, 17.12 and 33.99% in 1,084
  CPU-s.
- One copy a deck in the pump bench (adopted, after Trains, attempt 2). The charge
  run's parts, the ripple run and the gain run now run each copy in a deck of its own. The charge
  run's eight parts run copy after copy, 24 decks in all, and each of the six gain oscillators has its
  own deck, in the mismatch samples too. A copy alone draws the same mismatch as each other copy
  alone, so a sample now reads one pump at its three points, as one die would, where it read three
  pumps, one a point, before. The 16 samples at tt read 1.52 to 24.51 ps and 3.698 to 23.298 mV
  (3.67 to 24.42 ps and 4.263 to 23.216 mV with three pumps a sample) at 43 to 47 CPU-s a sample
  against 58.5 to 71.5, and each sample's three static offsets followed the nominal pattern (sample 5
  read -3.93, -8.94 and -7.68 ps; signoff sim, 2026-12-25). The figures at the corners before and
  after (pump bench, signoff sim, schematic, 2026-12-25; the same bench with three copies a deck and
  the CI of f99491e before):

  ======  ============================  ============================  ===============  ==========
  Corner  static offsets (ps)           follower (mV)                 spur (dBc)       cpu_s
  ======  ============================  ============================  ===============  ==========
  tt      -3.22, -7.82, -6.65 to        1.005 to 1.014                -68.7 to -68.7   334 to 151
          -3.22, -7.82, -6.67
  ss      18.83, 14.28, 15.54 to        2.075 to 2.090                -69.1 to -69.1   877 to 155
          18.85, 14.30, 15.53
  ff      -6.09, -10.79, -9.62 to       1.555 to 1.560                -72.3 to -71.8   1011 to 185
          -6.07, -10.77, -9.63
  ======  ============================  ============================  ===============  ==========

  The cpu_s before are the CI's at ss and ff and a run beside eight mismatch samples at tt, so only
  the bench's own runs compare fairly: at tt the charge run took about 40 CPU-s against 60 with three
  copies a deck, the ripple run 74 (three decks) and the gain run 33 (six decks). The ripple moved from
  818.4, 934.7 and 881.4 uV to 833.5, 938.0 and 888.8 uV at tt, and the oscillator gains were
  unchanged (128.7, 196.0 and 187.3 MHz/V). The charge and ripple runs take a 10 ps bound that
  the error control can undercut, so a copy alone can take other steps than it took beside two
  others, where the train and gain runs keep every point on their 5 ps bound. The follower bench
  read 1.014, 2.090 and 1.560 mV at tt, ss and ff in 40.4, 40.3 and 47.1 CPU-s (157, 145 and 184 in
  the CI of f99491e), and with the planted fault at tt 787.56 mV in 40.1 CPU-s.
- **Ripple run, attempt 1** (not adopted). The front, detector and pump of each copy started from
  their state after the charge run's cycle at offset 0 (a .ic card of those instances' nodes, at the
  reset code where the ripple runs at the spur code), VCTRL was held for 3 cycles in place of 5, and
  the last 4 of 8 free cycles were read in place of 10, 11 cycles against 15 (5,261 time points against
  7,133 at tt). At tt the ripple moved from 818.3, 934.9 and 881.8 uV to 892.9, 874.7 and 860.4 uV and
  the spur from -68.7 to -69.3 dBc, and at ss the spur from -69.1 (CI of fa759fb) to -69.6 dBc, inside
  the spread of the old read window, where windows a cycle apart differed by up to 8% at tt. The run
  took 421 and 366 CPU-s at tt and ss, against 353 to 462 from DC at tt (pump bench, signoff sim,
  schematic, 2026-12-24). At ff the run's operating point, with about 500 nodes held at code 7
  values, went to gmin stepping, and the run had not ended after about 17 CPU-minutes. It needed gmin
  stepping at ss too, so the ripple run still starts from DC.
- The gain run keeps its 24 ns. Read over 6 to 12, 10 to 16, 14 to 24 and 16 to 24 ns of the same
  run, the oscillator gain at VDD - 0.4 V is 149.2, 165.7, 187.3 and 189.7 MHz/V and at V_mid 177.0,
  186.0, 196.0 and 196.7 MHz/V (pump bench at tt, signoff sim, 2026-12-24), so a shorter run would read
  a gain that has not settled.
- The source left saturation at the top of the window (design review, T2). At code 15 and VDD - 0.4 V
  the transmission gates' PMOS halves (16/0.15) dropped 0.20 V and left the array 23 to 28 mV above
  saturation at tt, ss and ff (pump bench, 2026-12-23). The PMOS halves are 40 um (20/0.15, two fingers,
  twice) and drop 0.08 to 0.09 V, leaving 134 to 141 mV, and the replica's steering copies keep their
  4/41 scale (3.9 um). The sink keeps 0.10 to 0.18 V at 0.4 V. The spur meets its row at -53.0, -53.6
  and -52.7 dBc at tt, ss and ff (pump bench, 2026-12-23, 10 uA pump unit).
- The ripple at VDD - 0.4 V was 3.08, 2.73 and 3.54 times that at V_mid at tt, ss and ff (6.6, 7.6
  and 6.0 mV), against twice (pump bench, 2026-12-23, 10 uA pump unit), because the 40 um PMOS halves
  injected their channel charge alone at the top, where the NMOS halves are nearly off. Pump, attempt 5
  has no transmission gates, and the ripple at the top is 0.95, 0.87 and 0.95 times that at V_mid
  (888.8, 1,008.7 and 548.0 uV; pump bench, CI of e6b0951, 2026-12-25), so the item is closed.
- Wire loads on the pump's long nets (design review, T5) come from a floorplan of two rows of 65 units
  at a 2 um pitch with the switches at the array end, at about 0.14 fF/um of metal 2. PS carries 40 fF,
  NS 35 fF, PB 35 fF, VD 30 fF and each leg-3 gate net 12 fF, with the reasons in cp.sch.
- Open: the follower's standing error under mismatch is amplifier D's offset (design review, T9 and U4).
  It reads 2.696 to 19.764 mV over 16 samples at tt, 15 of them over 3 mV (CI of 02d44c2, 2026-12-23).
  Eight seeds of the idle operating point at tt, code 7, gave a sigma of 7.9 mV, worst 17.5 mV (scratch,
  2026-12-23), and the fast path, coupled through MIM, adds none. Amplifier D's pairs are 2/1 (NMOS LVT)
  and 4/1 (PMOS LVT) and its mirrors 4/1 and 1/1. A DC loop whose accuracy does not rest on device size
  (auto-zeroed, chopped, or fed from a replica of VCTRL) is not built, and the cost is to be measured
  again on Pump, attempt 4.
- **Amplifier D, attempts 1 to 6** (larger devices, not adopted). We ran each on the same eight seeds.
  The sigma was 3.3 mV with pairs of 8/2 and mirrors twice as long (1), 1.5 mV with pairs, PMOS loads
  and NMOS mirrors of 16/4, 16/4 and 4/4 (2), 1.15 mV with pairs of 32/4 (3), 0.85 mV with those, PMOS
  loads of 32/8 and NMOS mirrors of 8/8 (4) and 0.64 mV (worst 1.5 mV, under 0.35 mV at the corners)
  with pairs of 64/4 (5). Mirrors of 16/2 and 4/2 at twice the tail current (6) gave 1.5 mV and a DC
  loop that rang by +-50 mV. The large mirrors put the amplifier's inner poles near 5 MHz, so in the
  code 15 trains VD walked +140 mV in a lag where it walks +26 mV with the sizes in use, and a 64/4 pair
  would hang about 2 pF of gate on VCTRL, eight times the drawn C2.
- Open: the static phase error under mismatch reaches 51.59 ps in sample 14 of 16 at tt (limit 40), with
  51.46 and 46.30 ps in samples 15 and 9 and the others from 15.11 to 39.09 ps (CI of 02d44c2,
  2026-12-23). Sample 3 has no figure, since its net charge at VDD - 0.4 V does not cross zero within
  the bench's +-80 ps. Before T2's 40 um switches the samples read 7.9 to 41.2 ps, and just after them
  15.6 to 49.2 ps with the corners at 13.2, 10.7 and 21.9 ps (pump bench, 2026-12-23, 10 uA pump unit),
  the up/down current spread unchanged at a sigma of 2.4 to 3.4%. The follower's offset costs about
  1.5 ps a mV through the switch nodes' charge at every changeover (design review, L6 and T9), so the
  fix is amplifier D's.
- The pump bench costs 667, 709 and 789 CPU-s at tt, ss and ff with the oscillator on VCTRL, and 99 to
  196 CPU-s a mismatch sample, which stops after the charge and held-current runs (signoff sim,
  2026-12-23). At tt a train takes about 90 s by wall time, the ripple run with three oscillators about
  270 s and the settled gain run about 170 s.
- The planted fault that leaves the follower's DC sink at one unit was not caught (CI of a clean clone,
  2026-12-23). The patched pump never balances, so the bench printed the follower error (487.6 mV at tt)
  and exited 1, and signoff reads no figure from a bench that exits non-zero. The bench now exits 0
  after the follower figures, with the reason on stderr, so the later rows fail as unmeasured.
- Open: CP_EN kicks PB up by 70 mV and IU down by 33 mV, because it opens series switches under all 65
  source and sink units, and the replica amplifier (5 uA tails into 4 pF) restores PB in about 100 ns
  (design review, T1 and U2). With EN rising 23 ns before a lead train the charge rose from 0.74 to 1.36
  of held over ten cycles (scratch train deck at code 8, tt, 2026-12-23). The loop bench enables the
  pump 8 cycles before its step, inside this transient (Loop, attempt 6).
- **Enable, attempt 1** (not adopted, on the pump of 2026-12-22 before the fast follower and the 40 um
  switches). Every enabled trim leg kept conducting and CP_EN steered the current between the switches
  and the dummy node, with the bench's FB from the divider's output stage and the ripple run on the
  oscillator at codes 3 and 4. The pump bench read a spur of -60.1, -61.6 and -59.6 dBc at tt, ss and ff
  and a first-cycle charge of 188 against 293 uA held (147 uA before), but a static error of 27.4, 29.8
  and 29.6 ps against 15.5, 21.2 and 16.6 ps, at 20 to 21 CPU-minutes a run. It was not run in the loop.
- The static phase error read 38.87, 37.37 and 26.40 ps at tt, ss and ff between the REF and FB
  ports, and 29.80 to 49.38 ps over 16 samples at tt, 5 of them over 40 ps (pump bench, signoff sim,
  schematic, 2026-12-26), once FB reached the detector as pll_analog connects it: from the divider's
  last TSPC stage, loaded by its wire and the prescaler, through its own refbuf. The bench had driven
  FB from an ideal 50 ps source through 1 kohm straight into the detector, which read 7.82 ps at tt.
  The TSPC stage gave FB a 106 ps edge (20 to 80%) against 30 ps for REF at its pad, so FB's refbuf
  took 187.4 ps from port to pin against 166.3 ps for REF's, 19.5 ps of the error at tt and 32.6 ps at
  ss. A line driver (fbdrv) now follows the last TSPC stage in div16, inverters of 1/0.5 and 8/4 um.
  The error then reads -18.23, -22.84 and -21.74 ps at tt, -13.93, -17.05 and -16.12 ps at ss and
  -13.58, -18.63 and -17.60 ps at ff over the three points, and 8.73 to 33.54 ps over 16 samples at
  tt, with the spur at -68.3, -68.9 and -70.9 dBc (pump bench, CI of 9e42722, 2026-12-26). A 2/1
  first stage gave a sharper FB and 19.63 ps at tt, but the lock ratio at ff then read 502.1 ppm
  (below). What is left, about 19 ps at tt at the detector's inputs, is the detector and pump's pulsed
  imbalance, which the UP reset device (1.8 um against 4 um on the DN side) had centred under the old
  bench's slow FB edge, and at ss about 12 ps of receiver skew that the smaller first stage brings
  back.
- The lock ratio at ff read 502.1 ppm against 500 with fbdrv at 2/1 and 8/4 um (CI of 59014a4), where
  it had read 485.8 ppm. The twin without the step drifts -45 ps over the 40 cycles at ff, and the
  ratio moves by about 10 ppm with any change of the FB path, not with its delay alone: second stages
  of 4/2, 6/3, 8/4, 10/5, 12/6 and 16/8 um after a 2/1 first stage read 501.1, 502.8, 502.1, 503.1,
  501.2 and 495.6 ppm, and 8/4 after 1/0.5 read 490.8 ppm (loop bench at ff, signoff sim,
  2026-12-26). fbdrv keeps 1/0.5, whose loop bench reads 296.3, 288.4 and 490.8 ppm and an agreement
  of 15.5, 20.1 and 9.9% at tt, ss and ff.
- The model bench's settling run stalled at ss at one time point without end (CI of 255875f, killed
  after 34 CPU-minutes on that run), so ngspice's count of time points never stopped it. Its deck
  differed from the one that ran in 21.6 CPU-s only in the fits' last digits (the divider delay 777.7
  against 721.0 ps), and a change in the 13th digit of the detector's reset delay or of either pump
  current cleared the stall. The run now takes Gear, as the cold start's calibration does. On the
  CI's decks by hand the settling time moved from 0.681 to 0.694 us at tt, 0.622 to 0.602 us at ss and
  0.512 to 0.505 us at ff.
- **Static error, attempt 1** (UP reset device of 4 um, as on the DN side, not adopted). With fbdrv it
  centred the error at 1.83, -3.32 and -1.96 ps at tt, 18.85, 15.14 and 16.40 ps at ss and 6.04, 0.45
  and 1.52 ps at ff, and 3.14 to 20.31 ps over 16 samples at tt (pump bench, signoff sim, 2026-12-26).
  But the model's pump, which is fitted 200 ps from lock, fell from 302.2 and 335.9 uA (up and down)
  to 254.5 and 321.3 uA, while the transistor loop's step response hardly moved (20.5% left after 13
  cycles against 16.4%), so the model agreement at tt went from 15.7% to 30.6% and the bandwidth at tt
  to 3.569 to 3.825 MHz (loop and model benches, signoff sim, 2026-12-26). The slow cold crossing read
  50.20 ps nominal and 11.84 to 82.48 ps over 16 samples, 9 of them over 40 ps (make pump-cold's runs,
  2026-12-26). Attempt 4 runs it again with the model's pump fitted at lock (Loop gain at lock,
  below).
- **Static error, attempts 2 and 3** (stronger source turn-on drivers, with attempt 1, not adopted).
  40/0.15 LVT drivers in place of 30/0.15 moved the ss error to 10.39, 5.18 and 7.37 ps and 60/0.15
  to -1.18, -6.60 and -4.09 ps, with tt at -1.84 to -6.97 and -6.40 to -11.57 ps, but the slow cold
  crossing moved 3.6 ps further out with 40 um, and the follower row read 3.79 and 4.26 mV at ss in
  the bench's four-cycle read (scratch copies of the bench, 2026-12-26).
- The static error at VCTRL 0.4 V, tt and trim code 7 read 44.89 ps in sample 53 of 64, FB early
  (limit 40), the offsets at a mean of -18.40 ps and a sigma of 10.27 ps (make static-low, schematic,
  2026-12-26); the locked row's 16 samples, on other seeds, read 8.73 to 33.54 ps. Cause: the DN
  reset device at 4 um against 1.8 um on the UP side let UP's pulse outlast DN's by more than the
  source's later turn-on needs once fbdrv gave FB a sharp edge, so the loop locked with FB about 20 ps
  early at every corner, and mismatch (a sigma of 9.41 ps at the detector's inputs, and of 4.44 ps in
  the two receivers' share) had only 20 ps left. Charge sweeps at tt, code 6 (the model bench's pump run
  at its lock voltage, FB held six cycles at each 5 ps step from 115 ps early; scratch decks,
  2026-12-26) put the zero of the charge per cycle at -24.0, -14.3, -11.3, -8.5, -7.0 and -5.1 ps with
  the DN device at 4, 2.5, 2.2, 2.0, 1.9 and 1.8 um and the UP device at 1.8 um; at 1.9 um and under,
  the charge swung by up to 8 fC between cycles with FB over 85 ps early, and at ss at 2.0 um by up to 9 fC over the first six
  steps, where 2.2 and 4 um swing by about 5 fC in the first step only. Fix: the DN reset device at
  2.2 um. The error reads -6.37, -11.05 and -9.77 ps at tt, 6.27, 2.34 and 3.56 ps at ss and -0.38,
  -5.68 and -4.69 ps at ff over the three points, with the spur at -66.4, -67.2 and -66.9 dBc and the
  follower row at 1.586, 1.039 and 1.977 mV (pump bench, signoff sim and CI of 5861f43), and 0.21
  to 33.16 ps over the 64 samples, a mean of -5.95 ps and a sigma of 11.19 ps (make static-low, 2026-12-26).
  The model's pump at lock reads 421.3 and 447.2 uA (up and down) at tt, 299.7 and 539.6 uA at ss and
  459.5 and 541.4 uA at ff; f_c 3.765 to 4.035, 3.702 to 3.867 and 3.964 to 4.280 MHz, margins of
  62.05, 62.50 and 59.57 deg, agreements up to 10.3% and lock ratios up to 193 ppm (loop and model
  benches, signoff sim and CI of 5861f43, 2026-12-26). The locked row's 16 samples read 3.30 to 21.68
  ps (CI of 5861f43).
- **Static error, attempt 4** (attempt 1 again, both reset devices at 4 um, not adopted). With the
  model's pump fitted at lock the pump bench read -1.93, -6.74 and -5.38 ps at tt, 13.45, 9.65 and
  10.92 ps at ss and 2.24, -3.22 and -2.15 ps at ff, and 0.02 to 29.36 ps over the 64 samples (make
  static-low), but the model's pump at tt fell to 244.3 and 342.4 uA at lock, f_c at tt to 2.635 to
  2.950 MHz against 3.0, and the agreement at ss rose to 17.1% (pump, loop and model benches, signoff
  sim, 2026-12-26). In the charge sweeps a detector with equal reset devices (4 and 4 um, or 1.8 and
  1.8 um, alike) swings by up to 8 fC from cycle to cycle with FB over 85 ps early.
- The follower row read 4.75 mV at ss, against 3, once FB came through its receiver (pump bench,
  signoff sim, 2026-12-26). Its figure was read four cycles after the step from -40 ps to offset 0,
  while the follower's DC loop still rang from that step. On the cells of attempt 1, with every group
  of the charge run at 4, 12, 20 and 30 cycles, the read at ss gave -3.27, -0.79, -1.47 and -0.37 mV at
  0.4 V and -2.75, 0.48, 1.56 and 1.47 mV at V_mid (scratch copies of the follower bench). Offset 0
  is now held for 30 cycles before its read, and the other offsets keep four. The follower bench reads
  1.590, 0.964 and 1.975 mV at tt, ss and ff (CI of 9e42722, 2026-12-26). On the cells
  of attempt 1, holding offset 0 for 60 cycles in place of 30 moved the ss figures by up to 0.63 mV
  and the ff figures by under 0.1 mV, so the read is still not fully settled at ss.

Oscillator
----------

- The swing was 0.45 to 0.53 V at tt (vco bench, 2026-12-21), because cap_var_lvt has a Q of only 2 to 4
  through its turn-over at 4 GHz. The slices are cap_var_hvt at L = 0.25 um, with a Q above 15.
- The varactor came out 22 times too large (vco bench, 2026-12-21), because the kit's xschem symbol
  writes both VM and m and ngspice multiplies them. Each varactor instance writes VM alone.
- The swing was 0.39 V at ss in band 15 (vco bench, 2026-12-21), because the pfet_01v8 pair was too
  weak, the tank's common mode sat at 0.87 V and the tail was in triode. The pair is pfet_01v8_lvt
  96/0.35 and the tail units are 3 um wide.
- A bank branch had a Q of 12 at 4.4 GHz with a 12 um switch and 20 kohm of switch bias (vco bench,
  2026-12-21). The switches are 24 x 2^i um with 60 kohm, for a Q of 25.
- A tuning curve read from a VCTRL ramp was 16 MHz low (vco bench, 2026-12-21), with slope spreads of
  15% (mid) and 20% (wide), because the slice taps were 25 to 40 kohm with no decoupling and settled in
  about 66 ns. The taps are 2.3 kohm with 5 kohm to each gate, and the bench reads static points.
- The vco bench counted 7 divider errors at tt (2026-12-21), because the count window's edge landed on
  an oscillator edge (17 then 15). It counts half periods, allows one cycle per period and holds the
  total exactly.
- The vco bench's ff run stopped in its DC operating point, singular at the varactor's inner node. The
  bench sets rshunt = 1e12.
- The vco bench cost about 40 CPU-minutes a corner (2026-12-21). The step is 4 ps with each frequency
  corrected for the trapezoidal rule's phase error (2.5 and 4.4 ps agree within 0.1 MHz), the divider
  count sits in the window-end points and three runs go at once, for about 24 CPU-minutes at tt and ss
  and 37 at ff. A VCTRL staircase was rejected, because the frequency is still 1.9 MHz low 10 ns after a
  0.1 V step.
- The VCTRL capacitance read 37 pF at ff at the bottom of the window (vco bench, 2026-12-21), because
  VCTRL drifted as the oscillator settled by as much as the 5 uA test step moved it. Each level runs
  again without the step and the capacitance is the difference.
- Open: the VCTRL capacitance is 0.78 to 1.40 pF at tt (vco bench, 2026-12-21), about three times the
  plan's 0.2 to 0.45 pF (design review, R1).
- The swing followed the tail's beta-multiplier bias (design review, L8 and T4). Its current falls with
  higher mobility and higher res_high_po while the coil's loss does not move, so the swing was 0.39 to
  0.43 V with 6 miscounts at tt, 1.71 V, -40 C with resistors and capacitors high, 0.42 V with 32
  miscounts at ss there, and 1.08 to 1.10 V at ss, 125 C with them low (vco bench at the crossings, run
  by hand outside CI for the design review). The tail is now regulated by swing_ctrl. NMOS peak
  followers (8/0.15) on TP and TN are compared with a replica on the tank's own common-mode tap, so a
  stopped core with both nodes at VDD reads no swing (design review, T10). The reference adds 0.17 of
  VDD less the replica's source, from a resistor divider. A PMOS-input LVT integrating amplifier
  (20 kohm and 0.1 pF) drives a device degenerated by 1.5 kohm (MS) that takes current from the tail's
  input, and a switch in series with it stays open, holding the tail at its clamp (6 units of MPO, 1.5
  times the plain bias), until the detector passes a floor.
- The first swing_ctrl forms failed in scratch decks at tt, band 8 (2026-12-23). An offset of 0.4 of VDD
  with a 250 uA clamp sat at the clamp with 1.37 V of swing, because the followers lose about 0.2 V to
  their short conduction near each peak. A regular-threshold PMOS amplifier had no tail headroom and
  delivered 1.5 of its 25 uA. From a DC start the integrator took about 50 ns to reach MS's threshold,
  so a replica of MS holds it there (25 to 35 ns to settle), and the vco bench starts every deck from
  one 40 ns preset at band 8 and V_mid. A limit cycle at ff in band 15 (0.36 to 1.17 V every 13 ns) came
  from MS's gain and ended with the 1.5 kohm.
- With an offset of 0.2 the swing rose with temperature, from 0.85 V at tt, 1.71 V, -40 C to 1.23 V at
  tt, 1.89 V, 125 C (crossing bench, 2026-12-23), and to 1.13 to 1.21 V at ss, 1.71 V, 125 C with
  resistors and capacitors low (run by hand, 2026-12-23), because the followers' loss grows as their
  mobility falls. The offset of 0.17 centres it nearer 0.9 V, and the detector's temperature term is not
  cancelled. The vco bench gave 0.839 to 0.914 V at tt, 0.930 to 0.973 V at ss and 0.850 to 0.900 V at
  ff with no miscount, in 725, 620 and 714 CPU-s (signoff sim, 2026-12-23).
- The amplitude loop is well damped. A 10 fC kick into the integrator dipped the swing by 61 and 43 mV
  in bands 0 and 15 and it recovered within about 15 ns with under 1 mV of overshoot (scratch decks at
  tt, V_mid, 2026-12-23). The AM-to-FM is about 1.0% of K_vco in band 15 (20 MHz per volt of swing,
  0.07 V of swing per volt of VCTRL, crossing bench at tt, -40 C, 1.71 V) and less in band 0.
- The start-up bench began from all nodes at 0 V, which never meets the dead state of design review T10.
  It starts with both tank nodes at VDD and the integrator at 0 V, and from 380 ns a kit switch on the
  oscillator's bias input holds the tail off for 200 ns. With the pulse at 300 ns the bench failed,
  because VCTRL settles from vforce until about 280 ns and the frequency still moved 0.2% in the 50 ns
  before it. The run was 720 ns at a 5 ps step.
- The start-up bench could not read its figure at tt, 1.71 V, -40 C with resistors and capacitors high
  (design review, U10), because its parts ended at fixed times while vforce was still bringing VCTRL to
  V_mid. vforce's own bias sets it, not C1. IU_VF from the bias block stays near 0 V until 80 ns and
  rises to 0.76 V by 140 ns, so until then the amplifier has no tail and VCTRL sits 70 to 90 mV under
  V_mid on the output device alone. As IU_VF arrives, MID falls to 0.52 V (probably the gain
  reference's sink turning on ahead of its source, not probed), VCTRL follows it to 0.58 V between 140
  and 180 ns, and MID comes back within 5 mV of V_mid at about 260 ns. VCTRL then holds V_mid within 2 mV while C1 charges on through R1
  (R1 C1 about 220 ns), and the frequency no longer follows C1 (startup bench at tt, signoff sim, and
  its deck run by hand for 300 ns with vforce's nodes saved, 2026-12-24). At the slow crossing VCTRL
  sits 120 to 140 mV low, dips to 0.54 V at 240 ns and reaches V_mid at about 350 ns, which is the
  frequency's wander from 3.709 to 3.674 GHz and back (the deck run by hand there, 2026-12-24).
- Each part of the start-up bench (the start from EN and the restart from the end of the 200 ns pulse)
  now ends at a 10 ns checkpoint at least 300 cycles after the oscillator came within 0.5% of the
  frequency it then holds, with that frequency steady within 0.02% over the last 55 ns and VCTRL's mean
  over the last 27 ns within 15 mV of VDD/2. On the frequency alone the first part ended at 150 ns at
  tt, on a 60 ns plateau with VCTRL 80 mV low, and the post script failed it. A part not settled after
  150 checkpoints writes no record, so the bench fails. The bench at tt, ss and ff (signoff sim) and by
  hand at the crossing (2026-12-24, schematic) gave the swings before the pulse and after the restart,
  the frequency, the end of each part and the bench's cpu_s (ngspice's time):

  ===============================  ==========  ============  ============  =====  =========  =====
  Run                              Start (ns)  Restart (ns)  Swings (V)    GHz    Ends (ns)  cpu_s
  ===============================  ==========  ============  ============  =====  =========  =====
  tt                               215.4       26.03         0.855, 0.859  3.849  330, 640   1,239
  ss                               258.5       40.49         0.890, 0.911  3.721  390, 710   1,353
  ff                               176.1       28.81         0.770, 0.783  3.973  290, 600   1,191
  tt, 1.71 V, -40 C, R and C high  297.0       37.57         0.797, 0.823  3.733  400, 730   1,350
  ===============================  ==========  ============  ============  =====  =========  =====

  Against the fixed-time runs (216, 258.2 and 176.1 ns, restarts of 25.99, 40.31 and 28.56 ns) the
  figures moved by at most 0.6 ns, and the runs are 600 to 710 ns long against 720. The cpu_s is 3,783
  over the three corners against about 88 CPU-minutes in the last CI, read on a machine shared with
  other runs.

- The crossing mode of the vco bench (design review, L8 and T4) runs bands 0 and 15 at both window ends
  at -40 and 125 C and 1.71 and 1.89 V at every corner, each for 40 ns at 4 ps (142 to 169 CPU-s), and
  reads the swing over the last 3 ns and the divider count over the whole run.
- The dividers miscounted at ss, -40 C, 1.71 V (design review, T11). With 22 ns runs all four points
  miscounted (swing 0.79 to 0.97 V), because the chain made its first FB edge only at 17 ns, so PRE had
  no whole half period (crossing bench, 2026-12-23). Why the chain starts late there was not found.

  * **Divider, attempt 1** (adopted) runs the crossings for 40 ns. Band 0 at both window ends and band
    15 at the top still miscounted (swing 0.79 to 0.98 V), so the chain is too slow at 3.5 GHz and up.
  * **Divider, attempt 2** (adopted) takes M14 in the bias block from 4 to 6 units, so IB_CML (150 uA at
    tt) and both div2_cml tails grow 1.5 times. No point miscounted and FB made its first edge at 7.5 to
    8.0 ns (copy of the cells, crossing bench, 2026-12-23). At ff, 125 C, 1.89 V it counted right too
    (1.192 to 1.398 V).
  * **Divider, attempt 3** (not adopted) doubled the first inverters of cml2cmos (M1 to M4, M11 to M14)
    at the old bias. Band 0 at the top (4.414 GHz) still miscounted, with the first FB edge at 8.1 to
    11.2 ns (same runs).
- The swing reached 1.40 V at ff, 125 C, 1.89 V in band 15 at the top (1.19 to 1.40 V over the four
  points, and 1.20 V at tt there), over the 1.3 V limit (design review, T12). The integrator sat at
  1.40 V, near the top of its range, so the loop runs out of range where the plain bias is strongest
  (crossing bench, 2026-12-23).

  * **Amplitude, attempt 1** (adopted) is the offset of 0.17 in place of 0.2, which gave the figures
    above.
  * **Amplitude, attempt 2** (not adopted) took MS from two units of 2/0.5 to four. The swing was 1.116
    to 1.345 V with the preset integrator at 1.379 V, probably limited by the 1.5 kohm (copy of the
    cells, crossing bench, 2026-12-23).
  * **Amplitude, attempt 3** (adopted) takes the tail clamp MPO from 7 to 6 units (about 150 against
    175 uA). The swing was 1.057 to 1.291 V with the integrator at 1.359 V, but at ss, -40 C, 1.71 V it
    gave 0.655 to 0.853 V and four miscounts, so it needs Divider, attempt 2 (same runs).
- With both fixes in the cells every oscillator row held (signoff sim, 2026-12-23):

  ======  ==================  ==================  ===================  =============
  Corner  Crossing swing (V)  Crossing miscounts  vco bench swing (V)  vco miscounts
  ======  ==================  ==================  ===================  =============
  tt      0.773 to 1.063      0                   0.805 to 0.825       0
  ss      0.655 to 0.949      0                   0.871 to 0.927       0
  ff      0.733 to 1.290      0                   0.874 to 0.958       0
  ======  ==================  ==================  ===================  =============

  The highest swing is 10 mV under the limit (band 15 at the top, ff, 125 C, 1.89 V) and the lowest is
  band 0 at 0.4 V at ss, -40 C, 1.71 V. The vco bench covers 3.4835 to 4.4461 GHz at tt, 3.3747 to
  4.2915 at ss and 3.5954 to 4.5622 at ff. The start-up bench gave starts of 216, 258.2 and 176.1 ns,
  restarts of 25.99, 40.31 and 28.56 ns and swings of 0.855, 0.890 and 0.770 V. The dividers draw about
  0.70 mA more (50 uA in IB_CML and 325 uA in each div2_cml tail, 1.26 mW, from the mirror ratios, not
  simulated), and the buffer bench, which loads IB_CML with a resistor, was not run again.
- Open: three crossings pair a process with the other resistor and capacitor corner, which signoff's at
  cannot do, so they were run once by hand before the fixes above (crossing mode, 2026-12-23). tt,
  1.71 V, -40 C and ff, 1.89 V, -40 C with resistors and capacitors high gave 0.761 to 0.834 V and 0.715
  to 0.785 V, and ss, 1.71 V, 125 C with them low 1.125 to 1.198 V (22 ns runs), all with no miscount.
  They have not been run on the cells in use.
- Open: one calibration does not hold from -40 C to 125 C (design review, T6 and T13). The drift bench
  takes the band and lock VCTRL that the logic's rules pick at one end of the range, for five targets
  12 MHz apart around 4.0 GHz and every band the window's phase can leave, and the VCTRL that holds the
  same frequency at the other end. Its row is the least margin to the window, at least 50 mV. The table
  is from the drift bench of 2026-12-23, with the fall at V_mid in band 4 at ss and band 7 at ff.

  =============================================  ===============  ==============================
  Oscillator                                     Margin (mV),     Fall at V_mid from -40 to
                                                 ss and ff        125 C (MHz), ss and ff
  =============================================  ===============  ==============================
  beta-multiplier tail, plain ladder             -74.4, -222.5    66.1, 101.3
  the same with Drift, attempt 1                 7.7, -140.4      53.2, 88.7
  regulated core                                 -340.9, -413.7   84.6, 133.3
  in use (6-unit clamp, 150 uA IB_CML)           -262.6, -250.9   81.2, 112.9
  Drift, attempt 3 (IB_VCO on the unit current)  -86.3, 45.0      56.9, 67.0
  =============================================  ===============  ==============================

  The drift grows with VCTRL (at ff in band 5, 92 MHz at 0.4 V and 122 MHz at 1.49 V), about the same
  added capacitance when hot (near 4.6% of the tank) against a smaller varactor share. On the
  beta-multiplier tail the swing rose 60% when hot at ss and 18% at ff, yet ff drifted more, so the
  swing is not the whole cause. On the regulated core the swing rises only from 0.80 to 0.95 V to 0.91
  to 1.00 V at ss while the drift grows from 64.5 MHz at 0.4 V to 110.9 MHz at 1.31 V (bands 2 to 5).
  The bench reads five points a band for the bands the search tries or keeps, at 658 CPU-s at ss and 866
  at ff on the regulated core.
- **Drift, attempt 1** (in the cells, row still open). The slice ladder's foot is an NMOS diode
  (1000/0.5) in weak inversion, whose V_GS falls about 0.7 mV/C, so from -40 C to 125 C the taps VT1 to
  VT4 fall by about 0.12, 0.08, 0.05 and 0.01 V (ladder alone, ss and ff), with the taps at tt and 27 C
  within 3 mV of before. The upper taps move little, because a tap takes the share of the foot's change
  that the ladder above it holds, while the drift is largest at high VCTRL.
- **Drift, attempt 2** (stronger ladder terms, not adopted, DC runs of the ladder at tt, ss and ff,
  2026-12-23). A PMOS in triode above VT4 (gate at VSS) lowered VT4 only 0.02 to 0.03 V more, since VT4
  sits only 0.105 V below VDD, and pulled it 50 mV low at tt. Two diodes at the foot would put the foot
  above VT1's 0.67 V. A second ladder for VT3 and VT4 with two diodes lowered VT3 by 0.22 V but VT4 by
  only 0.05 V, bending the hot curve, with taps that no longer scale with VDD (VT3 130 mV low at ff) and
  0.15 mA more.
- Where the regulated core's drift arises. We ran scratch decks at the vco bench's settings (the cells
  in use, 40 ns from DC, read over 32 to 40 ns, 2026-12-23) with band 7 at 0.945 V (ff) and band 4 at
  0.855 V (ss), first with the amplitude loop and then with the tail mirror's input held at the current
  the loop had set at either end.

  ======  ==============================  ====================  ====================  ===========
  Corner  Tail input                      -40 C                 125 C                 Drift (MHz)
  ======  ==============================  ====================  ====================  ===========
  ff      loop (82.7 and 193.9 uA)        4.0241 GHz, 0.778 V   3.9016 GHz, 1.186 V   -122.5
  ff      held at 82.7 uA                 4.0241 GHz, 0.778 V   3.9695 GHz, 0.537 V   -54.6
  ff      held at 193.9 uA                3.9189 GHz, 1.390 V   3.9016 GHz, 1.186 V   -17.3
  ss      loop (94.6 and 143.7 uA)        4.0172 GHz, 0.756 V   3.9379 GHz, 0.898 V   -79.3
  ss      held at 94.6 uA                 4.0172 GHz, 0.756 V   3.9594 GHz, 0.570 V   -57.8
  ss      held at 143.7 uA                3.9893 GHz, 1.083 V   3.9379 GHz, 0.898 V   -51.4
  ======  ==============================  ====================  ====================  ===========

  At a fixed tail the core drifts 17 to 58 MHz, and the rest comes from the loop raising the tail when
  hot (by itself 68 MHz at ff and 21.5 MHz at ss at 125 C), which lowers the tank's common mode and
  raises the swing and the pair's capacitance. The loop sits at a limit in both cases (MS can take no
  more at ff, 125 C, and the tail is at its clamp at ss, -40 C), and both limits scale with the beta
  multiplier's current, which rises steeply when hot. The kit's varactor model has no temperature term
  in its C-V curve beyond its deep-depletion slope and series resistance.
- **Drift, attempt 3** (IB_VCO from the unit-current reference, not adopted). M13 in the bias block is
  five units of the 4/2 LVT device on GU (100 uA at tt, set by VDD/2 across res_high_po) in place of
  four units of M4 on the beta multiplier (signoff sim, 2026-12-23). In scratch decks the loop then
  stays in range at both ends at ff and sits at its limits at both ends at ss. The drift row improves
  (table above), the worst cases being band 5 calibrated at -40 C at 1.004 V, which needs 1.396 V at
  125 C (ss), and band 5 calibrated at 125 C at 0.803 V, which needs 0.445 V at -40 C (ff). The vco rows
  hold (cover from 3.3777 to 4.5640 GHz, swing 0.791 to 0.901 V over tt, ss and ff), and so do the
  start-up rows (start 236.9, 276.9 and 197.4 ns, about 20 ns later than before, restart 25.98, 40.45
  and 26.46 ns). Not adopted, because the dividers miscount once at ss, -40 C, 1.71 V (band 0 at 1.31 V)
  and once at ff, 125 C, 1.89 V (band 0 at 0.4 V), where they counted right before. In scratch decks at
  ss (band 4 at 0.855 V, 80 ns) the cold loop is still settling when the bench reads (1.014 V at 14 to
  17 ns, 0.859 V by 70 to 80 ns), the hot tail sits at its clamp of 1.5 times the 77 uA unit current,
  and the drift at V_mid is -62.0 to -64.1 MHz, the core's own drift at a fixed tail. About 20 MHz more
  than the row allows is left in the tank itself at ss.
- **Drift, attempt 4** (a temperature term in the detector's reference, not adopted). RA in swing_ctrl
  was given a coefficient of 1.48e-3 against 0.51e-3 for RB and RC (ideal resistors at the kit's ratio
  in a scratch copy on the unit-current bias, ss, 40 ns, 2026-12-23), so the loop asks for less swing
  when hot. The drift was -66.2 MHz against -69.1 MHz with equal coefficients (swing 0.861 to 0.740 V
  against 0.840 to 0.791 V). The 3 MHz gained is within the decks' own scatter (-56.1 MHz with the kit's
  resistors, the cold loop unsettled at 40 ns), and the swing has little reach over the frequency at ss,
  so a term in the tank itself is still needed.
- The ss miscount on the unit-current bias comes from the start clamp (crossing bench's deck for band 0
  at 1.31 V, rerun by hand with probes, 2026-12-23). SW stayed low for 15.7 ns with 1.05 V of swing,
  since the floor comparator's NMOS pair (MC1 and MC2, 2/0.5) has its gates at 0.3 to 0.6 V, near its
  threshold at ss, -40 C. Meanwhile the integrator wound up from 1.20 to 1.35 V with MS cut off by MSW,
  and when SW rose the swing fell to 0.38 V and one FB half period held 21 cycles. With an LVT pair SW
  rose at 1.8 ns and the point counted right.
- The ff miscount on the unit-current bias comes from the deck's start and the loop's wind-up (band 0 at
  0.4 V, 125 C, 1.89 V, LVT pair, rerun by hand, 2026-12-23). The initial condition gives 1.70 V of
  swing with the common mode at 1.10 V against 1.27 V settled, and the reference, which follows the
  common mode through RTP, RTN, CCM and the replica, starts 0.12 V low. The amplifier's output reaches
  its ceiling (about 1.27 V) within 1 ns and VZ rises from its 1.164 V preset to 1.25 V, while the point
  settles at 1.064 V, so the band 8 preset alone is 0.10 V high for band 0. The tail drops, the common
  mode overshoots to 1.32 V, and the swing falls to 0.644 V at 9 ns and recovers over about 15 ns,
  because the raised common mode also lifts the reference. The same start dips as deep elsewhere without
  a slip (0.469 V at ff, -40 C, 1.89 V), so at 4.18 GHz the divider slips when the swing stays near
  0.70 V or below for a few nanoseconds, and between 0.69 and 0.71 V it goes either way.
- **Start, attempts 0 to 14** (changes to a scratch copy of swing_ctrl on the unit-current bias with the
  LVT pair, in the deck of the ff miscount, 40 ns, 2026-12-23). The swing is read over 37 to 40 ns and
  the least swing is the smallest half peak-to-peak in 1 ns windows after 5 ns. A new offset needs a new
  preset, run as the bench runs it, which was 1.114 V for 11, 13 and 14, 1.142 V for 12 and 1.164 V
  otherwise.

  ==  ==========================================  =========  =========  ============
  #   Change in swing_ctrl                        Swing (V)  Least (V)  Divider
  ==  ==========================================  =========  =========  ============
  0   none (LVT comparator pair only)             0.788      0.644      slips
  1   CINT 10 x 10 um (from 7 x 7)                0.778      0.667      slips
  2   RZ 44 um long (from 22)                     0.786      0.657      slips
  3   CCM 5 x 5 um (from 10 x 10)                 0.787      0.679      slips
  4   1, 2 and 3 together                         0.777      0.703      slips
  5   CINT 14 x 14 um and RZ 44 um                0.760      0.675      slips
  6   RZ 44 um and CCM 5 x 5 um                   0.786      0.691      slips
  7   MAT 1/0.5 (from 4/0.5, about 6 uA)          0.784      0.676      slips
  8   MAT 1/1                                     0.769      0.695      counts right
  9   MAT 1/2                                     0.757      0.716      counts right
  10  MAT 1/0.5 and CCM 5 x 5 um                  0.783      0.696      counts right
  11  offset 0.19 (RA 158.6 um)                   0.852      0.704      counts right
  12  offset 0.18 (RA 169.5 um) and CCM 5 x 5 um  0.818      0.706      counts right
  13  offset 0.19 and CCM 5 x 5 um                0.850      0.738      counts right
  14  13 and MAT 1/0.5                            0.844      0.755      counts right
  ==  ==========================================  =========  =========  ============

  The loop's speed does not set the dip. With the amplifier all but frozen (9) the swing still fell to
  0.716 V, and a smaller amplifier tail leaves the bench's preset run unsettled at 40 ns. A higher
  offset lifts the settled swing and the dip together, and the smaller CCM (the tap's time constant from
  about 2 ns to 0.5 ns) lets the reference follow the start's common-mode rise, so 13 is the candidate.
- The start clamp could stay held at ss, -40 C, 1.71 V (design review, T17). The tank's common mode
  sits at 0.83 to 0.85 V and RS at 0.14 to 0.18 V, so VDET is about 0.48 V and VFL about 0.22 V, at or
  under an NMOS pair's threshold. On the unit-current bias with the LVT pair, band 15 at 0.4 V never
  released the clamp and read 1.003 V, the swing the crossing bench read there with the regular pair, so
  that crossing probably passed with the clamp held. Band 15 at 1.31 V released at 7.4 ns, and at 30 ns
  with candidate 13, whose offset also lifts VFL (0.045 of VDD less RS above RS, against 0.040), its
  swing still falling at 40 ns (0.896 V). With candidate 13 at band 15, 0.4 V, an LVT pair of 8/0.5
  released at 14.2 ns and one of 2/0.15 never (scratch decks, 2026-12-23). On the cells in use (beta
  multiplier bias, NMOS pair) the crossing bench in CI printed the clamp held at ss, -40 C, 1.71 V and
  no swing there, so both crossing swing rows failed (2026-12-24).
- A PMOS floor comparator releases the clamp at every crossing (scratch decks, 2026-12-23). MC1 and MC2
  are pfet_01v8_lvt 2/0.5 with a pfet_01v8_lvt 1/0.5 tail MCT on PD (about 6 uA), MCP1 and MCP2 are
  nfet_01v8 1/1, and a new nfet_01v8 0.42/4 on IB (about 0.1 uA) holds CLN low while the pair is off,
  which keeps a stopped core clamped. From both tank nodes at VDD and the integrator at 0 V (ss, -40 C,
  1.71 V, band 8, 80 ns) the core started at once, SW rose at 8.2 ns and the swing settled at 0.960 V.
  With candidate 13 and this comparator every one of the 32 ss and ff crossing points counted right,
  with SW rising within 0.5 to 1.3 ns, a swing of 0.728 to 1.016 V and a least swing of 0.596 V (ff,
  -40 C, 1.89 V, band 0 at 0.4 V). The two miscount points read 0.850 V (least 0.738 V) and 0.911 V
  (least 0.909 V). At ss and 1.71 V the integrator settles low (0.838 V at -40 C, 0.529 V at 125 C), so
  the tail sits near its clamp, and the regulation range left there was not measured. The presets, run
  with the candidate's offset and CCM, were 1.114 V at ff, 125 C, 1.89 V, 1.311 V at ff, -40 C, 1.89 V,
  0.961 V at ff, 125 C, 1.71 V, 1.166 V at ff, -40 C, 1.71 V, 0.838 V at ss, -40 C, 1.71 V, 0.529 V at
  ss, 125 C, 1.71 V, 1.010 V at ss, -40 C, 1.89 V and 0.677 V at ss, 125 C, 1.89 V. The bench's own
  preset at ss, -40 C, 1.71 V is not settled at 40 ns (VZ 1.149 to 1.203 V between the means over 30 to
  35 and 35 to 40 ns, old offset).

  * **Clamp, attempt 1** (adopted) puts that comparator into swing_ctrl on the cells in use (beta
    multiplier bias, offset 0.17, CCM 10 x 10 um). MC1 and MC2 are pfet_01v8_lvt 2/0.5 on a
    pfet_01v8_lvt 1/0.5 tail (MCT) from PD, MCP1 and MCP2 are nfet_01v8 1/1, and MCH (nfet_01v8
    0.42/4 on IB) holds CLN low while the pair is off. Every crossing point at tt, ss and ff counted
    right and printed the clamp released (crossing bench, signoff sim, 2026-12-24, schematic).
    Candidate 13 stays out, since the comparator alone meets every crossing row.

    ======  ==================  =========  ===================  =========================================
    Corner  Crossing swing (V)  Miscounts  Clamp released (ns)  Before, NMOS pair
    ======  ==================  =========  ===================  =========================================
    tt      0.773 to 1.063      0          0.6 to 0.8           0.772 to 1.062 V, released 0.8 to 15.0 ns
    ss      0.654 to 0.950      0          0.8 to 1.1           held at -40 C, 1.71 V (CI)
    ff      0.733 to 1.290      0          0.4 to 0.5           0.733 to 1.290 V at 4 ps, clamp not read
    ======  ==================  =========  ===================  =========================================

    The lowest swing is still band 0 at 0.4 V, ss, -40 C, 1.71 V and the highest band 15 at the top, ff,
    125 C, 1.89 V, 10 mV under the limit. The tt column before is the crossing bench of the cells
    without the comparator, run just after on the same machine, and the ff column the table of
    2026-12-23 above. At tt the largest move is band 15 at 0.4 V, -40 C, 1.71 V, the point whose clamp
    let go last, from 0.868 V (released at 15.0 ns) to 0.845 V (0.7 ns). The vco bench at tt and ss and
    the start-up bench at tt, ss and ff moved as follows (signoff sim, 2026-12-24, schematic, before
    from the runs of 2026-12-24 above and at ss from the CI of 20103c3):

    =============================================  ======================  ======================
    Row                                            Before                  After
    =============================================  ======================  ======================
    cover_low, cover_high at tt                    3.4835, 4.4461 GHz      3.4841, 4.4461 GHz
    band_overlap at tt                             282.9%                  282.9%
    swing_low, swing_high at tt                    0.805, 0.824 V          0.807, 0.830 V
    divider_count at tt                            0                       0
    K_vco at tt                                    194.4 MHz/V             194.3 MHz/V
    cover_low, cover_high at ss                    3.3747, 4.2915 GHz      3.3747, 4.2913 GHz
    band_overlap at ss                             154.7%                  154.7%
    swing_low, swing_high at ss                    0.871, 0.927 V          0.873, 0.926 V
    divider_count at ss                            0                       0
    startup, tt, ss and ff                         215.4, 258.5, 176.1 ns  215.7, 258.5, 176.1 ns
    restart, tt, ss and ff                         26.03, 40.49, 28.81 ns  19.69, 32.40, 23.65 ns
    startup swing before the pulse, tt, ss and ff  0.855, 0.890, 0.770 V   0.855, 0.890, 0.770 V
    swing after the restart, tt, ss and ff         0.859, 0.911, 0.783 V   0.859, 0.922, 0.784 V
    end of each start-up part at tt                330, 640 ns             340, 640 ns
    end of each start-up part at ss                390, 710 ns             390, 700 ns
    end of each start-up part at ff                290, 600 ns             290, 590 ns
    =============================================  ======================  ======================

    The restart is 5.2 to 8.1 ns shorter, which we take to be the clamp letting go sooner after the
    tail-off pulse (not probed). No bench runs longer or takes more steps. The crossing deck of band 15
    at tt, -40 C, 1.71 V ran 8,009 time points a point with 28,049 and 28,203 iterations against 28,032
    and 28,228 without the comparator (the bench's decks run again by hand with rusage), and the
    start-up bench ends at the same time at tt and 10 ns sooner at ss and ff. The cpu_s read 1,426
    against 1,340 over the four tt crossings, 1,653 against 1,418 for the vco bench at tt (one deck at a
    time) and 1,340, 1,147 and 1,068 against 1,239, 1,353 and 1,191 for the start-up bench at tt, ss and
    ff, on a machine shared with other runs. The vco bench read 1,475 at ss (two decks at a time) and
    was not run at ff, and the drift, pump and loop benches not at all on it.
- We propose M13 as in Drift, attempt 3, RA 158.6 um in place of 181.6 um (offset 0.19) and CCM 5 x 5
  um beside the PMOS floor comparator (Clamp, attempt 1), which alone is in the cells. Before adoption
  they need the vco, crossing, start-up and drift benches at tt, ss and ff and then the loop bench. No
  tt point, no start-up bench with its 200 ns hold and none of the hand-run crossings were run on them.

- The oscillator, crossing and drift benches run at a 5 ps maximum step, the VCTRL capacitance decks
  included, so that they share the step of the loop bench's fits. Before, the frequency points ran at
  4 ps and the capacitance decks at 2.5 ps. At tt the cover held and no swing moved by more than 1 mV
  (vco and crossing benches, signoff sim, 2026-12-23 at the old steps against 2026-12-24 at 5 ps):

  =======================================  ==================  ==================
  Row                                      Old steps           5 ps
  =======================================  ==================  ==================
  cover_low, cover_high                    3.4835, 4.4461 GHz  3.4835, 4.4461 GHz
  band_overlap                             282.9%              282.9%
  swing_low, swing_high                    0.805, 0.825 V      0.805, 0.824 V
  divider_count                            0                   0
  crossing_swing_low, crossing_swing_high  0.773, 1.063 V      0.772, 1.062 V
  crossing_divider_count                   0                   0
  =======================================  ==================  ==================

  The drift bench was not run at 5 ps, and its row stays open at ss and ff (-262.6 and -250.9 mV at
  4 ps). At 5 ps the vco bench took 1,418 CPU-s at tt with one deck at a time and the crossing bench
  193 to 258 CPU-s a crossing, 915 in all, both on a machine shared with three other runs. The crossing
  bench printed the start clamp released at every point, within 0.8 to 15.0 ns, the latest being band
  15 at 0.4 V, -40 C, 1.71 V. A point read with the clamp held gives no swing figure, so both swing
  rows go unmeasured and fail (design review, T17).
- vco_core's slice-bias divider takes its top from a port VSL, so that a temperature term for one
  calibration over 165 C (design review, T6 and T13) can be sized outside the drawn cell. spice/vco.spice
  ties VSL to VDD. The vco bench at tt read the same with and without the port: cover 3.4835 to 4.4461
  GHz, K_vco 194.4 MHz/V, overlap 282.9% and swing 0.805 to 0.824 V, and every band's frequencies,
  slope, swing and current in its tables agree to the last digit (vco bench, signoff sim, 2026-12-24,
  the run without the port on main with the 5 ps step applied, schematic).
- CI cost of the vco and drift benches (schematic, signoff sim, 2026-12-24 and 25). Every point read
  its frequency over 14 to 17 ns from the DC start, and in the CI of fa759fb the vco bench took 1,712,
  1,717 and 1,784 CPU-s at tt, ss and ff and the drift bench 1,021 and 1,321 at ss and ff. Two changes
  shorten the records:

  * The end points of the vco bench (in curves mode every point) and every point of the drift bench start
    at the working point of their own bench's preset run (band 8 at V_mid, 40 ns from DC, at the same
    corner and, in the drift bench, the same end of the temperature range). The integrator, the detector
    output, the replica, the common-mode tap, the amplifier output and the tail input are held at their
    means over the preset's last 5 ns, and the tank starts about the tap with a tenth of the preset's
    swing across it, which the coil's 3 ohm turns into about the preset's swing (vco::start_ic). These
    points are read over 6 to 9 ns.
  * The prescaler's first stage starts in its other state (start_state::early_prescaler), so that
    PRE first toggles at FB's second edge (4.6 against 8.5 ns for band 0 at 0.4 V, tt). The end
    points then stop at 12.1 to 15.1 ns at tt against 17.1 to 19.6 ns, once one whole PRE half period
    is counted as before. The loop bench keeps the usual state.

  The middle points of the rows mode keep the DC start, the usual prescaler state and their 20 ns
  (Middle point, attempt 1 below), so the swing rows read the same decks as before. The crossing points
  keep the DC start, the usual prescaler state and their 40 ns, because the preset start holds the
  detector above the clamp's floor from the first step, so the start clamp would let go at once and
  the check of design review T17 would mean nothing there. The VCTRL capacitance runs keep the DC
  start that their still runs were sized for (the drift bench's capacitances came out equal, 692.6 and
  1,173.3 fF at ss, 882.6 and 1,525.6 fF at ff).

  ========  =====================  =================  ==================  =============
  Bench     Record (ns)            cpu_s, CI fa759fb  cpu_s, signoff sim  Decks at once
  ========  =====================  =================  ==================  =============
  vco tt    939.2 to 801.9 (-15%)  1,711.8            1,116.3             2
  vco ss    959.3 to 822.4 (-14%)  1,717.3            1,101.0             1
  vco ff    925.2 to 785.4 (-15%)  1,783.5            1,136.1             1
  drift ss  880.0 to 519.0 (-41%)  1,021.4            899.1               1
  drift ff  1,033 to 609.0 (-41%)  1,320.7            1,224.3             1
  ========  =====================  =================  ==================  =============

  The cpu_s figures are not comparable with the CI's, because the machine was shared with up to ten
  other ngspice runs. The drift bench's 40 ns presets took 91 and 97 s by the clock at ff, 2.4 s a
  nanosecond against 1.28 CPU-s a nanosecond for the whole bench in the CI, so the records are the
  fairer measure. The figures moved as follows (before from the CI of fa759fb):

  ============================  ================  ================  ================
  Figure                        tt                ss                ff
  ============================  ================  ================  ================
  cover_low (GHz)               3.4841 to 3.4866  3.3747 to 3.3672  3.5982 to 3.6088
  cover_high (GHz)              4.4461 to 4.4410  4.2913 to 4.2787  4.5647 to 4.5727
  band_overlap (%)              282.9 to 274.2    154.7 to 162.5    366.0 to 370.9
  swing_low, swing_high (V)     0.807, 0.830      0.873, 0.926      0.853, 0.954
  divider_count                 0                 0                 0
  K_vco, not a row (MHz/V)      194.3 to 190.5    148.9 to 152.1    210.7 to 214.1
  drift_after_calibration (mV)  not a row         -263.2 to -214.4  -250.1 to -326.8
  ============================  ================  ================  ================

  The swings and every middle frequency came out equal to the last digit at all three corners. The
  end frequencies moved by -2.5 to +2.4 MHz at the bottom of the window and -5.1 to -1.3 MHz at the
  top at tt, by -14.0 to -7.5 and -12.6 to -3.2 MHz at ss, and by +2.7 to +10.5 and +4.9 to +12.4 MHz
  at ff. The largest moves toward a limit are cover_high at ss (12.6 of 211 MHz) and cover_low at ff
  (10.6 of 322 MHz). The drift row stays open.
- Neither start gives a settled frequency at its read. We ran the drift bench's point for band 5 at
  0.855 V, ss, 125 C for 60 ns from both starts (scratch decks, 2026-12-24, simulated frequencies
  without the trapezoidal correction). From the preset start it reads 3.8694 GHz over 6 to 9 ns and
  rises to 3.8755 GHz at 54 to 57 ns, and from the DC start it reads 3.8818 GHz over 15 to 18 ns and
  falls to 3.8763 GHz, so the old read was about 6 MHz high and the new one is about 6 MHz low. The DC
  start puts 0.2 V across the tank about a common mode of 1.1 V, which pulls the varactor gates (GP1 at
  0.36 V against its tap's 0.60 V) through the 1 pF coupling capacitors, and they return through their
  31 kohm in about 30 ns. Over the drift bench at ss the new frequencies are 8 to 20 MHz under the old
  at every point both runs read, which moved the row by +48.8 mV at ss and -76.7 mV at ff. The search
  tried one point fewer at ss (band 6 at 125 C) and kept the same worst bands (5 and 2 at ss, 8 and 4 at
  ff).
- The amplitude loop rings at the ff corner (-40 C, 1.89 V). Band 8 at V_mid (the drift bench's deck,
  run by hand for 40 ns from the DC start) swings 0.44, 0.91, 0.73 and 0.79 V at 10, 18, 28 and 36 ns,
  about a 16 ns period, and from the preset start with every slow node at its 35 to 40 ns mean it
  still swings between 0.69 and 0.80 V. Its frequency was 8 to 11 MHz under its 40 ns value when read
  at 14 to 17 ns from the DC start, and stays within 3 MHz of it from the preset start. The crossing
  bench at ff, -40 C, 1.89 V shows the same ringing (band 0 at the top: 0.38, 0.88, 0.70 and 0.73 V at
  8, 14, 22 and 34 ns).
- **Middle point, attempt 1** (not adopted). With the middle points from the preset start as well,
  the swing rows moved from 0.807 and 0.830 V to 0.809 and 0.871 V at tt, from 0.873 and 0.926 V to
  0.831 and 0.899 V at ss and from 0.853 and 0.954 V to 0.758 and 0.837 V at ff (vco bench, signoff
  sim, 2026-12-24). Neither start settles the swing within 20 ns. The preset run at band 8 reads
  0.856 V over its last 2 ns at tt, still rising, where the middle point read 0.812 V before and
  0.841 V from the preset start, and at ff the preset itself swings from 0.86 to 0.76 V and back to
  0.78 V between 20 and 40 ns.
- **Crossing stop, attempt 1** (not adopted, on the records of the CI of fa759fb). The crossing points
  would stop at the first 0.5 ns check past one PRE half period where the swings of the last two 3 ns
  windows agree within 1 mV. They would stop at 27 ns on average, but a turn of the ringing passes the
  test, and at ff, -40 C, 1.89 V the read moved by up to 144 mV. Four windows within 2 mV stop at 36 ns
  on average with reads within 5.4 mV, which saves about 10%, and at ss, 125 C, 1.89 V band 15 at the
  top still rises by 1 mV a nanosecond at 40 ns. The crossing bench keeps its 40 ns.
- The curves mode was not run with the preset start of the end points.
- A TSPC stage of the chain toggles at the first rising edge of its clock, its output falling from
  the usual held state and rising from the other one (S3 high). Which stages start in the other
  state sets when PRE first toggles, and the end points of the vco bench run until one whole PRE
  half period has been counted after the count's start.

  * **Chain start, attempt 1** (not adopted). With div16's last stage (xff3) in the other state as
    well, FB's first edge rises and PRE toggles near 2 ns, before the count's start at 3 ns, so band
    0 at 0.4 V ended at 18.6 ns against 13.1 ns (tt, the bench's decks run by hand, 2026-12-25).
    With the prescaler's first stage back in its usual state it ended at 14.6 ns, and with both
    prescaler stages in the other state at 18.6 ns.
  * **Chain start, attempt 2** (adopted). xff2 and xff3 of div16 and the prescaler's first stage
    start in the other state (start_state::early_chain), so the converter's second rising edge
    carries Q8, FB, the prescaler's first stage and PRE at once, at 1.6 to 2.2 ns, and the count
    starts at 0.5 ns in place of 3 ns. The rows and curves modes use it. The vco bench gave every
    row figure as before at tt, ss and ff (cover 3.4866 to 4.4410, 3.3672 to 4.2787 and 3.6088 to
    4.5727 GHz, overlap 274.2, 162.5 and 370.9%, swing 0.807 to 0.830, 0.873 to 0.926 and 0.853 to
    0.954 V, no miscount), and no point's frequency moved by more than 0.4 kHz (signoff sim,
    2026-12-25, schematic, against the bench before the change run just before or after on the
    same machine):

    ======  ==================  ==================  ==============  ===================  ======
    Corner  End points, before  End points, after   Records         cpu_s before, after  CI
    ======  ==================  ==================  ==============  ===================  ======
    tt      12.1 to 15.1 ns     9.6 to 11.6 ns      761.9, 662.3    518.7, 415.2         1,468
    ss      13.1 to 16.1 ns     10.1 to 12.1 ns     782.4, 680.8    404.2, 374.1         1,451
    ff      11.6 to 14.6 ns     9.1 to 11.1 ns      745.4, 648.8    466.0, 408.0         1,544
    ======  ==================  ==================  ==============  ===================  ======

    The records are the points' simulated time in ns before and after, without the 40 ns preset,
    and the last column is the bench's cpu_s in the CI of f99491e. The cpu_s figures moved with the
    other runs on the machine, so the records (13% shorter) are the fairer measure. What is left is
    the middle points' 20 ns, 320 ns of every record, which the swing rows read (Middle point,
    attempt 1), and the end points' PRE half period. ``make curves`` at tt gave slope spreads of 3.4
    and 10.0%, K_vco 190.5 MHz/V and a VCTRL capacitance of 1345.6, 1063.4 and 777.9 fF as before,
    with no miscount, in 1,047 CPU-s (curves bench, signoff sim, 2026-12-25, schematic). It was not
    run at ss or ff.
- **Crossing start** (adopted). The crossing points start at the working point of their own
  crossing's preset run with the prescaler's early state, as the end points of the vco bench do,
  and run to 25 ns and on until PRE has counted. The swing is read over the last 3 ns of each record.
  We ran both starts for 40 ns at the three crossings that set the rows (the crossing bench's decks,
  signoff sim, 2026-12-25, schematic). From the DC start the swing at ff, -40 C, 1.89 V still rang
  by about 40 mV at 40 ns, with a period near 20 ns, and from the working point the ringing is
  smaller and most points settle sooner. The swings (V) were, over 37 to 40 ns (36 to 39 ns at ff,
  -40 C) and over 22 to 25 ns:

  ==================  =================  ===============  ====================  ====================
  Crossing            Point              DC start, 40 ns  Working point, 25 ns  Working point, 40 ns
  ==================  =================  ===============  ====================  ====================
  ff, -40 C, 1.89 V   band 0, 0.4 V      0.742            0.742                 0.743
  ff, -40 C, 1.89 V   band 0, 1.49 V     0.732            0.733                 0.733
  ff, -40 C, 1.89 V   band 15, 0.4 V     0.826            0.827                 0.804
  ff, -40 C, 1.89 V   band 15, 1.49 V    0.826            0.843                 0.804
  ff, 125 C, 1.89 V   band 0, 0.4 V      1.057            1.056                 1.057
  ff, 125 C, 1.89 V   band 0, 1.49 V     1.136            1.136                 1.136
  ff, 125 C, 1.89 V   band 15, 0.4 V     1.238            1.238                 1.238
  ff, 125 C, 1.89 V   band 15, 1.49 V    1.290            1.291                 1.290
  ss, -40 C, 1.71 V   band 0, 0.4 V      0.654            0.656                 0.656
  ss, -40 C, 1.71 V   band 0, 1.31 V     0.798            0.792                 0.796
  ss, -40 C, 1.71 V   band 15, 0.4 V     0.752            0.794                 0.772
  ss, -40 C, 1.71 V   band 15, 1.31 V    0.848            0.864                 0.846
  ==================  =================  ===============  ====================  ====================

  The points that set the rows (band 0 at the bottom at ss, -40 C, 1.71 V and band 15 at the top at
  ff, 125 C, 1.89 V) read within 2 mV of the DC start, and over all twelve crossings the rows moved by at most 6 mV. Band
  15 moves by up to 42 mV at the cold crossings, where neither start has settled by 40 ns. At 23 ns
  band 0 at 1.49 V read 0.726 V at ff, -40 C, 1.89 V, on a trough of the ringing, so the stop sits at
  25 ns. The bench at every crossing of tt, ss and ff gave the following, with each crossing's
  preset releasing the clamp at 0.4 to 1.1 ns (signoff sim, 2026-12-25, schematic, before from the
  CI of f99491e):

  ======  ==================  ==================  =========  =========================
  Corner  Crossing swing (V)  Before (V)          Miscounts  cpu_s over four crossings
  ======  ==================  ==================  =========  =========================
  tt      0.772 to 1.063      0.773 to 1.063      0          268.5
  ss      0.656 to 0.956      0.654 to 0.950      0          267.3
  ff      0.731 to 1.291      0.733 to 1.290      0          264.2
  ======  ==================  ==================  =========  =========================

  The highest swing is still band 15 at the top, ff, 125 C, 1.89 V, now 9 mV under the limit. A
  record is 40 ns of preset and four points of 25.0 to 25.1 ns, 140 ns against 200 ns. On the same
  machine the crossing at tt, -40 C, 1.71 V took 84.8 CPU-s against 109.4 before, run one after the
  other. The twelve crossings took 800.0 CPU-s in all, and 973.6 in a run on a busier machine just
  before the preset's clamp was read, against 3,866 in the CI.
  The start clamp now lets go at the first step at every point, because the working point holds
  the detector above the clamp's floor, so the points print the clamp released at 0.0 ns. Whether
  the clamp lets go by itself at a crossing (design review, T17) is now read from the crossing's
  preset run, band 8 at V_mid from DC with the integrator at its rail, and a preset still clamped
  over its last 5 ns leaves both swing rows unmeasured, as a clamped point does. This covers band 8
  only, where the points from DC covered bands 0 and 15 at the window ends.
- **Drift read, attempt 1** (not adopted). Each drift point started with the tank and the tap about
  an estimate of its own band's mean (the mean read at the nearest level of the same band, else a
  line through the two nearest bands read, else the preset's), with the .ic written about a .param
  that alterparam moves. At ff, 125 C, 1.89 V band 0 started about its own mean (1.160 V against the
  preset's 1.066 V) read 4374.6 MHz over 6 to 9 ns and 4374.9 MHz over 37 to 40 ns, against 4367.3 MHz
  from the preset's centre (crossing deck run by hand, 2026-12-25). In the drift bench the estimates
  were 20 to 27 mV under the settled means of band 5 at ss, 125 C, and the tank's mean itself rises by about 30
  mV over 15 ns while the amplitude loop winds the swing down from the preset's (0.98 to 0.87 V for
  band 5 at 1.08 V). Band 5 at 1.08 and 1.31 V at ss, 125 C then read 3914.6 and 3946.7 MHz over 6 to
  9 ns against 3912.5 and 3945.3 MHz before and 3920.9 and 3956.2 MHz over 37 to 40 ns (drift bench,
  signoff sim, 2026-12-25, and its decks run on to 40 ns by hand). The margin moved from -214.4 to
  -209.2 mV at ss and from -326.8 to -328.4 mV at ff with the same 43 and 53 points, so the reads
  are not settled and the bench keeps the preset's centre. The drift bench is unchanged and read
  -214.4 and -326.8 mV again after the changes above (signoff sim, 2026-12-25, schematic), so no
  cut for it was found, and its 40 ns presets, 9 ns points and capacitance runs stand.

Behavioural model and loop bench
--------------------------------

- The transistor pre-run and step stopped with "Timestep too small" at the REF pulse's corners, because
  the kit varactor's log(cosh) charge overflows in a Newton iteration at a breakpoint. REF and CP_EN are
  smooth tanh sources with 50 ps edges.
- The behavioural loop stalled ngspice's time step at a detector edge, with 1 ps XSPICE delays and then
  with 20 and 50 ps pump ramps, from breakpoints in the bridges. The delays are 10 ps and the model pump
  switches in 1 fs.
- The pump fit read the wrong cycles, because refbuf drops the first edge and overlapping FB pulses let
  the detector slip. The fit picks cycles by time and uses 1 ns FB pulses.
- Oscillator fits with VCTRL forced by vforce read 2.5 MHz higher than with VCTRL floating on the filter
  (loop bench, 2026-12-21). The fits preset VCTRL by an initial condition with vforce released.
- An initial condition on VCTRL against the 10 ohm step source overflowed the varactor model at the
  first time step and voided a run. It was removed.
- The model's time step still stalls at some detector events, and hysteresis did not cure it. A run
  stopped after 300 s was rerun with a shorter step, so a slower machine got other figures (design
  review, L7). Each model run now stops at a breakpoint after three times as many points as its length
  has maximum steps, only a run stopped there is rerun with the next shorter step, and the watchdog (an
  hour) only fails.
- The model had no VCTRL-to-frequency lag. It has a direct share of a VCTRL step and a first-order lag,
  0.86 and 17.9 ns at tt, fitted from a 0.1 V step against the same run without it (loop bench,
  2026-12-21). Lowering the slice bias resistance from 5 to 1.5 kohm moved the lag only from 20.1 to
  14.4 ns and cost 0.07 to 0.09 V of swing, so the oscillator was left as it was.
- At ff (1.89 V, -40 C) the loop and the oscillator fits had no DC operating point (design review, L1).
  The oscillator with its divider chain failed also with linear capacitors for the varactors, while each
  side alone converged, because with the clock frozen the TSPC dynamic nodes are held by leakage alone
  and the CML latch sits balanced. The benches hold the chain's latches and dynamic nodes, for the
  operating point only, in the state the chain takes by itself at tt and ss (lib/start_state.tcl), and
  the transient starts from there. The vco bench at ff then took 1190 CPU-s against 1600, and tt and ss
  did not move (vco bench, 2026-12-22). The loop bench and noise decks drop the "singular matrix" and
  "stepping failed" warnings printed before the transient, and a failure in the transient still fails.
- Capacitance decks at ff and tt were lost at their last time point (loop bench, 2026-12-22), because
  ngspice cut the step it shortens to land on the stop time 13 times while the varactor's charge
  overflowed. Every transient of the loop bench and the noise decks runs 40 maximum steps past its stop
  time and is halted by a breakpoint at the first point beyond it.
- Open: the ratio rows read 1613.3, 712.2 and 336.0 ppm (limit 500) and the agreement 19.4, 39.6 and
  11.2% (limit 20) at tt, ss and ff (CI of cf9a3fe, 2026-12-23), from the pump's history-dependent
  charge and its enable kick (design review, L2, T1 and U1). The tt ratio met its row at 105.6 ppm with
  trim code 4 (CI of bdd1d01, 2026-12-22) until the trim was recentred, and meets it again at 294.8 ppm
  with an agreement of 15.3% on the saturated steering pump (Trim, attempt 1). ss and ff are open until
  the loop bench runs there on that pump. The attempts below are loop bench runs at tt unless noted.
- **Loop, attempt 1** (2026-12-21). The first 40-cycle loop locked underdamped at the reset trim, with a
  ratio of 1184 ppm, a residual of 34.2% and an agreement of 44%. VCTRL carried 1.27 pF of oscillator,
  pump and vforce besides the filter's 0.9 pF (C1/C2 about 16), f_c was 5.07 MHz (about 51 deg with the
  lag), the step came as the pump was enabled, so its first pulses moved VCTRL about a quarter as far as
  expected, and the model had no lag.
- **Loop, attempt 2** (2026-12-22). The trim is picked as calibration picks it (code 3, f_c 3.92 MHz),
  C2 is 0.25 pF (C1/C2 of 23 with the oscillator, the pole from 12.0 to 16.8 MHz, 59.6 deg calculated
  against 55.1), the pump runs five cycles in lock before the 250 ps step and the model has the lag. The
  error then settled toward about -110 ps, with a residual of 43.2% and an agreement of 21.2%.
- **Loop, attempt 3** (2026-12-22). Three causes were mended. The fits read the oscillator 14 to 24 ns
  after its start, while VCTRL fell back from the tank's 15 to 60 mV start kick and the slices lagged by
  about 18 ns, so the fitted lock voltage left the loop 254 to 361 ppm fast. The pre-run now runs 48 ns
  with the pump off, reads the free-running frequency over its last 8 ns and moves the preset by that
  error over the fitted gain (6.7 mV), and the pump is enabled there, 8 cycles before the step. A twin
  without the step drifted from 10 to -23 ps, so residual and agreement are read from the difference. FB
  reached the detector with a 275 ps edge against 114 ps for REF, so it passes through its own refbuf.
  The loop gave a residual of 14.0% (23.1% in the step run), an agreement of 19.4% and 172 ppm, the
  transistor response falling at half the model's rate (34% by cycle 13 against 16%).
- **Loop, attempt 4** (2026-12-22). The model's pump is fitted on the kit filter and the fitted VCTRL
  capacitance, through an ammeter, over five cycles of 200 ps lead and lag, and band and code come from
  the logic's rules. With VCTRL held the pump gave 313 uA at code 3 and on the filter with 1.1 pF 222 uA
  (177 to 192 uA in the first two cycles), because each pulse lifts VCTRL by about 35 mV while the
  source node stays at 1.11 V, so the current in the pulse falls from about 310 to 265 uA (scratch decks
  of bias, refbuf, pfd and cp). Tying the dummy node to VCTRL did not raise it, and halving the source
  node's drain capacitance raised it only to 240 and 256 uA. On band 5, code 3 the agreement was 10.7%
  and the ratio 197 ppm, and with the logic's band and code (6 and 4 at tt, 4 and 5 at ss, 8 and 4 at
  ff) the agreement was 20.7, 33.3 and 4.5% and the ratio 103.9, 776.8 and 371.3 ppm. The fitted pump
  gave 222.6 and 225.9 uA at tt against about 296 uA held, so the loop gain is about 0.75 of the plan's,
  and the model now decayed more slowly than the transistors (39.9 against 29.4% by cycle 13 at tt).
- **Loop, attempt 5** (2026-12-23, not adopted as a fix). With the model's VCTRL load split into the
  part seen at once and the part behind the slices' lag, the agreement was 20.6% against 20.5% (band 6,
  code 4), the model decaying to 40.3% by cycle 13 against the transistors' 29.4%. The split stays,
  since it is what the oscillator measures.
- The recentred trim broke the ratio at tt (design review, U1). On the 8.25 uA unit (codes 9, 12 and 7)
  the loop bench gave 1647.8, 1036.8 and 303.1 ppm, residuals of 13.7, 25.2 and 18.9% and agreements of
  22.4, 39.1 and 11.7% at tt, ss and ff (signoff sim, 2026-12-23). At tt the first 13 cycles follow the
  model (decay 34.5% against 34.8%), then the response undershoots to -56 ps where the model reaches
  -2.9 ps. Over the last ten cycles the step run moves 6.91 ps a cycle (1726 ppm), the twin 4.33, the
  response 2.58 and the model's response -0.09. In scratch twins to 405 ns the twin's start state gives
  about 1% of its slope. When CP_EN rises PB steps from 0.645 to 0.713 V and VCTRL falls by 20 mV, and
  the loop rings with a period of 105 to 130 ns, its peaks falling only 0.6 to 0.8 a half period while
  PB and VD lag VCTRL. The enable kick is about 62% of the slope and the pump's history about 37%
  (design review, T1 and T15).
- Open: the twin settles toward -15 to -22 ps, not 0 (design review, T15). With the pump off VCTRL sits
  5.4 to 5.8 mV above the filter's inner node and rises, so about 0.9 uA leaks into VCTRL and on through
  6.5 kohm into C1, and the pump must return it by about 12 ps of static error at 300 uA. Its source was
  not traced. A start state with REF placed at the locked error and the inner node at the twin's VCTRL
  at enable would remove it, and was not built.
- **Loop, attempt 6** (the pump enabled earlier, not adopted, scratch twins, 2026-12-23). Ten cycles
  ending 194 ns after CP_EN rises give 1082 ppm, and ten ending 270 to 390 ns after still give 73 to
  304 ppm either way. Enabling 38 ns earlier, while the oscillator is still starting, gave -674 ppm.
  Under 100 ppm needs about 300 ns more in both the step and the twin run, more than doubling their
  245 ns (each took 789 to 800 s of analysis in CI), and the response alone would still give about
  645 ppm.
- The phase-margin script took a static K_vco and the VCTRL capacitance read 8 to 19 ns after a current
  step, with no delay but the detector's sampling (design review, T8). The capacitance the oscillator
  puts on VCTRL grows from 1.17 pF over the first nanosecond to 1.35 pF over 19 ns (band 6 at 0.5 V,
  tt), because slices deep in accumulation load VCTRL through their bias resistors while tuning little.
  The script takes 0.86 of the tuning at once and the rest behind the 17.6 ns lag, splits the lock
  point's capacitance into 1021 fF at once and 181 fF behind the lag (loop::slice_fit), and adds the
  519 ps divider delay and the 195 ps reset delay. The model bench at tt (band 6, code 4, 2026-12-23)
  gives 3.300 MHz and 61.7 deg where the old form gives 3.379 MHz and 65.4 deg. A free time constant
  (7.5 ns) fitted as well, and the tuning's own lag, the more cautious, is used for both.
- The trim table was used at one end (design review, T3). The model bench at 245, 250 and 255 MHz
  (2026-12-23) picked codes 3 and 4 at tt, 4 and 5 at ss and 3 and 4 at ff, where a step is 8.6 to 10.3%
  against 7.5%. The other bands are read at three points and take the first band's cubic, which matched
  a five-point cubic's lock gain within 0.2% at tt and ff and saves four fits (755 against 865 CPU-s at
  tt).
- The trim left the corners apart (design review, T7). At 250 MHz the model gives f_c of 2.692, 3.300
  and 3.898 MHz at ss, tt and ff (model bench, 2026-12-23). Against tt, f_c splits into three factors
  from the bench's fits: the pump as the loop sees it against the trim's scale, 0.865 at ss and 1.088 at
  ff (delivered share 0.564, 0.821 and 1.124 at ss, tt and ff, R over the V_L to V_H span 15.2, 12.1 and
  9.6 kohm/V), the slope at the lock point over the span's slope, 0.951, 1.002 and 1.055, and the code's
  rounding, -0.8, +1.3 and +4.9%. Their products match the f_c ratios within 1.5%, so the pump's charge
  on the filter (T1) is the main cause. Open with the train rows.
- The trim was recentred (design review, T3). After the regulated oscillator the pump gave 0.773 of its
  nominal table on the filter and f_c was 3.03 to 3.17 MHz at tt. The trim target is 2750, which puts
  every corner and reference on codes 8 to 12, and the pump's unit 8.25 uA (16.5 uA of I_u), since a
  10 uA unit would take f_c to about 4.6 MHz at tt and 5.5 MHz at ff (calculated from the fits). The
  model bench at tt then picked codes 10, 9 and 8 at 245, 250 and 255 MHz, with f_c of 3.921, 3.952 and
  3.906 MHz, margins of 59.96, 59.33 and 60.04 deg and a worst step of 6.82% (2026-12-23, 1,262 CPU-s).
- **Trim, attempt 1** (the trim refitted for the saturated steering pump, design review U6). The new pump
  delivered 1.014 of its 8.25 uA table at tt and 0.854 at ss on the filter (model bench, signoff sim,
  2026-12-24, 5 ps), against 0.775 and about 0.55 before, and with the target of 2750 the model crossed at
  4.690 to 5.024 MHz at tt (bandwidth_high missed) and 4.826 to 4.961 MHz at ss with 54.43 deg. The term
  of about 24% in favour of ss is R over the V_L to V_H span, 15.21 against 12.08 kohm/V (res_high_po 20%
  high, the span 5% narrower). The current the pump delivers at a code is 0.842 of tt's at ss, because I_u
  follows the resistor corner, and that cancels the resistor once the pump delivers its held charge. What
  is left at ss is the narrower span (1.052), the slope at the lock point against the span's (0.987) and
  the code's rounding (0.974), 1.019 together against 0.987 measured. The target is 2300, which puts tt on
  codes 6, 6 and 5 and ss on 9, 9 and 8 at 245, 250 and 255 MHz, with f_c of 3.90 to 4.18 and 4.12 to 4.28
  MHz and at least 57.8 and 57.0 deg (the margin script on those runs' fits, the pump scaled by the table
  from its fitted code). The model bench at 2300 then gave 3.909 to 4.190 MHz and 57.77 deg at tt (codes
  6, 6 and 5), and at ff (signoff sim, 2026-12-24) it picked codes 6, 5 and 5, where the pump delivered
  1.232 of the table, and gave 3.984 to 4.300 MHz and 56.09 deg, the lowest margin of the three corners.
  ss was not run again at 2300, so its figures are the margin script's. T8's fixes were not adopted, since
  every margin holds, though ff keeps only 1.1 deg. The codes at tt now step by 7.9 to 8.6%, above T3's
  7.5%, until the pump's unit is made smaller. With this trim the loop bench at tt gave 294.8 ppm, a
  residual of 8.0% and an agreement of 15.3% (signoff sim, 2026-12-24, code 6). The twin moved from -26.3
  to -22.3 ps over the 40 cycles and drifted 26.5 ppm over the last ten, against -1123 ppm before, and the
  response drifted -302.7 ppm, so the pump's repair, not the trim, brought the ratio back: code 6 delivers
  319 uA, about what code 9 delivered on the old pump (300 uA).
- **Loop gain at lock** (design review U12). The bandwidth and phase margin rows took the model's pump
  from five cycles of 200 ps lead and lag, where the pump delivers about its held current. Near lock
  both pulses last about the reset delay and an increment of error falls in their turn-on, where the
  pump's charge per unit error is 1.38 times that 200 ps chord at tt and ss and 1.46 at ff (codes 6,
  9 and 5). The loop's gain at lock was therefore about 1.4 times the one the rows and the trim used.
  Fitted at lock, with a run centred on FB at REF that finds the error where the charge per cycle
  crosses zero and a second run of 20 ps leads and lags centred there, at each code the trim table
  picks, the model bench read f_c of 5.162 to 5.526, 5.410 to 5.610 and 5.504 to 5.942 MHz and
  margins of 53.64, 51.66 and 52.34 deg at tt, ss and ff (signoff sim, 2026-12-26). Fix: the filter's
  res_high_po at 1.41/18.0 um (4.42 kohm at tt) and C1 at 27 units of 30 x 30 um (49.1 pF), chosen
  with the margin script on those fits; the trim target stays 2300 and the codes do not move. The
  model bench then read 3.854 to 4.131, 4.071 to 4.247 and 4.147 to 4.478 MHz and 61.93, 61.53 and
  59.44 deg (signoff sim, 2026-12-26, pump runs at 5 ps).
- The model's pump with constant currents at the gains at lock failed the agreement row (loop bench
  at ss on the old filter, signoff sim, 2026-12-26: 58.3%). At ss the gains at lock are 366 uA up and
  551 uA down, and in equal pulses of the reset delay the model settled 115 ps off. With the larger
  side's current starting later by the share that makes both pulses' charges equal
  (loop::turn_on_delays), the agreement read 17.0, 2.8 and 25.4% at tt, ss and ff on the new filter,
  the model at ff falling to 12.5% of the step by cycle 13 against the transistors' 37.8%, because
  from 250 ps the pump gives about its chord, not its gain at lock. Fix: each side's current is a far
  gain while its pulse is on, plus the difference to the gain at lock while the pulse is also younger
  than the reset delay and a knee (an XSPICE one-shot). The lock run adds spans of 100 and 250 ps, from
  whose chords loop::pump_knee takes the far gain and the knee (at tt, code 6, 453.5 and 437.8 uA at
  lock, 270.9 and 292.2 uA far, knees of 43.3 and 58.5 ps). The agreement then read 1.5, 6.2 and 4.6%
  (loop bench, signoff sim, 2026-12-26), and the ss row, open since the first loop, is met.
- The lock run with three spans took 88 to 94 CPU-s at a 5 ps step. The pump runs have no oscillator,
  and at 10 ps the gains of the tt lock run at code 6 moved by under 0.6% in half the time, while at
  20 ps the up gain at lock fell by a fifth (scratch copies of that run, 2026-12-26). They run at 10 ps.
  With a find and a lock run at each of the model bench's two codes, CI took 249.7 CPU-minutes (CI of
  5580f3e). The codes' lock errors lay within 2 ps of each other, so only the loop's own code takes
  the find run and the far spans, and the other code is read at lock alone, centred where the loop's
  code finds lock, with the loop code's far gains scaled by the nominal table and its knees. The CI of
  925e8a6 then read f_c of 3.872 to 4.149, 4.061 to 4.237 and 4.113 to 4.441 MHz, margins of 61.87,
  61.56 and 59.47 deg, agreements of 1.7, 6.3 and 4.5%, lock ratios of 115.8, 60.7 and 128.7 ppm and
  residuals of 13.2, 9.4 and 19.2% at tt, ss and ff, and the trains at tt 21.2 and 26.75% against
  21.34 and 33.09% on the filter before. It took 250.0 CPU-minutes (user 243.8, sys 6.3) and 33.0
  minutes: the model bench 940.8, 854.4 and 932.5 CPU-s and the loop bench 1299.7, 1215.1 and 1373.1
  CPU-s at tt, ss and ff, against 859.1, 777.1, 834.4 and 1244.7, 1212.5, 1299.1 in the CI of b24aba4,
  while benches the change did not touch moved by up to 19% between the CIs of 5580f3e and 925e8a6.
  The CI of 2be3dbe, whose decks are those of 925e8a6, gave every figure again in 241.7 CPU-minutes
  (user 235.3, sys 6.4) and 31.9 minutes: model bench 915.1, 823.4 and 893.1 CPU-s, loop bench
  1220.5, 1145.2 and 1281.6.
- Open: the CI of 5861f43 took 47.6 minutes and 363.4 CPU-minutes (user 355.6, sys 7.8) against the
  45 and 250 that CI may use, on an idle 8-core machine (AMD EPYC) other than the one of 2be3dbe
  (2026-12-26). Benches whose decks 5861f43 did not change cost more in the same proportion: vco 594.9,
  586.6 and 645.0 CPU-s against 429.7, 432.8 and 468.6, the startup bench 641.5, 641.0 and 603.2
  against 449.4, 411.2 and 356.6, and the crossing points 99.7 to 117.8 against 67.8 to 83.8 (one
  point alone 89.0). The loop and model benches at tt with the detector of c29bb91 and of 5861f43,
  run side by side on this machine, took 1316.3 and 1303.1, and 996.4 and 995.6 CPU-s (signoff sim,
  2026-12-26), so the detector's change costs nothing and this machine is slower. In that CI the loop
  bench took 2073.2, 1982.7 and 2247.4 CPU-s, the model bench 1356.0, 1228.4 and 1354.6, the trains
  1679.6, the pump bench 416.2, 418.3 and 451.6 and its 16 samples 104.0 to 146.7 each. No bench was
  cut for it.
- The loop and model benches start every oscillator deck from the vco bench's amplitude preset
  (vco::preset_deck, band 8 at V_mid for 40 ns, 1.2147 V at tt), because the regulated core takes about
  30 ns to settle from DC. A first form stored the preset in the step's variable, shifted REF by 3.35 ns
  and read 12,224 ppm. With the shared preset the loop bench at tt gave 1650.8 ppm, 13.8% and 22.4%
  (signoff sim, 2026-12-23, 1,713.5 CPU-s), and the model bench moved under 0.03 deg at tt and 0.07 deg
  at ss.
- The jitter budget's tank and varactor decks ran vco_core on the bias current, without its amplitude
  loop (design review, T16). They run the vco subcircuit with the integrator held at the preset, and the
  estimate moved from 0.2319 to 0.2327 ps at tt (core 0.0484 to 0.0523 ps, free oscillator -117.9 to
  -117.3 dBc/Hz at 1 MHz) and 0.3264 to 0.3265 ps at ss (model bench, signoff sim, 2026-12-23, against
  the CI of 2026-12-23), with the pump (0.2107 ps) dominant, against 1.5 ps. ff was not run.
- CI cost. The CI of 93e082b (2026-12-22) took at least 740 CPU-minutes against 200 planned, mostly the
  transistor oscillator with its dividers at a 2.5 ps step (about 400 steps a nanosecond, 3 Newton
  iterations a step, 75% of the time in device load). ``.option bypass=1`` moved band 6's frequency by
  -1.5%, and a 4 ps step raised the trapezoidal error from about 330 to 840 ppm and moved the band
  search at tt from band 6 to 5, so neither was adopted. The fits run the oscillator's own blocks (a
  24 ns fit from 67 to 25 s, 61 and 83 ppm above the whole loop, where idle blocks alone scatter 12 to
  56 ppm), the VCTRL capacitance is read in two parts (+2.1%), the pump fit takes a 10 ps step, the vco
  bench reads three points a band in CI (``make curves`` reads eleven), and a mismatch sample stops
  after its static error. The CI of bdd1d01 (2026-12-22) then took 4,010 s wall against 6,755 and about
  480 CPU-minutes, with every row within 6.4 ppm, 0.6 points and 0.013 us. The loop bench took 3,715 to
  4,144 CPU-s a corner, the model bench 1,575 to 1,629, the vco bench 1,037 to 1,086, the startup bench
  829 to 1,442 (ngspice's analysis time), the pump 399 to 435 a corner and 3,181 over 16 samples, the
  buffer 1,093 over 19 runs and the logic 108. The levers left are the loop's step and twin (about
  2,600 CPU-s a corner), the startup bench's 600 ns at 5 ps for a start over within 260 ns, and the fits
  that the model bench repeats.
- The loop and model benches run every frequency, count and charge at a 5 ps maximum step, 50 steps a 4
  GHz cycle, the fits and the whole loop alike, and so do the pump and pump-side capacitance runs and the
  model runs (design review U1). Only the jitter kicks keep 1.25 ps. With the pump of the CI of cf9a3fe at
  tt the loop bench moved from 1647.8 ppm, a residual of 13.7% and an agreement of 22.4% (signoff sim at
  2.5 ps, 2026-12-23) to 1639.7 ppm, 13.2% and 21.5%, the power from 20.5 to 21.19 mW (the README's
  table), and the sign stayed 1 (signoff sim, 2026-12-24), with D of 60 and code 9 as before. In the model
  bench at tt f_c moved from 3.906 to 3.952 MHz to 3.717 to 3.985 MHz and the margin from 59.3 to 58.8 deg
  (the margin script on that run's fits), and the settling time from 0.679 to 0.664 us (its settling deck
  at 5 ps, scratch). ss and ff were not run on that pump. The settling run at 2.5 ps had not ended after
  15 CPU-minutes, where at 5 ps it took 27 s.
- CI cost at 5 ps (signoff sim at tt, 2026-12-24, each run's own CPU time from the shell's times). The
  loop bench took 2,883 CPU-s and 27.4 minutes (pump at 10 ps, old pump) and 3,196 CPU-s and 30.4 minutes
  on the new pump with every run at 5 ps, on a machine shared with other runs. The step and the twin took
  902 and 884 s, the pre-run 236, the fits 317 over eight, the lag runs 206, the oscillator's capacitance
  runs 284 over six, the pump side's 179 over six, the pump fit 105 and the amplitude preset 65. The model
  bench took 1,608 CPU-s and 15.5 minutes at tt and 1,839 at ss: jitter kicks 484, fits 433 over fifteen,
  capacitance 352, lag 141, pump 75, preset 49, settling 27 and the .noise decks 15. Loop and model come
  to about 240 CPU-minutes over three corners if ss and ff cost what tt does, against 332 in the last CI,
  not under 120. The step, twin and pre-run alone are about 100 CPU-minutes over three corners, since
  every point of the whole loop (3,125 equations) costs 18.5 ms at 5 ps. What would cut them, not tried:
  the step and the twin are the same deck for their first 80 ns or so and could continue one saved state
  (ngspice snsave and snload, marked experimental), and the pump could be enabled earlier now that the
  oscillator starts from the amplitude preset. The kicks and the tank's .noise decks now run two at a
  time.
- The fits that the loop and model benches both run (preset, band search, vforce, lag, tuning,
  capacitance and pump, about 1,150 CPU-s at tt) were put in a run cache keyed by each deck and the
  contents of every file it includes, so that the second bench read the first's runs. At tt both benches
  together fell from 5,414 to 3,703 CPU-s with every figure equal (signoff sim, schematic, 2026-12-24).
  It was dropped, because a bench must print only figures of the simulations it has just run and
  benches share no results.
- Enabling the loop bench's pump at 40 ns in place of 48 ns shortened the pre-run, the step and the twin
  by 3 to 14% (about 105 CPU-s at tt). At tt the ratio moved from 294.8 to 296.7 ppm, the residual from
  8.0 to 7.9%, the agreement from 15.3 to 15.5% and the free-running error from -109 to -165 ppm (loop
  bench, signoff sim, schematic, 2026-12-24). It is not adopted, since ss and ff were not run and the
  ratio at ff stood 4.8 ppm under its limit in the CI of 20103c3.
- The step and the twin are the same deck until REF shifts, 83.6 ns into their 245 ns at tt, so we tried
  to run that part once and continue both from an ngspice snapshot (snsave and snload). It is not adopted.
  snload ended in a segmentation fault on every snapshot that a KLU run wrote, the loop deck's and a
  two-element RC deck's alike, and the RC deck's whichever solver the loading deck named. With Sparse 1.3
  in both runs the snapshot loaded and the run went on at its 5 ps step after a 1, 2 and 4 ps restart, and
  its tank crossings drifted from the CI's twin at the same rate as before the halt (39 fs at 20 ns, 48 to
  68 fs over the next 10 ns). Sparse costs what the shared part saves. The first 20 ns took 166.4 s of
  analysis against 117.7 s with KLU (17.2 against 9.2 s of factor and solve), and the 10 ns continued took
  52.0 s. At those rates a shared part and two Sparse continuations cost about 2,040 to 2,150 s at tt
  against about 2,130 s for the two KLU runs (scratch decks from the CI of fa759fb at tt, 2026-12-24, on a
  machine shared with other runs). A halt by ``stop when time > T`` places a breakpoint at T even when it
  is set after the transient has started, so a run halted part way departs from one that is not.
- The transient's operating point of the whole loop deck, with its .ic, takes about 2,900 Newton
  iterations (dynamic gmin stepping fails and true gmin stepping completes) and 29 s of analysis in a
  scratch copy of the twin at tt stopped at 10 ps. The pre-run, the step and the twin each pay it, about
  90 CPU-s a corner. ``.option noopiter`` gave the same solution in the same time (scratch, tt,
  2026-12-25).
- The jitter estimate's kick runs place 16 kicks in place of 32, a cycle and a sixteenth apart, so the
  twin and the kicked run end at 16.7 ns in place of 20.7 ns (13,400 to 13,405 time points at 1.25 ps
  against 16,606 to 16,614). The budget read on every other point of the 32-kick sensitivities of the CI
  of fa759fb moved by at most 0.0003 ps at any corner, and on every fourth point by up to 0.0010 ps at ff,
  so 16 is enough and 8 is not. In the model bench (signoff sim, schematic, 2026-12-24, against that CI)
  the estimate held at 0.2499 ps at tt and moved from 0.3258 to 0.3257 ps at ss and from 0.1564 to 0.1566
  ps at ff. Its core term moved from 0.0512 to 0.0513 ps at tt, 0.0517 to 0.0506 ps at ss and 0.0558 to
  0.0567 ps at ff, the coil, refbuf and divider terms by at most 0.0007 ps, the free oscillator's noise at
  1 MHz by 0.1 to 0.2 dB, and no other figure moved. The twin and the kicked run took 185.1 and 177.0
  CPU-s at tt, 213.2 and 212.3 at ss and 217.5 and 236.2 at ff, against 246.7 and 276.5, 245.6 and 244.5,
  and 270.1 and 261.8 in that CI, and the bench 1,866.7, 1,806.5 and 2,006.2 CPU-s against 2,021.3,
  1,875.1 and 2,102.8. The CI ran eight benches at once, so the record lengths are the fairer measure.
- The kicks fall on a swing that is still moving. In the twin the tank's peak falls from 1.63 V to
  0.42 V by 9 ns at ff and is back at 0.93 V by 16 ns, and at tt it dips to 0.74 V at 11 ns and rises
  to 0.83 V by 20 ns (CI of fa759fb). A start nearer the working point would both steady the
  sensitivity and shorten the 12 ns before the first kick, which is now 70% of each run.
- The capacitance runs cannot simply be shortened, because both parts' readings still grow with the age
  of the read windows. Read over 12 to 20 ns in place of 16 to 27 ns, the records of the CI of fa759fb
  at tt give 2.6 to 5.2% less at every level (at 0.9 V the loads from 226.5 to 215.4 fF and the
  oscillator from 1132.1 to 1102.2 fF). A small-signal reading of the loads part at 0.9 V gives 302 fF
  at 1 MHz, falling to about 200 fF from 10 to 100 MHz (.ac, scratch deck, tt), so an .ac stand-in for
  the loads runs would have to match the frequency that the transient reading stands for.
- CI cost of the oscillator, start-up and buffer benches (signoff sim at tt, 2026-12-24, schematic, each
  bench against itself on the commit before, with the other runs on the machine changing between the
  two). Every time point of these decks sits on its maximum step, and in the vco and start-up decks it
  costs 6.6 to 10.3 ms, three quarters of it device load, so only a shorter record cuts them. KLU in
  place of Sparse 1.3 saved about 2% of a vco deck (its factor and solve time) and was not adopted. The
  cuts:

  * The vco bench's end points ran a fixed 22 ns for the divider count. They stop 0.1 ns past the
    frequency read and run on in 0.5 ns steps until PRE has crossed twice after the tank's first edge,
    which ends them at 17.1 to 19.6 ns (band 15 last), and at 40 ns at most where the chain starts late.
    The crossing mode keeps its 40 ns, since it reads the swing over the last 3 ns.
  * The start-up bench raises EN at 1 ns in place of 10 ns, checks every 5 ns in place of 10 ns (300
    checkpoints, the same reach), and ends a part with the frequency steady within 0.04% over the last
    55 ns in place of 0.02%, since the post script holds its last 50 ns to 0.05%. The start then ends at
    311 ns against 330 ns and the run at 621 ns against 640 ns. The restart part is still held by its
    300 cycles, which its swing needs: the last 50 ns must miss the restart's overshoot (1.20 V over the
    50 ns before 610 ns against 0.859 V).
  * The buffer bench runs at a 5 ps maximum step in place of 2 ps, as the oscillator benches do.

  ================  ===================================  ==================  ==================
  Bench             Record (time points)                 cpu_s before        cpu_s after
  ================  ===================================  ==================  ==================
  vco               213,290 to 188,554 (-11.6%)          1,820.5             1,249.8
  startup           128,156 to 124,464 (-2.9%)           1,315               1,245
  buffer, nominal   90,060 to 36,066 (-60%)              51.7                30.0
  buffer, samples   the same                             50.3, 46.6          39.8, 23.0
  ================  ===================================  ==================  ==================

  The vco bench ran one deck at a time before and two after, and cpu_s of the start-up and buffer
  benches is ngspice's elapsed time, so the record lengths are the fairer measure. No vco figure moved
  (cover 3.4835 to 4.4461 GHz, overlap 282.9%, swing 0.805 to 0.824 V, no miscount, K_vco 194.4 MHz/V,
  preset 1.093 V), and its two tables agree to the last digit. In the start-up bench startup_ns moved
  from 215.4 to 212.2 ns, startup_cycles_after from 402.1 to 376.1, startup_ghz from 3.849 to 3.848,
  restart_ns from 26.03 to 25.51 ns, restart_cycles_after from 323.1 to 325.1 and restart_swing_v from
  0.8591 to 0.859 V, while the bias settling (56 ns), swing_v (0.855 V), the restart frequency (3.848
  GHz) and both divider counts (0) held. In the buffer bench the duty moved from 50.58 to 50.56% and
  from 50.90 to 50.88%, the power from 9.539 to 9.544 mW, and the input capacitance held at 14.003 fF.
  Over two mismatch samples the duty moved from 50.79 and 50.28% to 50.78 and 50.26% (lowest) and from
  51.13 and 50.74% to 51.12 and 50.72% (highest).

  What is left is set by the decks' own starts. In the vco points the swing opens at 1.1 to 1.2 V, falls
  to 0.66 to 0.76 V around 9 ns and is still rising at 20 ns, and the frequency read over 14 to 17 ns
  moves by 0.1 to 0.9 MHz over 17 to 20 ns (bands 0 and 3, vco bench records). The .ic of 0.2 V across
  the tank puts 67 mA in the coil, but the overshoot is the amplitude loop's: with 0.08 V (27 mA) the
  swing still opened at 1.08 V and was 0.768 V over 14 to 17 ns against 0.787 V (band 0 at 0.4 V,
  scratch deck). A shorter point needs a start nearer each point's own working point, which moves every
  frequency and bears on the start clamp in swing_ctrl. The start-up bench's 200 ns pulse holds 40,000
  time points (31%) with the tank at rest, and its start is vforce's settling (about 300 ns). The swing
  at tt rises about 2% from 14 to 17 ns to 17 to 20 ns, so the crossing bench's 40 ns points, which read
  it over their last 3 ns, stay.

  The crossing bench at tt, -40 C, 1.71 V took 307.1 CPU-s with the code above (swing 0.772 to 0.868 V,
  no clamp held, no miscount). The drift bench at ss took 1,151.2 CPU-s: 44 points in ten decks (eight
  of the band search at V_mid, 17 to 39 s each by the clock, and one of the tuning curves at each end,
  about 6 minutes each), two 40 ns presets of about 70 s and the capacitance and filter decks of the two
  worst cases. It reads every point once, since it keeps each point it has read by temperature, band and
  level, and the curves are those of the bands that either end's search keeps, which the margin needs at
  both ends, so no repeated work was found to cut. Its margin was -262.7 mV (band 5, calibrated cold)
  against -262.6 mV at 4 ps, and the row stays open.

- CI cost of the start-up bench. The bench was one deck at a 5 ps maximum step, and its 200 ns
  tail-off pulse held about 40,000 of its 122,460 time points at tt. A step cannot change within
  one ngspice transient, so the bench now runs three decks in its run folder, each from the state the
  one before ended in:

  * the start, from EN until it has settled under the same checkpoints as before, and 15 ns into the
    pulse, at 5 ps;
  * the quiet part, the next 180 ns of the pulse, at a 25 ps maximum step;
  * the restart, the last 5 ns of the pulse at 5 ps, then the end of the pulse and the restart until
    it has settled under the same checkpoints.

  A later part starts with uic from the .ic lines that ngspice's wrnodev wrote at the end of the part
  before and from the coil's two currents, which uic would otherwise start at zero. The three records
  are joined end to end, and every figure is read from the joined record as before. The state never
  leaves the bench's run, corner or sample.

  We found that the tank does not come to rest in the pulse. Its ring falls from 0.85 V to about
  0.2 mV within 14 ns, and from then on the CML divider, whose clock inputs sit balanced, runs by
  itself (DIV_OUT moves by about 60 mV) and holds 0.15 to 0.2 mV across the tank. The restart grows
  from this. wrnodev writes six digits, which leave about 0.4 mV across the tank at the start of a
  part, and the tank returns to the divider's level within 2 ns, so 5 ns at 5 ps before the end of
  the pulse restore it (start-up bench at tt, its records, 2026-12-24, schematic).

  * **Start-up cost, attempt 1** (not adopted). 20 ns into the pulse, 160 ns at a 50 ps step and
    20 ns before its end. At tt the record fell from 122,460 to 94,091 points and cpu_s from 1,211 to
    945, restart_ns moved from 19.92 to 19.91 ns and restart_swing_v from 0.8591 to 0.8584 V, and
    every other figure held (signoff sim, 2026-12-24, schematic).
  * **Start-up cost, attempt 2** (not adopted). The quiet part's points are set by Newton iterations,
    because the divider keeps running. From the state of attempt 1 it took 38,117 iterations over
    160 ns at a 50 ps step, and over 175 ns 52,638 at 200 ps (1,186 points rejected), 50,881 at 100 ps
    and 33,714 at 25 ps (scratch decks at tt, 2026-12-24). The guard before the end of the pulse was
    cut from 20 to 5 ns: after 175 ns at 25 ps, restart_ns was 19.99 ns and restart_swing_v 0.8592 V
    (the records of those decks joined to the start of attempt 1).
  * **Start-up cost, attempt 3** (adopted). 15 ns into the pulse, 180 ns at 25 ps and 5 ns before its
    end, as described above. The table below gives each corner before and after (signoff sim,
    2026-12-24 and 25, schematic). The runs before are the one-deck bench, and at ss and ff its deck
    was run by hand on the same corner's header and cells. cpu_s is ngspice's elapsed time summed over
    the parts, on a machine shared with other runs, so the points and Newton iterations are the fairer
    measure.
  * **Start-up cost, attempt 4** (not adopted). Ending the start part 10 to 15 ns sooner (fewer cycles
    past its event) was read on the tt record of the one-deck bench by taking the pulse to begin at
    301 or 296 ns in place of 311 ns. startup_ns moved from 212.19 to 211.67 and 211.15 ns and the
    final frequency by 0.5 and 0.9 MHz, and with the pulse at 291 ns the frequency still moved over
    the last 50 ns, so the figures failed. The cut would be 2 to 3% of the run, and ss settles later.

  ====================  ====================  ====================  ====================
  Figure                tt, before and after  ss, before and after  ff, before and after
  ====================  ====================  ====================  ====================
  startup_ns            212.2, 212.2          254.1, 254.1          173.1, 173.1
  startup_cycles_after  376.1, 376.1          393.8, 393.8          345.1, 345.1
  swing_v (V)           0.8551, 0.8551        0.8905, 0.8905        0.7701, 0.7701
  restart_ns            19.92, 19.81          32.40, 32.06          23.44, 23.64
  restart_cycles_after  308.1, 308.6          288.7, 290.0          284.3, 283.5
  restart_swing_v (V)   0.8591, 0.8593        0.9211, 0.9218        0.7836, 0.7835
  time points           122,460, 93,811       134,495, 105,814      111,498, 82,896
  Newton iterations     396,637, 323,324      421,643, 343,445      383,645, 306,932
  cpu_s                 1,211, 959            1,347, 1,016          1,068, 1,006
  ====================  ====================  ====================  ====================

  The bias settling (56, 62 and 48 ns), the frequencies (3.848, 3.721 and 3.973 GHz) and both divider
  counts (0) held at every corner. The restart moved by 0.1 to 0.34 ns against its limit of 1,000 ns,
  as the restart now grows from a slightly different phase of the divider's own oscillation. The
  records are 21 to 26% shorter and the Newton iterations 18 to 20% fewer. At ff the run after shared
  the machine with more runs than the run before, so its cpu_s fell by 6% only. Run again with fewer
  other runs (signoff sim, 2026-12-25), it gave the same figures in 714 CPU-s.

  What is left is set by the start, which is vforce's settling, and by the restart part's 300 cycles,
  which the restart's swing needs.
- CI cost after these cuts (clean-clone CI of f99491e, 2026-12-25, schematic). It ended SIGNOFF OPEN
  in 86.3 minutes of wall time and 660 CPU-minutes, against 121.6 minutes and 794 CPU-minutes for fa759fb,
  with the same failures, all of them in signoff/pending. The spec took 4,947 s against 6,521 s and the
  planted faults 176 s against 730 s, since the follower fault now reruns the follower bench alone. The
  benches' own cpu_s (tt, ss, ff) were:

  ============  ==============================  ==============================
  Bench         CI of fa759fb                   CI of f99491e
  ============  ==============================  ==============================
  vco           1,712, 1,717, 1,784             1,468, 1,451, 1,544
  crossing      3,850 over 12 points            3,866 over 12 points
  drift         ss 1,021, ff 1,321              ss 787, ff 1,135
  startup       2,233, 1,968, 1,728             1,546, 1,606, 1,345
  pump          959, 994, 1,212                 876, 877, 1,011
  samples       4,790 over 16                   2,551 over 16
  follower      not a bench                     157, 145, 184
  trains        5,196 at tt                     4,812 at tt
  buffer        90, and 422 over 16 samples     64, and 311 over 16 samples
  loop          3,361, 3,263, 3,598             3,170, 3,051, 3,428
  model         2,021, 1,875, 2,103             1,708, 1,596, 1,786
  logic         123                             96
  ============  ==============================  ==============================

  Every met row stayed met. The figures that moved are those recorded above for each cut: the cover
  (3.4866 to 4.4410 GHz at tt), the overlap (274.2, 162.5 and 370.9%), the restart (19.81, 32.06 and
  23.64 ns), the static error at ss and ff (18.83 and 10.79 ps), the follower error (1.005, 2.075 and
  1.555 mV), the jitter at ss and ff (0.3257 and 0.1566 ps) and the drift margin (-214.4 and -326.8 mV,
  open). The loop rows did not move. The budget is still missed by a factor of 2.6 in CPU and 1.9 in
  wall time. The loop and model benches take 246 CPU-minutes together, the trains at tt take 80, and
  the loop's step and twin take about 2,000 CPU-s a corner. signoff starts the benches in the order of
  their rows, so the crossing points now come last and fill the cores as the loop benches end. The
  last loop bench ended 4,490 s after the CI started and the last crossing point at 5,003 s.
- Where the start-up bench's points go (signoff sim at tt, 2026-12-25, schematic, the bench as in the
  CI of f99491e). The start part took 65,408 time points and 218,306 Newton iterations (67% of the
  bench), the quiet part 7,333 and 34,723 and the restart part 21,070 and 70,295. The start ended at
  311 ns, 98 ns past its event, held there by the steadiness over the last 55 ns, and then ran 15 ns
  into the pulse at 5 ps. The restart ended 100 ns after the pulse, although its frequency is within
  0.01% of its end value from about 35 ns after its event.
- **Start-up cost, attempt 5** (adopted). Each part ends a fixed count of cycles past its event, with
  the next stop set on the count once only the count is left:

  * 300 cycles for the start, which cover vforce's settling at the slow crossing (VCTRL reaches V_mid
    about 45 ns after the event there) and the read;
  * 250 cycles for the restart, which cover the amplitude loop's ringing (at ff the swing still moves
    between 0.755 and 0.863 V 20 ns after the event and is within 1.5% of 0.772 V from about 30 ns).

  The final frequency is read over the last 25 ns in place of 50 ns, and its two halves must agree
  within 0.025% in place of 0.05%, which is the same rate of drift. The checkpoints test the same 25 ns
  (0.02% between the halves, VCTRL's mean within 15 mV of V_mid), so they still hold a part where
  vforce or the amplitude loop is late. The swing row is still read over the 50 ns before the pulse,
  and the swing after the restart over the last 25 ns. The start part now ends at its last
  checkpoint, and the quiet part runs the whole pulse but its last 5 ns at 25 ps, the tank's ring
  included. The table gives each corner before and after (signoff sim, 2026-12-25, schematic; before
  is the bench of the CI of f99491e run on this machine).

  =========================  ==================  ==================  ==================
  Figure                     tt, before, after   ss, before, after   ff, before, after
  =========================  ==================  ==================  ==================
  startup_ns                 212.2, 212.5        254.1, 253.8        173.1, 173.3
  startup_cycles_after       376.1, 316.1        393.8, 320.4        345.1, 312.0
  swing_v (V)                0.8551, 0.8551      0.8905, 0.8911      0.7701, 0.7701
  restart_ns                 19.81, 20.28        32.06, 31.88        23.64, 23.63
  restart_cycles_after       308.6, 243.0        290.0, 237.1        283.5, 228.9
  restart_swing_v (V)        0.8593, 0.8593      0.9218, 0.9004      0.7835, 0.7835
  start part's end (ns)      311, 295.7          361, 341            261, 252.9
  restart after pulse (ns)   100.0, 83.4         110.0, 95.6         95.0, 81.2
  time points                93,811, 85,337      105,814, 96,795     82,896, 76,462
  Newton iterations          323,324, 295,815    343,445, 315,114    306,932, 286,034
  cpu_s                      329.2, 291.0        410.9, 318.5        309.6, 314.5
  =========================  ==================  ==================  ==================

  The bias settling (56, 62 and 48 ns), the frequencies (3.848 or 3.849, 3.721 and 3.973 GHz) and
  both divider counts (0) held at every corner. startup_ns moved by 0.2 to 0.3 ns, since the final
  frequency is read nearer the event, and restart_ns by 0.01 to 0.47 ns, since the restart grows from
  another phase of the divider's own oscillation after the ring is run at 25 ps. At ss the swing after
  the restart reads 0.900 V in place of 0.922 V, because the old window still held the swing's slow
  fall from 1.0 V. The checkpoints' event, read from 32-cycle windows, lies 1 to 6 ns from the
  figures' own, so the counts that the figures give differ from 300 and 250. The records are 8 to 9%
  shorter and the Newton iterations 7 to 9% fewer. cpu_s is ngspice's elapsed time on a machine
  shared with other benches, so at ff it rose while the iterations fell.

  We also ran the bench by hand at tt, 1.71 V, -40 C with resistors and capacitors high, before and
  after (a copy of the tt header with the kit's res_high__cap_high files, 2026-12-25, schematic).
  startup_ns read 253.5 and 253.8 ns, restart_ns 23.63 ns in both, swing_v 0.8145 and 0.8147 V and
  the swing after the restart 0.8142 and 0.8141 V, at 3.874 GHz and with no divider error. The start
  ended on its count in both, with VCTRL 8 mV under V_mid. The restart was held past its 250 cycles
  until VCTRL came within 15 mV of V_mid, 100 ns after the pulse against 105 ns before, so the
  iterations fell by 2.9% only (340,669 to 330,785).

  What is left is the start part (63 to 69% of the iterations), whose event is vforce's settling at
  173 to 254 ns and whose count is set by vforce at the slow crossing, the 195 ns of the quiet part
  (11 to 15%) and the restart's growth from the divider's level (about 20 to 32 ns) with its count.
- Saving only the bench's vectors (.save) did not shorten the start (not adopted). Over 40 ns of the
  start deck at tt the time outside device load, factor, solve and truncation was 2.2 s of 20.6 s with
  every node kept and 2.1 s of 23.2 s with the saved vectors alone (scratch decks, 2026-12-25), so
  keeping every node costs little.
- ``make curves`` at tt, whose points now all start at the preset's working point, gave slope spreads
  of 3.4% over V_mid +- 0.3 V and 10.0% over the middle 80% of the window against 2.8 and 8.3% from the
  DC start (2026-12-22), K_vco 190.5 MHz/V and a VCTRL capacitance of 1345.6, 1063.4 and 777.9 fF at
  0.4 V, V_mid and VDD - 0.4 V (curves bench, signoff sim, schematic, 2026-12-25, 2,372 CPU-s). The
  steps bench at tt gave the enable and code steps of signoff/pending unchanged (PB 5.88 mV, IU 4.90
  mV, VCBP 71.95 mV, VCBN 90.52 mV; steps bench, signoff sim, 2026-12-25).
- **Loop start, attempt 1** (not adopted). The pre-run, the step and the twin start the tank and the
  amplitude loop at the working point of the bench's own preset run, as the vco bench's end points do
  (vco::start_ic, with the loop's instance prefix), and the pump is enabled at 20 ns in place of 48 ns,
  still 8 cycles before the step. The pre-run reads the free-running frequency over 12 to 20 ns and ends
  at 28 ns, and the step and the twin end about 217 ns in place of 245 ns after their start. Their
  records came to 5,613 to 5,622 time points for the pre-run and 43,344 to 43,420 for the step and the
  twin at the three corners, against 11,219 and 48,994 to 49,010 at tt before. At tt the bench took
  897.6 CPU-s against 955.2 for the bench before the change, run by signoff sim on the same day beside
  other runs, with the pre-run, the step and the twin at 47.2, 260.3 and 252.6 CPU-s against 72.1,
  293.4 and 277.0. It took 874.6 CPU-s at ss and 1,427.9 at ff, where more runs shared the machine. The
  bench before gave the CI's rows at tt to the last digit. The rows moved as follows (before from the
  CI of f99491e, after by signoff sim, 2026-12-25, schematic):

  ======================  ====================  ====================  ====================
  Figure                  tt, before and after  ss, before and after  ff, before and after
  ======================  ====================  ====================  ====================
  ratio_ppm               291.6, 282.7          286.4, 353.3          485.8, 404.2
  residual_pct            8.0, 7.9              4.9, 4.8              11.8, 11.1
  correction_ok           1, 1                  1, 1                  1, 1
  agreement_pct           15.3, 16.0            20.1, 25.9            9.8, 10.2
  power_mw                22.29, 22.29          not a row             not a row
  ======================  ====================  ====================  ====================

  Band, trim code and D did not move (5, 6 and 60 at tt, 3, 9 and 49 at ss, 7, 5 and 66 at ff), since
  the fit decks did not change. The ss ratio moved by 66.9 ppm toward its limit, within the third of its
  margin (71.2 ppm), and the agreement at ss, which is open, moved from 20.1 to 25.9%. From the working
  point the tank still speeds up at ss, from 3.9819 GHz over 2 to 4 ns to 3.9949 GHz over 26 to 28 ns,
  so the pre-run's read stands 1,512 ppm under the fitted lock point against -192 ppm at tt, VCTRL starts
  32 mV above the fitted lock voltage and the twin starts at -58.2 ps. It saved 6% of the bench at tt
  and cost the open agreement row at ss almost six points, so the DC start and the 48 ns pre-run stay.
  Closing the agreement at ss from the working point needs a start that has settled there.
- **Loop start, attempt 2** (not adopted). The same start with the pump enabled at 12 ns and 6 cycles
  in lock, so that the step comes about 38 ns after the start (signoff sim, 2026-12-25, schematic). The
  ratio read 266.9, 390.0 and 394.1 ppm, the residual 7.7, 5.2 and 10.9%, the agreement 16.9, 28.7 and
  10.8% at tt, ss and ff, with the sign 1 and 22.29 mW at tt. The ss ratio moved by 103.6 ppm, more than
  a third of its margin, and the tt agreement by 1.6 points against 1.57. At ss the read over 4 to 12
  ns stood 2,495 ppm under the fitted lock point and the twin started at -99.3 ps. The records were
  4,013 points for the pre-run and 40,198 to 40,235 for the step and the twin.
- **Loop start, attempt 3** (not adopted). The start of attempt 1 with the pump enabled at 28 ns, to
  see whether a later read brings the ss agreement back (signoff sim, 2026-12-25, schematic, tt not
  run). At ss the ratio read 351.0 ppm, the residual 4.8% and the agreement 25.1%, with the read 1,334
  ppm under the fitted lock point and the twin starting at -48.7 ps, and at ff 410.5 ppm, 11.2% and
  9.2%. The later read moved the ss agreement by 0.8 points only, so the start itself, not the time
  before the pump, sets it.
- The pump-side capacitance from .ac in place of its six transient runs was compared at tt only (scratch
  decks made from the loop bench's loads decks, 2026-12-25). At 0.9 V the .ac gives 302.1 fF at 1 MHz,
  223.7 fF at 2.5 MHz, 208.2 fF at 4 MHz and 200.0 fF at 10 MHz, against 226.5 fF from the transient
  runs, and at 0.5 and 1.3 V it gives 229.6 and 233.2 fF at 2.5 MHz. A stand-in would have to pick the
  frequency that the transient reading stands for, and that choice would move the fits and the model
  rows at every corner, while the six runs took 63.8 CPU-s together in that tt run. It was not adopted.
- The jitter estimate's twin and kicked runs start the tank and the amplitude loop at the working
  point of the model bench's preset run (vco::start_ic, as the vco bench's end points), and the first
  kick comes at 6 ns in place of 12 ns. Each run then holds 8,597 to 8,601 time points at 1.25 ps
  against 13,400 to 13,405. The estimate moved from 0.2499 to 0.2501 ps at tt, from 0.3257 to 0.3263
  ps at ss and from 0.1566 to 0.1551 ps at ff (before from the CI of f99491e, after by signoff sim,
  2026-12-25, schematic). Its core term read 0.0491, 0.0493 and 0.0503 ps against 0.0513, 0.0506 and
  0.0567 ps. Band, trim code and D (5, 6 and 60 at tt, 3, 9 and 49 at ss, 7, 5 and 66 at ff) and every
  other row of the model bench (settling, bandwidth, phase margin, untrimmed spread) came out equal to
  the last printed digit. The model bench took 520.3 CPU-s at tt against 622.8 for the bench before
  the change, run by signoff sim on the same day beside other runs, with the twin and the kicked run at
  38.4 and 36.7 CPU-s against 73.5 and 74.8. It took 503.7 CPU-s at ss and 616.3 at ff.

- CI cost on a second machine (clean-clone CIs of 361a291, e6b0951 and b5e2d4b, 2026-12-25,
  schematic, each alone on an idle 8-core machine). This machine is not the one of the CI of
  f99491e: main's benches of e529383 rerun here by signoff sim took 955, 623 and 519 CPU-s (loop,
  model and vco at tt) against 3,170, 1,708 and 1,468 in that CI, so the same decks cost 2.7 to 3.3
  times less here, and most of the fall from 660 CPU-minutes is the machine. All three ended SIGNOFF
  OPEN with the same failures, all in signoff/pending, and with every row equal to the last digit
  but the trains' corners and the mismatch samples (one pump a sample from e6b0951 on).

  ======================  ======================  ======================  ======================
  Bench (cpu_s)           CI of 361a291           CI of e6b0951           CI of b5e2d4b
  ======================  ======================  ======================  ======================
  vco                     473.6, 465.1, 495.7     374.8, 374.3, 405.7     445.8, 440.6, 474.1
  crossing, 12 points     803.6                   782.9                   1,006.2
  drift, ss and ff        306.5, 387.4            278.5, 341.9            367.0, 444.7
  startup                 470.5, 504.1, 308.9     344.3, 374.0, 345.0     573.7, 590.0, 362.9
  pump                    244.7, 246.5, 262.2     178.3, 181.2, 201.7     220.0, 224.3, 243.5
  pump, 16 samples        1,170.0                 723.9                   822.5
  follower                37.9, 37.6, 43.1        34.9, 35.0, 41.0        43.6, 40.8, 49.2
  trains                  1,118.4, 1,173.0,       896.5 at tt             1,149.3, 1,205.5,
                          1,179.2                                         1,398.2
  buffer, 16 samples      about 11.5, 179.6       about 10.7, 170.3       about 11.7, 183.0
  loop                    1,263.8, 1,228.7,       966.2, 923.1, 1,037.2   1,422.5, 1,438.0,
                          1,326.3                                         1,529.3
  model                   637.3, 603.5, 664.8     524.1, 498.0, 547.8     649.0, 614.5, 703.1
  logic                   38.5                    37.1                    38.2
  wall time               34.6 minutes            22.8 minutes            36.9 minutes
  CPU (user and sys)      258.8 minutes           176.0 minutes           275.4 minutes
  ======================  ======================  ======================  ======================

  With the trains at every corner the two CIs ran up to about 17 processes on the 8 cores (three trains
  benches of three decks each beside the loop and model benches of two each), and every bench then
  took 20 to 50% more CPU than the same bench in the CI of e6b0951, so the trains' two corners cost
  about 100 CPU-minutes of CI where their own cpu_s is about 43. CI therefore reads the trains at tt
  only. The cuts themselves (one copy a deck and the warm-up in the pump benches, the working-point
  starts of the crossing points and the jitter kicks, the early divider-chain start, the start-up
  bench's counts) are each recorded above with their figures.
- One run a bench, not adopted. The explanation above, that 17 processes on 8 cores cost each bench 20
  to 50%, did not hold. 83a42c0 had each bench run only as many ngspice runs at once as signoff handed
  it cores (one under signoff run), so that CI never ran more simulations than cores. Its clean-clone
  CI took 39.8 minutes wall and 267.3 CPU-minutes (user 263.3, sys 4.0; spec 2,284 s), with every row
  as before. Each bench cost 1.3 to 1.7 times its cpu_s in the CI of e6b0951 (vco 546.6, 495.0, 497.4;
  loop 1,722.6, 1,613.7, 1,678.5; model 750.0, 695.9, 803.4; startup 488.0, 494.7, 418.8; trains
  1,315.1), as in the CI of e722577 (253.4 CPU-minutes, parallel runs) and in the partial CI of
  2b06af0 two hours before. The same vco deck (band 5, tt) run alone took 13.8 to 18.2 s of user time
  within a few minutes, and eight or sixteen copies at once gave means of 16.7 and 20.8 s in one
  trial and 12.9 s with 24 in the next, so the machine's speed moves by a third from hour to hour and
  the number of runs at once is not what moves it. The scheduling was reverted (24c0609), since it
  saved no CPU time and lengthened the wall time by the serial loop and trains benches.
- CI cost on a third machine (clean-clone CI of 51b998d, 2026-12-25, schematic, alone on an idle
  8-core AMD EPYC machine at about 2 GHz). It ended SIGNOFF OPEN with spec 37 of 48 (lock_time now met),
  tests 337 of 337 and both planted faults caught, every figure it shares with the CI of e6b0951 equal
  to the last digit. It took 70.8 minutes wall (spec 4,102 s, faults 99 s) and 549.0 CPU-minutes
  (user 542.4, sys 6.7), against 250 and 45. Each bench's cpu_s, at tt, ss and ff, and its ratio to the
  CI of e6b0951:

  ======================  ================================  =====================
  Bench                   cpu_s                             Against e6b0951
  ======================  ================================  =====================
  vco                     1,076.3, 1,076.1, 1,192.9         2.87, 2.87, 2.94
  crossing, 12 points     2,753.3                           3.52
  drift, ss and ff        806.2, 1,119.1                    2.89, 3.27
  startup                 1,246, 1,298, 1,151               3.62, 3.47, 3.34
  pump                    478.6, 496.3, 530.3               2.68, 2.74, 2.63
  pump, 16 samples        2,023.4                           2.80
  follower                89.2, 91.9, 114.2                 2.56, 2.63, 2.79
  trains, tt              2,636.6                           2.94
  loop                    3,011.0, 2,911.6, 3,247.2         3.12, 3.15, 3.13
  model                   1,952.6, 1,728.8, 1,846.9         3.73, 3.47, 3.37
  logic                   103.5                             2.79
  ======================  ================================  =====================

  The model bench now also runs the three cold starts (51 to 70 CPU-s each, signoff sim), their
  acquisitions (10 to 14 CPU-s each) and up to four fits of the logic's bands, about 330 CPU-s a corner
  here. The load stood at 11 to 12 on the 8 cores for most of the run. Without the cold starts' share (about 16.5
  CPU-minutes here) the CI took 3.0 times that of e6b0951, so the same commit would take about 182
  CPU-minutes there. The budget is met or missed by the machine more than by the benches; on this one
  the benches would have to be cut to less than half. The clean-clone CI of fdc396d on the same
  machine (the cold start's code tidied, no deck changed) gave every figure again and took 70.6
  minutes and 549.8 CPU-minutes (user 543.5, sys 6.4).
- The fits shared through a run store, tried again (not adopted). A content-keyed store under build/
  let the loop and model benches at one corner take each other's preset, band-search, vforce, lag,
  tuning, capacitance and pump runs, about 950 CPU-s at tt on this machine (loop bench 2,766 CPU-s,
  model bench 1,822, signoff sim, 2026-12-25). It was removed before any figure was read from it,
  since benches share no results and write no cache, as the entry above recorded.

Cold start with the logic in the loop
-------------------------------------

- The model bench runs each reference of the trim table from reset release with pll_ctrl's RTL in
  Icarus through d_cosim, CLK at REF/4 and the register port held at zero. The model carries the found
  band's fitted curve and, for every other band, the offset that puts it on its own fitted V_mid
  frequency with the found band's shape; vforce as its five taps, each a voltage and an output
  conductance read from its runs with and without 10 uA drawn from VCTRL (25 to 40 ohm); and the pump's
  fitted currents scaled by the code on TRIM through the trim table and gated by CP_EN.
- With the trapezoidal rule the co-simulation stalled at one time point of the gain count at tt
  (30.54 us, "XSPICE time is behind vtime" without end), at maximum steps of 20 and 50 ps and bridge
  delays of 10 ps to 1 ns alike. The calibration run integrates by Gear, which did not stall at any
  corner. A run whose log passes 50 MB is ended and fails, so a stall that repeats its message ends.
- The run is split at the pump's enable: calibration at a 50 ps maximum step (80 points an FB period;
  only counts, codes and VCTRL are read from it) until CP_EN rises, and acquisition at the model's 5 ps
  from the state there: VCTRL, the phase error wrapped into one reference period, REF's phase, and the
  band and code the logic chose with that band's fitted curve. The detector starts the acquisition
  with no pending UP or DN; the pump was off until then. The lock time is the two parts together. The
  model's oscillator runs from reset release; the transistor start (173 to 254 ns, start-up bench, CI)
  lies inside the logic's 1 us start-up wait, so it does not lengthen the count.
- The RTL chose band 7 at 245 MHz and band 4 at 255 MHz at tt, where the bench's rule on the fits gives
  6 and 3, and codes 10 and 9 at 245 and 255 MHz at ss, where the rule gives 9 and 8; the other five
  cases agree. The logic counts the model oscillator over its own windows, so a count near the
  threshold falls either way; this is the one-count spread of the search and the gain (design review
  R2, T6). The bench fits the chosen band at three levels when it is not a band of the table, and
  prints f_c and phase margin at the logic's choices beside the rule's: 3.938 to 4.413 MHz and at
  least 56.05 deg over the nine cases, against 3.909 to 4.302 MHz and 56.06 deg at the rule's (model
  bench, signoff sim, 2026-12-25), so the rows hold at either.
- Lock time from reset release, worst of 245, 250 and 255 MHz (model bench, signoff sim, schematic
  fits, 2026-12-25): 38.706 us at tt, 38.874 at ss and 38.709 at ff, against 50, of which calibration
  takes 36.56 to 38.07 us and acquisition 0.47 to 1.01 us. Each cold start cost 51 to 70 CPU-s and each
  acquisition 10 to 12 CPU-s, with up to four more fits a corner for the logic's bands.
- The model's pump is two ideal current sources, so in the first cycles of acquisition, with up to half
  a period of phase error, VCTRL swings to -0.44 V at tt and 250 MHz, where the transistor pump would
  leave saturation. Scratch copies of the tt decks whose pump currents fall linearly to zero within
  0.25 V of ground and 0.23 V of VDD (the sink and source leave saturation about 0.15 to 0.17 V past the
  window ends, U5) kept VCTRL above 0.10 V there and settled in 0.849 us against 0.841; the 245 and 255
  MHz acquisitions, which stay inside the window, read 0.650 and 0.703 us against 0.649 and 0.703, and
  the settling run 0.689 against 0.681 us from the B sources' other time steps alone (2026-12-25, not
  adopted, since no row moves by more than 1%).

Control logic
-------------

- D spread by two counts over the 16 FB start phases, 62 to 64 at tt, and 7 of the 9 corner and
  reference cases did the same (design review, R2), because D is the difference of two FB counts, each
  quantised to one FB period. FB is counted in half cycles, with a second synchroniser of the window on
  FB's falling edge, and D is half the difference. D spreads by at most one count in every case (logic
  bench on the RTL, 40 cases, 2026-12-22), for a 50% duty cycle of FB, which is not measured yet.
- The band search kept a band 46 MHz slow of its target (design review, T6). Such a band reads 253.06
  counts at V_mid, so with the threshold at 254 its count read 254 whenever the window caught the extra
  PRE edge, in 4 of 64 FB start phases (41 to 44), and the search error grew to nearly one band step.
  The threshold is W_s - 1 (255), which holds the error within about 0.67 band step, and the logic bench
  runs that target at six phases, those four among them, ending in band 7 in each (logic bench on the
  RTL, tables from the schematic, 46 cases, 2026-12-23).
- The sequencer moved TRIM from code 7 to the chosen code on the CLK edge that raised CP_EN and set SEL
  to 0, so the kick that a code change gives PB and IU (about 26 and 12 mV from code 7 to 8, worked by
  hand in the design review, U7) fell on the start of acquisition. The loop bench presets the code and
  the logic bench did not look at the order, so neither saw it. TRIM now takes the code with VCTRL
  forced to V_mid and the pump off, a pump settle state keeps both so for 13 CLK cycles, and TRIM can
  move only while CP_EN is low and SEL is not 0, which also puts the return to code 7 on a restart
  behind vforce. The logic bench checks the order in every case (47 cases, no failure, 2026-12-24);
  the earlier sequencer misses 21 of them.
