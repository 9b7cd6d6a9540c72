* Known-answer stand-in for the macro in the xin_settle test. The supply
* draws standin_idle, and once EN passes half of vdd it adds
* standin_core (1 - exp(-t/standin_tau)) through an RC of exactly that time
* constant. The test sets vdd, standin_idle, standin_core and standin_tau.

.subckt dectrimxtal VDD VSS XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK
benable ENABLE VSS v = v(EN) > 0.5 * vdd ? 1 : 0
rfilter ENABLE FILTER 1k
cfilter FILTER VSS {standin_tau / 1k}
bcore VDD VSS i = standin_idle + standin_core * v(FILTER)
rxin XIN VSS 1meg
rxout XOUT VSS 1meg
rclk CLK VSS 1meg
.ends dectrimxtal

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
rin A VGND 1meg
rout X VGND 1meg
.ends sky130_fd_sc_hd__clkbuf_4
