dectrimxtal stress: capacitor bank at code 0 under a 0.5 V peak pin swing

* Every bit is off, so each off node follows the pin through its MIM. The
* figure is the largest voltage across any switch or off-node clamp, which
* must stay within the highest supply of 1.98 V.

.param fxtal = 16.024278e6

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

.control
set num_threads=1
save v(pin) v(xbank.vb) v(xbank.x0) v(xbank.x1) v(xbank.x2) v(xbank.x3) v(xbank.x4) v(xbank.x5) v(xbank.x6) v(xbank.x7)
tran 0.5n 40u 0 0.5n
let worst = 0
foreach node x0 x1 x2 x3 x4 x5 x6 x7
  let across_switch = v(xbank.$node)
  let across_clamp = v(xbank.vb) - v(xbank.$node)
  let peak = vecmax(abs(across_switch))
  if peak > worst
    let worst = peak
  end
  let peak = vecmax(abs(across_clamp))
  if peak > worst
    let worst = peak
  end
end
let lowest = vecmin(v(xbank.x0))
echo "stress_v = $&worst"
echo "off_node_min_v = $&lowest"
.endc
.end
