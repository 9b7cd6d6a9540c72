dectrimxtal model_ota: OTA transconductance, output limits, clamps and loop filter

.include ../spice/dectrimxtal.spice
.include xtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND INPUTS
* TEST is high, so VOTA reaches no steal gate and only the filter, the
* clamps and the holding source load it. ATEST at the supply turns the core off.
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

* OTA INPUT AND OUTPUT
* The peak node is forced in place of the follower. The holding source sets
* VOTA through rhold, which is raised to 1e12 ohm to free the output.
vpeak xdut.xregulator.vpk 0 dc 0.4
vhold hold_src 0 dc 0.8 ac 0
rhold hold_src xdut.xregulator.vota 1

.include kit_tc.spice

.control
set num_threads=1

* The regulation level of VOTA (vota_level) comes from an earlier control
* block. Every vector is made before the first analysis.
let vdd_corner = 0
let vrf_level = 0
let peak_level = 0
let peak_zero = -1
let slope = 0
let gm_ota = 0
let gout_ota = 0
let current_low = 0
let current_high = 0
let level = 0
let isource = 0
let isink = 0
let clamp_low = 0
let clamp_high = 0
let filter_r = 0
let filter_c = 0
let omega = 2 * pi * 3e3
let low_real = 0
let low_imag = 0
let ota_ok = 1
let start = 0
let stop = 0

op
let vdd_corner = v(supply)
let vrf_level = v(xdut.xregulator.vrf)
alter vhold dc = $&vota_level
echo "ota vrf $&vrf_level vota_level $&vota_level"

* GM AROUND THE BALANCE POINT
let start = vrf_level - 0.05
let stop = vrf_level + 0.05
dc vpeak $&start $&stop 0.001
let iout = i(vhold)
meas dc peak_zero when iout=0 cross=1
if peak_zero < 0
  echo "model_ota: the OTA output current does not cross zero within 50 mV of VRF"
  let ota_ok = 0
  let peak_zero = vrf_level
end
let peak_level = peak_zero - 0.002
alter vpeak dc = $&peak_level
op
let current_low = i(vhold)
let peak_level = peak_zero + 0.002
alter vpeak dc = $&peak_level
op
let current_high = i(vhold)
let gm_ota = (current_high - current_low) / 0.004

* OUTPUT CONDUCTANCE
alter vpeak dc = $&peak_zero
let level = vota_level - 0.01
alter vhold dc = $&level
op
let current_low = i(vhold)
let level = vota_level + 0.01
alter vhold dc = $&level
op
let current_high = i(vhold)
let gout_ota = -(current_high - current_low) / 0.02
alter vhold dc = $&vota_level

* LOOP FILTER
* Y at 1 Hz is the OTA's own output conductance; what 3 kHz adds is the
* series resistor and MOS capacitor.
alter vhold acmag = 1
ac lin 1 1 1
let low_real = -real(i(vhold))
let low_imag = -imag(i(vhold))
ac lin 1 3e3 3e3
let filter_z = 1 / (-i(vhold) - low_real - j(low_imag))
let filter_r = real(filter_z)
let filter_c = -1 / (omega * imag(filter_z))
alter vhold acmag = 0

* LARGEST OUTPUT CURRENTS AT THE REGULATION LEVEL
let level = vrf_level + 0.3
alter vpeak dc = $&level
op
let isource = i(vhold)
let level = vrf_level - 0.3
alter vpeak dc = $&level
op
let isink = -i(vhold)

* CLAMPS, OUTPUT FREE
alter rhold = 1e12
let level = vrf_level - 0.3
alter vpeak dc = $&level
op
let clamp_low = v(xdut.xregulator.vota)
let level = vrf_level + 0.3
alter vpeak dc = $&level
op
let clamp_high = v(xdut.xregulator.vota)

echo "ota peak_zero $&peak_zero gm $&gm_ota gout $&gout_ota isource $&isource isink $&isink"
echo "ota vota_low $&clamp_low vota_high $&clamp_high filter_r $&filter_r filter_c $&filter_c"
if ota_ok = 1
  echo "model_ota done"
end
.endc
.end
