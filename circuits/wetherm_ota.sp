* ---------------------------------------------------------------------------
* wetherm_ota.sp    folded-cascode OTA with switched-capacitor CMFB
* ---------------------------------------------------------------------------

.subckt wetherm_ota VDD VSS ibias inp inn outp outn vcm ph1 ph1_b ph2 ph2_b

* Bias mirrors
XMNB  ibias ibias VSS   VSS sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2 uA diode, same W/L per uA as the sinks
XMNP  pb    ibias VSS   VSS sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2 uA into PMOS diode
XMPB  pb    pb    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ lvt for headroom at 1.62 V
XMNQ  vcp   ibias VSS   VSS sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPQ  vcp   vcp   pq    VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPR  pq    vcp   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1.5  l=4    ad=0.435 as=0.435 pd=3.58  ps=3.58  $ triode device, 0.25 V across each top source at slow, 0.45 V hot
XMPN  vcn   pb    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMNN  vcn   vcn   nq    VSS sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNR  nq    vcn   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ weak device sets cascode VDS

* Input pair and tail
XMT   tail  pb    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=24   l=2    ad=6.96  as=6.96  pd=48.58 ps=48.58 $ 6 x ibias, 11 uA at tt
XM1   fa    inp   tail  VDD sky130_fd_pr__pfet_01v8_lvt w=168  l=1    ad=48.72 as=48.72 pd=336.6 ps=336.6 $ 168 um2 for offset, gm/ID 18
XM2   fb    inn   tail  VDD sky130_fd_pr__pfet_01v8_lvt w=168  l=1    ad=48.72 as=48.72 pd=336.6 ps=336.6

* Folding sinks and NMOS cascodes
XMSA  fa    cmfb  VSS   VSS sky130_fd_pr__nfet_01v8     w=12   l=4    ad=3.48  as=3.48  pd=24.58 ps=24.58 $ 6 x ibias, gate from CMFB, long for output resistance
XMSB  fb    cmfb  VSS   VSS sky130_fd_pr__nfet_01v8     w=12   l=4    ad=3.48  as=3.48  pd=24.58 ps=24.58
XMCA  outn  vcn   fa    VSS sky130_fd_pr__nfet_01v8     w=24   l=4    ad=6.96  as=6.96  pd=48.58 ps=48.58 $ long for gm/gds, the pair's gds loads the fold
XMCB  outp  vcn   fb    VSS sky130_fd_pr__nfet_01v8     w=24   l=4    ad=6.96  as=6.96  pd=48.58 ps=48.58

* PMOS sources and cascodes
* The top sources keep the W/L of a 12/2 device at a longer length, for
* output resistance. Their share of the tail then moves by up to 8% over
* the corners, which the CMFB absorbs.
XMUA  ta    pb    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=18   l=3    ad=5.22  as=5.22  pd=36.58 ps=36.58 $ 3 x ibias, the sinks carry the whole tail when it slews
XMUB  tb    pb    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=18   l=3    ad=5.22  as=5.22  pd=36.58 ps=36.58
XMDA  outn  vcp   ta    VDD sky130_fd_pr__pfet_01v8_lvt w=32   l=2    ad=9.28  as=9.28  pd=64.58 ps=64.58 $ wide for headroom at ff, 1.62 V, 125 C
XMDB  outp  vcp   tb    VDD sky130_fd_pr__pfet_01v8_lvt w=32   l=2    ad=9.28  as=9.28  pd=64.58 ps=64.58

* CMFB sensing capacitors
XCCP  outp  cmfb  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCCN  outn  cmfb  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* CMFB refresh capacitors, vcm and ibias in ph1, outputs in ph2
* The switches are lvt transmission gates. At ss, 1.62 V and -40 C standard
* devices pass 0.7 to 0.9 V only below threshold, and the refresh charge
* would still be flowing at the end of ph2, loading the outputs.
XCSP  rp    rq    sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCSN  rn    rm    sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XS1N  rp    ph1   vcm   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1P  rp    ph1_b vcm   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2N  rn    ph1   vcm   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2P  rn    ph1_b vcm   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3N  rq    ph1   ibias VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3P  rq    ph1_b ibias VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4N  rm    ph1   ibias VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4P  rm    ph1_b ibias VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS5N  rp    ph2   outp  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS5P  rp    ph2_b outp  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6N  rn    ph2   outn  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6P  rn    ph2_b outn  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS7N  rq    ph2   cmfb  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS7P  rq    ph2_b cmfb  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS8N  rm    ph2   cmfb  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS8P  rm    ph2_b cmfb  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Estimated wire loads, dropped once the block is drawn
CWOP  outp  VSS 10f
CWON  outn  VSS 10f
CWFA  fa    VSS 5f
CWFB  fb    VSS 5f

.ends wetherm_ota
