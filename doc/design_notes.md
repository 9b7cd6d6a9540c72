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

## Squarer and capacitor bank

- **Output-to-input transmission-gate feedback moved the duty cycle far from 50%.** Cause: the long pfet's threshold is about 1.0 V against the nfet's 0.65 V, so the gate conducts 0.23 to 0.5 times as well with the output high as with it low. Fix: the input is biased from a shorted replica of the first stage, which sits at that stage's own threshold at every supply and corner.
- **A transmission gate from the replica to the input rectified the 0.4 V swing.** The input sat 120 to 200 mV above the replica, giving 38% duty at tt and 32% at ss_cold. Fix: a 1.3 Mohm res_xhigh_po, which is linear.
- **Duty sigma of 1.9% over 16 samples with a first stage of 1/2 um at L = 0.15.** Fix: 2/4 um at L = 0.3, which gives a sigma of 0.5% and cuts the tt current from 32 to 12 uA.
- **Off nodes at VDD overstress the switches.** At 1.98 V and 0.4 V peak an off node biased at VDD swings to 2.4 V, so its 1.8 V switch sees 2.4 V from drain to gate every cycle. Fix: each off node is clamped by an nfet to a level VB near 0.6 V, so every node stays between ground and VDD. The stress bench reads 1.07 V at ff_hot (`signoff sim ... stress --corner ff_hot`).
- **A 20 Mohm res_xhigh_po pull on each off node made the LSB step 30 fF instead of 70 fF, with a gap at each carry.** Cause: its lumped parasitic put about 45 fF on each off node. Fix: the nfet clamp to VB, which gives a 69 to 77 fF step at every carry and 112 Mohm of loss at code 0.
- **The clamp level VB was 0.81 V and moved 0.19 V with code when made by a 0.42 um nfet diode.** Fix: a 4/4 um diode, which gives 0.63 V, moving 0.035 V with code.

## Benches

- **Steady-current search read node voltages instead of its own values.** The first trim deck kept its search state in vectors named `atest` and `supply`, which are also node names. After each `ac` the analysis plot answered first, so the gate voltage read back as the node's AC value and the scan never moved. Cause: ngspice looks a name up in the current plot before the constants plot. Fix: the search vectors have names that no node has.
- **Search vectors vanished after the first analysis.** A vector made with `let` after an analysis belongs to that analysis's plot and is gone at the next `ac`. Fix: every vector of the search is made before the first `op`, in the constants plot.
- **The osc run spent its first 10 us with the steal device on its upper clamp.** Cause: the kick that sets the crystal to its steady amplitude was one pulse of charge across Cm, which also leaves that charge on the pin capacitance, a DC step of about 0.9 V between the pins. The peak detector caught the first crests and held the loop off for 8 us. Fix: half the charge is given back, reversed, half a cycle later, which adds to the ring and leaves no net charge. With the state regenerated by `make osc-state`, `make check` reads envelope rates of -99 to -139 per second and 0.411 to 0.417 V at XIN over the three corners.
- **The pushing deck printed -2e9 ppm when it was given no cases.** Cause: the search's result flag started true and nothing cleared it when the case list was missing, so the deck printed the spread of its initial bounds. Found by the known-answer test of the search. Fix: the flag is cleared unless at least one case ran.
- **XIN amplitude read low while the crystal current grew.** Cause: the first osc measurement took each XIN peak against the mean of the whole record, and XIN's mean falls for tens of microseconds through the feedback resistor. Fix: the amplitude is half the peak-to-peak swing within each cycle, and a test with a drifting mean covers it.
