* wetherm model block run, emitter noise of the front end
* ---------------------------------------------------------------------------
* noise_frontend.sp    dVBE and VBE_R noise with the sampling load, 25 C
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
@CELLS@

VSUP  vsup  0     dc @VDD@ ac 1
RSUP  vsup  vdd   10

XBIAS vdd 0 pbias pcas iota1 iota2 wetherm_bias
XFE   vdd 0 pbias pcas dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 vbe_l vbe_r
+     vbe_l vbe_r wetherm_frontend

XOL1  iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOL2  iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling capacitors, 13 x 50 fF on vbe_l and 14 x 50 fF on vbe_r
XCSL  vbe_l 0     sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCSR  vbe_r 0     sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* DEM state 0
VD0   d0    0     @VDD@
RD0   d0    dem0  1k
RD1   0     dem1  1k
RD2   0     dem2  1k
RD3   0     dem3  1k
RD4   0     dem4  1k
RD5   0     dem5  1k
RD6   0     dem6  1k
RD7   0     dem7  1k

* ---------------------------------------------------------------------------
* Poly resistor check: 290 kOhm of res_high_po across 1 pF must give kT/C
* ---------------------------------------------------------------------------

VRT   rtop  0     dc 0 ac 1
XRT   rtop  rt    0 sky130_fd_pr__res_high_po w=0.35 l=300
CRT   rt    0     1p

.nodeset v(pbias)={@VDD@-0.75} v(pcas)={@VDD@-0.95}

* KLU gives wrong .noise results; the sparse solver is used.
.option sparse

.control
set num_threads=1
option temp=25
noise v(vbe_r, vbe_l) vsup dec 10 1k 10g
echo "noise dvbe $&onoise_total"
noise v(vbe_r) vsup dec 10 1k 10g
echo "noise vbe_r $&onoise_total"
noise v(rt) vrt dec 10 1k 10g
echo "noise poly $&onoise_total"
.endc
.end
