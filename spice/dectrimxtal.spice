* dectrimxtal: 16 MHz Pierce crystal oscillator macro

.include core.spice

.subckt dectrimxtal VDD VSS XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK
xcore VDD VSS EN XIN XOUT IBC IBR core
xregulator VDD VSS EN VREF XIN IBR IBC TEST ATEST regulator
xsquarer VDD VSS EN XIN CLK squarer
xbank_xin VDD VSS EN XIN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 capbank
xbank_xout VDD VSS EN XOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 capbank

* ESTIMATED WIRE LOADS
* Each pin runs about 150 um from the pad ring past the capacitor array,
* the detector and the squarer; CLK runs 100 um to the macro edge.
cw_xin XIN VSS 20f
cw_xout XOUT VSS 20f
cw_clk CLK VSS 10f
cw_ibc IBC VSS 5f
cw_ibr IBR VSS 5f
.ends dectrimxtal
