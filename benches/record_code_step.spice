.option method=trap
.include osc_state.spice
.include osc_harness.spice
.include kit_tc.spice

* CODE SOURCES
* The harness ties the pins to mid code through rc0 to rc7, which the control
* block opens (1 Tohm) before the run, so these sources drive the pins alone,
* each through its own 1 kohm, with a 2 ns edge.
.param code_edge = 2n
.param start_bit0 = {floor(start_code / 1) - 2 * floor(start_code / 2)}
.param start_bit1 = {floor(start_code / 2) - 2 * floor(start_code / 4)}
.param start_bit2 = {floor(start_code / 4) - 2 * floor(start_code / 8)}
.param start_bit3 = {floor(start_code / 8) - 2 * floor(start_code / 16)}
.param start_bit4 = {floor(start_code / 16) - 2 * floor(start_code / 32)}
.param start_bit5 = {floor(start_code / 32) - 2 * floor(start_code / 64)}
.param start_bit6 = {floor(start_code / 64) - 2 * floor(start_code / 128)}
.param start_bit7 = {floor(start_code / 128) - 2 * floor(start_code / 256)}
.param step_bit0 = {floor(step_code / 1) - 2 * floor(step_code / 2)}
.param step_bit1 = {floor(step_code / 2) - 2 * floor(step_code / 4)}
.param step_bit2 = {floor(step_code / 4) - 2 * floor(step_code / 8)}
.param step_bit3 = {floor(step_code / 8) - 2 * floor(step_code / 16)}
.param step_bit4 = {floor(step_code / 16) - 2 * floor(step_code / 32)}
.param step_bit5 = {floor(step_code / 32) - 2 * floor(step_code / 64)}
.param step_bit6 = {floor(step_code / 64) - 2 * floor(step_code / 128)}
.param step_bit7 = {floor(step_code / 128) - 2 * floor(step_code / 256)}
vcode0 code0_src 0 pwl(0 {vdd * start_bit0} {step_at} {vdd * start_bit0} {step_at + code_edge} {vdd * step_bit0})
vcode1 code1_src 0 pwl(0 {vdd * start_bit1} {step_at} {vdd * start_bit1} {step_at + code_edge} {vdd * step_bit1})
vcode2 code2_src 0 pwl(0 {vdd * start_bit2} {step_at} {vdd * start_bit2} {step_at + code_edge} {vdd * step_bit2})
vcode3 code3_src 0 pwl(0 {vdd * start_bit3} {step_at} {vdd * start_bit3} {step_at + code_edge} {vdd * step_bit3})
vcode4 code4_src 0 pwl(0 {vdd * start_bit4} {step_at} {vdd * start_bit4} {step_at + code_edge} {vdd * step_bit4})
vcode5 code5_src 0 pwl(0 {vdd * start_bit5} {step_at} {vdd * start_bit5} {step_at + code_edge} {vdd * step_bit5})
vcode6 code6_src 0 pwl(0 {vdd * start_bit6} {step_at} {vdd * start_bit6} {step_at + code_edge} {vdd * step_bit6})
vcode7 code7_src 0 pwl(0 {vdd * start_bit7} {step_at} {vdd * start_bit7} {step_at + code_edge} {vdd * step_bit7})
rcode0 code0_src CODE0 1k
rcode1 code1_src CODE1 1k
rcode2 code2_src CODE2 1k
rcode3 code3_src CODE3 1k
rcode4 code4_src CODE4 1k
rcode5 code5_src CODE5 1k
rcode6 code6_src CODE6 1k
rcode7 code7_src CODE7 1k

* Marks the step in the table for the measurement, and loads nothing.
vmark step_mark 0 pwl(0 0 {step_at} 0 {step_at + code_edge} 1)

* Step T/40, for 1 ms in about 85 minutes of one core. The trapezoidal rule
* reads every resonance about 2,050 ppm low here, and more or less as the
* steps shortened around CLK edges vary, so the measurement sums the phase
* over the table's own steps.
.param tran_step = 1.56n
.csparam tran_step = {tran_step}
.csparam stop_at = {stop_at}

.control
set num_threads=1
set wr_singlescale
alter rc0 = 1e12
alter rc1 = 1e12
alter rc2 = 1e12
alter rc3 = 1e12
alter rc4 = 1e12
alter rc5 = 1e12
alter rc6 = 1e12
alter rc7 = 1e12
save v(step_mark) v(clk) i(v.xxtal.vsense) v(xin) i(vsupply)
tran $&tran_step $&stop_at 0 $&tran_step
wrdata record_code_step.dat v(step_mark) v(clk) i(v.xxtal.vsense) v(xin) i(vsupply)
.endc
