dectrimxtal trim: pulling at codes 0 and 255, each at its steady core current

.control
let case_code = vector(2) * 255
let case_vdd = vector(2) * 0
.endc

.include ../spice/dectrimxtal.spice
.include xtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include kit_tc.spice
.include steady_reactance.spice

.control
if search_ok = 1
  let up_ppm = ppm_first
  let down_ppm = -ppm_last
  echo "up_ppm = $&up_ppm"
  echo "down_ppm = $&down_ppm"
  echo "steady_isupply_ua = $&isupply_max"
end
.endc
.end
