# Load-code steps on transistors

The trim logic changes CODE[7:0] while the oscillator runs and then waits 2^12 reference periods (4.096 ms at 1 MHz) before it counts CLK. The envelope model holds CLK off for its dead time (`clk_gap`, 2.41 ns at tt from the squarer block run) after every code change and moves its frequency to the new code at once. We stepped the code on the whole macro on transistors to see how long CLK, the amplitude and the frequency really take.

## Runs

The circuit is the osc bench's: extracted bias and gm, schematic regulator, squarer and arrays, the 80 ohm bench crystal and a clkbuf_4 load, started from the recorded regulated state at code 128 (`benches/osc_state.spice`). Each CODE pin is driven by its own source through 1 kohm, as in the harness, with an edge of 2 ns. The body is `benches/record_code_step.spice`, and each run has a small deck that sets its codes and times, because a bench entry cannot override a deck's parameters.

```
make record-code-steps
signoff sim benches/records.toml record_code_step_0_128 --corner ss_cold -j 1
signoff sim benches/records.toml record_code_step_128_64 --corner ss_cold -j 1
signoff sim benches/records.toml record_code_step_0_64 --corner ss_cold -j 1
```

| Run | Start | Step at | Step to | Length | CPU time |
|---|---|---|---|---|---|
| 0 to 128 | code-128 state with code 0 | 300 us | 128 | 1,000 us | 82.6 min |
| 128 to 64 | code-128 state | 20 us | 64 | 1,000 us | 81.3 min |
| 0 to 64 | code-128 state with code 0 | 300 us | 64 | 1,000 us | 81.9 min |

All three ran at ss_cold (ss, 1.62 V, -40 C, resistors and MIM high), in parallel, each on one core. No settled state at code 0 is recorded (the osc bench found none), so the runs from code 0 start from the code-128 state with the pins at code 0 and wait 300 us. That is not a settled code-0 state. The core is off for about 165 us of the wait while the crystal decays from 0.65 V at XIN, and at the step XIN is back at 0.416 V but the supply current and the frequency still move (78 ppm at the step, after a peak of 85 ppm). The 0 to 64 run is the approach to code 64 from below, and shares its first 300 us with the 0 to 128 run.

The step is T/40 (1.56 ns), because the runs measure envelopes and frequency differences, and 1 ms at T/400 would take about 14 hours of one core. At T/40 the trapezoidal rule reads every resonance about 2,050 ppm low. ngspice shortens its steps around each CLK edge, and the share of short steps drifts, so a shift taken from the nominal step wanders by over 100 ppm within a run. The measurement therefore sums each step's phase, 2 atan(w h / 2), over the table's own steps and solves for the frequency of the continuous circuit. The corrected block frequencies scatter by about 0.2 ppm, and the code-128 start reads -34.40 ppm against -34.3 ppm from the osc bench at T/400 less its 20.6 ppm shift. Frequencies of the two code-64 runs, made at the same step, cancel any remaining error.

## Results

`benches/record_code_step_measure.py` reads each run's table. The frequency is the crystal current's, over blocks of 64 cycles (4 us), and the amplitude is XIN's half swing over blocks of 16 cycles. A recovery time runs from the step to the end of the last block outside its band (2% of the final XIN amplitude, 1 ppm of the final frequency), and the band must hold over the last 100 us. The final values are taken over the last 20 us (amplitude, supply) and the last 640 cycles (frequency). The core counts as off while the supply current lies below 10% of the way from the run's lowest 16-cycle block (0.069 mA, the macro with the core off) to its final value.

| Figure | 0 to 128 | 128 to 64 | 0 to 64 |
|---|---|---|---|
| Longest CLK interval after the step (ns) | 65.35 | 64.13 | 64.14 |
| CLK period (ns) | 62.33 | 62.62 | 62.58 |
| Missing CLK cycles | 0 | 0 | 0 |
| XIN amplitude before the step (V) | 0.416 | 0.417 | 0.416 |
| XIN extreme after the step (V) | 0.269 at 14 us | 0.515 at 2 us | 0.335 at 2 us |
| Final XIN amplitude (V) | 0.417 | 0.418 | 0.418 |
| Amplitude recovery to 2% (us) | 302 | 177 | 166 |
| Core off after the step (us) | 0 | 60 | 0 |
| Frequency before the step (ppm) | 78.28 | -34.40 | 78.28 |
| Final frequency (ppm) | -34.29 | 10.442 | 10.442 |
| Frequency beyond its final value (ppm) | 39.1 at 2 us | 2.2 at 150 us | 2.4 at 142 us |
| Frequency recovery to 1 ppm (us) | 352 | 212 | 208 |
| Final supply current (mA) | 0.306 | 0.236 | 0.236 |

Frequencies are against f_rated (16.024278 MHz), less the trapezoidal shift. CLK edges at T/40 carry about 0.6 ns of numerical jitter from the shortened steps, so the longest interval is known to about one step. The runs' small tables are `doc/records/code_step_0_128.csv`, `code_step_128_64.csv` and `code_step_0_64.csv` (blocks of 64 cycles, time from the step), drawn in `doc/code_steps.png` by `doc/plots/code_steps_plot.py`.

![Amplitude and frequency after each step](../code_steps.png)

- No CLK cycle is lost. The longest interval after the step is 1.5 to 3.0 ns over the period, an edge shift of one or two steps, as the squarer block run found (2.4 ns at tt).
- The step to a lower code (128 to 64) leaves XIN 23% high, the core is off for 60 us while the crystal decays, and the loop then recovers with an undershoot of 5%. The step to a higher code (0 to 128) drops XIN by 35% and overshoots by 8% before it settles.
- Code 64 reads 10.4423 ppm from above and 10.4415 ppm from below, so the arrays' off nodes reach the same level from either side within 0.001 ppm.

## Wait of the trim logic and the model's dead time

- The 2^12 wait is long enough at ss_cold for these steps. The slowest frequency recovery, 352 us from 0 to 128, is under a tenth of the 4.096 ms. The slowest amplitude recovery is 302 us.
- A step to code 0 was not recorded from a settled state. The 300 us at code 0 that precede two of the runs did not settle, and the osc bench at code 0 found no settled state either, so whether the frequency at code 0 is within 1 ppm 4.096 ms after a step is still open.
- The model's dead time is long enough for CLK. It stops CLK for 2.41 ns (tt), and the transistors lose no cycle and shift an edge by at most 3.0 ns at ss_cold, within the resolution of these runs. The model does not hold the 200 to 350 us of frequency settling, which moves the frequency by up to 40 ppm beyond its final value. The logic counts only after its 4.096 ms wait, so the trim residual does not depend on it, but a model figure taken within about 0.4 ms of a code change would be optimistic.
- Only ss_cold was run. tt and ff_hot, a step to code 0 and a step by one LSB remain to be recorded.
