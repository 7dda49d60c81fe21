* wetherm ota bench, OTA1 gain, offset and gm in a clocked servo loop
* ---------------------------------------------------------------------------
* ota.sp    OTA1 DC gain, input offset and gm
* ---------------------------------------------------------------------------

.param vtest = 0.15

VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   10
VBUF  vbuf  0     {vdd}

* ---------------------------------------------------------------------------
* Bias core, iota1 to the OTA and iota2 to a copy of OTA2's input diode
* ---------------------------------------------------------------------------

XBIAS vdd 0 pbias pcas iota1 iota2 wetherm_bias
XMLD  iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Clock and phases, as in the modulator
* ---------------------------------------------------------------------------

VCK   ckin  0     pulse(0 {vdd} 0 1n 1n 499n 1u)
XCK   ckin  0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
XPH   vdd 0 clk ph1 ph1_b ph1c ph1s ph1s_b ph2 ph2_b ph2d ph2d_b wetherm_phases

* modulator switch gates on the phase lines
CLP1  ph1   0     60f
CLP1B ph1_b 0     10f
CLP2  ph2   0     60f
CLP2B ph2_b 0     10f
CLP1S ph1s  0     40f
CLP2D ph2d  0     40f

* ---------------------------------------------------------------------------
* Common-mode references, Thevenin copies of the modulator's string
* ---------------------------------------------------------------------------

VCO   vcos  0     {vdd/2}
RCO   vcos  vcm   435k
CCO   vcm   0     1.8p
VCI   vcis  0     {vdd/3}
RCI   vcis  vcmin 435k
CCI   vcmin 0     1.8p

* ---------------------------------------------------------------------------
* OTA1 and its load
* ---------------------------------------------------------------------------
* The outputs carry C_i1 in series with the summing node, C_s2, C_ff and
* wiring, about 0.6 pF each.

XOTA  vdd 0 iota1 inp inn outp outn vcm ph1 ph1_b ph2 ph2_b wetherm_ota
CLOP  outp  0     0.6p
CLON  outn  0     0.6p

* ---------------------------------------------------------------------------
* Servo: unity differential feedback around vcmin, plus a test voltage
* ---------------------------------------------------------------------------
* Each input follows the opposite output about vcmin, so the loop holds
* inp - inn at -(outp - outn) - vtest, and with vtest = 0 the outputs settle
* at the input offset. The sources feed the inputs through 10 kOhm.

EFP   fp    vcmin outn  outp  0.5
EFN   fn    vcmin outp  outn  0.5
VTP   fp    dp    pwl(0 0 2.1u 0 2.11u {vtest/2}  3.1u {vtest/2}  3.11u {-vtest/2})
VTN   dn    fn    pwl(0 0 2.1u 0 2.11u {vtest/2}  3.1u {vtest/2}  3.11u {-vtest/2})
RIP   dp    inp   10k
RIN   dn    inn   10k
CIP   inp   0     20f
CIN   inn   0     20f

* The CMFB gate node has no DC path, so it starts near its settled level
.nodeset v(pbias)={vdd-0.75} v(pcas)={vdd-0.95}
.ic v(xota.cmfb)=0.7 v(outp)={vdd/2} v(outn)={vdd/2}

* A 0.15 V output step moves the inputs by 30 to 50 uV. Tighter tolerances
* (reltol 1e-5 and 1e-6) gave the same figures within 0.01 dB and 0.1 uV.
* chgtol is raised from 1e-14 to 1e-13 C so that nodes holding only a few
* fC no longer set the time step.
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-13

.control
save v(inp) v(inn) v(outp) v(outn)
+    @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
tran 1n 4u 0 2n

* ---------------------------------------------------------------------------
* End of ph2 in clocks 2, 3 and 4: balanced, -vtest and +vtest
* ---------------------------------------------------------------------------
* The modulator keeps the summing-node charge at the end of ph2, so each
* figure is read there, after the CMFB refresh charge has been supplied.
* Averaged over a whole clock, that charge would read as a 33 MOhm load.
* The output common mode still settles here, by about half its error each
* clock. At the slow corner the gain read here was within 0.03 dB of a DC
* sweep with the common mode held, in each of four mismatch samples.

let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let vic = (v(inp) + v(inn))/2
let voc = (v(outp) + v(outn))/2
let gm = (@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[gm])/2

let vid0 = 10
let vod0 = 10
let vidp = 10
let vodp = 10
let vidn = 10
let vodn = 10
let vic0 = 10
let voc0 = 10
let gm0 = 10
meas tran vid0 avg vid from=1.9u to=1.995u
meas tran vod0 avg vod from=1.9u to=1.995u
meas tran vic0 avg vic from=1.9u to=1.995u
meas tran voc0 avg voc from=1.9u to=1.995u
meas tran gm0  avg gm  from=1.9u to=1.995u
meas tran vidp avg vid from=2.9u to=2.995u
meas tran vodp avg vod from=2.9u to=2.995u
meas tran vidn avg vid from=3.9u to=3.995u
meas tran vodn avg vod from=3.9u to=3.995u
if vid0 > 1 or vod0 > 1 or vidp > 1 or vodp > 1 or vidn > 1 or vodn > 1 or gm0 > 1
  echo "ota: a window average was not measured"
  quit 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

* offset as a source in series with inp, the negative of the balanced input
let offset_mv = -1e3*vid0
echo "offset_mv = $&offset_mv"

let gain_down = abs((vod0 - vodp)/(vid0 - vidp))
let gain_up = abs((vodn - vod0)/(vidn - vid0))
let gain_down_db = 20*log10(gain_down)
let gain_up_db = 20*log10(gain_up)
echo "gain_down_db = $&gain_down_db"
echo "gain_up_db = $&gain_up_db"
let dc_gain_db = gain_up_db
if gain_down_db < dc_gain_db
  let dc_gain_db = gain_down_db
end
echo "dc_gain_db = $&dc_gain_db"

let gm_us = 1e6*gm0
echo "gm_us = $&gm_us"
let input_cm = vic0
let output_cm = voc0
echo "input_cm = $&input_cm"
echo "output_cm = $&output_cm"
.endc
.end
