dectrimxtal model_kick: growth after a 10 mV kick at code 255 and start-up current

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
vtest test_src 0 0
rtest test_src TEST 1k
vatest atest_src 0 0
ratest atest_src ATEST 10k
vcode code_high 0 {vdd}
rc0 code_high CODE0 1k
rc1 code_high CODE1 1k
rc2 code_high CODE2 1k
rc3 code_high CODE3 1k
rc4 code_high CODE4 1k
rc5 code_high CODE5 1k
rc6 code_high CODE6 1k
rc7 code_high CODE7 1k

* MACRO, CRYSTAL AND CLOCK LOAD
xdut VDD 0 XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK dectrimxtal
xxtal XIN XOUT xtal rm=80
xload CLK 0 0 load_supply load_supply clk_buffered sky130_fd_sc_hd__clkbuf_4
cload clk_buffered 0 20f

* KICK
* Half the charge across Cm, then the other half reversed half a cycle later,
* so the ring starts without a DC step between the pins. The command bench
* sets kick_charge and kick_step.
.param kick_half = {0.5 / 16.024278e6}
.param kick_level = {kick_charge / 18n}
ikick xxtal.m2 xxtal.m1 pwl(0 0 1n {kick_level} 9n {kick_level} 10n 0
+ {kick_half} 0 {kick_half + 1n} {-kick_level} {kick_half + 9n} {-kick_level} {kick_half + 10n} 0)

* The constant-gm loop has a false solution with res_xhigh_po, so the
* operating point is steered towards the conducting state.
.nodeset v(xdut.xcore.xbias.NG)=0.72 v(xdut.xcore.xbias.PG)=0.64 v(XIN)=0.7 v(XOUT)=0.7

.include kit_tc.spice

.control
set num_threads=1
set wr_singlescale
option method=trap
save i(v.xxtal.vsense) v(xin) i(vsupply)
let step = kick_step
tran $&step 31.2u 0 $&step
wrdata kick.dat i(v.xxtal.vsense) v(xin) i(vsupply)
echo "model_kick done"
.endc
.end
