* Small-signal impedance between the pins at the steady core current

* The control block below needs case_code and case_vdd (0 keeps the
* corner's supply) from an earlier block. Its own vectors avoid node names,
* which the analysis plots would answer first. For each case it opens the loop
* with TEST, lowers ATEST from the supply until -Re Zc passes the crystal's
* 80 ohm, then bisects. Starting from full steal keeps the search on the low
* side of the Rn peak, which is the branch an oscillator settles on.

* SUPPLY AND INPUTS
vsupply supply 0 {vdd}
rsupply supply VDD 0.5
vload load_supply 0 {vdd}
vref_src vref_src 0 1.20
rref vref_src VREF 10k
ven en_src 0 {vdd}
ren en_src EN 1k
vtest test_src 0 {vdd}
rtest test_src TEST 1k
vatest atest_src 0 0
ratest atest_src ATEST 10k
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

* MACRO, STATIC CRYSTAL AND CLOCK LOAD
xdut VDD 0 XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK dectrimxtal
xstatic XIN XOUT xtal_static
xload CLK 0 0 load_supply load_supply clk_buffered sky130_fd_sc_hd__clkbuf_4
cload clk_buffered 0 20f
iprobe XOUT XIN dc 0 ac 1

.control
set num_threads=1
let f_rated = 16.024278e6
let f_series = 1 / (2 * pi * sqrt(14.1e-3 * 7e-15))
let omega = 2 * pi * f_rated
let rm_target = 80
let search_ok = 1
let ncase = 0
let ncase = length(case_code)
let ppm_first = 0
let ppm_last = 0
let ppm_max = -1e9
let ppm_min = 1e9
let isupply_max = 0
let idx = 0
let case_value = 0
let case_supply = 0
let gate = 0
let rn = 0
let ppm = 0
let isupply = 0
let bit = 0
let step = 0.02
let count = 0
let above = 0
let below = 0
let half = 0
let reactance = 0
let ctotal = 0
let vdd_corner = 0

* Every vector is made before the first analysis, in the constants plot,
* because a vector made later belongs to that analysis and is lost at the next.
op
let vdd_corner = v(supply)

while idx < ncase
  let case_value = case_code[idx]
  let case_supply = case_vdd[idx]
  if case_supply < 0.5
    let case_supply = vdd_corner
  end
  alter vsupply dc = $&case_supply
  alter ven dc = $&case_supply
  alter vtest dc = $&case_supply
  alter vload dc = $&case_supply

  * CODE BITS
  let bit = (floor(case_value / 1) - 2 * floor(case_value / 2)) * case_supply
  alter vb0 dc = $&bit
  let bit = (floor(case_value / 2) - 2 * floor(case_value / 4)) * case_supply
  alter vb1 dc = $&bit
  let bit = (floor(case_value / 4) - 2 * floor(case_value / 8)) * case_supply
  alter vb2 dc = $&bit
  let bit = (floor(case_value / 8) - 2 * floor(case_value / 16)) * case_supply
  alter vb3 dc = $&bit
  let bit = (floor(case_value / 16) - 2 * floor(case_value / 32)) * case_supply
  alter vb4 dc = $&bit
  let bit = (floor(case_value / 32) - 2 * floor(case_value / 64)) * case_supply
  alter vb5 dc = $&bit
  let bit = (floor(case_value / 64) - 2 * floor(case_value / 128)) * case_supply
  alter vb6 dc = $&bit
  let bit = (floor(case_value / 128) - 2 * floor(case_value / 256)) * case_supply
  alter vb7 dc = $&bit

  * COARSE SCAN FROM FULL STEAL
  let gate = case_supply
  let count = 0
  let rn = 0
  while count < 100
    alter vatest dc = $&gate
    ac lin 1 $&f_rated $&f_rated
    let rn = -real(v(xin) - v(xout))
    if rn > rm_target
      break
    end
    let gate = gate - step
    let count = count + 1
  end
  if rn <= rm_target
    echo "steady_reactance: case $&idx never reaches $&rm_target ohm"
    let search_ok = 0
  end
  if count = 0
    echo "steady_reactance: case $&idx is above $&rm_target ohm at full steal"
    let search_ok = 0
  end

  * BISECTION
  let above = gate
  let below = gate + step
  let half = 0
  while half < 16
    let gate = (above + below) / 2
    alter vatest dc = $&gate
    ac lin 1 $&f_rated $&f_rated
    let rn = -real(v(xin) - v(xout))
    if rn > rm_target
      let above = gate
    else
      let below = gate
    end
    let half = half + 1
  end

  * PULLING AT THE STEADY CURRENT
  let reactance = imag(v(xin) - v(xout))
  let ctotal = -1 / (omega * reactance)
  let ppm = (f_series * (1 + 7e-15 / (2 * ctotal)) / f_rated - 1) * 1e6
  op
  let isupply = -i(vsupply) * 1e6
  echo "case_$&idx case_value $&case_value vdd $&case_supply gate $&gate rn $&rn ctotal $&ctotal ppm $&ppm isupply_ua $&isupply"

  if idx = 0
    let ppm_first = ppm
  end
  let ppm_last = ppm
  if ppm > ppm_max
    let ppm_max = ppm
  end
  if ppm < ppm_min
    let ppm_min = ppm
  end
  if isupply > isupply_max
    let isupply_max = isupply
  end
  let idx = idx + 1
end
if ncase < 1
  echo "steady_reactance: no cases given"
  let search_ok = 0
end
.endc
