dectrimxtal clamp: steal current at the OTA's upper clamp against the bias current

* The detector is driven far above its reference, so the OTA rests on its
* upper clamp. The steal device must then be able to take more than the
* whole bias current I_B, or a low-ESR crystal at a fast corner is driven
* until the pins clip. ISTEAL is held at the level the gm block's input
* diode gives it.

vsupply VDD 0 {vdd}
ven en_src 0 {vdd}
ren en_src EN 1k
vref_src vref_src 0 1.20
rref vref_src VREF 10k
rtest TEST 0 1k
ratest ATEST 0 10k

* BIAS FROM THE CORE
xcore VDD 0 EN XIN XOUT IBC IBR_OUT core
xstatic XIN XOUT xtal_static
vibr IBR_OUT IBR 0

* REGULATOR WITH ITS DETECTOR OVERDRIVEN
xregulator VDD 0 EN VREF XIN IBR ISTEAL TEST ATEST regulator
vpeak peak_src 0 1.60
rpeak peak_src xregulator.gpk 10k
vsteal steal_src 0 0.65
rsteal steal_src ISTEAL 100

.include ../spice/core.spice
.include xtal.spice

.control
set num_threads=1
op
let bias_ua = i(vibr) * 1e6
let steal_ua = -i(vsteal) * 1e6
let gate_v = v(xregulator.vg)
echo "bias current $&bias_ua uA, steal current $&steal_ua uA, steal gate $&gate_v V"
if bias_ua > 1
  let steal_ratio = steal_ua / bias_ua
  echo "steal_ratio = $&steal_ratio"
end
.endc
.end
