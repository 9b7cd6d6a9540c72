* Known-answer stand-in for the drawn core in the core_negres test: a
* transconductance of standin_gm from XIN to XOUT, each pin held near 0.9 V by
* 1 Mohm to either supply, a resistor for the supply current, and the bias
* diodes' PG and NG at set levels.

.subckt core VDD VSS EN XIN XOUT IBC IBR
gcore XOUT VSS XIN VSS {standin_gm}
rin_top VDD XIN 1meg
rin_bottom XIN VSS 1meg
rout_top VDD XOUT 1meg
rout_bottom XOUT VSS 1meg
rsupply VDD VSS {standin_rsupply}
rbr IBR VSS 1meg
xbias VDD VSS standin_bias
.ends core

.subckt standin_bias VDD VSS
vpg VDD PG {standin_vsg}
vng NG VSS {standin_vgs}
.ends standin_bias
