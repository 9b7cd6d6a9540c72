Headroom of the bias chain at start-up current, schematic only

* Reads device operating points by name, so it runs on the schematic only
* (signoff sim ... bias_chain --schematic). The macro sits as in negres,
* regulator idle at its start-up current.

.include ../spice/dectrimxtal.spice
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

* MACRO AND CLK LOAD
xdut VDD 0 XIN XOUT EN VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST ATEST CLK dectrimxtal
xclkbuf CLK 0 0 VDD VDD clk_out sky130_fd_sc_hd__clkbuf_4
cclk_out clk_out 0 5f

* The constant-gm loop has a false solution with res_xhigh_po, so the
* operating point is steered towards the conducting state.
.nodeset v(xdut.xcore.xbias.NG)=0.72 v(xdut.xcore.xbias.PG)=0.5 v(XIN)=0.7 v(XOUT)=0.7

.include kit_tc.spice

.control
set num_threads=1
op

* DEVICE TABLE
let worst = 10
echo "device            vgs      vds      vdsat    margin   id (uA)"
foreach dev xbias.xm1 xbias.xm2 xgm.xm2 xgm.xm3 xgm.xm1
  set probe = @m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8
  let vgs = abs({$probe}[vgs])
  let vds = abs({$probe}[vds])
  let vdsat = abs({$probe}[vdsat])
  let margin = vds - vdsat
  let id_ua = abs({$probe}[id]) * 1e6
  echo "$dev  $&vgs  $&vds  $&vdsat  $&margin  $&id_ua"
  if margin < worst
    let worst = margin
  end
end
foreach dev xbias.xm3 xbias.xm4 xbias.xm5 xbias.xm6 xgm.xm4 xgm.xm5
  set probe = @m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8
  let vgs = abs({$probe}[vgs])
  let vds = abs({$probe}[vds])
  let vdsat = abs({$probe}[vdsat])
  let margin = vds - vdsat
  let id_ua = abs({$probe}[id]) * 1e6
  echo "$dev  $&vgs  $&vds  $&vdsat  $&margin  $&id_ua"
  if margin < worst
    let worst = margin
  end
end

* FIGURES
let nmirror = abs(@m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let ibc = abs(@m.xdut.xcore.xbias.xm5.msky130_fd_pr__pfet_01v8[id]) * 1e6
let ibr = abs(@m.xdut.xcore.xbias.xm6.msky130_fd_pr__pfet_01v8[id]) * 1e6
let loop = abs(@m.xdut.xcore.xbias.xm3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xbias.xm4.msky130_fd_pr__pfet_01v8[id])
let bias_ua = loop * 1e6 + ibc + ibr
let core_ua = abs(@m.xdut.xcore.xgm.xm5.msky130_fd_pr__pfet_01v8[id]) * 1e6
let vibc = v(xdut.IBC)
let vns = v(xdut.xcore.xbias.NS)
echo "nmirror_margin_v = $&nmirror"
echo "chain_margin_v = $&worst"
echo "ibc_ua = $&ibc"
echo "ibr_ua = $&ibr"
echo "bias_ua = $&bias_ua"
echo "core_ua = $&core_ua"
echo "ibc_v = $&vibc"
echo "resistor_v = $&vns"
.endc

.end
