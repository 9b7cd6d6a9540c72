dectrimxtal model_sweep: negative resistance and core gm against core current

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

* GM PROBE
* Switched in by alter for the gm point only: 1 F couples the drive into XIN
* and holds XOUT at AC ground through vground. At 1e-18 F and no AC drive they
* move neither the operating point nor Zc.
vdrive drive 0 dc 0 ac 0
cdrive drive XIN 1e-18
vground xout_ground 0 dc 0
cground XOUT xout_ground 1e-18

.include kit_tc.spice

.control
set num_threads=1

* The core current is the supply current less its value at full steal, times
* 30/31: the gm block's pfet mirror puts one part in 31 of that change in its
* diode, and the steal current itself returns to ground inside the macro. The
* extracted core's inner nets are renumbered, so no device current is read.
compose sweep_code values 0 128 255
let points = 20
let f_rated = 16.024278e6
let mirror_share = 30 / 31
let sweep_gate = vector(20) * 0
let sweep_current = vector(20) * 0
let sweep_gm = vector(20) * 0
let codes = length(sweep_code)
let vdd_corner = 0
let isupply_steal = 0
let isupply_max = 0
let target = 0
let idx = 0
let point = 0
let scan = 0
let dc_points = 0
let case_value = 0
let bit = 0
let gate = 0
let rn = 0
let gm = 0
let fraction = 0
let point_current = 0
let sweep_ok = 1

* CURRENT AGAINST GATE
* Points are spaced as the square of their index in core current, which puts
* half of them below a quarter of the start-up current, near the steady point.
op
let vdd_corner = v(supply)
let isupply_steal = -i(vsupply)
dc vatest $&vdd_corner 0 -0.005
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
  let fraction = (target - delta[scan - 1]) / (delta[scan] - delta[scan - 1])
  if point = 0
    let fraction = 0
  end
  let sweep_gate[point] = gate_axis[scan - 1] + fraction * (gate_axis[scan] - gate_axis[scan - 1])
  let sweep_current[point] = target
  let point = point + 1
end
if delta[dc_points - 1] < delta[0]
  echo "model_sweep: the core current does not rise towards the start-up gate"
  let sweep_ok = 0
end

* RN AND GM AT EACH POINT
while idx < codes
  let case_value = sweep_code[idx]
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
  let point = 0
  while point < points
    let gate = sweep_gate[point]
    let point_current = sweep_current[point]
    alter vatest dc = $&gate
    ac lin 1 $&f_rated $&f_rated
    let rn = -real(v(xin) - v(xout))

    * With XIN driven and XOUT at AC ground the load code does not reach the
    * core's gm, so it is simulated at the first code only and repeated.
    if idx = 0
      alter iprobe acmag = 0
      alter vdrive acmag = 1
      alter cdrive = 1
      alter cground = 1
      ac lin 1 $&f_rated $&f_rated
      let sweep_gm[point] = -real(i(vground) / v(xin))
      alter cdrive = 1e-18
      alter cground = 1e-18
      alter vdrive acmag = 0
      alter iprobe acmag = 1
    end
    let gm = sweep_gm[point]
    echo "sweep $&idx $&point code $&case_value gate $&gate icore $&point_current rn $&rn gm $&gm"
    let point = point + 1
  end
  let idx = idx + 1
end
if sweep_ok = 1
  echo "model_sweep done"
end
.endc
.end
