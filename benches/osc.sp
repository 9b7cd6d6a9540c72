dectrimxtal osc: whole macro at mid code, 80 ohm crystal, 500 cycles

.include ../spice/dectrimxtal.spice
.include xtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Step T/400 with the trapezoidal rule: every resonance reads 20.6 ppm low
* from the integration alone, which the frequency error includes.
.option method=trap
.param period = {1 / 16.024278e6}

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

* KICK TO STEADY AMPLITUDE
* Charge put on Cm rings the motional arm at about w Q, so 8.8 pC gives the
* 0.89 mA that holds XIN near 0.40 V at mid code.
ikick xxtal.m2 xxtal.m1 pwl(0 0 1n 1.1m 9n 1.1m 10n 0)

.control
set num_threads=1
set wr_singlescale
tran 0.156n 31.21u 5.0u 0.156n
wrdata osc.dat v(clk) i(v.xxtal.vsense) v(xin) i(vsupply)
.endc
.end
