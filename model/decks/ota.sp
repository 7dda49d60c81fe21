* wetherm model block run, gain and offset of both integrator OTAs
* ---------------------------------------------------------------------------
* ota.sp    OTA1 and OTA2 in clocked servo loops
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
@CELLS@

.param vtest = 0.15

VSUP  vsup  0     @VDD@
RSUP  vsup  vdd   10
VBUF  vbuf  0     @VDD@

* ---------------------------------------------------------------------------
* Bias core, clock and phases, as in the modulator
* ---------------------------------------------------------------------------

XBIAS vdd 0 pbias pcas iota1 iota2 wetherm_bias

VCK   ckin  0     pulse(0 @VDD@ 0 1n 1n 499n 1u)
XCK   ckin  0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
XPH   vdd 0 clk ph1 ph1_b ph1c ph1s ph1s_b ph2 ph2_b ph2d ph2d_b wetherm_phases

* modulator switch gates on the phase lines
CLP1  ph1   0     80f
CLP1B ph1_b 0     20f
CLP2  ph2   0     80f
CLP2B ph2_b 0     20f
CLP1S ph1s  0     40f
CLP2D ph2d  0     40f

* common-mode references, Thevenin copies of the modulator's string
VCO   vcos  0     {@VDD@/2}
RCO   vcos  vcm   435k
CCO   vcm   0     1.8p
VCI   vcis  0     {@VDD@/3}
RCI   vcis  vcmin 435k
CCI   vcmin 0     1.8p

* ---------------------------------------------------------------------------
* OTAs and their loads
* ---------------------------------------------------------------------------
* OTA1 drives C_i1 in series with its summing node, C_s2, C_ff and wiring,
* about 0.6 pF a side. OTA2 gets the same load: with 0.2 pF the servo rang
* and the gain read at the end of ph2 moved with the time step.

XOTA1 vdd 0 iota1 inp1 inn1 outp1 outn1 vcm ph1 ph1_b ph2 ph2_b wetherm_ota
CLOP1 outp1 0     0.6p
CLON1 outn1 0     0.6p
XOTA2 vdd 0 iota2 inp2 inn2 outp2 outn2 vcm ph1 ph1_b ph2 ph2_b wetherm_ota
CLOP2 outp2 0     0.6p
CLON2 outn2 0     0.6p

* ---------------------------------------------------------------------------
* Servos: unity differential feedback around vcmin, plus a test voltage
* ---------------------------------------------------------------------------
* Each loop holds inp - inn at -(outp - outn) - vtest, so with vtest = 0
* the outputs settle at the input offset.

EFP1  fp1   vcmin outn1 outp1 0.5
EFN1  fn1   vcmin outp1 outn1 0.5
VTP1  fp1   dp1   pwl(0 0 1.1u 0 1.11u {vtest/2}  2.1u {vtest/2}  2.11u {-vtest/2})
VTN1  dn1   fn1   pwl(0 0 1.1u 0 1.11u {vtest/2}  2.1u {vtest/2}  2.11u {-vtest/2})
RIP1  dp1   inp1  10k
RIN1  dn1   inn1  10k
CIP1  inp1  0     20f
CIN1  inn1  0     20f

EFP2  fp2   vcmin outn2 outp2 0.5
EFN2  fn2   vcmin outp2 outn2 0.5
VTP2  fp2   dp2   pwl(0 0 1.1u 0 1.11u {vtest/2}  2.1u {vtest/2}  2.11u {-vtest/2})
VTN2  dn2   fn2   pwl(0 0 1.1u 0 1.11u {vtest/2}  2.1u {vtest/2}  2.11u {-vtest/2})
RIP2  dp2   inp2  10k
RIN2  dn2   inn2  10k
CIP2  inp2  0     20f
CIN2  inn2  0     20f

* The CMFB gate nodes have no DC path, so they start near their settled level
.nodeset v(pbias)={@VDD@-0.75} v(pcas)={@VDD@-0.95}
.ic v(xota1.cmfb)=0.7 v(outp1)={@VDD@/2} v(outn1)={@VDD@/2}
+   v(xota2.cmfb)=0.7 v(outp2)={@VDD@/2} v(outn2)={@VDD@/2}

* KLU takes about a fifth off this transient's CPU time
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 klu

.control
set num_threads=1
save v(inp1) v(inn1) v(outp1) v(outn1) v(inp2) v(inn2) v(outp2) v(outn2)
tran 1n 3u 0 @TMAX@

* End of ph2 in clocks 1, 2 and 3: balanced, -vtest and +vtest. The
* modulator keeps the summing-node charge there, after the CMFB refresh.
* The loops settle within the first clock (design notes 1.55).
foreach ota 1 2
  let vid = v(inp$ota) - v(inn$ota)
  let vod = v(outp$ota) - v(outn$ota)
  let vid0 = 10
  let vod0 = 10
  let vidp = 10
  let vodp = 10
  let vidn = 10
  let vodn = 10
  meas tran vid0 avg vid from=0.9u to=0.995u
  meas tran vod0 avg vod from=0.9u to=0.995u
  meas tran vidp avg vid from=1.9u to=1.995u
  meas tran vodp avg vod from=1.9u to=1.995u
  meas tran vidn avg vid from=2.9u to=2.995u
  meas tran vodn avg vod from=2.9u to=2.995u
  if vid0 > 1 or vod0 > 1 or vidp > 1 or vodp > 1 or vidn > 1 or vodn > 1
    echo "ota$ota: a window average was not measured"
    quit 1
  end
  let offset = -vid0
  let gain_down = abs((vod0 - vodp)/(vid0 - vidp))
  let gain_up = abs((vodn - vod0)/(vidn - vid0))
  let gain = gain_up
  if gain_down < gain
    let gain = gain_down
  end
  echo "ota$ota offset $&offset gain $&gain"
end
.endc
.end
