* wetherm model block run, emitter voltages of every DEM pattern over temperature
* ---------------------------------------------------------------------------
* frontend.sp    bias core and front end, sixteen DEM patterns, hot to cold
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
* DEM pattern, held levels behind 1 kOhm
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

* Every sweep starts from a new operating point, which took up to 2200
* iterations of gmin stepping against about 170 for the grid points. After
* the first sweep, each sweep therefore starts one step above the grid with
* pbias held at the first sweep's value, and the hold lets go before the
* first grid point, which continues from there. At fast some one-cold
* sweeps still fall back on gmin stepping, as they do without the hold.
VHOLD hold  0     0
VPIN  pin   0     0
BPIN  pbias 0     I = v(hold) * (temper > @TGATE@ ? 1 : 0) * (v(pbias) - v(pin))

* Default tolerances let the emitters depend on the sweep step by up to
* 40 uV at 125 C, 0.2 C of reading; these agree within 0.1 uV.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* Each pattern is swept from hot to cold. At 125 C dynamic gmin stepping
* finds the operating point, while at -40 C it fails and true gmin stepping
* takes twice the iterations of the whole sweep. Pattern k < 8 is line k
* high, pattern 8 + k line k low.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbe_l) v(vbe_r) i(vsup) v(pbias)

* one-hot patterns
alter vd0 dc = @VDD@
dc temp @TSTART@ @TSTOP@ @TSTEP@
wrdata frontend_0 v(vbe_l) v(vbe_r) i(vsup)
let held = @PBIAS@
set pinned = "$&held"
alter vd0 dc = 0
destroy all

* 1 mS against about 40 uS from the op-amp's output stage
alter vpin dc = $pinned
alter vhold dc = 1e-3
foreach line 1 2 3 4 5 6 7
  alter vd$line dc = @VDD@
  dc temp @TLEAD@ @TSTOP@ @TSTEP@
  wrdata frontend_$line v(vbe_l) v(vbe_r) i(vsup)
  alter vd$line dc = 0
  destroy all
end

* one-cold patterns
foreach line 0 1 2 3 4 5 6 7
  alter vd0 dc = @VDD@
  alter vd1 dc = @VDD@
  alter vd2 dc = @VDD@
  alter vd3 dc = @VDD@
  alter vd4 dc = @VDD@
  alter vd5 dc = @VDD@
  alter vd6 dc = @VDD@
  alter vd7 dc = @VDD@
  alter vd$line dc = 0
  let pattern = $line + 8
  dc temp @TLEAD@ @TSTOP@ @TSTEP@
  wrdata frontend_$&pattern v(vbe_l) v(vbe_r) i(vsup)
  destroy all
end
.endc
.end
