* Known-answer stand-in for the capacitor bank in the stress tests, all
* ideal elements. VB is 0.6 V and every off node follows the pin's swing
* around its own level standin_level0 to standin_level7, so with the
* deck's 0.5 V peak the node reaches its level plus and minus 0.5 V.

.subckt capbank VDD VSS EN PIN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
vvb VB VSS 0.6
bx0 X0 VSS v = standin_level0 + v(PIN) - 0.45
bx1 X1 VSS v = standin_level1 + v(PIN) - 0.45
bx2 X2 VSS v = standin_level2 + v(PIN) - 0.45
bx3 X3 VSS v = standin_level3 + v(PIN) - 0.45
bx4 X4 VSS v = standin_level4 + v(PIN) - 0.45
bx5 X5 VSS v = standin_level5 + v(PIN) - 0.45
bx6 X6 VSS v = standin_level6 + v(PIN) - 0.45
bx7 X7 VSS v = standin_level7 + v(PIN) - 0.45
rpin PIN VSS 1meg
.ends capbank
