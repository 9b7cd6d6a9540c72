* dectrimxtal core: constant-gm bias and transconductor

.subckt core VDD VSS EN XIN XOUT IBC IBR
xbias VDD VSS EN IBC IBR bias
xgm VDD VSS EN IBC XIN XOUT gm

* ESTIMATED WIRE LOADS
* Until the core is drawn: 60 um of met1/met2 on each pin and 30 um on
* each mirror line, at about 0.1 fF/um to substrate and neighbours.
cw_xin XIN VSS 6f
cw_xout XOUT VSS 6f
cw_xin_xout XIN XOUT 1f
cw_ibc IBC VSS 3f
cw_ibr IBR VSS 3f
.ends core
