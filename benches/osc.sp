dectrimxtal osc: whole macro at mid code, 80 ohm crystal, 500 cycles

* Step T/400 with the trapezoidal rule: every resonance reads 20.6 ppm low
* from the integration alone, and the frequency error includes it.
.option method=trap

.include osc_state.spice
.include osc_harness.spice
.include kit_tc.spice

.control
set num_threads=1
set wr_singlescale
tran 0.156n 31.21u 5.0u 0.156n
wrdata osc.dat v(clk) i(v.xxtal.vsense) v(xin) i(vsupply)
.endc
.end
