Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases by hand. Each finding below
was recomputed, the plan was changed, and the test or run that covers it is named. A later reading added
the cases S1 and S2. The status column says whether that test has been run on the present design and
what it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The varactor's 0.2 to 0.45 pF on VCTRL sits in parallel with C2. With the first filter
       (13.2 kohm, 13.8 pF) at ss the phase margin fell to 48.5 to 53.3 deg against 55.
     - serious
     - Every capacitance on VCTRL counts as part of C2, and the filter impedance was lowered
       (400 uA, about 6.5 kohm, 34 pF, 1.13 pF in all).
     - loop and model benches (VCTRL capacitance on the locked band at three voltages, in CI);
       make curves (band 8, outside CI); model carries it; rows phase_margin, model_agreement
     - run: the vco bench reads 0.78 to 1.41 pF on VCTRL at tt, three times the plan; C2 drawn is now
       0.25 pF and the loop and model benches carry the measured value. With the filter at 4.42 kohm
       and 49.1 pF and the pump's gain at lock (U12), the phase margin after trim is at least 62.05,
       62.50 and 59.57 deg at tt, ss and ff, and 59.57 deg at worst at the band and code that the RTL
       chose in the cold starts (model bench, CI of 5861f43, met)
   * - R2
     - A gain count synchronised to PRE is always even, so D had an error of 14 to 19% and the
       bandwidth error summed to 33 to 37% against 25.
     - serious
     - The gain measurement counts FB in its own domain (D about 45, LSB 4.4%).
     - logic bench sweeping the FB start phase; rows bandwidth_low, bandwidth_high
     - run: the logic bench sweeps 16 FB start phases; with FB counted in half cycles D reads 63 or 64
       at tt, a spread of one count (row logic_bench). Bandwidth after trim 3.909 to 4.189, 4.126 to
       4.289 and 3.983 to 4.302 MHz at tt, ss and ff (model bench, CI of 51b998d, met). In the cold
       starts with the RTL the code differs from the bench's rule by one at ss at 245 and 255 MHz,
       which gives 4.413 and 4.367 MHz (signoff sim)
   * - R3
     - A single accumulation varactor turns over within 0.5 V, so the local slope at lock is 0.39
       to 1.55 times the measured one and the trimmed bandwidth lands at 1.6 to 6.2 MHz.
     - serious
     - Varactor in AC-coupled slices at stepped biases; slope within 10% over V_mid +- 0.3 V and
       15% over the middle 80% of the window; model keeps f(VCTRL) per band.
     - make curves (slope spread per band, eleven points a band, outside CI); model f_c at the
       locked VCTRL
     - run: the spread is within plan at tt and ss; at ff the wide spread is 22.9% against 15% (open).
       Since the vco bench in CI reads three points a band, the spreads come from make curves only;
       it ran at tt on 2026-12-22 (2.8% and 8.3%) and, with every point started at the preset's
       working point, on 2026-12-25 (3.4% and 10.0%), not at ss or ff since
   * - R4
     - A beta-multiplier current gives I_u R from 0.75 to 1.41 times nominal over corners, so the
       trim clamps, and warming after trim moves f_c to 6 MHz.
     - serious
     - I_u is a fraction of VDD forced across a res_high_po copy, so I_u R tracks VDD only; trim
       spans 0.5 to 1.625 times nominal in 7.5% steps.
     - bias block's own runs (I_u R over corners); model trim table at each corner
     - run in part: scratch runs of the bias block give I_u R / VDD within 0.3% over tt, ss and ff;
       the model bench prints the trim table at every corner (codes 0 to 15, steps of 15.0 down to
       6.0% of the current, CI of 51b998d)
   * - R5
     - At ss and VCTRL = 0.4 V the sink has 0.35 V of headroom; 12% mismatch of a 300 ps on-time
       gives 49 ps of static phase error against 40.
     - serious
     - A replica amplifier holds up and down within 3% over the window; long-channel sources.
     - pump bench at 0.4 V, mid and VDD - 0.4 V, 16 mismatch samples; rows static_phase_error,
       static_phase_error_mismatch
     - run: 11.05, 6.27 and 5.68 ps at tt, ss and ff between the REF and FB ports, and 3.30 to
       21.68 ps over 16 mismatch samples at tt (pump bench, CI of 5861f43), met; 0.21 to 33.16 ps over
       64 samples at 0.4 V (U13). At the cold crossings see U9
   * - R6
     - A fixed ratio from the V_L..V_H span to the window misjudges the end bands by 65 to 99 MHz,
       so ERROR is missed or false.
     - moderate
     - vforce has V_min and V_max taps; the logic counts there at band 0 or 15.
     - logic bench with ss and ff windows and targets 85 MHz beyond each end band
     - run: targets 85 MHz beyond band 0 and band 15 end at that band with ERROR set and LOCK low at
       tt, ss and ff (logic bench on the oscillator bench's tables)
   * - R7
     - The fine range leaves about 0.7 band step for drift, 100 C; a calibration at -40 C then
       warming to 125 C needs about one step.
     - moderate
     - Drift held is measured and printed; auto-restart covers the rest. See S2.
     - drift bench at ss and ff in CI (row drift_after_calibration)
     - run: -214.4 and -326.8 mV of VCTRL margin after 165 C at ss and ff against 50 (drift bench,
       CI of 51b998d, open; signoff/pending has its attempts, and S2 and T6 its causes)
   * - R8
     - Started at the reset trim, the ff loop is still moving in cycles 31 to 40; a fit made at
       another time step starts the loop 3.4 MHz off.
     - moderate
     - The loop bench presets the band and trim that calibration picks; fits and loop share one
       maximum step of 2.5 ps.
     - loop bench at every corner; rows lock_ratio, lock_residual, model_agreement
     - run at every corner with the band and code of the logic's rule (lib/calibration.tcl, L4) and
       fits and loop at one 5 ps step: ratio 291.6, 286.4 and 485.8 ppm, residual 8.0, 4.9 and 11.8%,
       agreement 15.3, 20.1 (open) and 9.8% at tt, ss and ff (loop bench, CI of 51b998d). In the
       model's cold starts the RTL itself chose the rule's band and code in five of nine cases and one
       band or one code away in the other four (signoff sim, design notes, Cold start with the logic in the loop)
   * - R9
     - The plan's own rate put the benches at about 250 CPU-minutes, 45 to 60 minutes of CI.
     - moderate
     - A 5 ns slice of the whole loop is timed first; every bench prints its CPU time.
     - CI log, bench by bench
     - open: the 5 ns slice took 1.94 s per simulated ns; every bench prints cpu_s. The clean-clone CI
       of fa759fb (2026-12-24) ended SIGNOFF OPEN after 121.6 minutes of wall time and 794 CPU-minutes
       (spec 109 minutes, planted faults 12). That of f99491e (2026-12-25) ended SIGNOFF OPEN after 86.3
       minutes and 660 CPU-minutes (spec 82 minutes, planted faults 3), against 250 CPU-minutes and 45
       minutes. The loop and model benches alone took 246 CPU-minutes over three corners. On another
       machine the CI of e6b0951 took 22.8 minutes and 176.0 CPU-minutes; on a third, that of 51b998d
       took 70.8 minutes and 549.0 CPU-minutes, each unchanged bench 2.6 to 3.6 times its CPU time in
       the CI of e6b0951 (design notes, Behavioural model and loop bench)
   * - S1
     - No bench starts bias and oscillator from off; a slow start makes the first count read slow
       and the search ends four bands high with no ERROR.
     - serious
     - A transistor start-up bench from a discharged state; the delay goes into the model.
     - startup bench
     - run: startup bench and row startup, 175 to 259 ns against a 1 us wait; the model does not use the delay yet
   * - S2
     - One calibration covers about 100 C of drift, the range is 165 C; calibrating at -40 C and
       warming to 125 C leaves the window.
     - moderate
     - Size the fine range for the search error plus 165 C of drift.
     - vco bench drift figure; model case calibrating at one end and running at the other
     - open: the drift is 1.83 band steps over 165 C at band 8 and the fine range 3.7 to 3.95 steps, so one calibration holds about 80 C either side; not resized yet

Review of the first loop
------------------------

The first loop on transistors was read as it landed, by the same kind of reader, and eight findings
came back. Figures in the status column are schematic runs of the named bench on 2026-12-22 unless
they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - At ff (1.89 V, -40 C) the oscillator with its divider chain has no DC operating point, also with
       linear capacitors in place of the varactors, so the vco, loop and model benches fail at ff.
     - serious
     - The divider chain's latches and dynamic nodes are held, for the operating point only, in the
       state the chain takes by itself at tt and ss (lib/start_state.tcl), and the transient starts
       from there (design notes, oscillator).
     - vco, loop and model benches at ff; tests/test_start_state.tcl
     - run: the vco bench at ff gives every row it gave before, 1190 CPU-s; the loop and model benches
       get through their fits at ff and are run at ff by CI
   * - L2
     - The 40-cycle run started about 300 ppm off, a twin without the step drifted by 90 ps, FB reached
       the detector with a 275 ps edge, and the transistor step response fell at half the model's rate.
     - serious
     - The pre-run reads the free-running frequency and corrects the preset VCTRL; a twin runs beside
       the step and residual and agreement are read from the difference; FB passes through its own
       refbuf. The model's pump is fitted on the real filter and VCTRL load, where it gives about 0.75 of
       its held charge (design notes). The pump bench's FB comes from the divider's last stage through
       fbdrv and its refbuf (U11).
     - loop bench at every corner: free_running_error_ppm, twin_drift_ps, decay_13_pct against
       model_decay_13_pct; rows lock_residual, model_agreement
     - run at tt, ss and ff (clean-clone CI of 2026-12-22 at bdd1d01, with the fits on the
       oscillator's own blocks): residual 13.9, 14.3 and 13.7%; ratio 105.6, 775.9 (open) and 364.9
       ppm; agreement 20.5, 32.9 and 5.1% (tt and ss open). The pump bench's FB input is done (U11).
       With the model's pump at its gain at lock, far gain and knee (U12) the agreement is 3.5, 10.3
       and 5.5% (CI of 5861f43), met
   * - L3
     - One PRE count in a 256-cycle window is 15.6 MHz, so loss of lock at +-3 counts misses a loop
       45 MHz off at the window edge.
     - serious
     - While locked, the lock detector counts over 1024 cycles and clears LOCK outside 1024 +- 1
       (3.9 MHz a count) (doc/control.rst).
     - logic bench, loop held 20 and 45 MHz off, fast and slow, at the window edge
     - run: LOCK falls 1031 CLK cycles after each move and the sticky bit sets
   * - L4
     - The loop bench picks band 5 by the nearest centre and the trim from Hz/V; the logic keeps band 6
       at tt and picks code 5 where the bench picks 4 at ss.
     - moderate
     - One Tcl procedure set (lib/calibration.tcl) holds the logic's rules for band and code. The logic
       bench checks the RTL against it, and the loop and model benches run its binary search from band
       8 on the counts the logic reads at V_mid and its trim rule on the half-cycle counts at V_L and V_H.
     - logic bench; loop and model benches print band, search counts, gain count and code
     - run: the loop and model benches pick band 6, 4 and 8 and codes 4, 5 and 4 at tt, ss and ff
       (gain counts 57, 51, 59), as the logic's rules do on the same fits
   * - L5
     - The spur is read with the filter alone on VCTRL, at code 7, with K_vco from a 10 ns run; ff
       misses the row at -41.5 dBc.
     - serious
     - Ripple run on the real oscillator load, at the trim table's codes, with K_vco from a settled
       oscillator; find the ripple at VDD - 0.4 V.
     - pump bench; row reference_spur
     - run: the ripple run has the oscillator on VCTRL at code 8 and K_vco comes from a 24 ns run read
       from 14 ns; spur -53.0, -53.6 and -52.7 dBc at tt, ss and ff (pump bench, 2026-12-23, met). The
       ripple at the top is still 2.7 to 3.5 times that at mid window (T2)
   * - L6
     - 41.2 ps static phase error in sample 4 of 16 at tt; trim steps of 9 to 10% at codes 3 and 4.
     - moderate
     - Better matching in the pump; a trim recentred on the measured gain.
     - row static_phase_error_mismatch over 16 samples; trim table at every corner
     - run: 15.6 to 49.2 ps over 16 samples at tt, three over 40 (open). The follower's offset under
       mismatch (T9) now dominates, and the 40 um switches of T2 raise its cost a mV
   * - L7
     - The model run is stopped after 300 s and rerun with a shorter step; the pump bench falls back to
       a bench source; the buffer bench takes an ideal 100 uA bias.
     - moderate
     - Bound or remove the stall; a missing cell fails; bias from the bias block.
     - model bench (stop after a count of time points); pump bench with a cell removed; buffer rows
     - run in part: a model run now stops after three times its count of maximum steps (the tt settle
       run took 4.85 million points against a bound of 14.4 million) and only then reruns with a
       shorter step, and the watchdog only fails; the pump bench fails on a missing cell (not run with
       one removed). The buffer bench takes IB_BUF from the bias block: duty rows met at tt and over 16
       mismatch samples (signoff sim, 2026-12-22), ss and ff in CI
   * - L8
     - At ss, 1.71 V, -40 C with resistors and capacitors high the swing is 0.42 V and the dividers
       miscount 32 times; 0.39 V at ff, 1.89 V, -40 C.
     - serious
     - A swing independent of mobility and resistor corner; dividers that count at the lowest swing;
       the crossing cases as project rows.
     - project rows on a short oscillator bench at the crossings
     - run: see T4. The amplitude loop holds 0.805 to 0.958 V at the corners, and every crossing row is
       met after T11 and T12

Review of the calibrating loop
------------------------------

The calibrating loop was read once more after the control logic landed, with short runs of the pump and
the oscillator alone, and ten findings came back (T1 to T10). Seven more came from the runs made to close
them (T11 to T17). Figures in the status column are schematic runs of the named bench with
``signoff sim`` on 2026-12-23 unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - Ten cycles of a 250 ps lead at code 7 deliver 0.80 to 1.27 of the nominal charge, because the
       dummy-node follower sinks through one unit device while an unbalanced pulse puts the whole
       pump current into VD, so VD walks up to 60 mV from VCTRL.
     - serious
     - A fast follower (AC-coupled pair driving a push-pull output) beside the slow loop of amplifier
       D, which nulls its DC difference. The first-cycle shortfall that remains is charge sharing at the
       switch nodes (about 0.5 pF at PS) with VCTRL's own 60 to 80 mV step inside each pulse.
     - pump bench, ten-cycle lead and lag trains at codes 8 and 15 with the oscillator on VCTRL; rows
       pump_train_first_tenth, pump_train_held
     - run: VD walks 26 mV at code 15 against 60 to 80 mV before. First against tenth cycle 30.8, 46.6
       and 22.3% and against the held current 38.3, 50.3 and 29.2% at tt, ss and ff (limit 5, open).
       Cascodes between the unit arrays and the switches gave 8.4 and 19.2% at tt but were not adopted
       (T14). Saturated steering devices in place of the switches, on ideal bias rails, gave 6.42 and
       4.43% at tt, 6.68 and 5.41% at ss and 4.01 and 6.51% at ff (hand-edited netlist). On
       transistor-level rail generators they gave 7.38 and 5.48%, 8.33 and 6.47% and 5.33 and 4.53%,
       with the generators drawing 0.5 to 0.8 mA, so that form is not adopted either. The saturated
       steering pump is now in the cell (U3), with 15.78% and 29.56% at tt (pump bench, 2026-12-24)
   * - T2
     - The idle switch nodes sit 0.28 V above and 0.18 V below VCTRL at 414 uA, so the source has
       about 0.12 V at VDD - 0.4 V, and the ripple there is 22 mV at every corner.
     - serious
     - PMOS steering halves of 40 um.
     - pump bench ripple at the three window points with the oscillator on VCTRL; row reference_spur
     - run: the source keeps 134 to 141 mV above saturation at code 15 and VDD - 0.4 V at every corner
       (23 to 28 mV before); spur -53.0, -53.6 and -52.7 dBc (met). The ripple at the top was 2.7 to
       3.5 times that at mid window against twice. On the saturated steering pump (U3) it is 0.95,
       0.87 and 0.95 times, with spurs of -68.7, -69.1 and -71.8 dBc (pump bench, CI of e6b0951), met
   * - T3
     - The logic picks codes 2 to 5 out of 0 to 15, so one step is 6 to 10% of the current.
     - moderate
     - The trim target is 2750 (counts times pump units) and the pump's unit 8.25 uA (16.5 uA of I_u
       into the pump), so that tt lands on codes 8 to 10 of the table (20 + 3 code) units.
     - model bench trim table at tt, ss and ff
     - run (model bench, schematic fits): codes 8 to 10 at tt, 12 and 13 at ss and 7 and 8 at ff for 245
       to 255 MHz, every code in use stepping at most 7.32%, two codes spare at ss and more elsewhere
       (trim_table_ok 1 at every corner; met)
   * - T4
     - The swing is 0.39 to 0.43 V with divider miscounts at tt process, 1.71 V, -40 C with resistors
       and capacitors high; the drift is 87 MHz over 165 C.
     - serious
     - The tail is regulated by an amplitude loop (swing_ctrl): peak followers on TP and TN against a
       replica on the tank's common-mode tap, a reference 0.17 of VDD above the replica, and an
       integrator that takes current from the tail's input.
     - vco bench; crossing rows (bands 0 and 15 at both window ends, -40 and 125 C, 1.71 and 1.89 V at
       every corner)
     - run: vco rows met at tt, ss and ff (swing 0.839 to 0.973 V, no miscount). Crossing swing 0.718 to
       1.402 V: 1.402 V at ff, 125 C, 1.89 V missed 1.3 and there were 3 miscounts at ss, -40 C, 1.71 V,
       both met after T11 and T12 (0.655 to 1.290 V, no miscount). The three crossings that signoff's at
       cannot pair were run by hand once before T11 and T12: 0.715 to 1.198 V, no miscount
   * - T5
     - Wire loads sit on the ports only.
     - moderate
     - Estimates from floorplan lengths on the pump's PS, NS, PB and VD and its leg-3 gate nets, the
       core's tail, leg and gate nodes, the bias block's gate lines and ladder ends, and swing_ctrl's
       nets, each with its reason beside it.
     - the netlists; every row
     - done for cp, vco_core, bias and swing_ctrl; vforce and the dividers still carry port loads only
   * - T6
     - With the threshold at 254 a band 46 MHz slow is kept in about 6% of window phases, and the
       drift of 87 MHz does not fit half the fine range.
     - serious
     - Threshold 255 in the RTL, the register table and lib/calibration.tcl. A weak-inversion diode at
       the foot of the slice ladder lowers its low taps when hot.
     - logic bench case slow_band (band 8 counting 253.06); drift bench, row drift_after_calibration
       at ss and ff
     - run: at 254 the slow band was kept in 4 of 64 phases, at 255 in none (logic bench, 46 cases, 0
       failures). Drift margin -262.6 mV at ss and -250.9 mV at ff with the T11 and T12 cells against
       at least 50 (open, T13)
   * - T7
     - After trim the model crosses at 3.38 MHz at tt and 2.74 MHz at ss, 19% apart.
     - serious
     - Cause found from the fits: against tt, ss has 0.865 of the pump's delivered share of its held
       current (0.564 against 0.821), 0.951 of the slope at the lock point over the V_L to V_H span and
       0.992 from code rounding, whose product matches the f_c ratio within 1.5%. The pump's share is
       T1's charge sharing, which is open.
     - model bench, f_c after trim at 245, 250 and 255 MHz at every corner
     - run: after the new trim f_c is 3.906 to 3.952 MHz at tt, 3.343 to 3.442 at ss and 3.763 to 4.090
       at ff (model bench), so tt and ss are still 15% apart, because the pump delivers 0.774, 0.548
       and 0.988 of its held current at tt, ss and ff (open with T1)
   * - T8
     - The margin script has no tuning lag and no slice admittance, which overstates the margin by
       about 3 deg at 4 to 5 MHz.
     - moderate
     - The margin script (model/jitter_budget.py) carries the slices' direct share and lag and the
       capacitance that reaches VCTRL through their bias network, fitted per corner.
     - tests/test_jitter_budget.py; model bench
     - run: at tt the lag and load cost 2.6 deg and the delays 0.85 deg (61.7 against 65.4 deg in the
       static form, same fits); with the pump's gain at lock (U12) the worst margin is 62.05, 62.50 and
       59.57 deg at tt, ss and ff (CI of 5861f43, phase_margin met). The drift bench still uses the
       static form, as it fits no lag
   * - T9
     - A standing follower error becomes static phase error at about 1.4 to 1.7 ps a mV.
     - moderate
     - The slow loop of amplifier D holds the DC difference; a DC loop whose accuracy does not rest
       on device size (auto-zeroed or chopped) is not built.
     - pump bench, VD - VCTRL in lock at three window points in every run; rows pump_follower_error
       and pump_follower_error_mismatch
     - run: 1.26, 0.84 and 1.35 mV at tt, ss and ff (met); 3.4 to 20.5 mV over 16 samples (open). The
       static phase error under mismatch reaches 49.2 ps (open, L6). The steering devices of T1's
       fourth attempt make the pump current independent of VD - VCTRL, but no mismatch sample was run
       on them
   * - T10
     - A detector referred to VDD reads a stopped core as a large swing and holds the tail off.
     - moderate
     - The detector reads the swing against the tank's own common mode, and the tail is clamped at
       1.75 times the plain bias until the swing passes a floor.
     - start-up bench: tank at VDD with the integrator at 0 V, then a 200 ns tail-off pulse; rows
       startup, restart, startup_swing_low and startup_swing_high
     - run: start 217.5, 258.7 and 178 ns, restart 23.3, 41.8 and 26.8 ns, swing 0.909, 0.940 and
       0.802 V at tt, ss and ff, no miscount (met)
   * - T11
     - The dividers miscount 3 times at ss, -40 C, 1.71 V in band 0 at both window ends and band 15 at
       the top, with 0.79 to 0.98 V of swing.
     - serious
     - IB_CML raised 1.5 times (bias block M14 from 4 to 6 units, 150 uA at tt), about 1.3 mW more
       by the mirror ratios
     - crossing row crossing_divider_count
     - run: no miscount at any crossing at tt, ss and ff, least swing 0.655 V at ss, -40 C, 1.71 V (met)
   * - T12
     - The regulated swing rises from 0.72 V cold to 1.40 V hot at ff, 1.89 V, because the followers'
       loss grows hot.
     - moderate
     - The tail clamp in swing_ctrl drawn with 6 units in place of 7.
     - crossing row crossing_swing_high
     - run: at most 1.063, 0.949 and 1.290 V at tt, ss and ff (met, 10 mV of margin at ff, 125 C, 1.89 V)
   * - T13
     - The regulated core drifts 84.6 MHz (ss, band 4) and 133.3 MHz (ff, band 7) from -40 to 125 C, more
       than the first core, and a ladder term barely reaches the upper taps.
     - serious
     - Cause found in scratch decks: at a fixed tail current the core drifts 17 to 58 MHz, and the
       rest comes from the amplitude loop raising the tail 1.5 times (ss) and 2.3 times (ff) when hot,
       at limits that scale with the beta multiplier's current. IB_VCO from the unit-current
       reference takes the loop's share out at ss, but it is not adopted, since the dividers then
       miscount at two crossings. At ss the slow floor comparator lets the integrator wind up, and
       at ff the swing undershoots after the start.
     - drift bench; vco, crossing and start-up benches for the unit-current bias
     - run: -262.6 mV at ss and -250.9 mV at ff with the T11 and T12 cells (open). With the
       unit-current bias -86.3 and 45.0 mV, the vco and start-up rows met at tt, ss and ff, and one
       miscount each at ss, -40 C, 1.71 V and ff, 125 C, 1.89 V (crossing bench, open)
   * - T14
     - With cascodes between the unit arrays and the steering switches the static phase error at the
       window ends grows to 39.8 ps at tt and 57.2 ps at ff, from switching transients on the now
       high-impedance switch node, while the DC up/down mismatch stays under 0.7%.
     - serious
     - none yet, so the cascoded pump is not adopted
     - pump bench, row static_phase_error
     - open (pump bench at tt and ff on the cascoded copy). The fourth attempt has no switch node
       between cascode and VCTRL and reads 16.81, 20.67 and 12.35 ps at tt, ss and ff on ideal rails
   * - T15
     - The loop bench's twin without a step settles 15 to 22 ps off, from about 0.9 uA leaking into
       VCTRL, and rings after the enable kick with a period of 105 to 130 ns, which is about 62% of the
       last-ten-cycles slope behind lock_typical_ratio.
     - serious
     - none yet: the leak is not traced, and an earlier enable still left 73 to 304 ppm in the twin
     - loop bench, last_slope figures of the step, twin, response and model
     - open (loop bench at tt). The disabled pump now steers both arrays into VD and sinks 0.08 nA
       from VCTRL at V_mid (pump bench at tt, 2026-12-24), so the 0.9 uA does not come from the pump;
       its source is not traced. The enable kick on PB and IU is gone (U2)
   * - T16
     - The jitter budget's tank and varactor decks ran vco_core on the bias current, without its
       amplitude loop.
     - minor
     - The decks run the vco subcircuit with the integrator held at the amplitude preset.
     - model bench; noise-deck tests
     - run: jitter 0.2327 ps at tt and 0.3265 ps at ss (0.2319 and 0.3264 before, met)
   * - T17
     - At ss, -40 C, 1.71 V the start clamp's floor comparator (an NMOS pair, 2/0.5) has its inputs
       at about 0.48 and 0.22 V, at or under its threshold, so the clamp can hold the tail at its
       maximum for tens of ns or for the whole run. On the unit-current bias with an LVT pair, band 15
       at 0.4 V never released the clamp and read 1.003 V, the swing the crossing bench gave there on
       that bias with the regular pair, so that crossing probably passed with the clamp held.
     - moderate
     - The floor comparator is a PMOS-input LVT pair (MC1 and MC2, 2/0.5) on a 6 uA tail from PD,
       and a 0.1 uA device on IB (MCH, 0.42/4) holds its output low while the pair is off, so a
       stopped core stays clamped (design notes, Oscillator, Clamp, attempt 1)
     - crossing bench, which prints at each point whether the clamp released before the swing is
       read and gives no swing figure for a point read with it held; start-up bench
     - run: every crossing point at tt, ss and ff released within 0.4 to 1.1 ns and counted right,
       with swings of 0.773 to 1.063, 0.654 to 0.950 and 0.733 to 1.290 V (crossing bench,
       2026-12-24, met). Starts of 215.7, 258.5 and 176.1 ns and restarts of 19.69, 32.40 and
       23.65 ns at tt, ss and ff (start-up bench, 2026-12-24, met)

Review of the repairs
---------------------

The oscillator repairs and the pump attempts were read again after they landed, with a clean clone's CI,
the pending list, the design notes and the RTL's enable sequence (U1 to U4 and U8), single runs of the
pump and start-up benches at crossings the corners do not reach (U9 and U10), and the changed pump worked
through by hand (U5 to U7). Figures in the status column are schematic runs of the named bench with
``signoff sim`` on 2026-12-24 unless they name the CI of 20103c3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - lock_typical_ratio, met at 105.6 ppm with trim code 4, read about 1,600 ppm at tt once the trim
       was recentred, and was moved into signoff/pending.
     - serious
     - The row leaves the pending list. The saturated steering pump (U3) and the trim refitted for it
       (U6) bring it back.
     - loop bench at tt in CI, with the twin's drift over the ratio's ten cycles printed beside the
       response's
     - run: 294.8 ppm at tt with trim code 6, and 285.8 and 495.2 ppm at ss and ff, so lock_ratio is
       met too. The twin drifts 26.5 ppm against -302.7 ppm for the response at tt (CI of 20103c3)
   * - U2
     - EN opened series switches under every unit, so enabling kicked PB by 70 mV and IU by 33 mV for
       about 100 ns, inside the loop bench's run.
     - serious
     - While EN is low both arrays steer into VD through the steering logic and every unit keeps
       running.
     - pump bench, PB, IU and rail steps at enable and at a code change; loop bench twin
     - run: PB moves 5.9 mV and IU 4.3 to 4.9 mV at enable at tt, but VCBP and VCBN kick 72 and 92 mV
       and settle in about 40 ns, because the drivers start switching with EN, so the pending key
       pump_enable_transient stays open. Code 7 to 8 moves PB 15.4 mV and IU 6.3 mV
   * - U3
     - The saturated steering devices that cut the train spread to 7.4% stayed in a scratch netlist,
       and 4 to 7 points were left on ideal rails.
     - serious
     - Saturated steering devices (200 um PMOS, 100 um NMOS at L = 0.25) in cp.sch with in-cell rails:
       diode copies at the code 15 density held by flipped followers, about 10 ohm at DC, 20 and 10 pF
       of MIM.
     - pump bench, train rows at 0.4 V, V_mid and VDD - 0.4 V, codes 8 and 15, every corner
     - open: first against tenth 15.78% and against the held train 29.56% at tt, worst at the window
       ends, where each train moves VCTRL about 0.2 V past the window. At mid window 7.6 to 10.7% and
       up to 14.7%. The rest is the pump's own 175 fF on VCTRL, which takes back C times VCTRL's
       change in each cycle: counted in VCTRL it leaves 2.3 to 4.1% and 4.3 to 6.3% at mid window.
       The rails still swing 28 to 33 mV in each cycle (about 0.6 pC a gate edge). With the train
       oscillators started at their working point CI reads 21.34, 27.77 and 17.12% and 33.09, 32.78
       and 33.99% at tt, ss and ff (trains bench, CI of b5e2d4b). CI reads the trains at tt only
   * - U4
     - The follower's offset set the mismatch rows: 19.8 mV and 51.6 ps over 16 samples, at about 1.5
       ps a mV through the transmission gates.
     - moderate
     - Measure the cost again on the saturated steering pump before enlarging amplifier D.
     - pump bench, 16 samples of static error and VD - VCTRL
     - run: VD held 10 mV off VCTRL moves the static error about 0.04 ps a mV (scratch copy of the
       charge run, tt). A sample whose charge keeps one sign over the offsets prints the range's end,
       80 ps, which is a miss. Over 16 samples at tt the static error reads 3.62 to 24.48 ps, so
       static_phase_error_mismatch is met, and VD - VCTRL 4.3 to 23.2 mV, still over 3 mV (CI of
       20103c3). Amplifier D was not enlarged
   * - U5
     - At VDD - 0.4 V the PMOS steering device had about 0.15 V against 0.3 to 0.4 V of overdrive at
       the top code, and the sink the same at 0.4 V.
     - serious
     - Source units 24/0.5 and steering devices of 200 and 100 um at L = 0.25, so both saturation
       voltages and 50 mV fit in 0.4 V.
     - pump bench, saturation margins of the top code at both window ends, every corner
     - run: 149 and 172 mV beyond both saturation voltages at tt, 127 and 125 mV at ss and 161 and
       206 mV at ff (pump bench at each corner), met
   * - U6
     - A linear pump raises f_c 1.23 times at tt and 1.73 times at ss with the old trim constant, and
       a term of about 24% then favours ss.
     - serious
     - The 24% is R over the V_L to V_H span (res_high_po 20% high at ss, the span 5% narrower), which
       the pump's own current, set by the same resistor, cancels once it delivers its held charge. The
       trim target moved from 2750 to 2300; T8's fixes were not needed.
     - model bench, bandwidth and phase margin rows at 245 and 255 MHz, every corner
     - run: with the pump's gain at lock and the filter of U12, 3.765 to 4.035 MHz at tt, 3.702 to 3.867
       at ss and 3.964 to 4.280 at ff, with margins of at least 62.05, 62.50 and 59.57 deg (model bench,
       CI of 5861f43), met
   * - U7
     - The sequencer changed TRIM, CP_EN and VCTRL's release on one CLK edge.
     - moderate
     - The code is applied when it is chosen, and CP_EN rises 13 CLK cycles later.
     - logic bench, order check in every case
     - run: 47 cases, 0 failures; the old order, a shorter settle, no gate and a deleted line were each
       caught in planted copies (21, 21, 1 and 46 failures, not committed). 47 cases and 0 failures
       in the CI of 20103c3
   * - U8
     - The README mixed runs, the design notes had grown to 1,142 lines and the pending reasons ran to
       paragraphs.
     - minor
     - Notes cut to a failure, cause and fix each with labelled attempts; pending reasons give the best
       figure, the run and the attempts; the README table comes from one CI.
     - read at the next review
     - done in the documents; not read by a reviewer yet
   * - U9
     - At ff, 1.89 V, -40 C and ss, 1.71 V, -40 C, each with resistors and capacitors high, the static
       error under mismatch exceeded 40 ps in 11 and 4 of 16 samples.
     - serious
     - The saturated steering of U3 and U5 removes the gates' injection; ``make pump-cold`` runs both
       crossings with 16 samples.
     - make pump-cold, recorded in the design notes
     - open: with FB through its receiver (U11) and the DN reset device of U13, make pump-cold's
       runs (at 8 jobs, 2026-12-26) gave 12.82 ps nominal and 3.97 to 23.69 ps over 16 samples at ff cold, so none
       exceeds 40 ps, but 63.57 ps nominal and 24.28 to 86.88 ps at ss cold, 13 of 16 over 40 ps,
       since the source and sink paths switch on through logic of opposite polarity
   * - U10
     - The start-up bench could not read its figure at tt, 1.71 V, -40 C with resistors and capacitors
       high, since its parts ended at fixed times while vforce still moved VCTRL.
     - moderate
     - The start ends 300 and the restart 250 cycles after its settling event, once the frequency
       holds and VCTRL is within 15 mV of V_mid; a part that never settles fails. vforce's settling is
       set by its IU_VF bias and MID, not by C1.
     - startup bench at the corners; the slow crossing by hand
     - run: 297.0 ns start and 37.57 ns restart at the crossing (deck run by hand), 215.4 and 26.03 ns
       at tt and 258.5 and 40.49 ns at ss (startup bench, CI of 20103c3)
   * - U11
     - With FB through its receiver as in pll_analog, static error read 38.87 ps at tt, 49.38 ps
       over 16 samples.
     - serious
     - FB line driver after the last TSPC stage.
     - pump bench
     - run: 11.05 ps; 3.30 to 21.68 ps (with U13)
   * - U12
     - Fitted at lock, the model's pump gave f_c up to 5.94 MHz and 51.7 deg.
     - moderate
     - Filter 4.42 kohm, 49.1 pF; two-gain model pump.
     - model and loop benches
     - run: 3.70 to 4.28 MHz, 59.57 deg (CI of 5861f43)
   * - U13
     - At tt, VCTRL 0.4 V, trim code 7: 44.89 ps in one of 64 mismatch samples, FB early.
     - serious
     - DN reset device 2.2 um (was 4) centres the detector's pulses.
     - make static-low
     - run: 0.21 to 33.16 ps (make static-low)
