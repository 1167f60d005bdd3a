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
     - vco bench (VCTRL capacitance at three voltages); model carries it; rows phase_margin,
       model_agreement
     - run in part: the vco bench reads 0.78 to 1.41 pF on VCTRL at tt, three times the plan; C2 drawn is now 0.25 pF and the loop and model benches carry the measured value; phase_margin is not computed yet
   * - R2
     - A gain count synchronised to PRE is always even, so D had an error of 14 to 19% and the
       bandwidth error summed to 33 to 37% against 25.
     - serious
     - The gain measurement counts FB in its own domain (D about 45, LSB 4.4%).
     - logic bench sweeping the FB start phase; rows bandwidth_low, bandwidth_high
     - not run yet: the logic is not built
   * - R3
     - A single accumulation varactor turns over within 0.5 V, so the local slope at lock is 0.39
       to 1.55 times the measured one and the trimmed bandwidth lands at 1.6 to 6.2 MHz.
     - serious
     - Varactor in AC-coupled slices at stepped biases; slope within 10% over V_mid +- 0.3 V and
       15% over the middle 80% of the window; model keeps f(VCTRL) per band.
     - vco bench (slope spread per band); model f_c at the locked VCTRL
     - run: the spread is within plan at tt and ss; at ff the wide spread is 22.9% against 15% (open)
   * - R4
     - A beta-multiplier current gives I_u R from 0.75 to 1.41 times nominal over corners, so the
       trim clamps, and warming after trim moves f_c to 6 MHz.
     - serious
     - I_u is a fraction of VDD forced across a res_high_po copy, so I_u R tracks VDD only; trim
       spans 0.5 to 1.625 times nominal in 7.5% steps.
     - bias block's own runs (I_u R over corners); model trim table at each corner
     - run in part: scratch runs of the bias block give I_u R / VDD within 0.3% over tt, ss and ff; the trim table is not printed yet
   * - R5
     - At ss and VCTRL = 0.4 V the sink has 0.35 V of headroom; 12% mismatch of a 300 ps on-time
       gives 49 ps of static phase error against 40.
     - serious
     - A replica amplifier holds up and down within 3% over the window; long-channel sources.
     - pump bench at 0.4 V, mid and VDD - 0.4 V, 16 mismatch samples; rows static_phase_error,
       static_phase_error_mismatch
     - run: 15.5, 21.2 and 16.6 ps at tt, ss and ff; 7.9 to 41.2 ps over 16 mismatch samples at tt, one sample over 40 (open)
   * - R6
     - A fixed ratio from the V_L..V_H span to the window misjudges the end bands by 65 to 99 MHz,
       so ERROR is missed or false.
     - moderate
     - vforce has V_min and V_max taps; the logic counts there at band 0 or 15.
     - logic bench with ss and ff windows and targets 85 MHz beyond each end band
     - not run yet: the logic is not built; the vforce taps exist (0.43 and 1.37 V at tt, scratch runs)
   * - R7
     - The fine range leaves about 0.7 band step for drift, 100 C; a calibration at -40 C then
       warming to 125 C needs about one step.
     - moderate
     - Drift held is measured and printed; auto-restart covers the rest. See S2.
     - make target for drift after calibration
     - not run yet
   * - R8
     - Started at the reset trim, the ff loop is still moving in cycles 31 to 40; a fit made at
       another time step starts the loop 3.4 MHz off.
     - moderate
     - The loop bench presets the band and trim that calibration picks; fits and loop share one
       maximum step of 2.5 ps.
     - loop bench at every corner; rows lock_ratio, lock_residual, model_agreement
     - run at tt and ss with the band and trim calibration picks (5 and 3 at tt, 3 and 4 at ss): ratio 201 and 432 ppm, residual 43.2% (open) and 24.2%; at ff the whole loop finds no operating point yet (open)
   * - R9
     - The plan's own rate put the benches at about 250 CPU-minutes, 45 to 60 minutes of CI.
     - moderate
     - A 5 ns slice of the whole loop is timed first; every bench prints its CPU time.
     - CI log, bench by bench
     - run: the 5 ns slice took 1.94 s per simulated ns; every bench prints cpu_s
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
