* wetherm int1 bench, first-integrator settling from the transistor front end
* ---------------------------------------------------------------------------
* int1.sp    first-integrator settling time
* ---------------------------------------------------------------------------

.include circuits/wetherm_modulator.sp

VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   10
VBUF  vbuf  0     {vdd}

* ---------------------------------------------------------------------------
* Bias and front end, DEM held in state 0, swap state 0
* ---------------------------------------------------------------------------

XBIAS vdd 0 pbias pcas iota1 iota2 wetherm_bias
XFE   vdd 0 pbias pcas vdd 0 0 0 0 0 0 0 vbe_l vbe_r vbe_l vbe_r wetherm_frontend

* ---------------------------------------------------------------------------
* Clock, reset and bank select behind kit buffers
* ---------------------------------------------------------------------------
* The integrators are released in ph1 of clock 2, after the comparator has
* fired, so the ph2 of that clock takes one full step from x1 = 0.

VCK   ckin  0     pulse(0 {vdd} 1u 1n 1n 499n 1u)
XCK   ckin  0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
VRS   rsin  0     pwl(0 {vdd} 2.25u {vdd} 2.251u 0)
XRS   rsin  0 0 vbuf vbuf int_rst sky130_fd_sc_hd__buf_2
VSEL  selin 0     {vdd}
XSEL  selin 0 0 vbuf vbuf sel sky130_fd_sc_hd__buf_2

XPH   vdd 0 clk ph1 ph1_b ph1c ph1s ph1s_b ph2 ph2_b ph2d ph2d_b wetherm_phases

XMOD  vdd 0 vbe_l vbe_r iota1 iota2 int_rst ph1 ph1_b ph1c ph1s ph1s_b
+     ph2 ph2_b ph2d ph2d_b sel 0 bs wetherm_modulator

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
* Only the bias outputs get a guess, so the start-up branch finds its own
* state. The CMFB gate nodes have no DC path and are set by .ic, with the
* OTA outputs at their common mode so that the CMFB starts near balance.

.nodeset v(pbias)={vdd-0.75} v(pcas)={vdd-0.95}
.ic v(xmod.xota1.cmfb)=0.7 v(xmod.xota2.cmfb)=0.7
+   v(xmod.x1p)={vdd/2} v(xmod.x1n)={vdd/2} v(xmod.x2p)={vdd/2} v(xmod.x2n)={vdd/2}

* 0.05% of a 0.2 V step is 100 uV. reltol=1e-4 moved both settling times by
* at most 0.34 ns from reltol=1e-5 at every corner (5bd2495).
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
save v(vdd) v(clk) v(ph2) v(vbe_r) v(vbe_l) v(xmod.x1p) v(xmod.x1n) @m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let case = 0
let settle = vector(2)
let steps = vector(2)
let bias = vector(2)

* ---------------------------------------------------------------------------
* Case 0: sel = 1 (-VBE_R) at -40 C; case 1: sel = 0 (+alpha dVBE) at 125 C
* ---------------------------------------------------------------------------

repeat 2
  if case = 0
    option temp=-40
  else
    option temp=125
    alter vsel dc=0
  end
  tran 0.2n 3.1u 0 1n

  let tph2 = 1
  let tend = 1
  let tset = 1
  meas tran vddq find v(vdd) at=2u
  let half = 0.5*vddq
  meas tran tph2 when v(ph2)=$&half rise=1 td=2.4u
  meas tran tend when v(clk)=$&half rise=1 td=2.9u
  * The end of ph2 is taken at the clock edge that ends it. ph2_b and the
  * CMFB switches move a gate delay before ph2 itself falls.
  let x1d = v(xmod.x1p) - v(xmod.x1n)
  meas tran x1start find x1d at=$&tph2
  meas tran x1end   find x1d at=$&tend
  let step = x1end - x1start
  let err = abs(x1d - x1end) - 5e-4*abs(step)
  meas tran tset when err=0 cross=last from=$&tph2 to=$&tend
  let settle[case] = (tset - tph2)*1e9

  meas tran vber find v(vbe_r) at=$&tph2
  meas tran vbel find v(vbe_l) at=$&tph2
  let ib = @m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran ibq find ib at=$&tph2
  let ib_ua = abs(ibq)*1e6
  let steps[case] = step
  let bias[case] = ib_ua
  let case = case + 1
end

let step_vbe = steps[0]
let settle_vbe_ns = settle[0]
let ib_cold_ua = bias[0]
let step_dvbe = steps[1]
let settle_dvbe_ns = settle[1]
let ib_hot_ua = bias[1]
echo "step_vbe = $&step_vbe"
echo "settle_vbe_ns = $&settle_vbe_ns"
echo "ib_cold_ua = $&ib_cold_ua"
echo "step_dvbe = $&step_dvbe"
echo "settle_dvbe_ns = $&settle_dvbe_ns"
echo "ib_hot_ua = $&ib_hot_ua"

let settle_ns = settle_vbe_ns
if settle_dvbe_ns > settle_ns
  let settle_ns = settle_dvbe_ns
end
echo "settle_ns = $&settle_ns"
.endc
.end
