* ---------------------------------------------------------------------------
* wetherm_frontend.sp    DEM cascode source array and PNP pair
* ---------------------------------------------------------------------------

.subckt wetherm_frontend VDD VSS pbias pcas dem0 dem1 dem2 dem3 dem4 dem5 dem6
+ dem7 src_l src_r vbe_l vbe_r

* ---------------------------------------------------------------------------
* Unit 0
* ---------------------------------------------------------------------------

XMU0  m0    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same unit as the bias core
XML0  src_l gl0   m0    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ w=2 for VT match, gate node still about 6 fF
XMR0  src_r gr0   m0    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

XIN0  db0   dem0  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0  db0   dem0  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJN0  dd0   db0   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJP0  dd0   db0   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XSL0  gl0   dd0   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ lvt passes pcas at 1.62 V
XPL0  gl0   dd0   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR0  gr0   db0   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR0  gr0   db0   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Unit 1
* ---------------------------------------------------------------------------

XMU1  m1    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1  src_l gl1   m1    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1  src_r gr1   m1    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

XIN1  db1   dem1  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1  db1   dem1  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJN1  dd1   db1   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJP1  dd1   db1   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XSL1  gl1   dd1   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL1  gl1   dd1   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR1  gr1   db1   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR1  gr1   db1   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Unit 2
* ---------------------------------------------------------------------------

XMU2  m2    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2  src_l gl2   m2    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2  src_r gr2   m2    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

XIN2  db2   dem2  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2  db2   dem2  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJN2  dd2   db2   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJP2  dd2   db2   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XSL2  gl2   dd2   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL2  gl2   dd2   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR2  gr2   db2   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR2  gr2   db2   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Unit 3
* ---------------------------------------------------------------------------

XMU3  m3    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3  src_l gl3   m3    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3  src_r gr3   m3    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

XIN3  db3   dem3  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP3  db3   dem3  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJN3  dd3   db3   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJP3  dd3   db3   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XSL3  gl3   dd3   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL3  gl3   dd3   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR3  gr3   db3   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR3  gr3   db3   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Unit 4
* ---------------------------------------------------------------------------

XMU4  m4    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XML4  src_l gl4   m4    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4  src_r gr4   m4    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

XIN4  db4   dem4  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP4  db4   dem4  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJN4  dd4   db4   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJP4  dd4   db4   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XSL4  gl4   dd4   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL4  gl4   dd4   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR4  gr4   db4   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR4  gr4   db4   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Unit 5
* ---------------------------------------------------------------------------

XMU5  m5    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XML5  src_l gl5   m5    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR5  src_r gr5   m5    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

XIN5  db5   dem5  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP5  db5   dem5  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJN5  dd5   db5   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJP5  dd5   db5   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XSL5  gl5   dd5   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL5  gl5   dd5   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR5  gr5   db5   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR5  gr5   db5   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Unit 6
* ---------------------------------------------------------------------------

XMU6  m6    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XML6  src_l gl6   m6    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR6  src_r gr6   m6    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

XIN6  db6   dem6  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP6  db6   dem6  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJN6  dd6   db6   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJP6  dd6   db6   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XSL6  gl6   dd6   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL6  gl6   dd6   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR6  gr6   db6   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR6  gr6   db6   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Unit 7
* ---------------------------------------------------------------------------

XMU7  m7    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
XML7  src_l gl7   m7    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR7  src_r gr7   m7    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

XIN7  db7   dem7  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP7  db7   dem7  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJN7  dd7   db7   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJP7  dd7   db7   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XSL7  gl7   dd7   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL7  gl7   dd7   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR7  gr7   db7   pcas  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR7  gr7   db7   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* PNP pair
* ---------------------------------------------------------------------------

XQL   VSS   VSS   vbe_l sky130_fd_pr__pnp_05v5_W3p40L3p40
XQR   VSS   VSS   vbe_r sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------------------
* Cascode gate decoupling
* ---------------------------------------------------------------------------

XCPC  pcas  VDD   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends wetherm_frontend
