dectrimxtal model_step_core: negative resistance in oscillation at the recorded regulated gate

.include ../spice/dectrimxtal.spice
.include xtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include osc_state.spice

* SUPPLY AND INPUTS
* TEST is high, so ATEST holds the steal gate at gate_level, which the command
* bench sets to the recorded state's VOTA. The loop is open and the core runs
* at the current it carries in regulation.
vsupply supply 0 {vdd}
rsupply supply VDD 0.5
vload load_supply 0 {vdd}
vref_src vref_src 0 1.20
rref vref_src VREF 10k
ven en_src 0 {vdd}
ren en_src EN 1k
vtest test_src 0 {vdd}
rtest test_src TEST 1k
vatest atest_src 0 {gate_level}
ratest atest_src ATEST 10k
vlow code_low 0 0
vhigh code_high 0 {vdd}
rc0 code_low CODE0 1k
rc1 code_low CODE1 1k
rc2 code_low CODE2 1k
rc3 code_low CODE3 1k
rc4 code_low CODE4 1k
rc5 code_low CODE5 1k
rc6 code_low CODE6 1k
rc7 code_high CODE7 1k

* MACRO, CRYSTAL AND CLOCK LOAD
xdut VDD 0 XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK dectrimxtal
xxtal XIN XOUT xtal rm=80
xload CLK 0 0 load_supply load_supply clk_buffered sky130_fd_sc_hd__clkbuf_4
cload clk_buffered 0 20f

* KICK TO THE RECORDED AMPLITUDE
* As in the osc bench: half the charge across Cm, the other half reversed
* half a cycle later, so that no DC step is left between the pins.
.param kick_half = {0.5 / 16.024278e6}
.param kick_level = {kick_charge / 18n}
ikick xxtal.m2 xxtal.m1 pwl(0 0 1n {kick_level} 9n {kick_level} 10n 0
+ {kick_half} 0 {kick_half + 1n} {-kick_level} {kick_half + 9n} {-kick_level} {kick_half + 10n} 0)

.include kit_tc.spice

.control
set num_threads=1
set wr_singlescale
option method=trap
save i(v.xxtal.vsense) v(xin) v(xout) v(atest_src)
tran 1.56n 2u 0 1.56n
meas tran gate_level find v(atest_src) at=1u
wrdata step_core.dat i(v.xxtal.vsense) v(xin) v(xout)
echo "model_step_core done"
.endc
.end
