* squarer duty cycle from nominal XIN amplitude

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fxtal=16.024278e6

* SUPPLIES AND CONTROL
vdd VDD 0 {vdd}
vdd_load VDDL 0 {vdd}
ven en_src 0 {vdd}
ren en_src EN 1k

* XIN SOURCE
* The 400 ohm is the magnitude of the XIN pin impedance at mid code, so the
* pin capacitance is not added again; only the wire estimate sits on XIN.
vxin xin_src 0 sin(0.45 0.40 {fxtal})
rxin xin_src XIN 400
cw_xin XIN 0 20f

xsquarer VDD 0 EN XIN CLK squarer

* CLK LOAD
cw_clk CLK 0 10f
xload CLK 0 0 VDDL VDDL clk_buf sky130_fd_sc_hd__clkbuf_4
cbuf clk_buf 0 20f

.include kit_tc.spice

.control
set num_threads=1
save v(CLK) v(VDD) i(vdd)
tran 20p 3.2u 0 50p

* DUTY OVER CYCLES 20 TO 50
* Each crossing is preset to -1, so a measure that fails is seen and no
* figure is printed. When CLK starts high every fall precedes its rise, the
* sum is minus the low time, and 100 is added back.
let clkn = v(CLK) - v(VDD)/2
let bad = 0
let high = 0
let first = 20
let cycles = 30
let k = 0
while k < cycles
  let rise_index = first + k
  let fall_index = first + k
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when clkn=0 rise=$&rise_index
  meas tran t_fall when clkn=0 fall=$&fall_index
  if t_rise < 0
    let bad = bad + 1
  end
  if t_fall < 0
    let bad = bad + 1
  end
  let high = high + t_fall - t_rise
  if k = 0
    let t_start = t_rise
  end
  let k = k + 1
end
let t_end = -1
let end_index = first + cycles
meas tran t_end when clkn=0 rise=$&end_index
if t_end < 0
  let bad = bad + 1
end

* SUPPLY CURRENT
let idd = -i(vdd)
let idd_avg = -1
meas tran idd_avg avg idd from=$&t_start to=$&t_end
if idd_avg < 0
  let bad = bad + 1
end

if bad = 0
  let duty = 100 * high / (t_end - t_start)
  if duty < 0
    let duty = duty + 100
  end
  let idd_ua = idd_avg * 1e6
  echo "duty_pct = $&duty"
  echo "idd_ua = $&idd_ua"
else
  echo "duty: $&bad CLK crossings missing, no figure"
end
.endc

.end
