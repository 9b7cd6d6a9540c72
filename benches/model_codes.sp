dectrimxtal model_codes: steady gate and admittance matrix at the anchor codes

.include ../spice/dectrimxtal.spice
.include xtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
vatest atest_src 0 {vdd}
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
ixin 0 XIN dc 0 ac 0
ixout 0 XOUT dc 0 ac 0

.include kit_tc.spice

.control
set num_threads=1

* The gate is searched exactly at the anchor codes, each search starting from
* the previous anchor's gate. At each anchor's gate the macro's admittance
* matrix between XIN, XOUT and ground is printed, from which the parameter
* script finds every other code with the load array's own table. Search
* vectors carry no node names and are all made here, before the first
* analysis, so that no plot hides or drops them.
compose anchor_code values 0 32 64 96 128 160 192 224 255
let f_rated = 16.024278e6
let rm_target = 80
let tolerance = 0.02
let anchors = length(anchor_code)
let anchor_gate = anchor_code * 0
let anchor_rn = anchor_code * 0
let anchor_isupply = anchor_code * 0
let search_ok = 1
let vdd_corner = 0
let isupply_steal = 0
let case_value = 0
let gate = 0
let rn = 0
let bit = 0
let idx = 0
let count = 0
let low_gate = 0
let high_gate = 0
let low_rn = 0
let high_rn = 0
let width = 0
let side = 0
let check_code = 127
let check_anchor = 128
let reactance = 0
let xin_magnitude = 0
let isupply = 0
let z11_real = 0
let z11_imag = 0
let z21_real = 0
let z21_imag = 0
let y11_real = 0
let y11_imag = 0
let y12_real = 0
let y12_imag = 0
let y21_real = 0
let y21_imag = 0
let y22_real = 0
let y22_imag = 0

* FULL STEAL
op
let vdd_corner = v(supply)
let isupply_steal = -i(vsupply)
echo "full_steal isupply $&isupply_steal"

* ANCHOR SEARCHES
while idx < anchors
  let case_value = anchor_code[idx]
  let bit = (floor(case_value / 1) - 2 * floor(case_value / 2)) * vdd_corner
  alter vb0 dc = $&bit
  let bit = (floor(case_value / 2) - 2 * floor(case_value / 4)) * vdd_corner
  alter vb1 dc = $&bit
  let bit = (floor(case_value / 4) - 2 * floor(case_value / 8)) * vdd_corner
  alter vb2 dc = $&bit
  let bit = (floor(case_value / 8) - 2 * floor(case_value / 16)) * vdd_corner
  alter vb3 dc = $&bit
  let bit = (floor(case_value / 16) - 2 * floor(case_value / 32)) * vdd_corner
  alter vb4 dc = $&bit
  let bit = (floor(case_value / 32) - 2 * floor(case_value / 64)) * vdd_corner
  alter vb5 dc = $&bit
  let bit = (floor(case_value / 64) - 2 * floor(case_value / 128)) * vdd_corner
  alter vb6 dc = $&bit
  let bit = (floor(case_value / 128) - 2 * floor(case_value / 256)) * vdd_corner
  alter vb7 dc = $&bit

  * Bracket: the first anchor spans the start-up current (gate 0, Rn far
  * above 80 ohm) to full steal; later ones widen a 10 mV bracket around the
  * previous gate. Rn falls with the gate on the branch below the Rn peak.
  if idx = 0
    let low_gate = 0
    let high_gate = vdd_corner
    alter vatest dc = $&low_gate
    ac lin 1 $&f_rated $&f_rated
    let low_rn = -real(v(xin) - v(xout))
    alter vatest dc = $&high_gate
    ac lin 1 $&f_rated $&f_rated
    let high_rn = -real(v(xin) - v(xout))
    let count = 0
    while count < 8
      let gate = (low_gate + high_gate) / 2
      alter vatest dc = $&gate
      ac lin 1 $&f_rated $&f_rated
      let rn = -real(v(xin) - v(xout))
      if rn > rm_target
        let low_gate = gate
        let low_rn = rn
      else
        let high_gate = gate
        let high_rn = rn
      end
      let count = count + 1
    end
  else
    let width = 0.005
    let low_gate = gate - width
    let high_gate = gate + width
    alter vatest dc = $&low_gate
    ac lin 1 $&f_rated $&f_rated
    let low_rn = -real(v(xin) - v(xout))
    alter vatest dc = $&high_gate
    ac lin 1 $&f_rated $&f_rated
    let high_rn = -real(v(xin) - v(xout))
    let count = 0
    while count < 8
      if low_rn > rm_target
        if high_rn <= rm_target
          break
        end
      end
      let width = width * 2
      if low_rn <= rm_target
        let high_gate = low_gate
        let high_rn = low_rn
        let low_gate = low_gate - width
        alter vatest dc = $&low_gate
        ac lin 1 $&f_rated $&f_rated
        let low_rn = -real(v(xin) - v(xout))
      else
        let low_gate = high_gate
        let low_rn = high_rn
        let high_gate = high_gate + width
        alter vatest dc = $&high_gate
        ac lin 1 $&f_rated $&f_rated
        let high_rn = -real(v(xin) - v(xout))
      end
      let count = count + 1
    end
  end
  if low_rn <= rm_target
    echo "model_codes: code $&case_value has no gate with Rn above $&rm_target ohm"
    let search_ok = 0
  end
  if high_rn > rm_target
    echo "model_codes: code $&case_value has no gate with Rn below $&rm_target ohm"
    let search_ok = 0
  end

  * Regula falsi with the Illinois halving, which keeps the bracket closing
  * from both sides on a curved Rn.
  let side = 0
  let count = 0
  let rn = low_rn
  while count < 12
    let gate = high_gate - (high_rn - rm_target) * (high_gate - low_gate) / (high_rn - low_rn)
    alter vatest dc = $&gate
    ac lin 1 $&f_rated $&f_rated
    let rn = -real(v(xin) - v(xout))
    if abs(rn - rm_target) < tolerance
      break
    end
    if rn > rm_target
      let low_gate = gate
      let low_rn = rn
      if side = 1
        let high_rn = rm_target + (high_rn - rm_target) / 2
      end
      let side = 1
    else
      let high_gate = gate
      let high_rn = rn
      if side = -1
        let low_rn = rm_target + (low_rn - rm_target) / 2
      end
      let side = -1
    end
    let count = count + 1
  end
  if abs(rn - rm_target) >= tolerance
    echo "model_codes: code $&case_value search did not converge, Rn $&rn ohm"
    let search_ok = 0
  end
  op
  let isupply = -i(vsupply)
  let anchor_gate[idx] = gate
  let anchor_rn[idx] = rn
  let anchor_isupply[idx] = isupply
  echo "anchor $&case_value gate $&gate rn $&rn isupply $&isupply searches $&count"

  * ADMITTANCE MATRIX
  * Unit current into XIN, then into XOUT, gives the impedance matrix by
  * columns. It is inverted here because echo keeps only six digits.
  alter iprobe acmag = 0
  alter ixin acmag = 1
  ac lin 1 $&f_rated $&f_rated
  let z11_real = real(v(xin))
  let z11_imag = imag(v(xin))
  let z21_real = real(v(xout))
  let z21_imag = imag(v(xout))
  alter ixin acmag = 0
  alter ixout acmag = 1
  ac lin 1 $&f_rated $&f_rated
  let first_in = z11_real + j(z11_imag)
  let first_out = z21_real + j(z21_imag)
  let determinant = first_in * v(xout) - v(xin) * first_out
  let y11_real = real(v(xout) / determinant)
  let y11_imag = imag(v(xout) / determinant)
  let y12_real = real(-v(xin) / determinant)
  let y12_imag = imag(-v(xin) / determinant)
  let y21_real = real(-first_out / determinant)
  let y21_imag = imag(-first_out / determinant)
  let y22_real = real(first_in / determinant)
  let y22_imag = imag(first_in / determinant)
  alter ixout acmag = 0
  alter iprobe acmag = 1
  echo "admittance $&case_value $&y11_real $&y11_imag $&y12_real $&y12_imag $&y21_real $&y21_imag $&y22_real $&y22_imag"

  * The check code differs from its anchor in every bit, at the anchor's own
  * gate, so the script can test that the array adds to the core unchanged.
  if case_value = check_anchor
    let bit = (floor(check_code / 1) - 2 * floor(check_code / 2)) * vdd_corner
    alter vb0 dc = $&bit
    let bit = (floor(check_code / 2) - 2 * floor(check_code / 4)) * vdd_corner
    alter vb1 dc = $&bit
    let bit = (floor(check_code / 4) - 2 * floor(check_code / 8)) * vdd_corner
    alter vb2 dc = $&bit
    let bit = (floor(check_code / 8) - 2 * floor(check_code / 16)) * vdd_corner
    alter vb3 dc = $&bit
    let bit = (floor(check_code / 16) - 2 * floor(check_code / 32)) * vdd_corner
    alter vb4 dc = $&bit
    let bit = (floor(check_code / 32) - 2 * floor(check_code / 64)) * vdd_corner
    alter vb5 dc = $&bit
    let bit = (floor(check_code / 64) - 2 * floor(check_code / 128)) * vdd_corner
    alter vb6 dc = $&bit
    let bit = (floor(check_code / 128) - 2 * floor(check_code / 256)) * vdd_corner
    alter vb7 dc = $&bit
    ac lin 1 $&f_rated $&f_rated
    let rn = -real(v(xin) - v(xout))
    let reactance = imag(v(xin) - v(xout))
    let xin_magnitude = mag(v(xin))
    echo "check $&check_code anchor $&case_value rn $&rn reactance $&reactance xin $&xin_magnitude"
  end
  let idx = idx + 1
end

if search_ok = 1
  echo "model_codes done"
end
.endc
.end
