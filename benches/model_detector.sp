dectrimxtal model_detector: peak detector output against XIN amplitude

.include ../spice/dectrimxtal.spice
.include xtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND INPUTS
* TEST is high and ATEST at the supply turns the core off, so the detector
* sees only the drive while the bias mirror feeds IBR as in use.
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

* XIN DRIVE
* A 16 MHz sine about 0.45 V (the regulated XIN mean) through 400 ohm, the
* pin's magnitude at mid code. Its amplitude steps up a staircase, each level
* long enough for the hold capacitor to settle; the step from 0.38 to 0.40 V
* gives the detector's time constant.
vamplitude amplitude 0 pwl(0 0 0.8u 0 0.82u 0.1 1.6u 0.1 1.62u 0.2 2.4u 0.2 2.42u 0.3 3.2u 0.3
+ 3.22u 0.38 4.4u 0.38 4.42u 0.40 5.6u 0.40 5.62u 0.5 6.4u 0.5 6.42u 0.6 7.2u 0.6 7.22u 0.7 8.0u 0.7)
bdrive drive 0 v = 0.45 + v(amplitude) * sin(2 * pi * 16.024278e6 * time)
rdrive drive XIN 400

.include kit_tc.spice

.control
set num_threads=1
set wr_singlescale
option method=trap
save v(xin) v(xdut.xregulator.vpk) v(xdut.xregulator.vrf) v(amplitude)
tran 1.25n 8u 0 1.25n
wrdata detector.dat v(xin) v(xdut.xregulator.vpk) v(xdut.xregulator.vrf) v(amplitude)
echo "model_detector done"
.endc
.end
