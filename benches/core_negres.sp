dectrimxtal core_negres: drawn bias and transconductor alone at maximum code

* Each pin carries the capacitance of its array at code 255 as plain kit MIM
* (the fixed 10 pF and 255 units of the LSB), with the crystal's shunt and
* pin capacitance. No regulator is present, so the core runs at its
* start-up current.

* SUPPLY AND ENABLE
vsupply supply 0 {vdd}
rsupply supply VDD 0.5
ven en_src 0 {vdd}
ren en_src EN 1k

* CORE AND ITS LOADS
xcore VDD 0 EN XIN XOUT IBC IBR core
xstatic XIN XOUT xtal_static
xfixed_in XIN 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=5
xbits_in XIN 0 sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77 m=255
xfixed_out XOUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=5
xbits_out XOUT 0 sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77 m=255
xibr_load IBR IBR 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=31

* PROBES
* The forcing resistors are open for the impedance and closed, at the
* operating point found first, for the core's transconductance.
iprobe XOUT XIN dc 0 ac 1
vforce_in force_in 0 dc 0 ac 0
rforce_in force_in XIN 1e12
vforce_out force_out 0 dc 0 ac 0
rforce_out force_out XOUT 1e12

.nodeset v(xcore.xbias.NG)=0.72 v(xcore.xbias.PG)=0.64 v(XIN)=0.7 v(XOUT)=0.7

.include ../spice/core.spice
.include xtal.spice
.include kit_tc.spice

.control
set num_threads=1
let started = 0
op
let isupply_ua = -i(vsupply) * 1e6
let vxin = v(XIN)
let vxout = v(XOUT)
let bias_vsg = v(VDD) - v(xcore.xbias.PG)
let bias_vgs = v(xcore.xbias.NG)
echo "operating point: XIN $&vxin V, XOUT $&vxout V, core supply $&isupply_ua uA"
echo "bias_vsg_v = $&bias_vsg"
echo "bias_vgs_v = $&bias_vgs"

* The false state of the constant-gm loop also draws current and lifts XIN,
* so the bias diodes must sit in the window that spans the three corners.
if isupply_ua > 100 and vxin > 0.2 and bias_vsg > 1.0 and bias_vsg < 1.5 and bias_vgs > 0.55 and bias_vgs < 0.95
  let started = 1
end

* IMPEDANCE BETWEEN THE PINS
ac lin 1 16.024278meg 16.024278meg
let rn = -real(v(XIN) - v(XOUT))

* TRANSCONDUCTANCE AT THE SAME POINT
alter vforce_in dc = op1.vxin
alter vforce_out dc = op1.vxout
alter iprobe ac = 0
alter vforce_in ac = 1
alter rforce_in = 1e-3
alter rforce_out = 1e-3
ac lin 1 16.024278meg 16.024278meg
let gm_ms = -real(i(vforce_out)) * 1e3

if op1.started = 1
  echo "rn_ohm = $&ac1.rn"
  echo "gm_ms = $&gm_ms"
  echo "isupply_ua = $&op1.isupply_ua"
else
  echo "core not conducting at the operating point"
end
.endc

.end
