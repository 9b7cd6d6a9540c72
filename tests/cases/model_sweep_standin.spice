* Known-answer stand-in for dectrimxtal in the model_sweep test: a supply
* current that the steal gate ATEST turns down along a logistic, a core
* transconductance in proportion to it, fixed pin capacitors and a feedback
* resistor. Every element is ideal, and XIN and XOUT sit at 0 V, so the
* transconductance draws no DC current. The deck sets standin_imax and
* standin_gm_per_amp.
*
* The logistic is a node voltage (1 V per mA) rather than a behavioural
* current, because Newton checks node voltages only and would otherwise stop
* one step short on each DC point, 1.4% off at 5 mV steps.

.subckt dectrimxtal VDD VSS XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK
bshare share VSS v = {1e3 * standin_imax} / (1 + exp((v(ATEST) - 0.85) / 0.05))
rshare share VSS 1meg
ibias VDD VSS 100u
gsupply VDD VSS share VSS 1e-3
bcore XOUT VSS i = v(XIN) * v(share) * {1e-3 * standin_gm_per_amp}
rfeedback XIN XOUT 1meg
cxin XIN VSS 11p
cxout XOUT VSS 14p
rclk CLK VSS 1meg
rref VREF VSS 1meg
.ends dectrimxtal

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
rin A VGND 1meg
rout X VGND 1meg
.ends sky130_fd_sc_hd__clkbuf_4
