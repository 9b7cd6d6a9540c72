dectrimxtal model_sweep: admittance matrix against core current at code 0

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
vcode code_low 0 0
rc0 code_low CODE0 1k
rc1 code_low CODE1 1k
rc2 code_low CODE2 1k
rc3 code_low CODE3 1k
rc4 code_low CODE4 1k
rc5 code_low CODE5 1k
rc6 code_low CODE6 1k
rc7 code_low CODE7 1k

* MACRO, STATIC CRYSTAL AND CLOCK LOAD
xdut VDD 0 XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK dectrimxtal
xstatic XIN XOUT xtal_static
xload CLK 0 0 load_supply load_supply clk_buffered sky130_fd_sc_hd__clkbuf_4
cload clk_buffered 0 20f
ixin 0 XIN dc 0 ac 0
ixout 0 XOUT dc 0 ac 0

.include kit_tc.spice

.control
set num_threads=1

* The core current is the supply current less its value at full steal, times
* 30/31: the gm block's pfet mirror puts one part in 31 of that change in its
* diode, and the steal current itself returns to ground inside the macro. The
* extracted core's inner nets are renumbered, so no device current is read.
let points = 20
let fine_points = 6
let f_rated = 16.024278e6
let mirror_share = 30 / 31
let sweep_gate = vector(20) * 0
let sweep_current = vector(20) * 0
let vdd_corner = 0
let isupply_steal = 0
let isupply_max = 0
let target = 0
let point = 0
let scan = 0
let dc_points = 0
let gate = 0
let fraction = 0
let fine_high = 0
let fine_low = 0
let first = 0
let current_a = 0
let current_b = 0
let current_c = 0
let weight_a = 0
let weight_b = 0
let weight_c = 0
let point_current = 0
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
let sweep_ok = 1

* CURRENT AGAINST GATE
* Points are spaced as the square of their index in core current, which puts
* half of them below a quarter of the start-up current, near the steady point.
* Under signoff's settings every DC point runs its own gmin stepping, so the
* gate is swept at 20 mV and inverted by three-point interpolation, and only
* the onset, where the current bends sharply, is swept again at 5 mV for the
* first fine_points points.
op
let vdd_corner = v(supply)
let isupply_steal = -i(vsupply)
dc vatest $&vdd_corner 0 -0.02
let delta = (-i(vsupply) - isupply_steal) * mirror_share
let gate_axis = v(atest_src)
let dc_points = length(delta)
let isupply_max = delta[dc_points - 1]
echo "start-up core current $&isupply_max"
let point = 0
let scan = 1
while point < points
  let target = isupply_max * (point / (points - 1)) ^ 2
  while scan < dc_points - 1
    if delta[scan] >= target
      break
    end
    let scan = scan + 1
  end
  if point = 1
    let fine_high = gate_axis[0]
    if scan > 2
      let fine_high = gate_axis[scan - 2]
    end
  end
  if point = fine_points
    let fine_low = gate_axis[scan]
    if scan < dc_points - 1
      let fine_low = gate_axis[scan + 1]
    end
  end
  let sweep_gate[point] = gate_axis[scan - 1]
  if point > fine_points
    let first = scan - 1
    if scan = dc_points - 1
      let first = scan - 2
    end
    let current_a = delta[first]
    let current_b = delta[first + 1]
    let current_c = delta[first + 2]
    let weight_a = (target - current_b) * (target - current_c) / ((current_a - current_b) * (current_a - current_c))
    let weight_b = (target - current_a) * (target - current_c) / ((current_b - current_a) * (current_b - current_c))
    let weight_c = (target - current_a) * (target - current_b) / ((current_c - current_a) * (current_c - current_b))
    let sweep_gate[point] = weight_a * gate_axis[first] + weight_b * gate_axis[first + 1] + weight_c * gate_axis[first + 2]
  end
  let sweep_current[point] = target
  let point = point + 1
end
if delta[dc_points - 1] < delta[0]
  echo "model_sweep: the core current does not rise towards the start-up gate"
  let sweep_ok = 0
end

* ONSET AT 5 MV
echo "onset sweep from $&fine_high to $&fine_low"
dc vatest $&fine_high $&fine_low -0.005
let delta = (-i(vsupply) - isupply_steal) * mirror_share
let gate_axis = v(atest_src)
let dc_points = length(delta)
let point = 1
let scan = 1
while point <= fine_points
  let target = sweep_current[point]
  while scan < dc_points - 1
    if delta[scan] >= target
      break
    end
    let scan = scan + 1
  end
  if delta[scan - 1] > target
    echo "model_sweep: point $&point lies above the onset sweep"
    let sweep_ok = 0
  end
  if delta[scan] < target
    echo "model_sweep: point $&point lies below the onset sweep"
    let sweep_ok = 0
  end
  let fraction = (target - delta[scan - 1]) / (delta[scan] - delta[scan - 1])
  let sweep_gate[point] = gate_axis[scan - 1] + fraction * (gate_axis[scan] - gate_axis[scan - 1])
  let point = point + 1
end

* ADMITTANCE MATRIX AT EACH POINT
* Unit current into XIN, then into XOUT, gives the impedance matrix by
* columns. It is inverted here because echo keeps only six digits, which
* would leave the small gm near full steal a few percent off. The load
* arrays do not move the core's operating point, so the parameter script
* takes the other codes from the array's own table.
let point = 0
while point < points
  let gate = sweep_gate[point]
  let point_current = sweep_current[point]
  alter vatest dc = $&gate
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
  echo "sweep $&point code 0 gate $&gate icore $&point_current admittance $&y11_real $&y11_imag $&y12_real $&y12_imag $&y21_real $&y21_imag $&y22_real $&y22_imag"
  let point = point + 1
end
if sweep_ok = 1
  echo "model_sweep done"
end
.endc
.end
