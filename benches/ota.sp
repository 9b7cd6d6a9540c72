regulator OTA loop gain as a follower, Tian probe

* SUPPLY AND LOGIC
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
vtest test_source 0 0
rtest test_source test 1k
vatest atest_source 0 0
ratest atest_source atest 10k

* BIAS AND STEAL NODE
* Bench currents stand in for the bias mirror outputs. The steal drain goes
* into a copy of the gm block's input diode.
ibr_source vdd ibr_feed 8u
ribr ibr_feed ibr 10k
ibc_source vdd ibc_feed 8u
ribc ibc_feed ibc 10k
vdiode ibc diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ibc ibc 0 5f

* DETECTOR AT THE REFERENCE LEVEL
* The peak follower's gate is held at the nominal VREF, so both OTA inputs sit
* at the reference follower's output as they do in regulation.
vxin xin_source 0 0.55
rxin xin_source xin 1k
vpeak peak_source 0 1.2
rpeak peak_source xreg.gpk 10k

* FOLLOWER LOOP
* The OTA output returns to its inverting input through a unity buffer, a
* level shift and the reference follower. The Tian probe sits at the buffer input.
vprobe probe xreg.vota dc 0 ac 0
iprobe 0 probe dc 0 ac 0
ebuffer shifted level probe 0 1
vshift level 0 0.4
rref shifted vref 10k

xreg vdd 0 en vref xin ibr ibc test atest regulator

* The divider's poly resistors can settle on a false solution without a hint.
.nodeset v(xreg.vtap)=0.8 v(xreg.vmid)=0.4 v(xreg.dtop)=1.2 v(vref)=1.2

.control
set num_threads=1
let core_share = 1.3u

* REGULATION POINT
* Find the shift at which the steal device leaves the core its share of I_B.
dc vshift 0.1 0.8 0.005
let shift_reg = -1
meas dc shift_reg when i(vdiode)=$&core_share
set shift = "$&shift_reg"
set found = 0
if shift_reg > 0
  set found = 1
end

* LOOP GAIN
if $found > 0
  alter vshift dc = $shift
  op
  let steal_ua = 1e6 * (@m.xreg.xm50.msky130_fd_pr__nfet_01v8[id])
  echo "regulation: shift $shift V, OTA output $&v(xreg.vota) V, inputs $&v(xreg.vrf) V, steal $&steal_ua uA"

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 100meg
  let vprobe_node = v(probe)
  let iprobe_run = i(vprobe)

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 100meg
  let vcurrent_node = v(probe)
  let icurrent_run = i(vprobe)

  let num = 2 * (ac1.iprobe_run * vcurrent_node - ac1.vprobe_node * icurrent_run) + ac1.vprobe_node + icurrent_run
  let tloop = -1 / (1 - 1 / num)
  let tdb = db(tloop)
  let tph = 180 / pi * cph(tloop)

  let ugf_hz = -1
  let tph_ugf = 1000
  meas ac ugf_hz when tdb=0 fall=1
  if ugf_hz > 0
    meas ac tph_ugf find tph at=$&ugf_hz
  end
  let dc_gain_db = tdb[0]
  if ugf_hz > 0
    if tph_ugf < 999
      let pm_deg = 180 + tph_ugf
      print pm_deg ugf_hz dc_gain_db
    end
  end
end
.endc
.end
