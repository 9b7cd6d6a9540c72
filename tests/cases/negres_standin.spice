* Known-answer stand-in for the macro in the negres test: a negative resistor
* in series with 10 pF between the pins, each pin held near 0.9 V by 1 Mohm to
* either supply, a resistor for the supply current, and the bias diodes' PG
* and NG at set levels. The deck sets standin_rn, standin_rsupply,
* standin_vsg and standin_vgs.

.subckt dectrimxtal VDD VSS XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK
rnegative XIN series {-standin_rn}
cseries series XOUT 10p
rin_top VDD XIN 1meg
rin_bottom XIN VSS 1meg
rout_top VDD XOUT 1meg
rout_bottom XOUT VSS 1meg
rsupply VDD VSS {standin_rsupply}
rclk CLK VSS 1meg
xcore VDD VSS standin_core
.ends dectrimxtal

.subckt standin_core VDD VSS
xbias VDD VSS standin_bias
.ends standin_core

.subckt standin_bias VDD VSS
vpg VDD PG {standin_vsg}
vng NG VSS {standin_vgs}
.ends standin_bias

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
rin A VGND 1meg
rout X VGND 1meg
.ends sky130_fd_sc_hd__clkbuf_4
