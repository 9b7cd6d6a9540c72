# Design notes

Failures met while designing the first cut, each with its cause and the fix now in the sources. Unless a note names another run, its figures come from scratch decks at tt.

## Bias and core

- **False operating point of the constant-gm loop.** An operating point came out with PG at -0.96 V and 8 mA in the core. Cause: the res_xhigh_po body is a behavioural resistor whose voltage-coefficient term overflows ("out of range for ^") during the direct Newton iterations, and the loop then lands on a false solution. Fix: every bench runs with `noopiter`, so the operating point goes straight to gmin stepping, and negres adds a `.nodeset` on NG, PG, XIN and XOUT.
- **The bias did not start at ss_cold: I_B stayed at 0.12 uA after every supply ramp and EN toggle.** Cause: the start-up injector ran from PG into NG, so while it conducted it held PG and NG together at 0.57 V. At -40 C and 1.62 V the pfet diode then had too little gate drive to carry the loop, NG never reached the level at which the sense device turns the start-up off, and the circuit stayed in that state. The operating-point benches did not show it, because their nodesets steer them to the conducting state. Fix: the injector's drain goes to VDD, so it only lifts NG and the loop pulls PG down itself. `bias_start` then settles within 0.14 us at every corner.
- **Multi-finger devices carried 7 to 16% more or less current per finger than one finger.** Cause: ngspice picks the sky130 model bin by total width. Fix: the K = 4 device of the bias and the x2 mirror in gm are separate single-finger units. The nf = 100 core still differs from the reference device in simulation.
- **A 2.0 um finger sat on a bin edge.** Fix: the unit device is 2.5 um by 0.5 um.
- **pfet at L = 40 had no model, and L = 20 stopped a hand-built ss_cold deck ("Pclm not positive").** Cause: the pfet bins end near 20 um. Fix: the start-up pull-up is L = 15.
- **Rn at ss_cold was 453 ohm with the first resistor.** Cause: the start-up gm falls about 20% from tt to ss_cold, because gm R of the bias is not flat over corners. Fix: the resistor segments went from 2.05 to 1.9 um, giving 481 ohm before the temperature coefficient was applied (`signoff sim signoff/dectrimxtal.toml negres --corner ss_cold`).
- **Rn without the resistor's temperature coefficient passes designs that miss 400 ohm.** Cause: ngspice keeps res_xhigh_po at its 25 C value. First fix: the bias resistor's length carried `bias_r_scale`, which negres set from the kit's body coefficient. That fix did not survive extraction, because a drawn resistor has a fixed length, and it left every other res_xhigh_po at 25 C. See the next note for the fix now in place.
- **The pair alone used the mismatch budget at ss_cold (7 of 16 seeds under 400 ohm).** Cause: one and four units of 2.5/0.5 um with only about 48 mV across R at -40 C; four units gave 4.1% sigma and the pair caused 3.4 of the 3.7% seen. Fix: 6 and 24 units at the same current density (K = 4 kept), the 30/6 um pfet mirror units ratioed 6:1 to the outputs so that I_B at IBC and IBR is unchanged. `signoff sim signoff/dectrimxtal.toml negres --corner ss_cold` reads 520 ohm on the extracted core, worst of 16 seeds 505 ohm.
- **The nfet mirror in gm had no headroom.** Cause: the 1/4 um IBC diode near 1 V has a vdsat of 0.29 V, which left 0.11 V of margin at ss_cold and 1.62 V. Fix: 8/8 um mirror units with a 40 kohm lift between IBC and the diode, so IBC stays near 1 V for the steal device while the diode runs at low vdsat. The margin is 0.18 V (`benches/bias_chain.sp` on the schematic).
- **Wide mirror diodes leaked at the upper clamp.** A total W/L of 8 in the gm input diode raised the ff_hot clamp residual to 1.4%, because it still conducts at the 0.34 V that the steal device leaves on IBC. Fix: one 8/8 diode, which gives 0.21% (`clamp` bench at ff_hot).
- **m= on a res_xhigh_po instance was dropped when its parent cell was instantiated more than once.** The bias resistor read 8 kohm instead of 1.34 kohm in the three-core bias_start deck, and the bias settled at a fifth of its current. Fix: six separate resistor instances.
- **The multi-finger core differed from its reference unit.** An nf = 100, W = 250 device carried 16.6% more current than 100 single-finger units, because ngspice bins by total width. Fix: single-finger units with the kit's mult, whose mismatch term scales as 1/sqrt(w l mult) (60 seeds: 1.93% sigma with mult = 16 against 1.88% for 16 instances). Magic extracts one device per finger, and the extracted core's start-up gm is within 0.3% of the schematic's at every corner (`core_negres`, extracted against schematic).
- **bias_start took about five minutes a corner.** Cause: the crystal's motional arm rang at 16 MHz for the whole millisecond. Fix: the pins carry the crystal's shunt and pin capacitance only.
- **The drawn bias failed latch-up rule LU.3.** Cause: the middle of a 30 um pfet finger lay more than 15 um from the ring's n-tap. Fix: each mirror unit is split over two rows of 15 um, the second reversed, which also makes the mirror common-centroid in two dimensions.

## Resistor temperature coefficient

- **ngspice drops the coefficient of every res_xhigh_po, not only the bias resistor's.** Cause: the kit writes the resistor body as `r = {...}` with a voltage term, which ngspice turns into a behavioural current source with `reciproctc=1` and no tc1 or tc2. The `.model resbody` card that holds them is left unused. A project `.param` of the sheet resistance loses to the kit's earlier definition, alterparam does not find it, and a shadow subcircuit loses to the kit's first definition. Fix: `benches/kit_tc.spice`, included by every bench before its own control block, writes `listing expand`, reads each body's model card back with `benches/kit_tc.py`, and sets tc1, tc2 and a dtemp of 2 C (the card's tnom is 25 C, the circuit's 27 C) on every body source with `alter`. It works by name pattern, so the renumbered extracted netlist gets the same treatment. Each run prints `res_tc_scale` (1.1817 at ss_cold, 0.795 at ff_hot), and `restc` holds a schematic and a drawn resistor to the kit's coefficient within 1% at -40, 27 and 125 C at every corner. Without the include, `restc` reads 25.8% off at ff_hot and 125 C.
- **A `reset` after the coefficients are set drops them.** Fix: benches set them once and use `alter` for their own changes, never `reset`.

## Regulator

- **Steal and replica currents off by 2 to 4 times.** Cause: the kit model gives 0.5 um fingers with nf = 8 about a quarter of the expected current. Fix: fingers of 2 to 4 um, each replica one finger of the steal device, and sink ratios set by L at equal finger width.
- **The upper clamp took 30% (tt) to over 50% (ff_hot) of the OTA output current at regulation, and ff_hot had no 0 dB crossing.** Cause: the gate voltage for 1.3 I_B was only 70 to 110 mV above regulation, inside the clamp diode's exponential knee. Fix: 40 kohm of degeneration on the steal device and on both replicas, which spreads the gate voltages by the current step times R.
- **Set amplitude 0.54 V instead of 0.40 V with matched followers and equal 1 uA sinks.** Cause: the peak follower conducts only near the crests, so its effective V_GS is larger. Fix: 0.28 uA sink on the peak follower and 1.25 uA on the reference follower, giving 0.407 V.
- **58 uA drawn with EN low.** Cause: the hold reset shorted the peak follower's source while the divider, switched at the bottom, left its gate at VREF. Fix: the divider is switched at the top from VREF, and the reference gate moved to the switched top.

- **At ff_hot the steal device could not cut the core below 35 uA, so trim and pushing found Rn above 80 ohm at code 0 even at full steal.** Cause: the steal current flows through its 40 kohm degeneration, and its drain sat at the gm input diode's 0.46 V, so the steal current was limited to about V(IBC)/R, close to I_B. A 20 ohm crystal at code 0 needs about 13 uA of core current there. A stacked input diode fixed the headroom but starved the bias output at ss_cold (Rn fell from 424 to 268 ohm). Fix: the gm input diode and its mirror are L = 4, W = 1 (IBC near 1 V), and the degeneration is 27 kohm. The `clamp` bench now reads 0.03% of the start-up current left at ff_hot.
- **With less degeneration the upper clamp leaked at regulation and the OTA's DC gain fell to 2 dB at ff_hot.** Cause: the clamp diode's knee came within about 100 mV of the regulation level. Fix: the upper-clamp replica runs at 3.2 uA instead of 2.4 uA, which puts the clamp near 1.6 I_B. The `ota` bench then reads 28 dB at tt and 16 dB at ff_hot with 90 to 116 degrees of phase margin.
- **The OTA tail left saturation at ss_cold in regulation (vds 0.095 V against vdsat 0.194 V).** Cause: both inputs sit near 0.41 V, and the L = 2 pfet pair needed about 1.11 V of VSG at ss and -40 C. Fix: an lvt pair of 4/2 um with its wells at VDD, which leaves 0.41 V of margin at ss_cold and 1.62 V (`ota` bench, row `ota_tail_margin`); the well at VDD raises |Vth| at ff_hot so that the off side of the pair stays off at rest.
- **The lower clamp left about 6% of I_B in the steal device at rest.** Cause: the clamp replica sat on the steal device's knee. Lowering the clamp until no seed steals would add about 100 mV of dead zone and let start-up overshoot. Fix: the rest point is a replica carrying 0.8% of I_B per unit, so the OTA output rests where the steal device carries at most 1.5% of I_B over 16 seeds at every corner (`lower_clamp` bench, row `rest_steal`).
- **Two sinks carried 22 to 24% more than their comments said, and the follower current ratio moved from 6.2 to 5.4 over the corners.** Cause: L = 8 sinks against an L = 2 diode do not scale as W/L. Fix: every ratio that sets a figure is built from repeated equal units (nfet 2/4 um, pfet 2/2 um); the follower ratio is now 6.0 at every corner.
- **At ff_hot the amplitude loop sat in a limit cycle on the extracted core.** The osc bench gave no frequency figure at ff_hot because the envelope still moved at 3,100 per second over its last 100 cycles. A 150 us run from the recorded state showed why: the crystal current swung between 1.016 and 1.076 mA with a period of about 36 us and did not decay, while VOTA swung 0.89 to 1.08 V and reached, at its top, the level where the steal device takes the whole I_B and the core carries nothing. At ff_hot the core needs only a small share of its start-up current, so regulation sits about 90 mV below that level, and the loop gain is highest there (the OTA's gm follows I_B, and d|Rn|/dI grows as the steady core current falls). Halving R5 alone or quadrupling the filter capacitor alone left the cycle in place. Fix: R5 is halved to 1.9 Mohm and the filter capacitor is four times larger (50 pF, W = 600 um at L = 10), which halves the proportional gain and keeps the zero below crossover. The same 90 us run from the same state then rings down (crystal current 1.0315 to 1.0443 mA, each swing smaller). These runs were made outside CI on copies of the osc deck at ff_hot.
- **After the filter change the ff_hot loop is stable but lightly damped.** With two `make osc-state` passes the osc bench at ff_hot (`make check`) still saw the crystal current ring by about 0.5% with a period near 32 us, and withheld its figure because the envelope moved at 677 per second over its last 100 cycles (tt and ss_cold: 94 and 136 per second). A 150 us run from that state, outside CI on a copy of the osc deck, shows the ring decaying by about 0.62 each period, a damping ratio near 0.08, so the recorded state still carried it. A further osc_settle pass at ff_hot takes most of it out. Raising the detector's coupling high-pass tenfold (R4 at L = 40 um instead of 200 um) made the same run grow to a 7% swing, so XIN's mean, which moves with the core current and reaches the peak follower through that high-pass, damps the loop rather than drives it. The damping at ff_hot is low for a loop designed to 60 degrees, and the envelope model's phase margin (row `amplitude_loop`) has still to show it.
- **The lightly damped ff_hot loop had too much proportional gain, not too little.** For a loop of two integrators with a filter zero, a larger zero resistor raises the phase margin, so the ring at ff_hot first looked like a zero set too low. Runs of the osc deck from the committed state with a 1% VREF step at 20 us (copies outside CI, at ff_hot, 130 us each, read with the loop_step measurement) showed the opposite: R5 at 3.8 Mohm rang on with almost no decay (ratio 0.94 each half period, damping ratio 0.018), R5 at 1.9 Mohm (as built) decayed by 0.84 each half period (damping ratio 0.055, ring period 30.6 us), R5 at 1.33 Mohm gave 0.33, and R5 at 0.95 Mohm turned once and did not swing back. A tail current of 2/5 gave the same as R5 halved, halving the hold capacitor (0.062) or doubling the peak sink (0.049, and the set point moved) kept the ring, and a fivefold R4 took the ring out but left a tail of more than 100 us. So the crossover at ff_hot sat up where something outside the two-integrator picture adds phase lag (the coupling high-pass and XIN's mean, which follows the core current through the feedback resistor, are the likeliest; the envelope model has to show which). Fix: R5 is 0.95 Mohm (L = 128.75 um), which puts the ff_hot crossover lower; the filter zero moves to 3.4 kHz. The same step at tt and ss_cold was slow and without a ring for both values of R5. The OTA loop-gain bench improved (`signoff sim signoff/dectrimxtal.toml ota`: 106.5, 128.1 and 100.3 deg at tt, ss_cold and ff_hot, from 92.9, 113.3 and 88.5). `benches/loop_step.sp` now records the step at each corner (`signoff sim benches/records.toml loop_step`).

## Squarer and capacitor bank

- **Output-to-input transmission-gate feedback moved the duty cycle far from 50%.** Cause: the long pfet's threshold is about 1.0 V against the nfet's 0.65 V, so the gate conducts 0.23 to 0.5 times as well with the output high as with it low. Fix: the input is biased from a shorted replica of the first stage, which sits at that stage's own threshold at every supply and corner.
- **A transmission gate from the replica to the input rectified the 0.4 V swing.** The input sat 120 to 200 mV above the replica, giving 38% duty at tt and 32% at ss_cold. Fix: a 1.3 Mohm res_xhigh_po, which is linear.
- **Duty sigma of 1.9% over 16 samples with a first stage of 1/2 um at L = 0.15.** Fix: 2/4 um at L = 0.3, which gives a sigma of 0.5% and cuts the tt current from 32 to 12 uA.
- **Off nodes at VDD overstress the switches.** At 1.98 V and 0.4 V peak an off node biased at VDD swings to 2.4 V, so its 1.8 V switch sees 2.4 V from drain to gate every cycle. Fix: each off node is clamped by an nfet to a level VB near 0.6 V, so every node stays between ground and VDD. The stress bench reads 1.07 V at ff_hot (`signoff sim ... stress --corner ff_hot`).
- **A 20 Mohm res_xhigh_po pull on each off node made the LSB step 30 fF instead of 70 fF, with a gap at each carry.** Cause: its lumped parasitic put about 45 fF on each off node. Fix: the nfet clamp to VB, which gives a 69 to 77 fF step at every carry and 112 Mohm of loss at code 0.
- **The clamp level VB was 0.81 V and moved 0.19 V with code when made by a 0.42 um nfet diode.** Fix: a 4/4 um diode, which gives 0.63 V, moving 0.035 V with code.
- **Off nodes were only DC-restored, so a node reached a code from above and from below at different levels (0.43 to 0.64 V at ss_cold).** Fix: a weak L = 16 pull-down on each off node, gated by the clamp level VB, beside the trough clamp, so every off node settles at the same level whichever way a code change reached it. The window stays wider than the pin swing, so the path does not conduct through the cycle (`stress` reads 0.88 V at every corner).

## Benches

- **Steady-current search read node voltages instead of its own values.** The first trim deck kept its search state in vectors named `atest` and `supply`, which are also node names. After each `ac` the analysis plot answered first, so the gate voltage read back as the node's AC value and the scan never moved. Cause: ngspice looks a name up in the current plot before the constants plot. Fix: the search vectors have names that no node has.
- **Search vectors vanished after the first analysis.** A vector made with `let` after an analysis belongs to that analysis's plot and is gone at the next `ac`. Fix: every vector of the search is made before the first `op`, in the constants plot.
- **The osc run spent its first 10 us with the steal device on its upper clamp.** Cause: the kick that sets the crystal to its steady amplitude was one pulse of charge across Cm, which also leaves that charge on the pin capacitance, a DC step of about 0.9 V between the pins. The peak detector caught the first crests and held the loop off for 8 us. Fix: half the charge is given back, reversed, half a cycle later, which adds to the ring and leaves no net charge. With the state regenerated by `make osc-state`, `make check` reads envelope rates of -99 to -139 per second and 0.411 to 0.417 V at XIN over the three corners.
- **The pushing deck printed -2e9 ppm when it was given no cases.** Cause: the search's result flag started true and nothing cleared it when the case list was missing, so the deck printed the spread of its initial bounds. Found by the known-answer test of the search. Fix: the flag is cleared unless at least one case ran.
- **XIN amplitude read low while the crystal current grew.** Cause: the first osc measurement took each XIN peak against the mean of the whole record, and XIN's mean falls for tens of microseconds through the feedback resistor. Fix: the amplitude is half the peak-to-peak swing within each cycle, and a test with a drifting mean covers it.
- **The ota and pushing decks stopped at ss_cold with "out of range for ^" in a res_xhigh_po body.** Cause: during gmin stepping the resistor's voltage term overflows, and signoff voids a run with any ngspice error. Source stepping alone lands the warm ota sweep on a false solution. Fix: the runs below 0 C set `gminsteps=0`, the warm ones keep gmin stepping; the ota bench also lost its old nodeset value for PG, which no longer fits the resized bias.
- **The ota bench gave no figure at ss_cold on the extracted core, and a figure when the same deck ran by hand.** Cause: signoff starts every operating point without a first Newton try (noopiter) and in HSPICE-compatible mode, so at -40 C each point of the regulation sweep was found by source stepping from zero, and one point (vshift 0.525 V) landed on a false state with the OTA output at 1.0 V and no core share. The search took that point's fall through the share level as the crossing, and the check after the op rejected it. Fix: the search takes the last fall of the share through its level, which a false point above the crossing cannot move; a planted false point in the known-answer test covers it. `signoff sim signoff/dectrimxtal.toml ota` then reads 105 deg and 0.41 V of tail margin at ss_cold, 87 deg at tt and 84 deg at ff_hot on the extracted core.
- **After the loop filter change the osc bench gave no figure at ss_cold and ff_hot, although both were regulating.** Cause: the lower filter zero leaves a slow tail of about 100 us, and the state recorded at 250 us of a start from a kick still carried it, so the envelope moved at 430 per second (ss_cold) and rang by 0.6% (ff_hot) over the last 100 cycles, against the 300 per second that the bench allows. Fix: osc_settle continues for 150 us from the committed state instead of starting from a kick, so each `make osc-state` takes the state further along its tail.
- **The xin_settle deck read 18 us short at ss_cold.** Cause: it first started from the EN-low operating point, in which leakage holds XIN and XOUT at 0.23 V at ss_cold, so XIN had less to charge through the feedback resistor before the core turned on (41.6 us). Fix: the pins start at 0 V, as after power-up, and the EN-low operating point is only printed. The deck then reads 59.4 us at ss_cold, close to the hand estimate of 57 us from the feedback resistor and the arrays at code 255.
- **`make mc` ran its 16 seeds at tt only.** Cause: `signoff sim` with `--samples` and no `--corner` draws the seeds at the typical corner, and every signoff run empties its output folder, so one call could not hold the three corners. Fix: the target calls `signoff sim ... osc --corner C --samples 16 --out build/signoff/mc.C` for each corner and prints each table.
- **Ten of the sixteen tt seeds of the osc bench gave no frequency figure.** Every seed starts from the nominal circuit's recorded state, and each seed's follower offsets move its set point (XIN 0.381 to 0.428 V against 0.409 V), so its loop is still regulating towards its own state when the bench measures: those ten seeds' envelopes still moved at 323 to 3,045 per second over the last 100 cycles, and their supply currents (0.14 to 0.48 mA) are mid-transient rather than steady. The six that settled read 31.9 to 36.1 ppm (the `make mc` run before its fix, on this revision). At ff_hot (the fixed target's command for that corner) 12 of 16 seeds gave no figure (302 to 3,029 per second) and four read 14.1 to 18.4 ppm. The loop needs about 100 us to settle at tt (`loop_step` first peak at 49 us) and the bench runs 31 us, so 500 cycles from the nominal state do not settle a seed. Fix: each seed now settles from its own state (next note).
- **With its own state, one seed still did not settle: seed 1 at tt and at ff_hot.** Fix of the note above: `make mc` runs the command bench osc_seed (`benches/osc_seed.py`), which runs the macro with the seed's mismatch for 100 us from the recorded state at T/100, takes the means of the state nodes over its last 40 cycles as that seed's initial conditions and then runs the osc deck from them. The 100 us came from the loop's slowest small-signal approach (`loop_step` at ss_cold, about 53 us). Result (`make mc`): tt 15 of 16 seeds give a figure, 33.98 to 36.31 ppm; ss_cold 16 of 16, 54.01 to 59.84 ppm; ff_hot 15 of 16, 13.75 to 17.29 ppm. Seed 1 gives no figure at tt (envelope still moving at 890 per second, XIN 0.336 V) and at ff_hot (2,534 per second, XIN 0.317 V), and at ss_cold it reads 59.84 ppm with XIN at 0.353 V, the lowest of its corner, while its envelope still moves at 220 per second. Cause, read from its osc tables: seed 1 ends the 100 us with XIN's mean 57 mV (tt) and 76 mV (ff_hot) below the nominal state and climbing back; XIN's mean follows the core current through the feedback resistor, and at tt it moved as exp(-t / 74 us), slower than the loop itself. A seed that far off needs a longer settle: the same seed at tt with a 200 us settle (a copy of the command bench with only its settle time changed, run outside the targets) reads 35.14 ppm, 0.337 mA and 0.405 V with its envelope moving at -30 per second. The target keeps 100 us, because 48 seeds at 200 us would take about two more hours on 8 cores; seed 1 stays listed as a miss (pending `record_mc`).

## Model, trim logic and their benches

- **The code table cost 256 searches.** A full search of the steady point at each code took about 60 AC points at 0.25 to 0.37 s each on the extracted core, because every operating point under noopiter runs gmin stepping. Fix: the gate is searched exactly at codes 0, 32 ... 224 and 255, each search starting from the previous code's gate with a widening bracket and regula falsi, and interpolated in code between them. Each code then gets one AC point. The largest -Re Zc left off 80 ohm is 1.7 ohm at tt, 1.4 ohm at ss_cold and 2.1 ohm at ff_hot (`signoff sim benches/records.toml model_params` at each corner).
- **The code table and the Rn sweep still cost 272 CPU-seconds at tt.** Under noopiter every AC point and every point of a DC sweep runs its own gmin stepping (92 gmin runs and 11,697 iterations for a 91-point sweep, against one run and 448 iterations without it). model_codes ran one AC point at each code and model_sweep 361 DC points and 80 AC points. Fix: the load array is simulated alone at all 256 codes (`benches/model_bank.sp`), and each anchor and each sweep point gives the macro's 2x2 admittance matrix between the pins and ground. The core's matrix is the macro's less its two arrays, interpolated in code between anchors, and every code adds its own arrays back. The gate is swept at 20 mV with a 5 mV sweep over the onset. The two decks now take about 60 CPU-seconds, and against the old table at tt the pulling moves by at most 0.005 ppm, rn_code by 0.04 ohm and the sweep's Rn by 0.06 ohm (`signoff sim benches/records.toml model_params --corner tt --samples 0`, and 0.004 ppm and 0.12 ohm at ss_cold). gm is now Re Y21 of the same matrix, equal to the old 1 F coupling figure to six digits where the gate did not move.
- **The array's bits do not superpose.** Adding single-bit steps misses the measured admittance by 20 fF at code 31 and 57 fF at code 255 (0.24 to 0.29 ppm of pulling). Cause: every set bit's clamp pulls the shared level VB down (0.617 V at code 0, 0.593 V at code 255), and the off nodes' small-signal conductance follows VB. Fix: the array alone is simulated at every code, which costs about 4 s, and the code table checks one code simulated in the macro (code 127 at the gate of anchor 128, where every bit differs) against the one built from the matrices, within 0.02 ohm.
- **The gm sweep read the same gm at every code.** With XIN driven and XOUT held at AC ground the load code does not reach the measurement. Fix: gm is swept once, at code 0, and shared by the three sweep slots.
- **The steady gate moves by about 1 mV between runs at equal Rn and supply current** (0.874174 V and 0.875285 V at tt, code 128). Cause: the two runs did not use the same ngspice settings. signoff puts a `.spiceinit` in its run folder (HSPICE-compatible mode among others), and the same deck run by hand without it reads 0.88001 V at code 0 against 0.881201 V under signoff. Near full steal I_steal is 0.97 I_B, so a small change of any device current shows in the gate. ctot, rn_code and the core current repeat, and the model steers through the sweep tables, not through vg_code. Scratch runs of the model decks copy that file into their folder.
- **The detector did not settle within a level of its amplitude staircase.** VPK - VRF still moved at the end of each 0.8 us level, because the hold capacitor's sink recovers slowly. Fix: the final value of each level is extrapolated from its last three cycle means (Aitken), and det_tau is fitted to a 0.38 to 0.40 V step. det_tau blends a fast and a slow part (345 ns at tt, 645 ns at ss_cold, 183 ns at ff_hot).
- **The bench's CLK gap is an edge shift, not a gap.** The squarer with one bank, its pin driven through 400 ohm, loses no cycle when bit 7 steps (2.4 ns at tt). In the macro XIN's mean also recovers through the feedback resistor, which this block run leaves out, so clk_gap understates the real gap. The code-step record on transistors will give the real one.
- **The kick run's step.** The run measures growth, so it uses T/40: at tt it gives 24,649 per second against 24,784 at T/200 (-0.54%), in 100 CPU-seconds against 376. T/25 was 1.5% off and is not used.
- **Three Icarus traps while writing the model.** `$fgets` into a string leaves it unchanged at the end of a file, so a loop on its return value read the last line twice; `case` on a string fails at run time; and "\r" in a string literal is not an escape. The model's reader avoids all three and fails on a missing, unknown, duplicated, non-finite or unparsed line.
- **The first model took 166 s of Icarus time for one trim search.** Cause: a fixed envelope step of a few nanoseconds. Fix: the envelope step is 0.25 us while anything moves and doubles up to 8 us once the change per step is below 1e-6, and any change of EN, CODE or VREF returns it to 0.25 us. A 0.53 s search now takes 20 to 26 s.
- **The trim searches took 75 CPU-seconds a corner in Icarus.** The model bench runs at three corners and again for the circuit fault, so every second counts six times. Fix: trim_tb is built once per run folder by Verilator 5 (`--binary --timing`, fixed flags in `benches/logic_bench.py`) and runs all three searches, and the logic bench's cases, from that image. The reset test stays on Icarus, because two-state Verilator cannot see an unknown. A search under Verilator first took 23.6 s, no better than Icarus: each coarse envelope step waits on a timer or the model's wake event and then disables the other, and Verilator keeps every disabled waiter on the event until it fires, so each `disable fork` walked a growing list. The model now fires its wake event after each coarse step, which Icarus ignores. A corner's compile and three searches then take 23 to 27 CPU-seconds against 67 to 77, with the same code, residual, test time and trial counts in every search on the stand-in and on the three corners' parameters, and the same checks and failures in every logic case (`make logic-bench`, `make trim PPM=+25`). Debian's Verilator 5.032 cannot compile the model, so the bench requires 5.046 or later and fails plainly on an older one.
- **A VREF step first showed a false 1% jump within 0.5 us.** Cause: the model applied the new VREF over the whole coarse step that had already elapsed. Fix: each step uses the inputs as they were at its start.
- **The trim search takes 528 ms, over the 0.4 s aimed at.** A binary search never revisits a decision, so a coarse window's one-count error goes straight into the residual. At 2^15 reference periods one count is 1.9 ppm and the worst residual is about 3 ppm, and at 2^14 it is 3.8 ppm, which no longer guarantees the 3 ppm row. Fix: bits 7 to 1 count over 2^15 periods (scaled by 4), bit 0 and the remeasured neighbour over 2^17, which gives 528.4 ms (393 ms when the search ends at code 255). Shortening it further needs a bounded step back at the end, which is not built.
- **The model's answer to a 1% VREF step is slower than the transistors'.** In `signoff sim signoff/dectrimxtal.toml model` the model's envelope first peaked at 1.14% after 72 us at tt and after 40 us at ff_hot, against 1.23% at 49 us and 1.50% at 17 us in the `loop_step` record, and it turned at ss_cold (1.13% at 133 us) where the record approaches without a turn. To find why, we reran the loop_step deck at each corner with the loop's inner nodes saved (VPK, VRF, VOTA, the filter node, XIN, XOUT and the supply current; about 18 to 22 CPU-minutes a corner, outside the repository's targets) and fed the measured signals through the model's own equations one block at a time, 1 to 5 us after the step. The steering from VOTA to core current agrees within 5% (tt 64.2 uA against 61.1 uA replayed) and the OTA with its filter within 10%. Two parts do not agree.
  - Core compression. The drawn core compresses harder than the exponential device of the describing function, because XOUT reaches triode at each current peak. The model therefore regulated at 129 uA at ff_hot where the transistors carry about 175 uA, and its Rn rose too steeply with core current. Fix: the model reads the drive against core_eta times the current. core_eta comes from `benches/model_step_core.sp`, 2 us of the macro in oscillation with its gate held at the recorded VOTA, whose Rn is taken from the power into the motional arm (14 to 17 CPU-seconds a corner). It is 0.76, 0.80 and 0.72 at tt, ss_cold and ff_hot. With it the model's steady VOTA is within 1.2 mV of the recorded state at every corner, against 10.7 to 20.8 mV before, and the growth rate after the kick is unchanged (23,830 and 23,755 per second at tt).
  - The detector also reads the core current. At a fixed crystal current a rise in core current lowers XIN's crest and raises XIN's mean (-0.104 V/mA and +0.146 V/mA in the ff_hot run), and the peak follower sees both. VRF also follows VREF at once with a gain of about 0.84, while the tap reaches the follower only through R4 into C1 (about 2.3 us). One microsecond after the step the transistors' detector error is 2.6 to 2.8 times the model's at every corner. This path is positive feedback around the OTA's proportional gain, and the model leaves it out. In a scratch copy of the model, an instantaneous coupling of -1.6e-4 V/ohm (tt) and -1.2e-4 V/ohm (ff_hot) from the core's net negative resistance to the detector output reproduces the records (1.33% at 49 us and 1.47% at 15.5 us), and it also makes a larger R5 ring, as the ring notes above found. The same scratch model gives a phase margin of about 35 deg at tt, below the specification's 45.
  - The coupling builds up over about 5 us after a step, and a block simulation that measures it from a settled start needs about 75 CPU-seconds a corner, which the model bench's share does not hold. It is not in the model yet.
- **Open-loop block runs do not give the coupling's sign that the closed-loop fit gives.** The fit above took the detector's error, less what the model's detector gives for the measured amplitude, against core current over 25 to 130 us of the probe runs, and found -58 to -67 V/A at tt and ff_hot (V of VPK - VRF per A of core current). Scratch copies of `model_step_core.sp` at tt, with the gate stepped down 15 mV at 2 us and run to 8, 14 and 24 us (37 CPU-seconds for 8 us), show the opposite. The core current rises by 45 uA, XIN's trough lifts by 5.6 mV at once and its crest by 0.5 mV, the follower's gate keeps its mean at the tap through R4 (as the high pass must), and VPK - VRF rises by 1.1 mV and stays there for 20 us beyond what the crystal's own growth gives (+24 V/A). The detector's gain for that growth agrees with the model's table within 4%. A detector alone with a 1% VREF step puts the coupling high pass at 3.6 us at tt (VRF follows with a gain of 0.846 at once, VPK with 0.58 once the gate has settled), and with that path in a scratch model the step's first peak moves only from 85.5 to 77.5 us at tt, against 49 us recorded. The record itself turns once and does not swing back at tt and ff_hot, which a loop with the 20 to 35 deg that the fitted coupling implies would not do. So the closed-loop fit, whose regressors move together in the loop, does not establish that the built loop's margin is below 45 deg, and the open-loop runs do not explain why the record is faster than the model. Neither is settled, and the cross-check stays open (`model_loop_step`).
- **The built loop's gain, measured open loop at the gate: about 38 deg at ff_hot.** Scratch copies of `model_step_core.sp` (TEST high, the steal gate held at the recorded VOTA by ATEST) added 5 mV of sine to the gate from 2 us and ran 1.5 to 2 periods at T/40, 7 to 29 minutes of one core each. The detector output (VPK - VRF, averaged over each motional cycle) and the crystal current's peaks were fitted to a sine at the drive frequency plus a quadratic drift, and the loop gain was formed with the OTA and filter of the model bench's OTA block, which the probe replay had matched within 10%. The crystal's envelope per gate volt agrees with the model within 1 to 14% and 2 to 10 deg. The detector lags where the model's does not: per volt of XIN amplitude it reads 0.74 at -7 deg at 3.3 kHz (ss_cold), 0.73 at -16 deg at 6.3 kHz and 0.69 at -31 deg at 12.6 kHz (tt), and 0.72 at -33 deg at 11.7 kHz and 0.81 at -64 deg at 23.4 kHz (ff_hot), against a model gain of 0.74 to 0.77 within 2 deg. The loop gain crosses 1 near 3.3 kHz at ss_cold (0.99 at -112 deg), 6.5 kHz at tt (1.04 at -123 deg at 6.3 kHz, 0.46 at -131 deg at 12.6 kHz) and 12.8 kHz at ff_hot (1.08 at -139 deg at 11.7 kHz, 0.58 at -163 deg at 23.4 kHz), which leaves about 68, 57 and 38 deg. The model's linear loop gives 64, 66 and 69 deg. So the built loop misses the specification's 45 deg at ff_hot, and the amplitude_loop figure, which the model meets, does not describe it there (`model_loop_step`). The detector's lag is what the model must gain, from a block run that costs less than these, and the regulator then needs a change that keeps start-up as it is. The same runs with the 100 us coupling high pass of the next note gave 3.36 at -80 deg at 11.7 kHz and 1.68 at -82 deg at 23.4 kHz at ff_hot (2.52 at -84 deg at 6.3 kHz at tt), so with it the direct path from core current to detector carries the loop well above 23 kHz, where these runs do not reach.
- **Three changes of the regulator, tried and not kept.** Each was run and then reverted.
  - The OTA's pair degenerated by 1.6 Mohm per side, with R5 at 3.5 Mohm, to lower the loop's bandwidth. The OTA's DC gain (gm over gout from the model bench's OTA block at tt) fell from 23 to 3.6, because its output conductance of 0.14 uS is set by the clamps' leakage, and 8/8 mirrors in place of 1/1 raised it only to 4.5. The model's regulated XIN moved from 0.411 to 0.428 V at tt and its start-up overshoot rose to 27%.
  - The coupling network as a 100 us high pass (R4 15 Mohm, C1 6.7 pF), so that at the loop's frequencies the follower's gate keeps XIN's mean with its crest. The osc rows were met at every corner from a regenerated state (`make osc-state`), and the model bench's rows at every corner (ff_hot from the previous state) with a model that read the detector's coupling from a gate step (+41, +20 and +61 V/A at once, -66, -68 and -71 V/A below the high pass, at tt, ss_cold and ff_hot) and gave 83, 68 and 125 deg. But XIN's mean follows the core current by about +0.2 V/mA and falls as the amplitude grows, and the slow high pass now hands both to the detector. From a 0.27 V kick at tt the amplitude peaked at 504 mV against 468 mV with the 3.6 us network, and 220 us later the supply still drew 604 uA against 343 uA. The loop_step record (`signoff sim benches/records.toml loop_step`) rose without a turn to 1.61%, 1.77% and 1.62% at tt, ss_cold and ff_hot within 110 us of the step and was still far from its final 1%, while the model gave a first peak of 3.06% at 77.5 us at tt. The model missed that path, and start-up got worse, so the change was not kept.
  - A fast coupling network (R4 100 kohm with a 4 pF MIM bypass from the tap to ground), so that the mean of XIN stays out of the detector across the loop's band. The lag measured open loop had fitted XIN's mean passing the 3.6 us high pass. A detector run at tt on the schematic (core off, XIN driven at 0.4 V through 400 ohm, its mean stepped by 20 mV) confirmed the faster path: the old network passed the step as +9.6 mV of detector output that had decayed to +3.6 mV 5.5 us later, the new one as +5.7 mV decaying with about 1.6 us, about a sixth of the area. The regulated level moved by 0.4 mV. But the loop_step record (`signoff sim benches/records.toml loop_step --corner C`, from the previous recorded state) got worse: at ff_hot the envelope first peaked at 1.89% after 11.5 us and rang with a damping ratio of 0.15 and a period of 24.8 us, at tt 1.35% at 43 us, and at ss_cold it approached without a turn. Cause: the AC-coupled detector reads XIN's crest less its mean, and at a fixed crystal current a rise of core current moves the crest by -0.104 V/mA and the mean by +0.146 V/mA at ff_hot (the probe runs above). Below the coupling corner the detector therefore reads -0.25 V/mA of core current as a fall of amplitude, which is positive feedback around the OTA's proportional path. The 3.6 us network passes the mean above about 44 kHz and cuts that path to the crest's -0.104 V/mA where the loop crosses over, while the fast network keeps the full -0.25 V/mA up to about 300 kHz. So the lag measured open loop is the phase of this path, and a faster high pass makes it worse. A detector that reads the fundamental rather than the crest, or a path that cancels the core-current term, is a new block and is left until the specification is built. The row stays open at its best figure, about 38 deg at ff_hot with the committed network (`model_loop_step`).
- **At code 0 the osc bench found no settled state at any corner.** `make pulling` ran the osc bench at code 0 from the mid-code state. After the 100 us settle and four 50 us extensions the crystal current's envelope still moved at about 2,000 to 3,000 per second, and the osc deck withheld its figure at 4,034 per second (`signoff sim benches/pulling.toml osc_code0 --corner tt`). Each extension restarts from node means and a kick, which disturbs the loop again. The loop's own damping at code 0 has not been measured, and the model's loop margin is computed at code 128 only. The case stays open (`record_pulling`). At code 255 the same run settled and read -71.9 ppm after the trapezoidal shift, against -80.2 ppm small-signal. The same runs at ss_cold and ff_hot (`signoff sim benches/pulling.toml osc_code0 --corner C`) also gave no figure: the envelope moved at 1,852 and -3,138 per second over the osc deck's last 100 cycles, and at ff_hot XIN's mean swung by 140 to 180 mV from one run to the next (0.32, 0.50, 0.36 and 0.50 V). This looks like a slow oscillation of the amplitude loop at code 0 rather than a slow approach. A scratch model with the coupling fitted from the probe runs falls into a slow limit cycle at ff_hot and code 0, but that coupling is not established (the note on open-loop block runs above).

## Records, flow and datasheet

- **The code-step record first failed every run on its frequency band.** Cause: ngspice shortens its steps around each CLK edge, and the share of short steps drifts during a run, so at T/40 the trapezoidal shift taken from the nominal step wandered by more than 100 ppm (about 1,730 to 1,990 ppm). Fix: the measurement sums each step's phase, 2 atan(w h / 2), over the table's own steps and solves for the frequency of the continuous circuit. The block frequencies then scatter by about 0.2 ppm, and the code-128 start reads -34.40 ppm against -34.3 ppm from the osc bench less its shift (`make record-code-steps`, ss_cold). The same drift may move the osc bench's -20.6 ppm shift at T/400 by up to about 15%, which has not been checked; it matters most in the pulling comparison at code 255 (`make pulling`).
- **The start-up record at T/40 would have taken about 2.8 hours a corner.** The kick run's 100 CPU-seconds at T/40 were measured on an idle machine, and with eight runs sharing the cores it took 176 to 211 s. Fix: the record runs at T/25, where growth is about 1.5% off its value at T/200 and no frequency is read, and the deck writes its table every 0.3 ms so that a stopped run keeps most of its record. It then took 88 and 96 CPU-minutes at ff_hot and ss_cold (`make record-startup`).
- **The kick of the model and of the transistors differ.** The 34 uA pulse pair of the kick run reads 7.9 mV at XIN over the first microsecond on transistors, while the model starts from a 10 mV floor, so the model runs about 15 us ahead at ss_cold and 7 us at ff_hot. The start-up record states it and does not correct for it.
- **The plan's rise of well under 0.3 ms from a 10 mV kick holds only at ff_hot.** At ss_cold the growth slows as the amplitude rises, and 90% is reached after 496 us on transistors and 607 us on the model (160 and 128 us at ff_hot).
- **The start-up overshoot is set by the OTA's gain, not by its current limits.** Scratch copies of the tt and ff_hot model parameters were run through `tb/model_startup_trace.sv` from the 10 mV kick, outside the targets. Scaling ota_isource alone by 2 to 8 changed nothing (16.6% at tt, 29.5% at ff_hot), because the OTA never reaches its current limit on the way up: at 5.3 uS it gives about 0.5 uA for 0.1 V of error against 0.82 uA of limit. Scaling gm with both limits by 2 gave 10.7% and 18.3%, and by 4 gave 6.5% and 10.8%. A linear rise of gm also raises the loop's crossover by the same factor where the built loop has least margin, so the repair has to add current only at large error, for example a second pair with a built-in offset, and the model needs the same shape. It is not built yet (`startup_overshoot`).
- **A boost that adds OTA current only at large error, tried on a scratch netlist.** A comparator pair (lvt pfets on VPK and VRF, tail of two 0.8% units of the PB mirror, nfet mirror load) switches a sink of eight IBR units out of P1, so the OTA's pull-up mirror charges VOTA several times faster while the detector error is above the comparator's built-in offset. The runs used a copy of the regulator netlist outside the repository and a 450 us copy of the start-up record at T/25 (`signoff sim` on a scratch configuration, about 27 CPU-minutes a corner). With a 3:1 width ratio in the pair the threshold lay near the peak error, the comparator output never rose above 0.07 V and nothing changed (29.6% at ff_hot, 15.3% at tt, overshoot against the level at 450 us). With 1.5:1 the overshoot fell to 19.8% at ff_hot and 9.4% at tt, with the peak at 0.469 V and 0.445 V. But at tt the comparator output still sat at 0.29 to 0.43 V at 440 us, close to the switch's threshold, so the boost would leak into the steady loop and move its set point. A sink large enough to hold ff_hot under 10% and a threshold with margin at every corner and seed are still to be found, and the model needs the same boost before the change can be kept. Nothing of this is in the product yet.
