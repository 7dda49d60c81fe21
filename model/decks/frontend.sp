* wetherm model block run, emitter voltages of every DEM state over temperature
* ---------------------------------------------------------------------------
* frontend.sp    bias core and front end, settled, 125 to -40 C
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
@CELLS@

VSUP  vsup  0     @VDD@
RSUP  vsup  vdd   10

* ---------------------------------------------------------------------------
* Bias core and front end, branches joined to the emitters
* ---------------------------------------------------------------------------

XBIAS vdd 0 pbias pcas iota1 iota2 wetherm_bias
XFE   vdd 0 pbias pcas dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 vbe_l vbe_r
+     vbe_l vbe_r wetherm_frontend

* OTA bias diodes
XOL1  iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOL2  iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling capacitors, 13 x 50 fF on vbe_l and 14 x 50 fF on vbe_r
XCSL  vbe_l 0     sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCSR  vbe_r 0     sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* ---------------------------------------------------------------------------
* DEM state, held levels behind 1 kOhm
* ---------------------------------------------------------------------------

VD0   d0    0     0
VD1   d1    0     0
VD2   d2    0     0
VD3   d3    0     0
VD4   d4    0     0
VD5   d5    0     0
VD6   d6    0     0
VD7   d7    0     0
RD0   d0    dem0  1k
RD1   d1    dem1  1k
RD2   d2    dem2  1k
RD3   d3    dem3  1k
RD4   d4    dem4  1k
RD5   d5    dem5  1k
RD6   d6    dem6  1k
RD7   d7    dem7  1k

* The operating point brings the core up through its own start-up; the
* nodeset only speeds convergence.
*
* This deck runs without ngspice's HSPICE compatibility mode. With it, the
* bias core fell back on gmin stepping at every sweep point, 1 C steps too,
* and the run took 60 s instead of 4 s. The nominal emitter voltages of
* both modes agree within 1e-10 V; a seed draws another mismatch sample in
* each mode.
.nodeset v(pbias)={@VDD@-0.75} v(pcas)={@VDD@-0.95}

* Default tolerances let the emitters depend on the sweep step by up to
* 40 uV at 125 C, 0.2 C of reading; these agree within 0.1 uV.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* Each state is swept from hot to cold. At 125 C dynamic gmin stepping
* finds the operating point, while at -40 C it fails and true gmin stepping
* takes twice the iterations of the whole sweep.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbe_l) v(vbe_r) i(vsup)
foreach state 0 1 2 3 4 5 6 7
  alter vd$state dc = @VDD@
  dc temp @TSTART@ @TSTOP@ @TSTEP@
  wrdata frontend_$state v(vbe_l) v(vbe_r) i(vsup)
  alter vd$state dc = 0
  destroy all
end
.endc
.end
