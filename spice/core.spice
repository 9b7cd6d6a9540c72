* dectrimxtal core: constant-gm bias and transconductor

.subckt core VDD VSS EN XIN XOUT IBC IBR
xbias VDD VSS EN IBC IBR bias
xgm VDD VSS EN IBC XIN XOUT gm
.ends core
