dectrimxtal clamp: core current left at the OTA's upper clamp

* SUPPLIES AND CONTROLS
* The gm block has its own supply, whose current is the core current.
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

xbias VDD 0 EN IBC IBR bias
xgm VDD_GM 0 EN IBC XIN XOUT gm
xregulator VDD 0 EN VREF XIN IBR IBC TEST ATEST regulator
xstatic XIN XOUT xtal_static

* DETECTOR DRIVE
* The peak follower's gate is pulled to its divider level at idle and
* 0.8 V above it for the clamp.
vpeak peak_src 0 0.80
rpeak peak_src xregulator.gpk 10k

* Gmin stepping overflows a res_xhigh_po body of the drawn gm on some
* seeds (out of range for ^), so the operating points step the sources.
.option gminsteps=0

* The constant-gm loop has a false solution with res_xhigh_po, so the
* operating point is steered towards the conducting state. PG follows the
* supply, about 1.26 V below it at every corner.
.nodeset v(xbias.NG)=0.72 v(xbias.PG)={vdd - 1.26} v(IBC)=1.1 v(XIN)=0.7 v(XOUT)=0.7
.nodeset v(xregulator.dtop)=1.18 v(xregulator.vtap)=0.79 v(xregulator.vmid)=0.39

.include ../spice/core.spice
.include xtal.spice
.include kit_tc.spice

.control
set num_threads=1
let idle_ua = 0
let clamped_ua = 0
op
let idle_ua = -i(vgm_supply) * 1e6
set idle_text = "$&idle_ua"
alter vpeak dc = 1.60
op
let clamped_ua = -i(vgm_supply) * 1e6
let gate_v = v(xregulator.vg)
echo "core current $idle_text uA at idle, $&clamped_ua uA at the upper clamp, steal gate $&gate_v V"

* Print no figure from a bias that did not start.
if $idle_text > 100
  let residual_pct = 100 * clamped_ua / $idle_text
  echo "residual_pct = $&residual_pct"
else
  echo "bias not conducting at idle, no figure"
end
.endc
.end
