* squarer edge jitter estimated from .noise at the crossing of its input

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the first stage is linearised at its own switching point,
* which XIN passes through at every edge. The jitter estimate is the total
* noise at the first stage's output over its slope there, that is the gain at
* 16 MHz times the slope of a 0.40 V sine on XIN.
* SUPPLIES AND CONTROL
vdd VDD 0 {vdd}
vdd_load VDDL 0 {vdd}
ven en_src 0 {vdd}
ren en_src EN 1k

* XIN SOURCE
* The 400 ohm stands for the pin's impedance at mid code, as in the duty
* bench. Its thermal noise is counted, which errs on the high side.
vxin xin_src 0 dc 0.45 ac 1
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
op
let first_stage_ua = 1e6 * abs(@m.xsquarer.xm2.msky130_fd_pr__pfet_01v8[id])
print first_stage_ua

* GAIN AT THE CARRIER
ac lin 1 16.024278e6 16.024278e6
let gain = abs(v(xsquarer.a1))
print gain

* OUTPUT NOISE OF THE FIRST STAGE
noise v(xsquarer.a1) vxin dec 20 1k 20g
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv
let slope = ac1.gain * 0.40 * 2 * pi * 16.024278e6
let jitter_ps = onoise_total / slope * 1e12
print jitter_ps
.endc
.end
