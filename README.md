# dectrimxtal

dectrimxtal is a 16 MHz Pierce crystal oscillator hard macro for SKY130 microcontrollers in automotive and industrial parts. An NMOS transconductor drives the crystal between XIN and XOUT. Its start-up current comes from a constant-gm bias whose res_xhigh_po resistor makes the start-up gm track 1/R over process and temperature. A peak detector and an OTA then steal bias current until the XIN amplitude is a third of VREF. Binary-weighted MIM arrays on both pins trim the frequency by a load code, and an AC-coupled self-biased squarer delivers CLK.

```
                VDD
                 |
       EN ---> bias (constant gm, res_xhigh_po) ----------+ IBR
                 | IBC  (start-up current I_B)            v
                 |<------------- steal ------------- regulator <--- VREF
                 v                                   (peak detector, OTA,
   XIN o----+-- gm core (N nfet units, pfet load) --+   clamps, TEST/ATEST)
            |        Rfb (XOUT to XIN)              |         ^
         capbank                                 capbank      | XIN
        CODE[7:0]                                CODE[7:0]    |
            |                                       |     squarer ---> CLK
           VSS   crystal (Lm Cm Rm, C0) between XIN and XOUT
```

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| XIN | analog | 0 to VDD | crystal, gate of the core |
| XOUT | analog | 0 to VDD | crystal, drain of the core |
| EN | digital input | VDD levels | high runs the oscillator; low turns every current off and holds CLK low |
| VREF | analog input | 1.20 V | bandgap reference; the regulated XIN amplitude is VREF/3 |
| CODE[7:0] | digital input | VDD levels | load code; 0 is the least capacitance and the highest frequency |
| TEST | digital input | VDD levels | high opens the amplitude loop so that ATEST sets the core current; low in use |
| ATEST | analog input | 0 to VDD | steal-device gate while TEST is high |
| CLK | digital output | VDD levels | oscillator clock, rated for a sky130_fd_sc_hd__clkbuf_4 input |

## Results

Every figure below comes from `make check`, which runs `signoff run signoff/dectrimxtal.toml` on the schematics (no layout is drawn yet) at tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 125 C, resistors and MIM low), with 16 fixed mismatch seeds at tt where a row asks for them. The verdict of that run is SIGNOFF OPEN: every transistor row is met, and the rows of the model, the trim logic and its flow are unmet because those parts are not built yet.

| Row | Limit | tt | Worst | Corner of worst | Status |
|---|---|---|---|---|---|
| oscillation_typ: CLK frequency error, 500 cycles, mid code | at most 100 ppm | 33.6 ppm | 33.6 ppm | tt | met |
| oscillation: the same at every corner | at most 100 ppm | 33.6 ppm | 54.1 ppm | ss_cold | met |
| supply_current: steady oscillation, 80 ohm, mid code | at most 0.6 mA | 0.260 mA | 0.260 mA | tt | met |
| negres: Rn at code 255, start-up current | at least 400 ohm | 676 ohm | 425 ohm | ss_cold | met |
| negres_mismatch | at least 400 ohm | | 571 ohm | tt, seed 1 | met |
| duty: CLK duty cycle | 45 to 55% | 49.9% | 49.2% | ss_cold | met |
| duty_mismatch | 45 to 55% | | 49.1 to 51.1% | tt, seeds 1 to 16 | met |
| trim_down: pull at code 255 | at least 50 ppm | 78.3 ppm | 57.4 ppm | ff_hot | met |
| trim_up: pull at code 0 | at least 50 ppm | 98.3 ppm | 76.1 ppm | ss_cold | met |
| pushing: 1.62 to 1.98 V, mid code | at most 2 ppm | 0.03 ppm | 0.15 ppm | ss_cold | met |
| ota_stability: OTA phase margin | at least 60 deg | 90.5 deg | 90.5 deg | tt | met |
| bias_startup: supply ramps and EN toggle | at most 10 us | 0.07 us | 0.14 us | ss_cold | met |
| regulated_amplitude: XIN amplitude in the osc run | 0.30 to 0.50 V | 0.414 V | 0.411 to 0.417 V | every corner | met |
| switch_stress: capacitor-bank switch voltage | at most 1.98 V | 1.02 V | 1.07 V | ff_hot | met |
| steal_headroom: core current left at the upper clamp | at most 0.5% | 0.0003% | 0.03% | ff_hot | met |
| steal_headroom_mismatch | at most 0.5% | | 0.0005% | tt, seed 15 | met |
| trim_residual, startup, amplitude_loop, model_agreement | see `signoff/dectrimxtal.limits.toml` | | | | unmet: the model is not built yet |
| logic_bench, logic_checks, logic_reset | | | | | unmet: the trim logic is not built yet |
| flow_setup, flow_hold, flow_route | | | | | unmet: the trim logic's flow is not built yet |

Notes on these figures:

- The frequency error is a magnitude and includes the -20.6 ppm that the trapezoidal rule at a step of T/400 puts on every resonance. The osc bench prints it only if the crystal-current envelope over the last 400 cycles decays slower than Rm/(4 Lm) = 1,420 per second, and, over the last 100 cycles, XIN is within 25% of VREF/3 and the envelope moves less than 300 per second. It starts from the regulated state that `make osc-state` records (`benches/osc_state.spice`).
- ngspice keeps res_xhigh_po at its 25 C value. The negres bench scales the bias resistor by the kit's body coefficient at the run's temperature (1.18 at ss_cold, 0.80 at ff_hot), so its Rn is the one the real resistor gives. The other benches run the resistor uncorrected. Without that scaling ss_cold reads 481 ohm, short of the 500 ohm that the design aimed for in simulation, so the margin over the 400 ohm row at ss_cold is 6% with the coefficient applied.
- Trim and pushing are taken from the small-signal impedance between the pins at the steady core current, where -Re Zc at that code is 80 ohm. TEST and ATEST set that current.
- The last three project rows (amplitude, switch stress, steal headroom) come from a second review of the plan and are the project's own.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures, each of which stands in `signoff/pending` with its reason.

The tools (ngspice, xschem, signoff) and the kit come with the design machines. On a fresh machine, the typical run of the whole oscillator, 500 cycles at tt, printing its figures:

```
python3 -m pip install numpy && make typ
```

The tests, from the schematics through the project's own tests to `signoff run` on every configuration in `signoff/`:

```
python3 -m pip install numpy pytest && make check
```

CI runs `.ci/run`, which installs what it uses, runs that same `make check` and prints `signoff/pending`. From a clean clone with an empty HOME on an 8-core machine, `.ci/run` took 5 minutes 25 seconds, of which `make check` took 324 s.

Longer records are make targets whose results are committed. `make osc-state` reruns 4,000 cycles at each corner and rewrites the osc bench's initial conditions. It took about 20 minutes here, the three corners in parallel, and must be rerun after any change that moves the regulated state.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics: bias, gm, regulator, squarer, capbank |
| spice/ | the levels above (core, dectrimxtal) with their estimated wire loads |
| benches/ | one ngspice deck per bench, the bench crystal and the osc measurement |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | tests of the project's own measurement code and their cases |
