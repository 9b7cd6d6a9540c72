dectrimxtal pushing: pulling at mid code over 1.62 to 1.98 V, each at its steady core current

.control
let case_code = vector(3) * 0 + 128
let case_vdd = 1.62 + vector(3) * 0.18

* Gmin stepping overflows the res_xhigh_po voltage term at -40 C, so the
* cold run steps the sources instead.
if $temp < 0
  option gminsteps=0
end
.endc

.include ../spice/dectrimxtal.spice
.include xtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include kit_tc.spice
.include steady_reactance.spice

.control
if search_ok = 1
  let pushing_ppm = ppm_max - ppm_min
  echo "pushing_ppm = $&pushing_ppm"
  echo "steady_isupply_ua = $&isupply_max"
end
.endc
.end
