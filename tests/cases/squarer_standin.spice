* Known-answer stand-in for the squarer in the duty tests: CLK is high
* while XIN is above standin_threshold, so a sine of 0.40 V peak on 0.45 V
* gives a duty cycle of 50% - asin((threshold - 0.45) / 0.40) / pi. The deck
* sets standin_threshold and standin_high.

.subckt squarer VDD VSS EN XIN CLK
bclk CLK VSS v = {standin_high} * v(VDD) * 0.5 * (1 + tanh((v(XIN) - standin_threshold) / 2m))
rsupply VDD VSS 100k
.ends squarer

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
rin A VGND 1meg
rout X VGND 1meg
.ends sky130_fd_sc_hd__clkbuf_4
