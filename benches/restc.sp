dectrimxtal restc: res_xhigh_po temperature coefficient, schematic and drawn

* The deck's own res_xhigh_po stands for the schematic form and the feedback
* resistor of gm for the drawn one. With gm unpowered and XOUT at ground the
* only path from XIN is that resistor, because XIN is a gate. Each resistance
* is read at the run's temperature with the coefficients that kit_tc.spice
* set, and again with the coefficients of every body cleared, which is the
* card's value at its own tnom of 25 C whatever the circuit's tnom. The ratio
* is held against the kit's body coefficient typed in here, tc1 = -1.47e-3 -
* 5e-7 rs and tc2 = 2.7e-6 about 25 C, so that a shift of the reference
* temperature (the card's 25 C against ngspice's 27 C) shows as 0.5%.

* DRAWN: GM FEEDBACK RESISTOR
vdrawn drawn_src 0 -0.2
vdrawn_sense drawn_src XIN 0
xgm 0 0 0 0 XIN 0 gm

* SCHEMATIC: ONE KIT SEGMENT
vplain plain_src 0 -0.2
vplain_sense plain_src plain 0
xplain plain 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=70

bsheet sheet_probe 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}

.include kit_tc.spice

.control
set num_threads=1
let run_celsius = $temp
op
let drawn_hot = -0.2 / i(vdrawn_sense)
let plain_hot = -0.2 / i(vplain_sense)
let sheet = v(sheet_probe)
foreach kit_tc_body $kit_tc_bodies
  alter $kit_tc_body tc1 = 0
  alter $kit_tc_body tc2 = 0
end
op
let drawn_bare = -0.2 / i(vdrawn_sense)
let plain_bare = -0.2 / i(vplain_sense)

let offset = op1.run_celsius - 25
let tc1 = -1.47e-3 - 5e-7 * op1.sheet
let expected = 1 + tc1 * offset + 2.7e-6 * offset * offset
let drawn_ratio = op1.drawn_hot / drawn_bare
let plain_ratio = op1.plain_hot / plain_bare
echo "expected $&expected, drawn $&drawn_ratio ($&op1.drawn_hot ohm), schematic $&plain_ratio ($&op1.plain_hot ohm), rs $&op1.sheet"
let drawn_error = 100 * abs(drawn_ratio / expected - 1)
let plain_error = 100 * abs(plain_ratio / expected - 1)
let worst = drawn_error
if plain_error > drawn_error
  let worst = plain_error
end
echo "tc_error_pct = $&worst"
.endc

.end
