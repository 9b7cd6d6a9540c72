dectrimxtal clamp: core current left at the OTA's upper clamp

* With the detector driven far above its reference the OTA rests on its
* upper clamp, and the steal device must then take nearly the whole bias
* current. Otherwise a low-ESR crystal at code 0 and a fast corner needs
* less core current than the loop can reach, and the pins clip. The figure
* is the core current at the upper clamp as a share of its start-up value.

vsupply supply 0 {vdd}
rsupply supply VDD 0.5
ven en_src 0 {vdd}
ren en_src EN 1k
vref_src vref_src 0 1.20
rref vref_src VREF 10k
rtest TEST 0 1k
ratest ATEST 0 10k

xcore VDD 0 EN XIN XOUT IBC IBR core
xregulator VDD 0 EN VREF XIN IBR IBC TEST ATEST regulator
xstatic XIN XOUT xtal_static

* DETECTOR DRIVE
* The peak follower's gate is pulled to its divider level at idle and
* 0.8 V above it for the clamp.
vpeak peak_src 0 0.80
rpeak peak_src xregulator.gpk 10k

.include ../spice/core.spice
.include xtal.spice

.control
set num_threads=1
let idle_ua = 0
let clamped_ua = 0
op
let idle_ua = abs(@m.xcore.xgm.xm5.msky130_fd_pr__pfet_01v8[id]) * 1e6
alter vpeak dc = 1.60
op
let clamped_ua = abs(@m.xcore.xgm.xm5.msky130_fd_pr__pfet_01v8[id]) * 1e6
let gate_v = v(xregulator.vg)
echo "core current $&idle_ua uA at idle, $&clamped_ua uA at the upper clamp, steal gate $&gate_v V"
if idle_ua > 100
  let residual_pct = 100 * clamped_ua / idle_ua
  echo "residual_pct = $&residual_pct"
end
.endc
.end
