* Known-answer stand-in for the load array in the model_bank test: a fixed
* capacitor and eight binary-weighted capacitors, each to ground through a
* resistor that its code bit switches between 200/2^i ohm and 1e12 ohm.
* Every element is ideal, so the pin admittance follows in closed form.

.subckt capbank VDD VSS EN PIN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
cfixed PIN VSS 9p
cbit0 PIN x0 0.07p
rbit0 x0 VSS r = {v(CODE0) > 0.5 * v(VDD) ? 200 : 1e12}
cbit1 PIN x1 0.14p
rbit1 x1 VSS r = {v(CODE1) > 0.5 * v(VDD) ? 100 : 1e12}
cbit2 PIN x2 0.28p
rbit2 x2 VSS r = {v(CODE2) > 0.5 * v(VDD) ? 50 : 1e12}
cbit3 PIN x3 0.56p
rbit3 x3 VSS r = {v(CODE3) > 0.5 * v(VDD) ? 25 : 1e12}
cbit4 PIN x4 1.12p
rbit4 x4 VSS r = {v(CODE4) > 0.5 * v(VDD) ? 12.5 : 1e12}
cbit5 PIN x5 2.24p
rbit5 x5 VSS r = {v(CODE5) > 0.5 * v(VDD) ? 6.25 : 1e12}
cbit6 PIN x6 4.48p
rbit6 x6 VSS r = {v(CODE6) > 0.5 * v(VDD) ? 3.125 : 1e12}
cbit7 PIN x7 8.96p
rbit7 x7 VSS r = {v(CODE7) > 0.5 * v(VDD) ? 1.5625 : 1e12}
ren EN VSS 1meg
.ends capbank
