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

RESULTS_TABLE

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures, each of which stands in `signoff/pending` with its reason.

On a fresh machine, the typical run of the whole oscillator (500 cycles at tt, printing its figures):

```
make typ
```

The tests, from the schematics to sign-off of every configuration in `signoff/`:

```
bash .ci/run
```

`.ci/run` installs what it needs, runs `make check` (netlists, the project's own tests, then `signoff run` on each configuration) and prints `signoff/pending`. CI_TIME

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics: bias, gm, regulator, squarer, capbank |
| spice/ | the levels above (core, dectrimxtal) with their estimated wire loads |
| benches/ | one ngspice deck per bench, the bench crystal and the osc measurement |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | tests of the project's own measurement code and their cases |
