* RES_XHIGH_PO TEMPERATURE COEFFICIENT
* ngspice drops the coefficients of the res_xhigh_po body, so each body
* source gets the ones of its own model card here, on schematic and
* extracted netlists alike. Include this before the bench's own control
* block, and never reset afterwards, because reset drops the values.
.control
listing expand > kit_tc_listing.txt
set kit_tc_bodies = ( `python3 $ROOT/benches/kit_tc.py bodies kit_tc_listing.txt` )
set kit_tc_values = ( `python3 $ROOT/benches/kit_tc.py values kit_tc_listing.txt $temp` )
if $#kit_tc_values = 5
  foreach kit_tc_body $kit_tc_bodies
    alter $kit_tc_body tc1 = $kit_tc_values[1]
    alter $kit_tc_body tc2 = $kit_tc_values[2]
    alter $kit_tc_body dtemp = $kit_tc_values[3]
  end
  echo "res_xhigh_po body scale $kit_tc_values[4] at $temp C on $kit_tc_values[5] bodies, tc1 $kit_tc_values[1], tc2 $kit_tc_values[2]"
  echo "res_tc_scale = $kit_tc_values[4]"
else
  echo "Error: res_xhigh_po coefficients not applied"
  kit_tc_not_applied
end
.endc
