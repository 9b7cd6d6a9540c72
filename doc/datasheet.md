# dectrimxtal datasheet

dectrimxtal is a 16 MHz Pierce crystal oscillator hard macro for SKY130 microcontrollers on a 1.8 V supply. An NMOS transconductor with a pfet_01v8 current-source load drives the crystal between XIN and XOUT. Its start-up current comes from a constant-gm bias, so the start-up gm tracks 1/R of a res_xhigh_po resistor over process and temperature. Once the crystal rings, a source-follower peak detector and an OTA steal bias current until the XIN amplitude is VREF/3. Binary-weighted MIM arrays on both pins set the load capacitance from an 8-bit code, and an AC-coupled self-biased squarer delivers CLK. A separate trim logic block counts CLK against a 1 MHz tester clock and finds the code that a tester fuses.

The oscillator starts because the core's negative resistance at start-up current is at least 520 ohm at every corner with the load code at its maximum, more than six times the crystal's 80 ohm. The amplitude then settles because the regulator lowers the core current until the core's negative resistance equals the crystal's loss, except at ff_hot and low codes, where it keeps cycling (Amplitude loop). CLK is valid once XIN has reached its regulated amplitude; the first edges after EN rises come from a growing signal and must not be counted.

Every figure below names its run and whether it comes from the model, from schematics or from the extracted core (bias and gm drawn and extracted with capacitance, regulator, squarer and arrays as schematics). The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 125 C, resistors and MIM low).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| XIN | analog | 0 to VDD | crystal, gate of the core |
| XOUT | analog | 0 to VDD | crystal, drain of the core |
| EN | input | VDD levels | high runs the oscillator; low turns every current off and holds CLK low |
| VREF | analog input | 1.20 V | reference from a bandgap; the regulated XIN amplitude is VREF/3. It must be at 1.20 V whenever EN is high: without it the regulator takes the start-up current and the oscillator may not start |
| CODE[7:0] | input | VDD levels | load code; 0 is the least capacitance and the highest frequency |
| TEST | input | VDD levels | high opens the amplitude loop so that ATEST sets the core current; tie low in use |
| ATEST | analog input | 0 to VDD | steal-device gate while TEST is high |
| CLK | output | VDD levels | clock, rated for one sky130_fd_sc_hd__clkbuf_4 input and 10 fF of wire |

The trim logic (dectrimxtal_trim) is synthesised separately and sits beside the macro.

| Port | Direction | Clock | Function |
|---|---|---|---|
| clk_xtal | input | | the macro's CLK |
| clk_ref | input | | tester reference, 1 MHz |
| rst_n | input | asynchronous | low resets the search |
| start | input | clk_ref | a pulse starts a search |
| code[7:0] | output | clk_ref | load code for the macro, and the result for fusing |
| done | output | clk_ref | high once code holds the result |
| out_of_range | output | clk_ref | high when the target lies beyond code 0 or 255 and the code has saturated |

## Bench crystal and conditions

Every figure assumes the bench crystal: Lm 14.1 mH, Cm 7 fF, Rm 80 ohm (up to), C0 3 pF, and 2 pF from each pin to ground with 0.2 pF between the pins for the package. Its series resonance is 16.019965 MHz and its frequency at the rated 10 pF load is 16.024278 MHz (f_rated), 269 ppm above. The pins carry an estimated 20 fF of wire each. VREF is 1.20 V through 10 kohm, and CODE, EN and TEST are driven through 1 kohm. Unless a row says otherwise, the code is 128 and Rm is 80 ohm.

## Electrical characteristics

| Parameter | Conditions | ss_cold | tt | ff_hot | Unit | Run | Source |
|---|---|---|---|---|---|---|---|
| Negative resistance at start-up | code 255, start-up current | 520 | 780 | 982 | ohm | `make check`, negres | extracted core |
| Supply current at start-up | code 255, before the loop acts | 0.59 | 1.13 | 2.57 | mA | `make check`, negres | extracted core |
| Supply current, steady | code 128, 80 ohm | 0.302 | 0.343 | 0.520 | mA | `make check`, osc | extracted core |
| Supply current, EN low | transient, 30 to 40 us after power-up | 5.6 | 1.6 | 768 | nA | `signoff sim benches/records.toml powerdown` | schematic arrays, extracted core |
| XIN amplitude, regulated | last 100 of 500 cycles | 0.418 | 0.409 | 0.395 | V | `make check`, osc | extracted core |
| Crystal drive, steady | code 128, transient | 69.7 | 55.9 | 43.7 | uW | `make check`, osc | extracted core |
| Crystal drive, steady | code 128 | 67.5 | 56.0 | 44.8 | uW | `make check`, model | model |
| Crystal drive, steady | code 255 | 113.3 | 94.4 | 73.9 | uW | `make check`, model | model |
| Crystal drive, peak of start-up | code 255 | 126.0 | 128.3 | 124.0 | uW | `make check`, model | model |
| Frequency at code 128, less f_rated | transient, after its -20.6 ppm trapezoidal shift is removed | -34.3 | -13.6 | +5.5 | ppm | `make check`, osc | extracted core |
| Frequency at code 255, less f_rated | small-signal at the steady core current | -98.1 | -80.2 | -59.7 | ppm | `make model-params` | extracted core, small-signal |
| Frequency at code 0, less f_rated | small-signal at the steady core current, which the loop does not settle to at ff_hot (Amplitude loop) | +67.9 | +89.3 | +112.6 | ppm | `make model-params` | extracted core, small-signal |
| Pushing, 1.62 to 1.98 V | code 128, small-signal | 0.08 | 0.05 | 0.09 | ppm | `make check`, pushing | extracted core |
| CLK duty cycle | nominal amplitude | 49.2 | 49.9 | 49.9 | % | `make datasheet-runs`, duty | schematic squarer |
| CLK duty cycle, 16 seeds | nominal amplitude | 48.5 to 50.0 | 49.1 to 50.7 | 49.1 to 50.6 | % | `make datasheet-runs`, duty_mismatch_corners | schematic squarer |
| CLK jitter, estimate | rms, first stage at its switching point | 12.9 | 5.0 | 6.4 | ps | `signoff sim benches/records.toml jitter` | schematic squarer |
| Start-up, 1 uV to 90% | code 255, 80 ohm | 1.24 | 0.62 | 0.42 | ms | `make check`, model | model |
| Start-up overshoot | of the regulated amplitude | 5.5 | 16.6 | 29.5 | % | `make check`, model | model |
| Start-up from a 10 mV kick to 90% | code 255, 80 ohm | 496 | not run | 160 | us | `make record-startup` | extracted core |
| Start-up overshoot | code 255, from a 10 mV kick | 3.2 | not run | 28.1 | % | `make record-startup` | extracted core |
| Amplitude within 2%, from a 10 mV kick | code 255 | 820 | not run | 375 | us | `make record-startup` | extracted core |
| Supply current, steady | code 255 | 0.475 | not run | 0.640 | mA | `make record-startup` | extracted core |
| Amplitude settling, within 2% | from 1 uV | 1.65 | 0.80 | 0.64 | ms | `make check`, model | model |
| Bias start-up | supply ramps and EN toggle | 2.02 | 0.90 | 0.54 | us | `make check`, bias_start | extracted core |
| Back to start-up current after EN | EN low then high | 2.01 | 0.89 | 0.54 | us | `make check`, en_reset | extracted core |
| Residual after trim | crystals at -40, 0 and +40 ppm | 0.37 | 0.59 | 0.43 | ppm | `make check`, model | model with the trim logic |

The jitter is an estimate and nothing more. ngspice has no periodic noise analysis and its devices are silent in a transient, so the squarer's first stage is linearised at its own switching point, which XIN passes at every edge, and the total output noise from 1 kHz to 20 GHz is divided by the stage's slope there (its gain at 16 MHz times the slope of a 0.40 V sine). The 400 ohm source that stands for the pin is counted as a noise source. At ss_cold the first stage runs at 0.24 uA against 9.8 uA at tt, so its gain at 16 MHz falls from 49 to 15.6 and the estimate doubles. The crystal's and the core's own noise are left out.

The start-up record was run at ss_cold and ff_hot only. At ff_hot the amplitude peaks at 0.502 V, 28% above its regulated 0.392 V, while the regulator steals most of the core current and the supply falls from 2.58 mA to about 0.35 mA, then settles at 0.64 mA. The model beside it gives 29.5%. The step of that record is T/25, which shifts every resonance by about -330 ppm, so it gives no frequency.

The power-down current rises to 768 nA at ff_hot, where device leakage at 125 C dominates. The current has not been broken down by device, and the 5.6 nA at ss_cold, above the 1.6 nA at tt, has not been traced. With EN low CLK stays below 1 mV at every corner in the same run.

## Amplitude loop

The loop's phase margin on the linearised envelope model at code 128 is 64.1, 66.2 and 68.9 deg at ss_cold, tt and ff_hot (`make check`, model). The built loop has less. Its gain measured open loop at the steal gate on the extracted core at code 128 crosses 1 with about 68, 57 and 38 deg at the same corners, because the AC-coupled detector reads a rise of core current as a fall of amplitude. At code 128 the loop settles at every corner: its answer to a 1% step of VREF turns once at tt and ff_hot (first peak 1.23% at 49 us and 1.50% at 17 us) and approaches without a turn at ss_cold (`signoff sim benches/records.toml loop_step`). At ff_hot it fails to settle at low codes: at codes 0 and 32 the XIN amplitude keeps cycling. At code 0 and ff_hot the osc bench of `make pulling` read XIN's mean at 0.32, 0.50, 0.36 and 0.50 V from one run to the next, and the crystal current's envelope still moved at -3,138 per second over its last 100 cycles. The start-up overshoot above 10% at tt and ff_hot is also not yet repaired. These stand open in the project's pending list.

## Trim procedure

The tester drives clk_ref at 1 MHz, releases rst_n and raises start with EN high and the crystal fitted. The logic then searches the code from the MSB down. After start and after every code change it waits 2^12 reference periods (4.1 ms) for the oscillator to settle, then counts clk_xtal over 2^15 reference periods for bits 7 to 1 and over 2^17 for bit 0, and keeps a bit while the count stays at or above the target. The target is computed from f_rated and the reference frequency (2,100,334 counts over 2^17 periods). The search ends by remeasuring the final code plus one and keeping whichever of the two counts lies nearer the target, and done rises. A crystal beyond the range saturates the code at 0 or 255 and raises out_of_range.

| Step | Reference periods | Time at 1 MHz |
|---|---|---|
| wait after start or a code change | 4,096 | 4.1 ms |
| count, bits 7 to 1 | 32,768 | 32.8 ms each |
| count, bit 0 and the neighbour | 131,072 | 131.1 ms each |
| whole search | | 528.4 ms (393 ms when it ends at code 255) |

The search takes 528.4 ms of test time, more than the 0.4 s aimed at, because a shorter window for the upper bits would put the 3 ppm residual at risk. One count over 2^17 periods is 0.48 ppm. A code change loses no CLK cycle. At ss_cold the frequency is back within 1 ppm of its final value 352 us after a step from 0 to 128 and 212 us after one from 128 to 64, well inside the 4.1 ms wait (`make record-code-steps`, extracted core). A step to code 0 from a settled state has not been recorded. `make trim PPM=+25` chooses codes 132, 99 and 174 at tt, ss_cold and ff_hot and leaves +0.14, +0.39 and +0.10 ppm.

## Curves

Each plot is drawn by the script beside it from a run named in its title.

- Start-up envelope on transistors and on the model: ![start-up](startup_envelope.png) (`doc/plots/startup_plot.py`)
- Pulling against code at the three corners: ![pulling](pulling.png) (`doc/plots/model_curves_plot.py`)
- Rn against core current: ![Rn](rn_core_current.png) (`doc/plots/model_curves_plot.py`)
- Duty cycle over corners and mismatch: ![duty](duty.png) (`doc/plots/duty_plot.py`)
- The drawn core, bias and transconductor: ![bias](layout_bias.png) ![gm](layout_gm.png) (`doc/layout_png.py`)
