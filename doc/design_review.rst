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
     - The target is a parameter of ``rtl/dectrimxtal_trim.sv`` computed from F_RATED_HZ and F_REF_HZ, 2,100,334 counts.
     - ``logic`` bench (``tb/trim_tb.sv``): the case ``rated`` counts a clock at exactly f_rated over full windows, 2,100,334 +-1, and checks the parameter. Row ``trim_residual`` (model bench at every corner).
   * - 3
     - Choosing between the last two kept codes lets a search keeping 106 then 107 end without comparing 107 with 108.
     - serious
     - The final code and the final code plus one (always the smallest rejected trial) are compared by their counts. The one of the two that was counted over a short window is counted again over 2^17 periods first.
     - ``logic`` bench cases ``nearer_lower`` and ``nearer_upper``, with crystal offsets taken from the model's own table so that f_rated lies 3% of a step from each code.
   * - 4
     - Turning a bit on steps both pins and stops CLK inside the count window, so a +25 ppm crystal at tt ends at code 127 instead of 132.
     - serious
     - The logic waits 2^12 reference periods after start and after every code change, and the model carries the same dead time. The off nodes now rest near 0.6 V instead of VDD (case R2-1), so the step should be smaller, but it has not been simulated.
     - ``logic`` bench: every window checks that it opened at least 4096 reference periods after the last code change and that the counter read zero throughout the wait (removing the clear from a copy of the logic gave 10 failures). The model holds CLK for clk_gap after each code change. Row ``trim_residual``. The code-step record on transistors is not run yet (``record_code_steps`` in ``signoff/pending``), and the block run that gives clk_gap understates the real gap (``doc/design_notes.md``).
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
     - The code table and Rn sweep are built from the load array at every code and the macro's admittance matrices at nine anchors, and the trim searches run in Verilator from one build per corner. The model bench takes 4.9 CPU-minutes a corner (``signoff sim signoff/dectrimxtal.toml model`` at each corner, run alone), so the fault's three reruns fit the part's 40 minutes.
     - Planted fault ``capbank_bit6_double`` (bit 6 of the load array with 128 units), caught by ``trim_residual`` on a patched copy: 22.6 ppm at tt (on the earlier per-code table) and 4.3 ppm at ss_cold (on this one). CI time per bench in the README.
   * - R2-1
     - At 1.98 V, code 0 and 0.4 V peak on the pins, an off node biased at VDD swings to 2.38 V, so the 1.8 V switch sees 2.4 V drain to gate every cycle.
     - serious
     - Each off node is clamped by a small nfet to a level near 0.6 V made inside the bank, a high impedance at 16 MHz, so every node stays between ground and VDD.
     - ``stress`` bench, row ``switch_stress``: the largest voltage across a switch or off-node clamp at code 0 with 0.5 V peak on the pin, at most 1.98 V at every corner.
   * - R2-2
     - With the upper clamp at I_steal = I_B, a clamp 5% low leaves at least 80 uA in the core, and a 20 ohm crystal at ff_hot and code 0 is driven into clipping.
     - serious
     - Held. The first cut also failed it for another reason: the steal device's degeneration left it no headroom at ff_hot, so 35 uA stayed in the core at full steal. The gm input diode now sits near 1 V, the degeneration is 27 kohm, and the upper clamp is near 1.6 I_B.
     - ``clamp`` bench, rows ``steal_headroom`` (every corner) and ``steal_headroom_mismatch`` (16 seeds at tt): the core current left at the upper clamp is at most 0.5% of the start-up current. A 200 us transient at code 0, ff_hot and 20 ohm without mismatch was run once outside CI from a scratch copy of the osc_settle deck: XIN swung 0.47 V peak at 145 to 150 us and 0.44 V at 195 to 200 us, still settling towards VREF/3, with the OTA output at 1.08 V, below its upper clamp. With the coefficient applied and the loop filter of that revision (R5 at 1.9 Mohm, before it was halved to end the ff_hot ring), the case ran with 16 mismatch seeds (``signoff sim benches/records.toml low_esr --corner ff_hot --samples 16``, outside CI). Over 197.5 to 200 us XIN swings 0.471 to 0.475 V half peak-to-peak (between -0.14 and 0.81 V), the steal gate sits at 1.20 to 1.32 V against 1.31 V at the upper clamp of the nominal ff_hot circuit (``clamp`` bench), and the macro draws 334 to 353 uA against 511 uA at mid code and 80 ohm. No seed drives XIN into clipping, and every seed stays within the 0.30 to 0.50 V window of the osc bench. The run ends at 200 us, and whether XIN would settle nearer VREF/3 later is not shown. With R5 at 0.95 Mohm only the nominal case was rerun (``--samples 0``, outside CI): over 197.5 to 200 us XIN swings 0.485 V half peak-to-peak (between -0.15 and 0.82 V), the steal gate sits at 1.25 V and the macro draws 343 uA. The slower proportional path leaves XIN nearer the top of the 0.30 to 0.50 V window at 200 us than before, still without clipping and still settling; the 16 seeds were not rerun.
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
     - ``signoff/core.toml`` (DRC, LVS, extraction and ``core_negres``), and negres, trim and pushing in ``signoff/dectrimxtal.toml`` on the extracted bias and gm.

Review of the first cut
-----------------------

Each case below was run or read on the first cut. The runs named in the last column are those of this revision; "extracted" means the drawn bias and gm with schematic regulator, squarer and arrays.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - ``negres`` at ss_cold with 16 seeds gave 316 to 489 ohm (sigma 43 ohm, 7 seeds under 400). The pair was 1 and 4 units of 2.5/0.5 um with about 40 mV across R, followed by four mirror stages.
     - serious
     - The pair is 6 and 24 units at the same current density (K = 4), the pfet mirror units are 30/6 um ratioed 6:1 to the outputs, the gm mirror is 8/8 um units and the load mirror 16/2 um units, each about 0.6% by area. No stage could be dropped, because the steal sink at IBC needs a pfet source, an nfet diode and a pfet diode into the load. The bias now draws about 114 uA at tt instead of 33 uA.
     - ``negres`` on the extracted core, rows ``negres`` and ``negres_mismatch`` at every corner: 520 ohm at ss_cold, worst of 16 seeds 505 ohm, sigma about 2.2% (schematic: 531, 511 and 2.2%). The change went to one reviewer who had only the specification and the plan; see the review of the bias change below.
   * - C2
     - The bias resistor was res_xhigh_po W = 2 um, which the kit cannot draw.
     - serious
     - Every res_xhigh_po uses a kit width through its width-named symbol: the bias resistor is six 2.85 by 11.14 um segments in parallel.
     - ``make layout`` (``signoff run signoff/core.toml``): DRC and LVS pass for bias and gm, resistor lengths extracted exactly.
   * - C3
     - The coefficient lived in the bias schematic's L, which an extracted netlist does not carry, and no other res_xhigh_po was corrected. Two routes failed (alterparam on the kit's sheet parameter, a deck's own .param); a shadow subcircuit also loses to the kit's first definition.
     - serious
     - ``benches/kit_tc.spice``, included by every bench, reads each body's model card back from ``listing expand`` and sets its tc1, tc2 and dtemp with ``alter``, on schematic and extracted netlists alike. Each run prints ``res_tc_scale``.
     - ``restc`` bench, row ``resistor_tc``: a schematic and a drawn (gm feedback) res_xhigh_po at -40, 27 and 125 C at every corner, within 1% of the kit's coefficient (worst 0.007%). Without the include it reads 25.8% at 125 C. ``tests/test_kit_tc.py`` covers the listing parser.
   * - C4
     - The five schematics were grids of symbols with a label on every pin.
     - serious
     - All five are drawn with wires, supplies at top and bottom, and a sizing note beside each device group; each has a symbol, and the macro has one. netgen of the redrawn bias and gm against a grid netlist of the same sizes matched uniquely. Against the first cut, squarer matches uniquely, and bias, gm, regulator and capbank differ on purpose (C1, C8, C9, C10, C11). The regulator and capbank were resized and redrawn together, and no netgen run of the redraw alone is recorded for them.
     - ``make netlist``; netgen runs outside CI.
   * - C5
     - Multi-finger devices carried 7 to 16% more or less current per finger than one finger; an nf = 100 core carried 16.6% more than 100 units.
     - moderate
     - Every matched device is single-finger units with the kit's mult, whose mismatch term scales as 1/sqrt(w l mult); Magic extracts one device per finger.
     - ``core_negres`` on the extracted core against the schematic: start-up gm 13.82 against 13.79 mS at tt, 9.95 against 9.93 at ss_cold, 19.69 against 19.63 at ff_hot (within 0.3%).
   * - C6
     - The lower clamp and the EN reset were run only in scratch decks.
     - moderate
     - Benches ``lower_clamp`` and ``en_reset`` with their own rows and known-answer tests.
     - Rows ``rest_steal`` (16 seeds at every corner) and ``en_reset`` (at most 10 us, held like the bias start-up): 0.41 to 1.57 us.
   * - C7
     - The measurements inside bias_start, ota, negres, clamp and stress had no known-answer tests.
     - moderate
     - Each has a test on an ideal stand-in with a known answer, with failing cases.
     - ``tests/test_bias_start_measure.py``, ``test_ota_measure.py``, ``test_negres_measure.py``, ``test_clamp_measure.py``, ``test_stress_measure.py``, ``test_lower_clamp_measure.py``, ``test_en_reset_measure.py``.
   * - C8
     - The OTA tail was out of saturation at ss_cold in regulation (vds 0.095 V, vdsat 0.194 V).
     - serious
     - An lvt pair of 4/2 um with wells at VDD.
     - ``ota`` bench, row ``ota_tail_margin`` (at least 0.1 V): 0.41 V at ss_cold; ``ota_stability`` 83 to 105 degrees.
   * - C9
     - At rest the lower clamp left about 6% of I_B in the steal device.
     - serious
     - The rest point is a replica at 0.8% of I_B per unit, not a lower clamp, so no dead zone is added (see R3-4).
     - ``lower_clamp``, row ``rest_steal`` at most 2%: 0.75 to 1.32% at tt over 16 seeds. The start-up record that must recheck the dead zone comes with the model.
   * - C10
     - Off nodes were only DC-restored and rested where the swing left them.
     - moderate
     - A weak L = 16 pull-down beside each trough clamp gives a two-sided DC path whose window is wider than the pin swing.
     - ``stress`` (0.88 V at every corner) and ``osc`` supply current. The code-step record from above and below comes with the model.
   * - C11
     - Two regulator sinks carried 22 to 24% more than their comments said.
     - minor
     - Ratios that set a figure are repeated equal units; the follower ratio is 6.0 at every corner.
     - Operating-point print of the sinks, run outside CI.
   * - R3-1
     - The mirror chain alone used the mismatch budget, and the nfet mirror had no room at ss_cold and 1.62 V.
     - serious
     - As C1. The nfet mirror has 0.18 V of margin at ss_cold and 1.62 V.
     - ``negres_mismatch`` at every corner; ``benches/bias_chain.sp`` on the schematic (``signoff sim benches/records.toml bias_chain --schematic``), run outside CI.
   * - R3-2
     - More voltage across R multiplies the start-up current.
     - serious
     - K and the current density are kept; the pair is wider with I_B scaled. The ff_hot start-up current of the whole macro is 2.57 mA (core about 2.1 mA), against 1.66 mA before.
     - ``clamp`` rows at every corner (0.21% at ff_hot), ``supply_current`` at tt, and the supply current printed by ``negres``.
   * - R3-3
     - Nothing showed that the coefficient reached the extracted netlist.
     - serious
     - As C3.
     - ``restc``, row ``resistor_tc``.
   * - R3-4
     - A lower clamp low enough for no seed to steal adds dead zone and overshoot.
     - serious
     - As C9: a small replica rest current, counted in the Rn budget (``negres`` runs with it).
     - ``rest_steal`` (16 seeds at every corner), ``negres_mismatch_corners``. The model carries the rest point as the steering curve at the lower clamp and prints the start-up's peak XIN and drive (``model`` bench). The transistor start-up record is not run yet (``record_startup``).
   * - R3-5
     - A tight two-sided clamp on the off nodes burns power and loses tank energy.
     - serious
     - The upper path is a weak long pull-down, far from the swing.
     - ``stress``, ``supply_current``; the code-step record comes with the model.

Review of the bias change
-------------------------

The reworked bias and mirror chain (C1) went to one reviewer who had only the specification and the plan, with the change and its reported figures. The review was done by hand arithmetic, with no simulation. None of its findings fails a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The bias draws its full 114 uA in regulation, so the macro at tt adds up to 360 to 435 uA in steady oscillation, over the plan's 347 uA budget and its 0.30 mA target, though under the 0.6 mA row. K = 16 with 2 and 32 units would give similar matching at about 49 uA.
     - moderate
     - Left as is. The row (at most 0.6 mA at tt) is met, and a lower-current pair would move Rn at ss_cold, the drawn pair and every extracted figure again. The plan's bias budget and its 0.30 mA target are not met, and the README says so.
     - ``osc`` row ``supply_current`` at tt (``make check``).
   * - B2
     - At ff_hot and 1.62 V the lift puts IBC near 1.35 to 1.4 V, so the bias output and the 4 x 8/8 mirror leave saturation and the core runs 10 to 15% low (Rn still near 900 ohm).
     - minor
     - Left as is, because no row moves: at ff, 125 C and 1.62 V the core still gives 955 ohm, and the trim, clamp, duty, stress and OTA figures there meet their rows.
     - ``make crossings`` (``ff_hot_low_supply``), recorded in the README.
   * - B3
     - From zero, XIN charges to its V_GS through the 2.7 Mohm feedback resistor at ss_cold, which takes 9.5 us with the pins alone and about 57 us at code 255, so the core's current is not at N I_B within 10 us.
     - moderate
     - The ``bias_startup`` row times I_B at the IBR output, which is the bias start-up the row names. The core's own settling is reported by a record bench: from pins at 0 V and EN rising at code 255, the macro current is within 10% of its start-up value after 31 us at tt, 59 us at ss_cold and 17 us at ff_hot. That delay adds to the envelope growth in the 3 ms start-up budget.
     - ``signoff sim benches/records.toml xin_settle`` at each corner, outside CI, with ``tests/test_xin_settle_measure.py``.
   * - B4
     - At the same current density six times the units leave the voltage across R unchanged, so the pair's offset improves by only the square root of 6, and about 4.1% sigma(Rn) is expected rather than 2.2%. Sixteen seeds measure sigma within about 18%.
     - minor
     - The claim is corrected: the sizing meets the 4% target by area, and 16 seeds cannot tell 2.2% from 4% with certainty. Even at 4.1% the expected worst of 16 seeds is about 482 ohm, above 440. The extracted core carries one mismatch draw per drawn unit.
     - ``negres_mismatch`` on the extracted core at every corner.
   * - B5
     - The ff_hot start-up current of the core is about 2.15 mA, 34% above the 1.6 mA for which the plan sized the pfet load, the steal device and the wiring, and the ff_hot envelope grows at about 32,000 per second, not 14,000.
     - minor
     - The steal device still takes the whole mirror current at ff_hot (0.21% left). Wiring for 2.6 mA and the overshoot and drive figures belong with the model and its start-up record.
     - ``clamp`` at ff_hot. ``make record-startup`` at ff_hot: 2.58 mA of supply at start-up and a 28.1% overshoot, which stays open as ``startup_overshoot`` in ``signoff/pending``.

Review of the drawn core
------------------------

The drawn and extracted core was read and run after it was signed off: netlists, layout, the osc waveforms at each corner, the pending list and the CI logs of a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R5-1
     - The extracted core costs 18 CPU-minutes a corner in the osc bench, so the whole specification would need about 250 CPU-minutes.
     - serious
     - Each part has a ceiling, and each run's step follows what it measures: the kick run of the model bench uses T/40 (24,649 per second at tt against 24,784 at T/200). The code table and the gate sweep now cost about 60 CPU-seconds a corner instead of 272, the trim searches run in Verilator (23 to 27 CPU-seconds a corner with its build, against 67 to 77 in Icarus), and the model bench takes 4.9 CPU-minutes a corner.
     - README table of CPU-minutes per bench. The model bench at each corner, run alone: 293, 287 and 292 CPU-seconds at tt, ss_cold and ff_hot.
   * - R5-2
     - Seed 1 of ``make mc`` ends its 100 us settle far from its own state, so the osc deck withholds its figure at tt and ff_hot.
     - moderate
     - ``benches/osc_seed.py`` adds up to four 50 us runs until XIN's mean moves less than 2 mV and the envelope less than 300 per second within the last run.
     - ``tests/test_osc_seed.py`` (known drift and growth). Seed 1 reads 35.97 ppm at tt after four extensions and 14.08 ppm at ff_hot after three (``signoff sim benches/records.toml osc_seed --corner C --samples 2``), so every seed of ``make mc`` gives a figure. The other seeds have not been rerun with the extensions.
   * - R5-3
     - Drive at mid code is about twice the plan's figure and is not stated.
     - serious
     - The osc bench prints ``drive_uw``, and the model prints the drive in steady state at codes 0, 128 and 255 and at the peak of start-up.
     - ``osc`` (``tests/test_osc_measure.py`` checks the drive on a known sine), ``model`` bench.
   * - R5-4
     - Trim and pushing are said to be "at the steady core current" but are taken where the small-signal -Re Zc equals 80 ohm, at a sixth of the oscillation's DC current.
     - moderate
     - The method stays. It is named as the effective transconductance of steady oscillation, and the model bench prints the DC core current of that point beside the oscillation's. The model's absolute frequency carries the same offset, which does not enter the residual.
     - ``trim``, ``pushing``, ``model``. ``make pulling``: at code 255 the transient, less its -20.6 ppm trapezoidal shift, pulls 8.3, 8.9 and 5.5 ppm less than small-signal at tt, ss_cold and ff_hot (-71.9, -89.2 and -54.2 ppm against -80.2, -98.1 and -59.7 ppm), and trim_down keeps 30.2, 48.1 and 9.7 ppm beyond 50 ppm, more than each difference. At code 0 no corner settled within four extensions (envelope at 4,034, 1,852 and -3,138 per second at tt, ss_cold and ff_hot), and at ff_hot the amplitude loop fails to settle: XIN's mean read 0.32, 0.50, 0.36 and 0.50 V from one run to the next (``record_pulling``).
   * - R5-5
     - negres accepts the false state of the constant-gm loop (PG at -0.96 V, 8 mA).
     - moderate
     - negres and core_negres give no figure unless the bias diodes lie in a window (VSG 1.0 to 1.5 V, VGS 0.55 to 0.95 V) that spans the three corners (1.245 to 1.290 V and 0.727 to 0.747 V).
     - ``tests/test_negres_measure.py`` and ``tests/test_core_negres_measure.py`` (false state and each diode outside its window).
   * - R5-6
     - ``restc`` computes its expected value with the same formula as the correction, and a dropped tnom shift passes at 1%.
     - moderate
     - The ratio is now taken against the same resistor with every body's coefficient cleared, which is the card's value at its own 25 C, and held to the kit's coefficient typed in. The row is 0.1%.
     - ``restc``, row ``resistor_tc`` (at most 0.022% at ss_cold and ff_hot).
   * - R5-7
     - ``rest_steal`` and ``steal_headroom_mismatch`` ran their seeds at tt only.
     - moderate
     - Both rows name the three corners.
     - The two rows.
   * - R5-8
     - The bias draws about 114 uA, three times its budget.
     - moderate
     - None now, because the supply row is met with 43% margin (as B1).
     - ``supply_current`` at tt.
   * - R5-9
     - The amplitude overshoots after start-up and recovers only at the crystal's own rate.
     - serious
     - The model carries the OTA's clamps and its slew as built and prints the overshoot and the settling time to within 2%. The regulator is not changed yet.
     - ``model`` bench: overshoot and settling at every corner (README). ``make record-startup`` on transistors from the 10 mV kick at code 255: 28.1% at ff_hot, within 2% after 375 us, and 3.2% at ss_cold, within 2% after 820 us, against 29.5% and 5.5% on the model beside it. The overshoot stays above 10% at ff_hot, and on the model at tt, until the regulator is changed (pending ``startup_overshoot``).
   * - R5-10
     - The datasheet called the loop stable at every corner; at ff_hot it keeps cycling at codes 0 and 32. VREF's need while EN is high and switch_stress's condition were unstated.
     - moderate
     - Documents corrected.
     - ``make pulling``, code 0, ff_hot (``record_pulling``).
