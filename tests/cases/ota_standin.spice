* Known-answer stand-ins for the ota deck, all ideal elements. The bias
* delivers standin_ib at IBC and IBR and the gm block's input diode is
* 100 kohm. In the regulator both followers drop 0.75 V, a 100 uS
* transconductor drives 1 Mohm and 15.9 pF (10 kHz) and a buffer drives
* VOTA through 1 kohm and a capacitor that sets the second pole at
* standin_pole2. Around the deck's follower loop the gain is therefore
* standin_gain / ((1 + s/p1) (1 + s/p2)) with standin_gain = 100 for a
* transconductor of 100 uS. The steal device sinks standin_steal per volt of
* VOTA above 0.5 V. The tail is a level-1 pfet (vto -0.5 V, kp 20 uA/V2,
* W/L 10) with 0.9 V of gate drive into 75 kohm: 16 uA, vds 0.6 V and
* vdsat 0.4 V, so its margin is 0.2 V.

.subckt bias VDD VSS EN IBC IBR
iibc VDD IBC {standin_ib}
iibr VDD IBR {standin_ib}
rng NG VSS 1meg
rpg PG VSS 1meg
.ends bias

.subckt gm VDD VSS EN IBC XIN XOUT
rdiode IBC VSS 100k
rxin XIN VSS 1meg
rxout XOUT VSS 1meg
.ends gm

.subckt regulator VDD VSS EN VREF XIN IBR ISTEAL TEST ATEST
ribr IBR VSS 100k
rvref VREF VSS 1g
rdtop DTOP VSS 1meg
rvtap VTAP VSS 1meg
rvmid VMID VSS 1meg

* FOLLOWERS
evrf VRF_TOP VSS VREF VSS 1
vrf_drop VRF_TOP VRF 0.75
rgpk GPK VSS 1meg
evpk VPK_TOP VSS GPK VSS 1
vpk_drop VPK_TOP VPK 0.75

* OTA
vmid MID VSS 0.8
gota MID N1 VPK VRF {standin_gain * 1u}
r1 N1 MID 1meg
c1 N1 MID {1 / (6.283185307 * 1meg * 10k)}
ebuffer N2 VSS N1 VSS 1
r2 N2 VOTA 1k
c2 VOTA VSS {1 / (6.283185307 * 1k * standin_pole2)}

* STEAL
bsteal ISTEAL VSS i = {standin_steal} * max(v(VOTA) - 0.5, 0)
rvg VG VSS 1meg

* TAIL
vpb PB VSS 0.9
xm17 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8
rtail TAIL VSS 75k
.ends regulator

.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b standin_pmos w=10u l=1u
.model standin_pmos pmos level=1 vto=-0.5 kp=20u
.ends sky130_fd_pr__pfet_01v8
