* Known-answer stand-ins for the clamp, lower_clamp and en_reset decks, all
* ideal elements. The bias delivers standin_ib at IBC and IBR, scaled by EN
* through a 100 ns RC. The gm block's input diode is 100 kohm and its
* supply draws 100 times the diode current, as the core does. The
* regulator's steal device sinks standin_rest of standin_ib while GPK sits
* below 1.2 V and standin_clamp of it while GPK is driven above. With
* standin_release = 0 it keeps the clamp share whatever GPK does.

.subckt bias VDD VSS EN IBC IBR
benable ENABLE VSS v = v(EN) > 0.9 ? 1 : 0
rfilter ENABLE FILTER 1k
cfilter FILTER VSS 100p
bibc VDD IBC i = standin_ib * v(FILTER)
bibr VDD IBR i = standin_ib * v(FILTER)
rng NG VSS 1meg
rpg PG VSS 1meg
.ends bias

.subckt gm VDD VSS EN IBC XIN XOUT
vdiode IBC DIODE 0
rdiode DIODE VSS 100k
bcore VDD VSS i = 100 * i(vdiode)
rxin XIN VSS 1meg
rxout XOUT VSS 1meg
.ends gm

.subckt regulator VDD VSS EN VREF XIN IBR ISTEAL TEST ATEST
ribr IBR VSS 100k
rvref VREF VSS 1meg
rgpk GPK VSS 1meg
bsteal ISTEAL VSS i = standin_ib * ((v(GPK) > 1.2 || standin_release < 0.5) ? standin_clamp : standin_rest)
rvg VG VSS 1meg
rvf VF VSS 1meg
rvpk VPK VSS 1meg
.ends regulator
