dectrimxtal model_bank: small-signal admittance of one load array at every load code

* SUPPLY AND INPUTS
vsupply supply 0 {vdd}
rsupply supply VDD 0.5
ven en_src 0 {vdd}
ren en_src EN 1k
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
rc0 b0 CODE0 1k
rc1 b1 CODE1 1k
rc2 b2 CODE2 1k
rc3 b3 CODE3 1k
rc4 b4 CODE4 1k
rc5 b5 CODE5 1k
rc6 b6 CODE6 1k
rc7 b7 CODE7 1k

* PIN DRIVE
* The array is DC-isolated from its pin by its capacitors, so the pin level
* does not reach the switches. The current is read through vsense.
vpin pin_src 0 dc {vdd / 2} ac 1
rpin pin_src pin_sense 100
vsense pin_sense PIN 0
xbank VDD 0 EN PIN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 capbank

.include kit_tc.spice

.control
set num_threads=1

* Every code is simulated because the steps of the bits do not add up. Each
* set bit's clamp draws on VB, which moves the small-signal conductance of
* every off node.
let f_rated = 16.024278e6
let vdd_corner = 0
let code_value = 0
let bit = 0
let admittance_real = 0
let admittance_imag = 0

op
let vdd_corner = v(supply)

* EACH CODE
while code_value < 256
  let bit = (floor(code_value / 1) - 2 * floor(code_value / 2)) * vdd_corner
  alter vb0 dc = $&bit
  let bit = (floor(code_value / 2) - 2 * floor(code_value / 4)) * vdd_corner
  alter vb1 dc = $&bit
  let bit = (floor(code_value / 4) - 2 * floor(code_value / 8)) * vdd_corner
  alter vb2 dc = $&bit
  let bit = (floor(code_value / 8) - 2 * floor(code_value / 16)) * vdd_corner
  alter vb3 dc = $&bit
  let bit = (floor(code_value / 16) - 2 * floor(code_value / 32)) * vdd_corner
  alter vb4 dc = $&bit
  let bit = (floor(code_value / 32) - 2 * floor(code_value / 64)) * vdd_corner
  alter vb5 dc = $&bit
  let bit = (floor(code_value / 64) - 2 * floor(code_value / 128)) * vdd_corner
  alter vb6 dc = $&bit
  let bit = (floor(code_value / 128) - 2 * floor(code_value / 256)) * vdd_corner
  alter vb7 dc = $&bit
  ac lin 1 $&f_rated $&f_rated
  let admittance_real = real(i(vsense) / v(pin))
  let admittance_imag = imag(i(vsense) / v(pin))
  echo "bank $&code_value $&admittance_real $&admittance_imag"
  let code_value = code_value + 1
end
echo "model_bank done"
.endc
.end
