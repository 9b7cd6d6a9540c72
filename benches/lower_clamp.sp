dectrimxtal lower clamp: steal current at rest as a share of I_B

* SUPPLIES AND CONTROLS
vsupply supply 0 {vdd}
rsupply supply VDD 0.5
vgm_supply supply_gm 0 {vdd}
rgm_supply supply_gm VDD_GM 0.5
ven en_src 0 {vdd}
ren en_src EN 1k
vref_src vref_src 0 1.20
rref vref_src VREF 10k
rtest TEST 0 1k
ratest ATEST 0 10k

* BLOCKS
* The sources in series read I_B at the bias output and the steal current
* at the regulator pin.
xbias VDD 0 EN IBC_BIAS IBR bias
vbias IBC_BIAS IBC 0
xgm VDD_GM 0 EN IBC XIN XOUT gm
vsteal IBC ISTEAL 0
xregulator VDD 0 EN VREF XIN IBR ISTEAL TEST ATEST regulator
xstatic XIN XOUT xtal_static

* Gmin stepping in ten steps overflows a res_xhigh_po body of the drawn gm
* on some seeds (out of range for ^), so the steps are halved.
.option gminsteps=20

.nodeset v(xbias.NG)=0.72 v(xbias.PG)={vdd - 1.26} v(IBC)=1.1 v(XIN)=0.7 v(XOUT)=0.7
.nodeset v(xregulator.dtop)=1.18 v(xregulator.vtap)=0.79 v(xregulator.vmid)=0.39

.include ../spice/core.spice
.include xtal.spice
.include kit_tc.spice

.control
set num_threads=1
op
let ib_ua = i(vbias) * 1e6
let steal_ua = i(vsteal) * 1e6
let gate_v = v(xregulator.vg)
echo "I_B $&ib_ua uA, steal $&steal_ua uA, steal gate $&gate_v V"

* Print no figure from a bias that did not start.
if ib_ua > 1
  let rest_steal_pct = 100 * steal_ua / ib_ua
  echo "rest_steal_pct = $&rest_steal_pct"
else
  echo "bias not conducting, no figure"
end
.endc
.end
