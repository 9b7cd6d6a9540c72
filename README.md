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

The figures below come from `make check` (`signoff run signoff/dectrimxtal.toml` and `signoff run signoff/core.toml`) at tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 125 C, resistors and MIM low), with 16 fixed mismatch seeds where a row asks for them. Bias and gm are drawn: every bench simulates their extracted netlist (capacitance only), with the regulator, squarer and arrays as schematics. The verdict is SIGNOFF OPEN: the rows of the model, the trim logic and its flow are unmet because those parts are not built yet, and the ota bench gives no figure at ss_cold on the extracted core (see below). The drawn core alone passes (SIGNOFF PASS for `signoff/core.toml`).

| Row | Limit | tt | Worst | Corner of worst | Netlist | Status |
|---|---|---|---|---|---|---|
| core_negres: drawn core alone, Rn at code 255 | at least 400 ohm | 793 ohm | 529 ohm | ss_cold | extracted | met |
| negres: Rn at code 255, start-up current | at least 400 ohm | 780 ohm | 520 ohm | ss_cold | extracted | met |
| negres_mismatch (16 seeds) | at least 400 ohm | 768 to 792 ohm | 505 ohm | ss_cold | extracted | met |
| duty: CLK duty cycle | 45 to 55% | 49.9% | 49.2% | ss_cold | schematic squarer | met |
| duty_mismatch (16 seeds) | 45 to 55% | 49.1 to 50.7% | 48.5% | ss_cold | schematic squarer | met |
| trim_down: pull at code 255 | at least 50 ppm | 80.2 ppm | 59.7 ppm | ff_hot | extracted core | met |
| trim_up: pull at code 0 | at least 50 ppm | 89.3 ppm | 67.9 ppm | ss_cold | extracted core | met |
| pushing: 1.62 to 1.98 V, mid code | at most 2 ppm | 0.05 ppm | 0.09 ppm | ff_hot | extracted core | met |
| ota_stability: OTA phase margin | at least 60 deg | 87.1 deg | 83.6 deg | ff_hot | schematic regulator | no figure at ss_cold (pending) |
| ota_tail_margin: OTA tail vds less vdsat | at least 0.1 V | 0.67 V | 0.96 V at ff_hot | | schematic regulator | no figure at ss_cold (pending) |
| bias_startup: supply ramps and EN toggle | at most 10 us | 0.90 us | 2.02 us | ss_cold | extracted | met |
| resistor_tc: res_xhigh_po against the kit's coefficient | at most 1% | | 0.007% | ss_cold, -40 C | schematic and extracted | met |
| switch_stress: capacitor-bank switch voltage | at most 1.98 V | 0.88 V | 0.88 V | ff_hot | schematic | met |
| steal_headroom: core current left at the upper clamp | at most 0.5% | 0.0015% | 0.20% | ff_hot | extracted core | met |
| rest_steal: steal current at rest (16 seeds) | at most 2% of I_B | 0.78 to 1.46% | 1.46% | tt | extracted core | met |
| en_reset: EN low then high, back to start-up current | at most 10 us | 0.89 us | 2.01 us | ss_cold | extracted core | met |

The osc rows (oscillation_typ, oscillation, supply_current, regulated_amplitude) are run by the same `make check`; their figures on this revision are in its output and are not copied here, because no whole run of the osc bench on the extracted core finished before this table was written.

Notes on these figures:

- ngspice drops the temperature coefficient of every res_xhigh_po body. `benches/kit_tc.spice`, included by every bench, reads the kit's own coefficients back and sets them on each body, on schematic and extracted netlists alike, and each run prints `res_tc_scale` (1.182 at ss_cold, 0.795 at ff_hot). The restc bench holds this to 1%.
- The start-up supply current of the whole macro printed by negres is 0.59 mA at ss_cold, 1.13 mA at tt and 2.57 mA at ff_hot. The bias draws about 114 uA at tt, which a review found over the plan's current budget (pending `review_bias_current`).
- The extracted core's start-up gm is within 0.3% of the schematic's at every corner (`core_negres` run on both).
- The frequency error is a magnitude and includes the -20.6 ppm that the trapezoidal rule at a step of T/400 puts on every resonance. The osc bench prints it only if the crystal-current envelope over the last 400 cycles decays slower than Rm/(4 Lm) = 1,420 per second, and, over the last 100 cycles, XIN is within 25% of VREF/3 and the envelope moves less than 300 per second. It starts from the regulated state that `make osc-state` records (`benches/osc_state.spice`), regenerated for this revision on the schematic core.
- Trim and pushing are taken from the small-signal impedance between the pins at the steady core current, where -Re Zc at that code is 80 ohm. TEST and ATEST set that current.
- Rows beyond the specification's (amplitude, switch stress, steal headroom, rest steal, EN reset, tail margin, resistor coefficient, and the mismatch rows at every corner) are the project's own.

Crossings run once outside CI with `make crossings` (`benches/crossings.toml`), extracted core: negres reads 682 ohm at ss, 1.62 V, -40 C with typical passives, 955 ohm at ff, 1.62 V, 125 C, 863 ohm at ss with low passives and 740 ohm at ff with high passives, and bias_start settles at each of the four. The ota bench found no regulation point at the first crossing, as at ss_cold, and the run was stopped there, so ota, clamp, duty, stress and trim at the crossings are not recorded (pending `record_crossings`).

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures, each of which stands in `signoff/pending` with its reason.

The tools (ngspice, xschem, Magic, netgen, KLayout, signoff) and the kit come with the design machines. On a fresh machine, the typical run of the whole oscillator, 500 cycles at tt, printing its figures:

```
python3 -m pip install numpy && make typ
```

The tests, from the schematics through the project's own tests to `signoff run` on every configuration in `signoff/`:

```
python3 -m pip install numpy pytest && make check
```

CI runs `.ci/run`, which installs what it uses, runs that same `make check` and prints `signoff/pending`. The last clean run of `.ci/run` on this revision is recorded in the notes of its landing; the earlier revision took 5 minutes 25 seconds on 8 cores. This revision adds the drawn core, the mismatch rows at every corner and two faults, which lengthen the run to roughly 25 minutes on 8 cores with the osc bench as the longest part (about 10 minutes a corner when the machine is loaded), well under the 120 minutes allowed on 2 cores only if the three osc corners and the mismatch seeds share those cores; this has not been timed on a 2-core machine.

`make layout` draws bias and gm with `layout/core.tcl` in Magic and runs `signoff run signoff/core.toml` (DRC, LVS, extraction and the core_negres bench). `make corners` and `make mc` run the osc bench at every corner, and with 16 seeds at every corner, and print a table of frequency error, supply current and XIN amplitude; `make crossings` runs each block's shortest bench at four crossings of process, supply, temperature and passives.

Longer records are make targets whose results are committed. `make osc-state` reruns 4,000 cycles at each corner and rewrites the osc bench's initial conditions. It took about 20 minutes here, the three corners in parallel, and must be rerun after any change that moves the regulated state.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols: bias, gm, regulator, squarer, capbank, and the macro's symbol |
| spice/ | the levels above (core, dectrimxtal); dectrimxtal carries its estimated wire loads |
| layout/ | the Magic script that draws bias and gm |
| benches/ | one ngspice deck per bench, the bench crystal and the osc measurement |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes and the layout pictures with their generator |
| tests/ | tests of the project's own measurement code, their cases and the planted faults |
