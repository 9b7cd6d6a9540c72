dectrimxtal loop_step: the amplitude loop's answer to a 1% step of VREF, from the recorded state

* The osc bench's circuit and state (mid code, 80 ohm). At 20 us a current
* step of 1.2 uA into the VREF pin raises it by about 12 mV (1%) across the
* harness's 10 kohm source resistance, so the set point VREF/3 moves by 1%.
* The crystal current's envelope then shows the loop's overshoot and ring;
* benches/loop_step_measure.py reads the decay of successive swings.
* A step of T/100 is coarse for frequency but fine for the envelope.
.option method=trap
.include osc_state.spice
.include osc_harness.spice
.include kit_tc.spice

istep 0 VREF pwl(0 0 20u 0 20.1u 1.2u)

.control
set num_threads=1
set wr_singlescale
save i(v.xxtal.vsense) v(vref)
tran 0.624n 130u 0 0.624n
wrdata loop_step.dat i(v.xxtal.vsense) v(vref)
.endc
.end
