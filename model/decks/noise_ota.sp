* wetherm model block run, OTA1 noise in its integrating phase
* ---------------------------------------------------------------------------
* noise_ota.sp    x1 noise with C_i1 feedback and the sampling bank, 25 C
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
@CELLS@

VSUP  vsup  0     dc @VDD@ ac 1
RSUP  vsup  vdd   10

XBIAS vdd 0 pbias pcas iota1 iota2 wetherm_bias
XOL2  iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phases held in ph2
VPH2  ph2s  0     @VDD@
RPH2  ph2s  ph2   1k
RP2B  0     ph2_b 1k
RPH1  0     ph1   1k
VP1B  ph1bs 0     @VDD@
RP1B  ph1bs ph1_b 1k

VCO   vcos  0     {@VDD@/2}
RCO   vcos  vcm   435k
CCO   vcm   0     1.8p
VCI   vcmin 0     {@VDD@/3}

* ---------------------------------------------------------------------------
* OTA1 with C_i1, the (alpha + 1) Cu sampling bank and its output load
* ---------------------------------------------------------------------------

XOTA  vdd 0 iota1 s1p s1n x1p x1n vcm ph1 ph1_b ph2 ph2_b wetherm_ota
XCIP  s1n   x1p   sky130_fd_pr__cap_mim_m3_1 w=14.17 l=14.17
XCIN  s1p   x1n   sky130_fd_pr__cap_mim_m3_1 w=14.17 l=14.17
XCSP  s1n   vcmin sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XCSN  s1p   vcmin sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
CLP   x1p   0     0.2p
CLN   x1n   0     0.2p

* ---------------------------------------------------------------------------
* Noiseless DC servos, open above a few hundred hertz
* ---------------------------------------------------------------------------
* The summing nodes and the CMFB gate have no DC path in the circuit. 1 GOhm
* feeds each input from the opposite output about vcmin, and the CMFB gate
* is held from the output common mode.

EFP   fp    vcmin x1n   x1p   0.5
EFN   fn    vcmin x1p   x1n   0.5
RFP   fp    s1p   1g noisy=0
RFN   fn    s1n   1g noisy=0

EAP   ha    0     x1p   0     0.5
EAN   hcm   ha    x1n   0     0.5
VCB   cb    0     0.7
ECM   cset  cb    hcm   vcos  100
RCM   cset  xota.cmfb 100meg noisy=0

.nodeset v(pbias)={@VDD@-0.75} v(pcas)={@VDD@-0.95} v(xota.cmfb)=0.7

.option sparse

.control
set num_threads=1
option temp=25
noise v(x1p, x1n) vsup dec 10 1k 10g
let noise_x1 = onoise_total
echo "noise x1 $&noise_x1"
.endc
.end
