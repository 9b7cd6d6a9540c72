dectrimxtal osc_settle: 2,400 cycles from the recorded state, for the next osc initial conditions

* A step of T/100 is coarse for frequency but fine for the slow nodes,
* whose means over the last 40 cycles are printed. The run continues from
* the committed state, so that each regeneration removes most of the slow
* tail that the amplitude loop's filter zero (about 100 us) leaves behind.
.option method=trap
.include osc_state.spice

.include osc_harness.spice
.include kit_tc.spice

.control
set num_threads=1
save v(xin) v(xout) i(v.xxtal.vsense) v(xdut.xregulator.vpk) v(xdut.xregulator.vf) v(xdut.xregulator.vota) v(xdut.xregulator.vg)
+ v(xdut.xbank_xin.x0) v(xdut.xbank_xin.x1) v(xdut.xbank_xin.x2) v(xdut.xbank_xin.x3) v(xdut.xbank_xin.x4) v(xdut.xbank_xin.x5) v(xdut.xbank_xin.x6)
+ v(xdut.xbank_xout.x0) v(xdut.xbank_xout.x1) v(xdut.xbank_xout.x2) v(xdut.xbank_xout.x3) v(xdut.xbank_xout.x4) v(xdut.xbank_xout.x5) v(xdut.xbank_xout.x6)
tran 0.624n 150u 0 0.624n
let from = 147.5u
let to = 150u
foreach node xin xout xdut.xregulator.vpk xdut.xregulator.vf xdut.xregulator.vota xdut.xregulator.vg xdut.xbank_xin.x0 xdut.xbank_xin.x1 xdut.xbank_xin.x2 xdut.xbank_xin.x3 xdut.xbank_xin.x4 xdut.xbank_xin.x5 xdut.xbank_xin.x6 xdut.xbank_xout.x0 xdut.xbank_xout.x1 xdut.xbank_xout.x2 xdut.xbank_xout.x3 xdut.xbank_xout.x4 xdut.xbank_xout.x5 xdut.xbank_xout.x6
  let mean_value = -1e9
  meas tran mean_value avg v($node) from=$&from to=$&to
  echo "state $node $&mean_value"
end
let imot_max = -1e9
let imot_min = 1e9
meas tran imot_max max i(v.xxtal.vsense) from=$&from to=$&to
meas tran imot_min min i(v.xxtal.vsense) from=$&from to=$&to
let imot_amplitude = (imot_max - imot_min) / 2
echo "state imot_amplitude $&imot_amplitude"
.endc
.end
