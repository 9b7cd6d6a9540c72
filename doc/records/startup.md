# Start-up record

The whole macro is started on transistors from a kick at code 255 with the 80 ohm bench crystal, at ss_cold and ff_hot, and run until the XIN amplitude has settled within 2% of its final value. Bias and gm are the extracted netlists, and the regulator, squarer and load arrays are schematics, as in every bench of the records configuration. The real-number model is run beside it from the same kick at the same corner, with the parameters that the model_params bench makes there.

## Running it

```
make record-startup
```

The target runs `signoff sim benches/records.toml record_startup --corner C -j 1 --out build/signoff/startup.C` at both corners in parallel, runs `tb/model_startup_trace.sv` on `build/model/params_C.txt`, copies each corner's CSV here (`startup_ss_cold.csv`, `startup_ff_hot.csv`) and draws `doc/startup_envelope.png` with `doc/plots/startup_plot.py`. The figures below come from those two signoff runs and the two model runs, made one by one with the same commands. The target has not been run as a whole.

- The deck (`benches/record_startup.sp`) kicks the motional arm to 34 uA with the osc harness's pulse pair, the charge that the model's kick run uses. On transistors this reads 7.9 mV at XIN over the first microsecond, while the model starts from a 10 mV floor, which puts the model about 15 us ahead at ss_cold and 7 us at ff_hot.
- The step is T/25 (2.496 ns). The record reads the envelope and the supply current, and at T/25 the growth after the kick is about 1.5% off its value at T/200. The trapezoidal rule shifts every resonance by about -330 ppm at this step, so no frequency is printed.
- The run lasts 1.5 ms and writes its table so far every 0.3 ms.
- The model's time origin is EN rising with the 10 mV floor. The transistor run starts from the operating point with EN high, so its origin is the kick.

`benches/record_startup_measure.py` takes the amplitude of the crystal current and of XIN in each cycle (half the swing between upward zero crossings of the crystal current) and averages 16 cycles into each envelope point. The final level is the mean over the last 100 us. The start-up time runs from the kick to 90% of the final XIN amplitude. The settle time is the last exit from the 2% band, both around the final level and around the level that the last 200 us approach when fitted with a decay at Rm/(2 Lm), the fastest the envelope can fall. A run whose envelope leaves the band within its last 100 us, or whose fitted level is more than 2% from the final one, fails without a settle figure. The crystal drive is 0.5 Rm Im^2. The supply current is averaged over the first 20 us and over the last 100 us.

## Results

| Figure | ss_cold, transistors | ss_cold, model | ff_hot, transistors | ff_hot, model |
|---|---|---|---|---|
| startup_us, kick to 90% of final | 495.9 | 606.9 | 160.3 | 127.8 |
| peak_xin_v | 0.426 | 0.427 | 0.502 | 0.518 |
| final_xin_v | 0.413 | 0.405 | 0.392 | 0.400 |
| overshoot_pct, of the final amplitude | 3.2 | 5.5 | 28.1 | 29.5 |
| settle_us, to within 2% | 819.6 | 1017.7 | 375.0 | 351.5 |
| peak_drive_uw | 127.8 | 126.0 | 114.3 | 124.0 |
| final_drive_uw | 120.1 | 113.3 | 72.5 | 73.9 |
| supply_startup_ma, first 20 us | 0.593 | | 2.582 | |
| supply_final_ma, last 100 us | 0.475 | | 0.640 | |

Both corners settled within the 1.5 ms, and neither needed an extension. The model has no supply current.

At ff_hot the XIN amplitude peaks at 219 us, falls to 0.362 V (7.5% below its final value) at 331 us and is within 2% from 375 us. While the amplitude is above its set point the regulator steals most of the core current, and the supply falls from 2.58 mA to about 0.35 mA. On the way back it rises to 0.76 mA at 363 us before it settles at 0.64 mA. The model follows the same path about 50 us earlier (peak at 170 us, low of 0.372 V at 302 us). At ss_cold the transistors rise faster than the model (496 against 607 us) and settle 0.2 ms sooner. The model's approach to its final level is slower there, with a shallow low of 0.402 V at 1.21 ms.

## Overshoot against the regulated amplitude

- ss_cold: 3.2% on transistors and 5.5% on the model, below 10% of the regulated amplitude.
- ff_hot: 28.1% on transistors (0.502 V against 0.392 V) and 29.5% on the model, above 10% of the regulated amplitude.

The regulator is not changed by this record.

## Run time

| Run | CPU time |
|---|---|
| record_startup at ss_cold (ngspice analysis) | 5,768 s (96 minutes) |
| record_startup at ff_hot (ngspice analysis) | 5,272 s (88 minutes) |
| model trace at ss_cold (Icarus) | 1.6 s |
| model trace at ff_hot (Icarus) | 0.6 s |

The two transistor runs shared the machine with other simulations. The model parameters took about 6 CPU-minutes at each corner (`signoff sim benches/records.toml model_params --corner C -j 1`, the bench that `make model-params` runs).

![XIN amplitude and supply current after the kick](../startup_envelope.png)

The figure is drawn by `doc/plots/startup_plot.py` from `make record-startup` at ss_cold and ff_hot.
