* supply current of the whole macro with EN low, from a transient

.include ../spice/dectrimxtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND INPUTS
vsupply supply 0 {vdd}
rsupply supply VDD 0.5
vload load_supply 0 {vdd}
vref_src vref_src 0 1.20
rref vref_src VREF 10k
ven en_src 0 0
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

.include xtal.spice
.include kit_tc.spice

* The pins start at 0 V as after power-up and charge through leakage. The
* current is averaged over 30 to 40 us, and the window before it shows how
* far the slow nodes still move.
.ic v(XIN)=0 v(XOUT)=0

.control
set num_threads=1
save i(vsupply) i(vref_src) v(clk) v(xin)
tran 10n 40u 0 10n
meas tran idd_early avg i(vsupply) from=20u to=30u
meas tran idd_avg avg i(vsupply) from=30u to=40u
meas tran iref_avg avg i(vref_src) from=30u to=40u
meas tran clk_max max v(clk) from=20u to=40u
let powerdown_na = -1e9 * idd_avg
let powerdown_early_na = -1e9 * idd_early
let vref_na = -1e9 * iref_avg
print powerdown_na powerdown_early_na vref_na clk_max
.endc
.end
