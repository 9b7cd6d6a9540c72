Design review
=============

The architecture was reviewed before any circuit was drawn, by passes that saw only the requirements and the plan and worked concrete cases through it. A second pass over the plan added cases R2-1 to R2-5. Each row gives the failing case, its severity, what was done and the run that covers it. Where the covering run belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Trim bench at rest runs the core at its start-up gm. At code 255 and tt the core's Ra of -985 ohm pulls CL_eff from 15.6 to 11.2 pF, so ``down_ppm`` reads 22.8 at tt and -47.5 at ff_hot.
     - serious
     - Every reactance figure is taken at the steady core current, where the small-signal -Re Zc at that code is 80 ohm. TEST opens the loop and ATEST sets the steal gate. The search starts from full steal, so it finds the low-current side of the Rn peak.
     - ``trim`` and ``pushing`` benches (``benches/steady_reactance.spice``), rows ``trim_down``, ``trim_up``, ``pushing``. Each prints the supply current at the steady point it used. ``tests/test_steady_reactance.py`` runs both decks on an ideal stand-in with a known impedance, with the supply pulling either way. The model's code table comes later with the model.
   * - 2
     - A typed trim target of 2,100,324 counts is 4.8 ppm low, so every residual is at least 3.7 ppm.
     - serious
     - The target is to be a parameter computed from f_rated and the reference period.
     - Not built yet: trim logic and its logic bench (exact-f_rated case counting 2,100,334 +-1), row ``trim_residual``.
   * - 3
     - Choosing between the last two kept codes lets a search keeping 106 then 107 end without comparing 107 with 108.
     - serious
     - The final code and the final code plus one (always the smallest rejected trial) are compared by their stored counts.
     - Not built yet: logic bench case with the target between two codes, both orders of nearness.
   * - 4
     - Turning a bit on steps both pins and stops CLK inside the count window, so a +25 ppm crystal at tt ends at code 127 instead of 132.
     - serious
     - The logic waits 2^12 reference periods after start and after every code change, and the model carries the same dead time. The off nodes now rest near 0.6 V instead of VDD (case R2-1), so the step should be smaller, but it has not been simulated.
     - Not built yet: recorded code-step run at ss_cold, logic-bench check that nothing is counted during the wait, row ``trim_residual``.
   * - 5
     - A detector referred to ground regulates at 0.57 V because XIN's mean falls as the core goes towards class C.
     - serious
     - The peak follower is AC-coupled from XIN and biased at 2 VREF/3 from a matched divider, the reference follower sits at VREF, so the amplitude is VREF/3.
     - ``osc`` bench prints ``xin_amplitude_v`` beside its rows and withholds the frequency outside 25% of VREF/3. The recorded 3 ms start-up run comes with the model.
   * - 6
     - With 2 Lm/Rm = 352 us, a dead core still ends 500 cycles at 91.5% amplitude and the right frequency.
     - serious
     - The osc bench fits the crystal-current envelope over its last 400 cycles and prints no frequency unless it decays slower than Rm/(4 Lm) = 1,420 per second.
     - Rows ``oscillation_typ`` and ``oscillation``. ``tests/test_osc_measure.py`` checks the fit on synthetic sines: sustained passes, decay at Rm/(2 Lm) gives no figure, missing and garbled tables fail.
   * - 7
     - The OTA sits at its rail at rest, slews 0.5 V of dead zone while the envelope grows 12 to 33 times, and XIN clips.
     - serious
     - Replica-biased clamps hold the OTA output between "steal just off" and "steal about 1.6 I_B". EN low resets the loop filter and the hold capacitor.
     - ``clamp`` bench for the upper clamp at every corner. The lower clamp and the EN reset were run once in scratch decks at tt (a DC sweep of the steal current and an EN toggle), which are not part of the project. The model's overshoot figure and the recorded 3 ms start-up come later.
   * - 8
     - A signed frequency figure is negative at every corner from pulling plus the -21 ppm trapezoidal shift, and gear-2 shifts by -82 ppm.
     - serious
     - ``freq_error_ppm`` is a magnitude. The bench sets ``method=trap`` and a step of T/400, whose -20.6 ppm shift is part of the figure.
     - Rows ``oscillation_typ`` and ``oscillation``, and the magnitude test in ``tests/test_osc_measure.py``.
   * - 9
     - ngspice drops the res_xhigh_po temperature coefficient. 480 ohm simulated at ss_cold is about 410 ohm real, and the ff_hot start-up current is 1.58 times the simulated one.
     - moderate
     - The start-up gm is designed for 500 ohm simulated at ss_cold (about 650 ohm at tt). See R2-3 for the correction in the bench.
     - ``negres`` bench at every corner, rows ``negres`` and ``negres_mismatch``.
   * - 10
     - Timed from the ramp start, a 1 ms supply ramp reads 700 us; timed from its end it is negative, and a failed measure keeps the fast case's value.
     - serious
     - Each case is timed from VDD at 98% or from the EN edge, reports zero if already settled, has its measure cleared first, and voids the figure if any case has none. An EN off-then-on case is included.
     - ``bias_start`` bench, row ``bias_startup``. The planted fault with the start-up device removed comes with the faults.
   * - 11
     - An inverter offset moves both edges, and a first-stage threshold 100 mV off VDD/2 costs about 3.4% of duty.
     - moderate
     - The self-biased first stage is sized for a threshold at VDD/2 at every supply. The budget is 1.5% for corners and 2.5% for mismatch.
     - ``duty`` bench, rows ``duty`` and ``duty_mismatch`` (16 seeds). ``tests/test_duty_measure.py`` checks the deck's measurement on a stand-in clock of 30, 50 and 70% duty.
   * - 12
     - The circuit fault that must move a model figure reruns the model bench at every corner, about 18 CPU minutes.
     - moderate
     - The CPU budget counts it, and the trim searches are to run in Verilator.
     - Not built yet: the model bench and its fault. CI wall time is recorded in the README.
   * - R2-1
     - At 1.98 V, code 0 and 0.4 V peak on the pins, an off node biased at VDD swings to 2.38 V, so the 1.8 V switch sees 2.4 V drain to gate every cycle.
     - serious
     - Each off node is clamped by a small nfet to a level near 0.6 V made inside the bank, a high impedance at 16 MHz, so every node stays between ground and VDD.
     - ``stress`` bench, row ``switch_stress``: the largest voltage across a switch or off-node clamp at code 0 with 0.5 V peak on the pin, at most 1.98 V at every corner.
   * - R2-2
     - With the upper clamp at I_steal = I_B, a clamp 5% low leaves at least 80 uA in the core, and a 20 ohm crystal at ff_hot and code 0 is driven into clipping.
     - serious
     - Held. The first cut also failed it for another reason: the steal device's degeneration left it no headroom at ff_hot, so 35 uA stayed in the core at full steal. The gm input diode now sits near 1 V, the degeneration is 27 kohm, and the upper clamp is near 1.6 I_B.
     - ``clamp`` bench, rows ``steal_headroom`` (every corner) and ``steal_headroom_mismatch`` (16 seeds at tt): the core current left at the upper clamp is at most 0.5% of the start-up current. A 200 us transient at code 0, ff_hot and 20 ohm without mismatch was run once outside CI from a scratch copy of the osc_settle deck: XIN swung 0.47 V peak at 145 to 150 us and 0.44 V at 195 to 200 us, still settling towards VREF/3, with the OTA output at 1.08 V, below its upper clamp. The same case with mismatch is not run and stands in ``signoff/pending``.
   * - R2-3
     - negres reports Rn without the resistor's temperature coefficient, so anything between 400 and about 470 ohm simulated at ss_cold passes although the real part misses 400.
     - serious
     - The negres bench scales the bias resistor by the kit's temperature coefficient at the corner's temperature and reports that Rn against the unchanged 400 ohm.
     - ``negres`` bench, rows ``negres`` and ``negres_mismatch``.
   * - R2-4
     - The envelope gate alone passes a regulator that never steals (the envelope grows) and one stuck at 45 ohm (decay of 1,240 per second).
     - serious
     - The osc bench also requires, over its last 100 cycles, an XIN amplitude within 25% of VREF/3 and an envelope that moves less than 300 per second.
     - ``osc`` bench at every corner, and the unit tests of the measurement.
   * - R2-5
     - No bench runs negres, trim and pushing on the extracted core, so a drawn core at 390 ohm would pass on the schematic.
     - serious
     - A configuration of kind analog for the drawn core is to run these rows on the extracted netlist with schematic arrays, under the same limits.
     - Not built yet: the core layout and its configuration stand in ``signoff/pending``.
