# dectrimxtal

dectrimxtal is a 16 MHz Pierce crystal oscillator hard macro for SKY130 microcontrollers in automotive and industrial parts. An NMOS transconductor drives the crystal between XIN and XOUT. Its start-up current comes from a constant-gm bias whose res_xhigh_po resistor makes the start-up gm track 1/R over process and temperature. A peak detector and an OTA then steal bias current until the XIN amplitude is a third of VREF. Binary-weighted MIM arrays on both pins trim the frequency by a load code, and an AC-coupled self-biased squarer delivers CLK.

The datasheet (`doc/datasheet.md`) gives the electrical characteristics over the corners, the trim procedure and the main curves.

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
| VREF | analog input | 1.20 V | bandgap reference; the regulated XIN amplitude is VREF/3. It must be at 1.20 V whenever EN is high: without it the regulator takes the start-up current and the oscillator may not start |
| CODE[7:0] | digital input | VDD levels | load code; 0 is the least capacitance and the highest frequency |
| TEST | digital input | VDD levels | high opens the amplitude loop so that ATEST sets the core current; low in use |
| ATEST | analog input | 0 to VDD | steal-device gate while TEST is high |
| CLK | digital output | VDD levels | oscillator clock, rated for a sky130_fd_sc_hd__clkbuf_4 input |

## Results

The figures below come from `make check` (`signoff run signoff/dectrimxtal.toml` and `signoff run signoff/core.toml`) at tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 125 C, resistors and MIM low), with 16 fixed mismatch seeds where a row asks for them. Bias and gm are drawn: every bench simulates their extracted netlist (capacitance only), with the regulator, squarer and arrays as schematics. Both configurations sign off: SIGNOFF PASS for `signoff/dectrimxtal.toml` (32 of 32 rows and 3 of 3 faults) and for `signoff/core.toml`. The figures are those of the clean CI run of ca0e947, which gave the same figures as the earlier runs of b0bb3b4 and 6091287 wherever a row was held in both. Three of the project's own items stay open in `signoff/pending`, beside the 32 kHz mode and the crystal-fail detector: the pulling record at code 0, the built amplitude loop's margin at ff_hot (unmet after three attempts) and the start-up overshoot at ff_hot.

| Row | Limit | tt | Worst | Corner of worst | Netlist | Status |
|---|---|---|---|---|---|---|
| oscillation_typ: frequency error, 500 cycles | at most 100 ppm | 34.2 ppm | | | extracted core | met |
| oscillation: frequency error at every corner | at most 100 ppm | 34.2 ppm | 54.9 ppm | ss_cold | extracted core | met |
| supply_current: steady, mid code, 80 ohm | at most 0.6 mA | 0.343 mA | | | extracted core | met |
| regulated_amplitude: XIN over the last 100 cycles | 0.30 to 0.50 V | 0.409 V | 0.395 to 0.418 V | | extracted core | met |
| core_negres: drawn core alone, Rn at code 255 | at least 400 ohm | 793 ohm | 529 ohm | ss_cold | extracted | met |
| negres: Rn at code 255, start-up current | at least 400 ohm | 780 ohm | 520 ohm | ss_cold | extracted | met |
| negres_mismatch (16 seeds) | at least 400 ohm | 768 to 792 ohm | 505 ohm | ss_cold | extracted | met |
| duty: CLK duty cycle | 45 to 55% | 49.9% | 49.2% | ss_cold | schematic squarer | met |
| duty_mismatch (16 seeds) | 45 to 55% | 49.1 to 50.7% | 48.5% | ss_cold | schematic squarer | met |
| trim_down: pull at code 255 | at least 50 ppm | 80.2 ppm | 59.7 ppm | ff_hot | extracted core | met |
| trim_up: pull at code 0 | at least 50 ppm | 89.3 ppm | 67.9 ppm | ss_cold | extracted core | met |
| pushing: 1.62 to 1.98 V, mid code | at most 2 ppm | 0.05 ppm | 0.09 ppm | ff_hot | extracted core | met |
| ota_stability: OTA phase margin | at least 60 deg | 106.5 deg | 100.3 deg | ff_hot | schematic regulator | met |
| ota_tail_margin: OTA tail vds less vdsat | at least 0.1 V | 0.67 V | 0.41 V | ss_cold | schematic regulator | met |
| bias_startup: supply ramps and EN toggle | at most 10 us | 0.90 us | 2.02 us | ss_cold | extracted | met |
| resistor_tc: res_xhigh_po against the kit's coefficient | at most 0.1% | | 0.022% | ss_cold, 125 C | schematic and extracted | met |
| switch_stress: capacitor-bank switch voltage, steady oscillation with 0.5 V peak on the pin | at most 1.98 V | 0.88 V | 0.88 V | ff_hot | schematic | met |
| steal_headroom: core current left at the upper clamp | at most 0.5% | 0.0015% | 0.20% | ff_hot | extracted core | met |
| steal_headroom_mismatch (16 seeds at every corner) | at most 0.5% | | 0.24% | ff_hot, seed 1 | extracted core | met |
| rest_steal: steal current at rest (16 seeds at every corner) | at most 2% of I_B | 0.78 to 1.46% | 1.49% | ff_hot, seed 1 | extracted core | met |
| en_reset: EN low then high, back to start-up current | at most 10 us | 0.89 us | 2.01 us | ss_cold | extracted core | met |
| trim_residual: after the trim procedure, crystals at -40, 0 and +40 ppm | at most 3 ppm | 0.59 ppm | 0.59 ppm | tt | model | met |
| startup: 1 uV to 90% of final amplitude, code 255, 80 ohm | at most 3 ms | 0.62 ms | 1.24 ms | ss_cold | model | met |
| startup_stretch (printed, gates nothing) | at most 1.5 ms | 0.62 ms | 1.24 ms | ss_cold | model | met |
| amplitude_loop: phase margin of the linearised envelope loop | at least 45 deg | 66.2 deg | 64.1 deg | ss_cold | model | met on the model; the built loop measures about 38 deg at ff_hot and fails to settle there at low codes (below) |
| model_agreement: envelope growth after a 10 mV kick, 500 cycles | at most 20% | 3.6% | 6.5% | ss_cold | model against extracted core | met |
| logic_bench, logic_checks, logic_reset | 0 failures, at least 10 checks, 0 unknowns | 0, 159, 0 | | | RTL with the model in Verilator, reset test in Icarus | met |
| flow_setup: worst setup slack, slow and fast corners, 5% derate | at least 0 | | 29.17 ns | slow | routed trim logic, OpenSTA | met |
| flow_hold: worst hold slack, slow and fast corners, 5% derate | at least 0 | | 0.118 ns | fast | routed trim logic, OpenSTA | met |
| flow_route: violations after detailed routing | 0 | | 0 | | routed trim logic | met |

At ff_hot the osc bench reads 15.1 ppm, 0.520 mA and 0.395 V, with the envelope moving 79 per second over its last 100 cycles; at ss_cold 54.9 ppm, 0.302 mA and 0.418 V. Until this revision the amplitude loop rang at ff_hot (damping ratio 0.055, period 31 us) and the bench withheld that figure; halving the filter's zero resistor to 0.95 Mohm ended the ring. The loop's answer to a 1% step of VREF is recorded at each corner by `signoff sim benches/records.toml loop_step` (outside CI): the crystal current's envelope turns once and does not swing back at tt and ff_hot (first peak 1.23% at 49 us and 1.50% at 17 us), and approaches its final level without a turn at ss_cold. The attempts are in `doc/design_notes.md`.

Notes on these figures:

- ngspice drops the temperature coefficient of every res_xhigh_po body. `benches/kit_tc.spice`, included by every bench, reads the kit's own coefficients back and sets them on each body, on schematic and extracted netlists alike, and each run prints `res_tc_scale` (1.182 at ss_cold, 0.795 at ff_hot). The restc bench holds this to 1%.
- The start-up supply current of the whole macro printed by negres is 0.59 mA at ss_cold, 1.13 mA at tt and 2.57 mA at ff_hot. The bias draws about 114 uA at tt, over the plan's 35 uA budget, because its pair and mirrors were sized for matching; the supply_current row is met, and the macro misses the 0.30 mA design target.
- The extracted core's start-up gm is within 0.3% of the schematic's at every corner (`core_negres` run on both).
- The frequency error is a magnitude and includes the -20.6 ppm that the trapezoidal rule at a step of T/400 puts on every resonance. The osc bench prints it only if the crystal-current envelope over the last 400 cycles decays slower than Rm/(4 Lm) = 1,420 per second, and, over the last 100 cycles, XIN is within 25% of VREF/3 and the envelope moves less than 300 per second. It starts from the regulated state that `make osc-state` records (`benches/osc_state.spice`), regenerated for this revision on the extracted core.
- Trim and pushing are taken from the small-signal impedance between the pins at the steady core current, where -Re Zc at that code is 80 ohm. TEST and ATEST set that current. The DC core current at that point (about 31 uA at code 128) is a sixth of the oscillation's, because the point stands for the core's effective transconductance in steady oscillation. `make pulling` runs the osc bench at codes 0 and 255 to check it. At code 255 the transient, less its trapezoidal shift, pulls 8.3, 8.9 and 5.5 ppm less than the small-signal figure at tt, ss_cold and ff_hot (-71.9, -89.2 and -54.2 ppm), which trim_down's margins beyond 50 ppm cover. At code 0 no corner settled within four extensions, and at ff_hot the amplitude loop fails to settle (below, `record_pulling`).
- The model takes its parameters from block simulations made in the same bench at its corner (`benches/model_params.py`): the load array alone at all 256 codes and the macro's admittance matrix between the pins at nine anchor codes, from which the reactance of every code is built where -Re Zc is 80 ohm, Rn and gm against core current at codes 0, 128 and 255, the detector's gain, the OTA, its clamps and the loop filter, the squarer, and the core's compression in oscillation (core_eta 0.76, 0.80 and 0.72 at tt, ss_cold and ff_hot). Model figures at tt, ss_cold and ff_hot: overshoot after start-up 16.6%, 5.5% and 29.5% (peak XIN 0.48, 0.43 and 0.52 V, settling to 2% in 0.80, 1.65 and 0.64 ms), crystal drive in steady state 26.7, 31.0 and 22.4 uW at code 0, 56.0, 67.5 and 44.8 uW at code 128, and 94.4, 113.3 and 73.9 uW at code 255, and 128, 126 and 124 uW at the peak of start-up. The overshoot is over the 10% design target at tt and ff_hot, and the regulator is not changed yet.
- Frequency before and after trim: the crystals' tolerance is 40 ppm, which with the code at 128 leaves 62.5, 83.0 and 40.4 ppm of error at tt, ss_cold and ff_hot; the trim leaves 0.59, 0.37 and 0.43 ppm. `make trim PPM=+25` on the parameters of this revision chooses codes 132, 99 and 174 and leaves +0.14, +0.39 and +0.10 ppm. A search takes 528 ms of test time, over the 0.4 s aimed at, because the upper bits count over 2^15 reference periods and a shorter window would risk the 3 ppm row (`doc/design_notes.md`).
- The model's frequency at code 128 is -22.5 ppm at tt against -13.6 ppm from the osc bench once its -20.6 ppm trapezoidal shift is removed. The 8.9 ppm is the offset of the small-signal linearisation, which the model shares with the trim bench and which does not enter the residual, because the procedure counts the real frequency.
- The built amplitude loop has less margin than the model at ff_hot. Its gain was measured open loop on the extracted core, with a 5 mV sine on the steal gate at two frequencies a corner (scratch runs described in `doc/design_notes.md`, outside CI): it crosses 1 with about 68, 57 and 38 deg at ss_cold, tt and ff_hot, against the model's 64, 66 and 69 deg, because the detector lags the crystal's amplitude by 16 to 33 deg near crossover, which the model leaves out. The amplitude_loop row is met on the model as the specification defines it, but the built loop misses 45 deg at ff_hot, and the model's answer to a 1% VREF step peaks later than the loop_step record (85.5 against 49 us at tt, 48.5 against 17 us at ff_hot). Both stay open (`model_loop_step` in `signoff/pending`). At code 128 the built loop settles at every corner (loop_step record above). At ff_hot it fails to settle at low codes: at codes 0 and 32 the XIN amplitude keeps cycling. At code 0 and ff_hot the osc bench of `make pulling` read XIN's mean at 0.32, 0.50, 0.36 and 0.50 V from one run to the next, and the envelope still moved at -3,138 per second over its last 100 cycles (`record_pulling`). Three regulator changes were tried and not kept, a degenerated OTA, a 100 us coupling high pass and a fast coupling network with a bypassed tap, so the row stays unmet at about 38 deg at ff_hot. The AC-coupled detector reads a rise of core current as a fall of amplitude (-0.25 V/mA at ff_hot below its coupling corner), which is positive feedback around the OTA's proportional path, and a detector that reads the fundamental is left until the rest of the specification is built (`doc/design_notes.md`).
- switch_stress comes from the stress bench at code 0, under the condition its row gives. The start-up overshoot at low codes swings the pins nearly from rail to rail, so an off switch then sees nearly VDD.
- Rows beyond the specification's (amplitude, switch stress, steal headroom, rest steal, EN reset, tail margin, resistor coefficient, and the mismatch rows at every corner) are the project's own.

Crossings run once outside CI with `make crossings` (`benches/crossings.toml`, extracted core, no mismatch). Every block works at each of them and meets its rows:

| Bench, figure | ss, 1.62 V, -40 C, typical passives | ff, 1.62 V, 125 C, low passives | ss, -40 C, low passives | ff, 125 C, high passives |
|---|---|---|---|---|
| negres, Rn | 682 ohm | 955 ohm | 863 ohm | 740 ohm |
| ota, phase margin | 134.2 deg | 106.3 deg | 109.5 deg | 100.3 deg |
| ota, tail margin | 0.41 V | 0.66 V | 0.41 V | 0.97 V |
| clamp, residual | 0.0001% | 0.16% | 0.0001% | 0.16% |
| duty | 49.2% | 49.8% | 49.3% | 49.8% |
| stress | 0.87 V | 0.88 V | 0.87 V | 0.88 V |
| trim, down and up | 80.3, 88.9 ppm | 59.7, 112.3 ppm | 60.1, 111.4 ppm | 97.8, 68.8 ppm |

bias_start settles at each of the four. The ss crossings run at 1.62 V and the ff one with high passives at 1.98 V.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures, each of which stands in `signoff/pending` with its reason.

The tools (ngspice, xschem, Magic, netgen, KLayout, signoff) and the kit come with the design machines. `make help` lists the targets, and each long target prints what it runs and about how long it takes before it starts. The plot scripts in `doc/plots/` need matplotlib (`python3 -m pip install matplotlib`); nothing in `make check` does. On a fresh machine, the typical run of the whole oscillator, 500 cycles at tt, printing its figures:

```
python3 -m pip install numpy && make typ
```

The tests, from the schematics through the project's own tests to `signoff run` on every configuration in `signoff/`:

```
python3 -m pip install numpy pytest && make check
```

CI runs `.ci/run`, which installs what it uses, runs that same `make check` and prints its time, its CPU time and `signoff/pending`. The trim testbench needs Verilator 5.046 or later (the bench fails plainly on an older one, and Debian's 5.032 cannot compile the model). On a clean clone of ca0e947 with an empty HOME, `make check` took 1727 s (29 minutes) on 8 cores and 133 CPU-minutes (129.7 user, 3.2 system), with nothing else running. The minutes per bench below are from that run, taken from the times of each run folder's files. On 2 cores the run should take about 70 to 80 minutes, within the 120 minutes allowed; it has not been timed on a 2-core machine.

The minutes of each bench in that run are below, summed over its corners and seeds, from the times of each run folder's files. Each run is one ngspice, Icarus or Verilator process on one core, so its wall time is close to its CPU time. Run alone, the model bench takes 4.9 CPU-minutes a corner.

| Bench | Runs | Minutes |
|---|---|---|
| osc | 3 | 51 |
| model | 3 | 16 |
| duty | 51 | 11 |
| bias_start | 3 | 10 |
| logic | 1 | under 1 |
| pushing, ota, clamp, negres, trim, lower_clamp, en_reset, stress, restc | 175 | 14 |
| fault capbank_bit6_double (model bench at three corners) | 3 | 15 |
| fault bias_no_startup (bias_start at three corners) | 3 | 9 |
| flow (OpenROAD flow of the trim logic and its timing, two threads) | 1 | 3 wall, 5 to 6 CPU |
| fault trim_keep_below_target (logic bench) | 1 | under 1 |
| core configuration (DRC, LVS, extraction, core_negres) | | under 1 |

The model, the logic bench and their two faults take about 32 minutes, within the 40 that the plan gives this part.

`make layout` draws bias and gm with `layout/core.tcl` in Magic and runs `signoff run signoff/core.toml` (DRC, LVS, extraction and the core_negres bench). `make corners` runs the osc bench at every corner and `make mc` with 16 seeds at every corner, each seed from its own state; both print a table of frequency error, supply current and XIN amplitude; `make crossings` runs each block's shortest bench at four crossings of process, supply, temperature and passives.

`make flow` takes the trim logic through the stock OpenROAD flow on sky130hd from empty work folders under `build/flow/`, with `flow/config.mk` and `flow/constraint.sdc`. Yosys reads the SystemVerilog with read_slang and maps for area, which gives about 1,370 cells (160 registers) at 30% utilisation on a die 189 um square. The flow repairs at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners, and after the clock tree is built it reads the SDC again, so the port budgets count from the mean clock arrival. clk_ref is the 1 MHz tester clock, and clk_xtal is constrained at 25 MHz with an 18 ns high phase, which leaves over a third of every phase in hand at 16.02 MHz and 45 to 55% duty. The two clocks are asynchronous groups, because every crossing goes through a synchroniser or waits until the count is still. The routed layout is timed in OpenSTA one corner at a time, with parasitics from the kit's max and min RC rules and a 5% derate. The flow's own LVS fails as installed and is not run, and the GDS gets no KLayout DRC; the route count is the router's. A run takes about 3.5 minutes on 2 cores and 5 to 6 CPU-minutes.

`make trim PPM=+25` runs the trim procedure with the real logic on the model against a crystal 25 ppm off with the parameters of every corner, and prints the chosen code, the residual and the test time of each; a PPM outside the range gives the saturated code and a plain message. The parameters come from `make model-params`, which runs the block simulations at each corner (about 4.5 minutes each on one core) and keeps them in `build/model/`.

Longer records are make targets whose results are committed. `make osc-state` continues each corner's recorded state for 2,400 cycles and rewrites the osc bench's initial conditions. It took about 25 minutes here, the three corners in parallel, and should be rerun, more than once after a large change, whenever the regulated state moves.

`make record-startup` starts the whole macro on transistors from a 10 mV kick at code 255 at ss_cold and ff_hot and runs it 1.5 ms at T/25, with the model beside it from the same kick (`doc/records/startup.md`, about 95 CPU-minutes a corner). The amplitude overshoots by 3.2% at ss_cold and settles within 2% after 820 us, and by 28.1% at ff_hot and settles after 375 us, against 5.5% and 29.5% on the model. The overshoot above 10% at ff_hot is not repaired yet (`startup_overshoot` in `signoff/pending`). `make record-code-steps` steps the code from 0 to 128, 128 to 64 and 0 to 64 at ss_cold, 1 ms each at T/40 (`doc/records/code_steps.md`, about 82 CPU-minutes a run). No CLK cycle is lost, the frequency is back within 1 ppm after at most 352 us, well inside the trim logic's 4.1 ms wait, and code 64 reads the same from above and below within 0.001 ppm. `make datasheet-runs` gives the power-down current from a transient (1.6 nA at tt, 768 nA at ff_hot), the squarer's jitter estimate from .noise (5.0 ps rms at tt, 12.9 ps at ss_cold) and the duty with 16 seeds at every corner, and draws the datasheet's plots.

`make corners` runs the same three osc runs as `make check`, whose figures on this revision are in the table above (34.2 ppm at tt, 54.9 ppm at ss_cold, 15.1 ppm at ff_hot). `make mc` runs the command bench osc_seed (`benches/osc_seed.py`) for 16 seeds at each corner: each seed first runs 100 us from the recorded state with its own mismatch, then up to four more 50 us runs until XIN's mean moves less than 2 mV and the envelope less than 300 per second within the last one, and the osc deck then runs from the state that the seed reached. The table below was made before the extensions were added (`make mc`, 48 seeds, about 3.5 hours on 8 cores, each seed 28 to 45 minutes on one core):

| Corner | Seeds with a figure | freq_error_ppm | idd_ma | XIN amplitude (V) |
|---|---|---|---|---|
| tt | 15 of 16 | 33.98 to 36.31 | 0.322 to 0.359 | 0.377 to 0.433 |
| ss_cold | 16 of 16 | 54.01 to 59.84 | 0.223 to 0.344 | 0.353 to 0.445 |
| ff_hot | 15 of 16 | 13.75 to 17.29 | 0.498 to 0.539 | 0.364 to 0.417 |

Seed 1 gives no figure at tt (its envelope still moves at 890 per second after the 500 cycles, against the 300 that the bench allows) and at ff_hot (2,534 per second); at ss_cold it reads 59.84 ppm, the worst of its corner, with its envelope still moving at 220 per second. Its XIN mean ends the 100 us settle far from the nominal state and returns more slowly than the loop; with a 200 us settle (a copy of the command bench outside the targets) the same seed at tt reads 35.14 ppm. The settle now extends until the seed has converged. With it, seed 1 reads 35.97 ppm, 0.298 mA and 0.350 V at tt after four extensions, and 14.08 ppm, 0.490 mA and 0.335 V at ff_hot after three (`signoff sim benches/records.toml osc_seed --corner C --samples 2`, which also reran seed 2 at ff_hot: 14.18 ppm). Every seed of the 48 now gives a figure. The other 46 seeds were not rerun with the extensions, and the table's ranges do not yet include seed 1's figures at tt and ff_hot.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols: bias, gm, regulator, squarer, capbank, and the macro's symbol |
| spice/ | the levels above (core, dectrimxtal); dectrimxtal carries its estimated wire loads |
| layout/ | the Magic script that draws bias and gm |
| benches/ | one ngspice deck per bench, the bench crystal and the osc measurement |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, the records of long runs (records/), and the plots with the scripts that draw them (plots/) |
| rtl/ | the trim logic, dectrimxtal_trim |
| flow/ | the OpenROAD configuration, SDC and flow script of the trim logic |
| model/ | the real-number SystemVerilog model of the macro |
| tb/ | the trim logic's self-checking testbench around the model, its reset test and the model's figure testbench |
| tests/ | tests of the project's own measurement code, their cases and the planted faults |
