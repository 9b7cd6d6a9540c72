Bias start-up of the core from supply ramps and an enable toggle

.include ../spice/core.spice
.include xtal.spice

* Three copies of the core, each with its own supply, so every case starts from zero
* in one transient: fast ramp (a), slow ramp (b), EN toggled after settling (c).

* SUPPLIES AND ENABLE
vsup_a sup_a 0 pwl(0 0 1u 0 2u {vdd})
vsup_b sup_b 0 pwl(0 0 1u 0 1001u {vdd})
vsup_c sup_c 0 pwl(0 0 1u 0 2u {vdd})
rsup_a sup_a vdd_a 10
rsup_b sup_b vdd_b 10
rsup_c sup_c vdd_c 10
ren_a sup_a en_a 1k
ren_b sup_b en_b 1k
ven_c ensrc_c 0 pwl(0 0 1u 0 2u {vdd} 30u {vdd} 30.001u 0 50u 0 50.001u {vdd})
ren_c ensrc_c en_c 1k

* CORES
* The pins carry the crystal's shunt and pin capacitance only. The motional
* arm would ring at 16 MHz for the whole millisecond and force tenfold
* smaller steps, and it has no bearing on the bias settling.
xcore_a vdd_a 0 en_a xin_a xout_a ibc_a ibr_a core
xcore_b vdd_b 0 en_b xin_b xout_b ibc_b ibr_b core
xcore_c vdd_c 0 en_c xin_c xout_c ibc_c ibr_c core
xpins_a xin_a xout_a xtal_static
xpins_b xin_b xout_b xtal_static
xpins_c xin_c xout_c xtal_static

* REGULATOR INPUT STAND-IN
* The probe sources read I_B as the bias delivers it into the regulator's
* input diode. IBC is the same mirror output and feeds the core's own input.
vprobe_a ibr_a rin_a 0
vprobe_b ibr_b rin_b 0
vprobe_c ibr_c rin_c 0
xrin_a rin_a rin_a 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=31 m=31
xrin_b rin_b rin_b 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=31 m=31
xrin_c rin_c rin_c 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=31 m=31

* THRESHOLDS
vth98 th98 0 {0.98 * vdd}
vthen then 0 {0.5 * vdd}

.include kit_tc.spice

.control
set num_threads=1
save v(vdd_a) v(vdd_b) v(vdd_c) v(en_c) v(th98) v(then) i(vprobe_a) i(vprobe_b) i(vprobe_c)
tran 10n 1060u 0 50n

* REFERENCE INSTANTS
let start_a = -1
let start_b = -1
let start_c = -1
meas tran start_a when v(vdd_a)=v(th98) rise=1
meas tran start_b when v(vdd_b)=v(th98) rise=1
meas tran start_c when v(en_c)=v(then) rise=2

* SETTLING PER CASE
let worst = 0
let missing = 0
foreach case a b c
  let ib = i(vprobe_$case)
  let final = -1
  let early = -1
  let leave = -1
  meas tran final avg ib from=1050u to=1060u
  meas tran early avg ib from=1040u to=1045u
  let start = start_$case
  let settle_$case = -1

  if final < 1e-6
    echo "case $case: no current"
    let missing = 1
  else
    if abs(early - final) > 0.02 * final
      echo "case $case: current still moving at the end"
      let missing = 1
    end
  end
  if start < 0
    echo "case $case: no reference instant"
    let missing = 1
  end

  * last exit from the 10% band
  let band = abs(ib - final) - 0.1 * abs(final)
  meas tran leave when band=0 cross=last
  if leave < 0
    echo "case $case: no band crossing"
    let missing = 1
  end

  let settle_$case = leave - start
  if settle_$case < 0
    let settle_$case = 0
  end
  if settle_$case > worst
    let worst = settle_$case
  end
  let ib_ua = final * 1e6
  echo "case $case: I_B $&ib_ua uA"
end

if missing = 0
  let settle_fast_us = settle_a * 1e6
  let settle_slow_us = settle_b * 1e6
  let settle_en_us = settle_c * 1e6
  let settle_us = worst * 1e6
  echo "settle_fast_us = $&settle_fast_us"
  echo "settle_slow_us = $&settle_slow_us"
  echo "settle_en_us = $&settle_en_us"
  echo "settle_us = $&settle_us"
end
.endc

.end
