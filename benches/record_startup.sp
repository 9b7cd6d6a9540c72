dectrimxtal record_startup: start-up of the whole macro at code 255 and 80 ohm from a 10 mV kick

* The step is T/25 (2.496 ns), because the record reads the envelope and the
* supply current, not the frequency. At T/25 the growth after the kick is
* about 1.5% off its value at T/200 (0.54% at T/40, which would take 1.6 times
* as long), and the trapezoidal rule shifts every resonance by about -330 ppm,
* so no frequency is taken from this run. The run lasts 1.5 ms (24,000
* cycles), because an overshoot decays no faster than the crystal alone
* (Rm/(2 Lm), about 2,800 per second).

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
* The charge rings the motional arm to 34 uA, about 10 mV at XIN, as in the
* model's kick run. Half of it is given back, reversed, half a cycle later, so
* the ring starts without a DC step between the pins.
.param kick_charge = 3.49676e-13
.param kick_half = {0.5 / 16.024278e6}
.param kick_level = {kick_charge / 18n}
ikick xxtal.m2 xxtal.m1 pwl(0 0 1n {kick_level} 9n {kick_level} 10n 0
+ {kick_half} 0 {kick_half + 1n} {-kick_level} {kick_half + 9n} {-kick_level} {kick_half + 10n} 0)

* The constant-gm loop has a false solution with res_xhigh_po, so the
* operating point is steered towards the conducting state.
.nodeset v(xdut.xcore.xbias.NG)=0.72 v(xdut.xcore.xbias.PG)=0.64 v(XIN)=0.7 v(XOUT)=0.7

.include kit_tc.spice

* The run pauses every 0.3 ms to print its CPU time and write the table so
* far to record_startup_part.dat, so that a run stopped early still leaves
* most of its record.
.control
set num_threads=1
set wr_singlescale
option method=trap
save i(v.xxtal.vsense) v(xin) i(vsupply)
stop when time > 0.3m
tran 2.496n 1.5m 0 2.496n
foreach next 0.6m 0.9m 1.2m
  rusage time
  wrdata record_startup_part.dat i(v.xxtal.vsense) v(xin) i(vsupply)
  delete all
  stop when time > $next
  resume
end
rusage time
wrdata record_startup_part.dat i(v.xxtal.vsense) v(xin) i(vsupply)
delete all
resume
rusage time
wrdata record_startup.dat i(v.xxtal.vsense) v(xin) i(vsupply)
echo "record_startup done"
.endc
.end
