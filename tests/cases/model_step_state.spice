* Recorded state in the form that benches/osc_state.py writes, cut to the lines the step bench reads.

.ic v(xin)={vdd < 1.71 ? 0.48769 : vdd > 1.89 ? 0.418305 : 0.455305}
.ic v(xdut.xregulator.vpk)={vdd < 1.71 ? 0.429961 : vdd > 1.89 ? 0.454805 : 0.450422}
.ic v(xdut.xregulator.vota)={vdd < 1.71 ? 0.739467 : vdd > 1.89 ? 0.956542 : 0.817845}
.ic v(xdut.xregulator.vg)={vdd < 1.71 ? 0.739468 : vdd > 1.89 ? 0.956542 : 0.817845}
.param kick_charge = {vdd < 1.71 ? 1.35916e-11 : vdd > 1.89 ? 1.07572e-11 : 1.21505e-11}
