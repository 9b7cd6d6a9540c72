Negative resistance between XIN and XOUT at maximum code and start-up current

.include ../spice/dectrimxtal.spice
.include xtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND CONTROLS
vsup sup 0 {vdd}
rsup sup VDD 10
ven en_src 0 {vdd}
ren en_src EN 1k
vvref vref_src 0 1.2
rvref vref_src VREF 10k
vcode code_src 0 {vdd}
rcode0 code_src CODE0 1k
rcode1 code_src CODE1 1k
rcode2 code_src CODE2 1k
rcode3 code_src CODE3 1k
rcode4 code_src CODE4 1k
rcode5 code_src CODE5 1k
rcode6 code_src CODE6 1k
rcode7 code_src CODE7 1k
rtest TEST 0 1k
ratest ATEST 0 10k

* MACRO
xdut VDD 0 XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK dectrimxtal

* CLK LOAD
xclkbuf CLK 0 0 VDD VDD clk_out sky130_fd_sc_hd__clkbuf_4
cclk_out clk_out 0 5f

* CRYSTAL WITHOUT ITS MOTIONAL ARM
xstatic XIN XOUT xtal_static

* TEST CURRENT
iac XOUT XIN dc 0 ac 1

* The constant-gm loop has a false solution with res_xhigh_po, so the
* operating point is steered towards the conducting state.
.nodeset v(xdut.xcore.xbias.NG)=0.72 v(xdut.xcore.xbias.PG)=0.64 v(XIN)=0.7 v(XOUT)=0.7

.include kit_tc.spice

.control
set num_threads=1
op
let isupply_ua = -i(vsup) * 1e6
let vxin = v(XIN)
let vxout = v(XOUT)
let bias_vsg = v(VDD) - v(xdut.xcore.xbias.PG)
let bias_vgs = v(xdut.xcore.xbias.NG)
echo "operating point: XIN $&vxin V, XOUT $&vxout V, macro supply $&isupply_ua uA"
echo "bias_vsg_v = $&bias_vsg"
echo "bias_vgs_v = $&bias_vgs"
* The false state of the constant-gm loop also draws current and lifts XIN
* (PG near -1 V, 8 mA in the core), so the bias diodes must sit in their
* window too. It spans the three corners (VSG 1.24 to 1.30 V, VGS 0.72 to
* 0.75 V at start-up).
set started = 0
if isupply_ua > 100 and vxin > 0.2 and bias_vsg > 1.0 and bias_vsg < 1.5 and bias_vgs > 0.55 and bias_vgs < 0.95
  set started = 1
end

ac lin 1 16.024278meg 16.024278meg
let zc = v(XIN, XOUT)
let rn = -real(zc)
let xc = imag(zc)
echo "Zc imaginary part: $&xc ohm"

* Print no figure from a bias that did not start.
if $started = 1
  echo "rn_ohm = $&rn"
  echo "isupply_ua = $&op1.isupply_ua"
else
  echo "bias not conducting at the operating point"
end
.endc

.end
