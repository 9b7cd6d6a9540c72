dectrimxtal low_esr: regulation at code 0 with a 20 ohm crystal, 200 us

* The crystal needs the least core current here, so the loop works nearest
* its upper clamp. The run starts from the osc bench's state, which belongs
* to mid code and 80 ohm, and the figures come from the last 2.5 us.
.option method=trap

.include osc_state.spice
.include osc_harness.spice
.include kit_tc.spice

.control
set num_threads=1
alter vhigh dc = 0
alter r.xxtal.rm = 20
save v(xin) v(xdut.xregulator.vg) i(v.xxtal.vsense) i(vsupply)
tran 0.624n 200u 0 0.624n
let from = 197.5u
let to = 200u
let xin_high = -1e9
let xin_low = 1e9
let gate = -1e9
let idd = -1e9
meas tran xin_high max v(xin) from=$&from to=$&to
meas tran xin_low min v(xin) from=$&from to=$&to
meas tran gate avg v(xdut.xregulator.vg) from=$&from to=$&to
meas tran idd avg i(vsupply) from=$&from to=$&to
let amplitude = (xin_high - xin_low) / 2
let idd_ua = -idd * 1e6
echo "low_esr_amplitude_v = $&amplitude"
echo "low_esr_steal_gate_v = $&gate"
echo "low_esr_idd_ua = $&idd_ua"
.endc
.end
