dectrimxtal model_squarer: smallest XIN amplitude that CLK follows, and the CLK gap at a bit 7 step

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND CONTROL
vdd VDD 0 {vdd}
vdd_load VDDL 0 {vdd}
ven en_src 0 {vdd}
ren en_src EN 1k
vlow code_low 0 0
rc0 code_low CODE0 1k
rc1 code_low CODE1 1k
rc2 code_low CODE2 1k
rc3 code_low CODE3 1k
rc4 code_low CODE4 1k
rc5 code_low CODE5 1k
rc6 code_low CODE6 1k
vbit7 bit7 0 pwl(0 0 10.5u 0 10.501u {vdd})
rc7 bit7 CODE7 1k

* XIN SOURCE
* The amplitude falls in a staircase of 0.6 us levels, returns to the
* nominal swing, and bit 7 of the bank steps 0 to 1 at 10.5 us. XIN is held
* by 400 ohm from the source, so its mean recovers at once after the step;
* in the macro it returns through the feedback resistor, and the core's gap
* is longer than this one.
vamplitude amplitude 0 pwl(0.00u 0.4 0.60u 0.4 0.61u 0.3 1.20u 0.3 1.21u 0.2 1.80u 0.2 1.81u 0.15
+ 2.40u 0.15 2.41u 0.1 3.00u 0.1 3.01u 0.07 3.60u 0.07 3.61u 0.05 4.20u 0.05 4.21u 0.035 4.80u 0.035
+ 4.81u 0.025 5.40u 0.025 5.41u 0.018 6.00u 0.018 6.01u 0.012 6.60u 0.012 6.61u 0.008 7.20u 0.008
+ 7.21u 0.005 7.80u 0.005 7.81u 0.003 8.40u 0.003 8.41u 0.45 13u 0.45)
bdrive drive 0 v = 0.45 + v(amplitude) * sin(2 * pi * 16.024278e6 * time)
rxin drive XIN 400
cw_xin XIN 0 20f

* SQUARER AND ONE BANK
xsquarer VDD 0 EN XIN CLK squarer
xbank VDD 0 EN XIN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 capbank

* CLK LOAD
cw_clk CLK 0 10f
xload CLK 0 0 VDDL VDDL clk_buf sky130_fd_sc_hd__clkbuf_4
cbuf clk_buf 0 20f

.include kit_tc.spice

.control
set num_threads=1
set wr_singlescale
option method=trap
save v(xin) v(clk) v(amplitude) v(code7)
tran 0.3n 13u 0 0.3n
wrdata squarer.dat v(xin) v(clk) v(amplitude) v(code7)
echo "model_squarer done"
.endc
.end
