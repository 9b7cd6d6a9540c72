Macro supply current after EN rises, at code 255, until XIN reaches the core's bias point

.include ../spice/dectrimxtal.spice
.include xtal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND CONTROLS
vsup sup 0 {vdd}
rsup sup VDD 10
ven en_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})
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

* EDGE THRESHOLD
vhalf half 0 {0.5 * vdd}

* START STATE
* The pins start discharged, as after power-up. The EN-low operating point
* leaves them at whatever level leakage sets (0.23 V at ss_cold), which
* shortens the charge through the feedback resistor, so it is only printed.
.ic v(XIN)=0 v(XOUT)=0

.include kit_tc.spice

.control
set num_threads=1

* EN LOW
op
let idle_ua = -i(vsup) * 1e6
let idle_xin = v(XIN)
echo "EN low: XIN $&idle_xin V, macro supply $&idle_ua uA"

* EN EDGE
save v(EN) v(half) v(XIN) v(XOUT) i(vsup)
tran 10n 200u 0 50n
let supply = -i(vsup)
let t_edge = -1
let final = -1
let early = -1
meas tran t_edge when v(EN)=v(half) rise=1
meas tran final avg supply from=190u to=200u
meas tran early avg supply from=140u to=150u

* CHECKS
* The final current is the mean over the last 10 us, and the mean 50 us
* earlier must agree with it within 2%. That holds the final value within 1%
* of the end of any exponential tail, where closer windows let a slow one pass.
let valid = 1
if t_edge < 0
  echo "no EN edge in the record, no figure"
  let valid = 0
end
if final < 100u
  echo "the core did not start (supply below 100 uA at the end), no figure"
  let valid = 0
else
  if abs(final - early) > 0.02 * final
    echo "supply current still moving at the end of the record, no figure"
    let valid = 0
  end
end

* FIGURE
* The settling time runs to the last sample outside 10% of the final current.
let outside = abs(supply - final) gt 0.1 * final
let t_settled = vecmax(outside * time)
if valid = 1
  if t_settled <= t_edge
    echo "supply current never left its final band after the EN edge, no figure"
    let valid = 0
  end
end
if valid = 1
  let xin_settle_us = 1e6 * (t_settled - t_edge)
  let core_ua = 1e6 * final
  echo "xin_settle_us = $&xin_settle_us"
  echo "core_ua = $&core_ua"
end
.endc

.end
