* Known-answer stand-in for dectrimxtal in the steady-reactance tests: a
* transconductance that ATEST turns down, code bit 7 switching a capacitor
* on each pin, and a supply-dependent resistor in series with a capacitor on
* XOUT. Every element is ideal, so the impedance between the pins follows
* from nodal analysis. The deck sets standin_gmax and standin_push.

.subckt dectrimxtal VDD VSS XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK
bcore XOUT VSS i = v(XIN) * {standin_gmax} * max(0, 1 - v(ATEST) / 1.2)
rfeedback XIN XOUT 1meg
cxin XIN VSS 11p
cxout XOUT VSS 11p
rbit_xin XIN bit_xin r = {v(CODE7) > 0.5 * v(VDD) ? 1 : 1e12}
cbit_xin bit_xin VSS 9p
rbit_xout XOUT bit_xout r = {v(CODE7) > 0.5 * v(VDD) ? 1 : 1e12}
cbit_xout bit_xout VSS 9p
rpush XOUT push r = {2000 + standin_push * 1000 * (v(VDD) - 1.8)}
cpush push VSS 5p
rsupply VDD VSS 10k
rclk CLK VSS 1meg
rref VREF VSS 1meg
.ends dectrimxtal

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
rin A VGND 1meg
rout X VGND 1meg
.ends sky130_fd_sc_hd__clkbuf_4
