regulator OTA loop gain as a follower, Tian probe

* SUPPLY AND LOGIC
vdd vdd 0 {vdd}
vgm_supply vdd_gm 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
vtest test_source 0 0
rtest test_source test 1k
vatest atest_source 0 0
ratest atest_source atest 10k

* BIAS AND STEAL NODE
* The real bias feeds the regulator and the gm block's input diode. The
* sources in series read the current delivered at IBC and the core's share.
xbias vdd 0 en ibc_bias ibr bias
vibc ibc_bias ibc 0
vdiode ibc diode 0
xgm vdd_gm 0 en diode core_in core_out gm
cw_ibc ibc 0 5f

* FOLLOWER LOOP
* The OTA output returns to its inverting input through a unity buffer, a
* level shift and the reference follower. The Tian probe sits at the buffer input.
vprobe probe xreg.vota dc 0 ac 0
iprobe 0 probe dc 0 ac 0
ebuffer shifted level probe 0 1
vshift level 0 0.4
rref shifted vref 10k

* DETECTOR DRIVE
vxin xin_source 0 0.55
rxin xin_source xin 1k
vpeak peak_source 0 1.2
rpeak peak_source xreg.gpk 10k

xreg vdd 0 en vref xin ibr ibc test atest regulator

* The divider's poly resistors and the constant-gm loop can settle on a
* false solution without a hint.
.nodeset v(xreg.vtap)=0.8 v(xreg.vmid)=0.4 v(xreg.dtop)=1.2 v(vref)=1.2
.nodeset v(xbias.NG)=0.72 v(xbias.PG)=0.60 v(core_in)=0.7 v(core_out)=0.7

.include ../spice/core.spice
.include kit_tc.spice

.control
set num_threads=1

* REGULATION POINT
* The sweep finds the OTA output at which the steal device leaves the core
* its share of I_B (1.3 uA, 130 uA in the core). The peak gate and the shift
* are then set so that the VREF source reads 1.2 V at that output, which puts
* both OTA inputs at their regulation level. The sweep starts from the rested
* loop, where the operating point converges. Under source stepping a single
* sweep point can land on a false state with the OTA output high and no core
* share; such a point reads below the share, so only the last fall of the
* share through its level is taken, and the check after the op rejects a
* crossing that a false neighbour moved.
* Gmin stepping overflows the res_xhigh_po voltage term at -40 C, so the
* cold runs step the sources instead. Warm runs keep gmin stepping, because
* source stepping lands their sweep on a false solution.
if $temp < 0
  option gminsteps=0
end
let share = 1.3u
let shift_found = -1
let reference_found = -1
let output_found = -1
dc vshift 1.2 0.1 -0.005
meas dc shift_found when i(vdiode)=$&share fall=last
meas dc reference_found find v(shifted) when i(vdiode)=$&share fall=last
meas dc output_found find v(xreg.vota) when i(vdiode)=$&share fall=last
let peak_level = 2.4 - reference_found
let shift_level = 1.2 - output_found
alter vpeak dc = $&peak_level
alter vshift dc = $&shift_level
op
let share_error = abs(i(vdiode) - share) / share
let reference_error = abs(v(shifted) - 1.2)
set regulated_text = 0
if shift_found > 0
  if share_error < 0.05
    if reference_error < 0.01
      set regulated_text = 1
    end
  end
end
let tail_vds = v(vdd) - v(xreg.tail)
let tail_vdsat = abs(@m.xreg.xm17.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin = tail_vds - tail_vdsat
set tail_margin_text = "$&tail_margin"
echo "regulation: VREF $&v(shifted) V, inputs $&v(xreg.vrf) V, OTA output $&v(xreg.vota) V, core share $&i(vdiode) A of $&i(vibc) A, tail $&tail_vds V, vdsat $&tail_vdsat V"

* LOOP GAIN
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 100meg
let vprobe_node = v(probe)
let iprobe_run = i(vprobe)
set voltage_plot = "$curplot"

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 100meg
let vcurrent_node = v(probe)
let icurrent_run = i(vprobe)

let num = 2 * ({$voltage_plot}.iprobe_run * vcurrent_node - {$voltage_plot}.vprobe_node * icurrent_run) + {$voltage_plot}.vprobe_node + icurrent_run
let tloop = -1 / (1 - 1 / num)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)

* FIGURES
* Print nothing unless the regulation point was reached and the gain crosses 0 dB.
let ugf_hz = -1
let tph_ugf = 1000
meas ac ugf_hz when tdb=0 fall=1
if ugf_hz > 0
  meas ac tph_ugf find tph at=$&ugf_hz
end
let dc_gain_db = tdb[0]
if $regulated_text = 0
  echo "no regulation point: the core share or VREF was not reached"
else
  if ugf_hz > 0
    if tph_ugf < 999
      let pm_deg = 180 + tph_ugf
      print pm_deg ugf_hz dc_gain_db
      echo "tail_margin_v = $tail_margin_text"
    end
  end
end
.endc
.end
