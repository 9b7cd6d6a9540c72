* Known-answer stand-in for the core in the bias_start tests. Once VDD is
* above standin_on times vdd and EN above half of VDD, IBR sources
* standin_current through a first-order lag of standin_tau, so the current
* enters its 10% band standin_tau * ln(10) after the later of the two. A
* non-zero standin_wobble adds a 25 kHz swing that never settles. The deck
* sets standin_on, standin_tau, standin_current and standin_wobble.

.subckt core VDD VSS EN XIN XOUT IBC IBR
bgate gate VSS v = 0.25 * (1 + tanh((v(VDD, VSS) - standin_on * vdd) / 0.1m)) * (1 + tanh((v(EN, VSS) - 0.5 * v(VDD, VSS)) / 0.1m))
rlag gate lag {standin_tau / 1p}
clag lag VSS 1p
bibr VDD IBR i = standin_current * v(lag, VSS) * (1 + standin_wobble * sin(6.2832 * 25k * time))
rxin XIN VSS 1meg
rxout XOUT VSS 1meg
ribc IBC VSS 1meg
.ends core

.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1
rchannel d s 10k
.ends sky130_fd_pr__nfet_01v8
