dectrimxtal EN reset: core current after EN low and high, from the upper clamp

* SUPPLIES AND CONTROLS
* The operating point takes the dc values (EN high, detector idle) and gives
* the start-up current. The transient starts on the upper clamp, with the
* loop filter and the hold capacitor charged, and drops EN for 1 us.
vsupply supply 0 {vdd}
rsupply supply VDD 0.5
ven en_src 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
ren en_src EN 1k
vref_src vref_src 0 1.20
rref vref_src VREF 10k
rtest TEST 0 1k
ratest ATEST 0 10k

xbias VDD 0 EN IBC IBR bias
* The core follows its input diode only as XIN and XOUT settle through the
* feedback resistor, tens of microseconds after the stay at the upper clamp,
* so the figure reads the current into that diode.
vgm_input IBC IBC_GM 0
xgm VDD 0 EN IBC_GM XIN XOUT gm
xregulator VDD 0 EN VREF XIN IBR IBC TEST ATEST regulator
xstatic XIN XOUT xtal_static

* DETECTOR DRIVE
* The drive returns to idle as EN falls, as when the oscillation stops.
vpeak peak_src 0 dc 0.80 pwl(0 1.60 1u 1.60 1.001u 0.80)
rpeak peak_src xregulator.gpk 10k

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

* START-UP CURRENT
op
let startup_a = i(vgm_input)
set startup_text = "$&startup_a"

* TOGGLE
save v(en) i(vgm_input) v(xregulator.vf) v(xregulator.vpk)
tran 1n 16u 0 2n
let core = i(vgm_input)
let low = 0.9 * $startup_text
let high = 1.1 * $startup_text
let t_rise = -1
let clamped = -1
let filter_reset = -1
let hold_reset = -1
meas tran t_rise when v(en)=0.9 rise=1
meas tran clamped find core at=0.9u
meas tran filter_reset find v(xregulator.vf) at=1.99u
meas tran hold_reset find v(xregulator.vpk) at=1.99u
echo "start-up $startup_text A, clamped $&clamped A, filter $&filter_reset V and hold $&hold_reset V at the end of EN low"

* FIGURE
* The last sample outside the 10% band marks the settling time. No figure
* unless the loop was clamped before EN fell and the core stays in the band
* for the last 2 us.
let outside = (core lt low) | (core gt high)
let t_settled = vecmax(outside * time)
let valid = 0
if t_rise > 0
  if t_settled > t_rise
    if t_settled < 14u
      if clamped < 0.5 * $startup_text
        let valid = 1
      end
    end
  end
end
if valid = 1
  let recover_us = 1e6 * (t_settled - t_rise)
  echo "recover_us = $&recover_us"
else
  echo "the core did not return to its start-up current, no figure"
end
.endc
.end
