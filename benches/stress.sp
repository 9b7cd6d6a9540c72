dectrimxtal stress: capacitor bank at code 0 under a 0.5 V peak pin swing

.param fxtal = 16.024278e6

* SUPPLY AND CODE
vsupply VDD 0 {vdd}
ven en_src 0 {vdd}
ren en_src EN 1k
vcode code_src 0 0
rc0 code_src CODE0 1k
rc1 code_src CODE1 1k
rc2 code_src CODE2 1k
rc3 code_src CODE3 1k
rc4 code_src CODE4 1k
rc5 code_src CODE5 1k
rc6 code_src CODE6 1k
rc7 code_src CODE7 1k

* PIN DRIVE
* 0.5 V peak is the amplitude window's top on top of the 0.40 V target.
vpin pin_src 0 sin(0.45 0.5 {fxtal})
rpin pin_src PIN 100
xbank VDD 0 EN PIN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 capbank

.include kit_tc.spice

.control
set num_threads=1
save v(pin) v(xbank.vb) v(xbank.x0) v(xbank.x1) v(xbank.x2) v(xbank.x3) v(xbank.x4) v(xbank.x5) v(xbank.x6) v(xbank.x7)
tran 0.5n 40u 0 0.5n

* WORST NODE
* Each peak is preset to -1, so a node missing from the run is counted and
* no figure is printed. A switch and its pull-down see the node voltage, the
* clamp sees VB minus it.
let worst = 0
let missing = 0
foreach node x0 x1 x2 x3 x4 x5 x6 x7
  let across_switch = -1
  let across_clamp = -1
  let across_switch = vecmax(abs(v(xbank.$node)))
  let across_clamp = vecmax(abs(v(xbank.vb) - v(xbank.$node)))
  if across_switch < 0
    let missing = missing + 1
  end
  if across_clamp < 0
    let missing = missing + 1
  end
  if across_switch > worst
    let worst = across_switch
  end
  if across_clamp > worst
    let worst = across_clamp
  end
end
let lowest = 10
let lowest = vecmin(v(xbank.x0))
if missing = 0
  echo "stress_v = $&worst"
  echo "off_node_min_v = $&lowest"
else
  echo "stress: $&missing node voltages missing, no figure"
end
.endc
.end
