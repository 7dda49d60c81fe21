* ---------------------------------------------------------------------------
* wetherm_modulator.sp    second-order switched-capacitor modulator
* ---------------------------------------------------------------------------

.subckt wetherm_modulator VDD VSS vbe_l vbe_r iota1 iota2 int_rst ph1 ph1_b
+ ph1c ph1s ph1s_b ph2 ph2_b ph2d ph2d_b sel swap bs

* ---------------------------------------------------------------------------
* Switch drivers
* ---------------------------------------------------------------------------
* Input plates go to their ph1 levels on ph1s and to their ph2 levels on
* ph2d when their bank is selected. A bank that is not selected is held at
* one level in both phases, so its right plates still carry the same offset
* charge every clock. The alpha bank is held at the emitter at 7 I_B
* (VBE_R, or VBE_L in swap state 1), because the other emitter's impedance
* in series with 650 fF slows OTA1.

XGA1   ph1s_b sel   VSS VSS VDD VDD a1     sky130_fd_sc_hd__nor2_1
XGA1B  a1           VSS VSS VDD VDD a1_b   sky130_fd_sc_hd__inv_1
XGR1B  ph1s   sel   VSS VSS VDD VDD r1_b   sky130_fd_sc_hd__nand2_1
XGR1   r1_b         VSS VSS VDD VDD r1     sky130_fd_sc_hd__inv_1
XGA2B  ph2d   r1    VSS VSS VDD VDD a2_b   sky130_fd_sc_hd__nor2_1
XGA2   a2_b         VSS VSS VDD VDD a2     sky130_fd_sc_hd__inv_1
XGR2B  ph2d   a1    VSS VSS VDD VDD r2_b   sky130_fd_sc_hd__nor2_1
XGR2   r2_b         VSS VSS VDD VDD r2     sky130_fd_sc_hd__inv_1
XGB1B  ph2d   sel   ph1s VSS VSS VDD VDD b1_b sky130_fd_sc_hd__a21oi_1
XGB1   b1_b         VSS VSS VDD VDD b1     sky130_fd_sc_hd__inv_1
XGB2   ph2d_b sel   VSS VSS VDD VDD b2     sky130_fd_sc_hd__nor2_1
XGB2B  b2           VSS VSS VDD VDD b2_b   sky130_fd_sc_hd__inv_1

* PNP swap. In swap state 1 Q_L carries 7 I_B, so the alpha bank's ph1 and
* ph2 levels exchange and the VBE bank takes VBE_L. swap moves only between
* ph1 and ph1s, when every input-plate switch is open.
XGSWB  swap         VSS VSS VDD VDD swap_b sky130_fd_sc_hd__inv_1
XGPR   b1 b2  swap  VSS VSS VDD VDD pr     sky130_fd_sc_hd__mux2_1
XGPRB  pr           VSS VSS VDD VDD pr_b   sky130_fd_sc_hd__inv_1
XGPL   b2 b1  swap  VSS VSS VDD VDD pl     sky130_fd_sc_hd__mux2_1
XGPLB  pl           VSS VSS VDD VDD pl_b   sky130_fd_sc_hd__inv_1
XGNL   a1 a2  swap  VSS VSS VDD VDD nl     sky130_fd_sc_hd__mux2_1
XGNLB  nl           VSS VSS VDD VDD nl_b   sky130_fd_sc_hd__inv_1
XGNR   a2 a1  swap  VSS VSS VDD VDD nr     sky130_fd_sc_hd__mux2_1
XGNRB  nr           VSS VSS VDD VDD nr_b   sky130_fd_sc_hd__inv_1
XGRR1  r1_b swap    VSS VSS VDD VDD rr1    sky130_fd_sc_hd__nor2_1
XGRR1B rr1          VSS VSS VDD VDD rr1_b  sky130_fd_sc_hd__inv_1
XGRL1  r1_b swap_b  VSS VSS VDD VDD rl1    sky130_fd_sc_hd__nor2_1
XGRL1B rl1          VSS VSS VDD VDD rl1_b  sky130_fd_sc_hd__inv_1
XGRR2  r2_b swap    VSS VSS VDD VDD rr2    sky130_fd_sc_hd__nor2_1
XGRR2B rr2          VSS VSS VDD VDD rr2_b  sky130_fd_sc_hd__inv_1
XGRL2  r2_b swap_b  VSS VSS VDD VDD rl2    sky130_fd_sc_hd__nor2_1
XGRL2B rl2          VSS VSS VDD VDD rl2_b  sky130_fd_sc_hd__inv_1

* integrator reset
XGRB   int_rst      VSS VSS VDD VDD rst_b  sky130_fd_sc_hd__inv_1
XGRS   rst_b        VSS VSS VDD VDD rst    sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Common-mode references
* ---------------------------------------------------------------------------
* One string of six 290 kOhm units, 1 uA at 1.8 V: vcm_out = VDD/2 for the
* OTA outputs, vcm_in = VDD/3 for the right plates and summing nodes, low
* enough for NMOS right-plate switches and the PMOS input pairs at 1.62 V.

XRC1   VDD    rc1    VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRC2   rc1    rc2    VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRC3   rc2    vcm_out VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRC4   vcm_out vcm_in VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRC5   vcm_in rc5    VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRC6   rc5    VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=300
XCDO   vcm_out VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                     $ 1.8 pF, absorbs the CMFB refresh charge
XCDI   vcm_in VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30                     $ 1.8 pF, absorbs the right-plate charge

* ---------------------------------------------------------------------------
* Input plates, alpha bank
* ---------------------------------------------------------------------------
* Positive half: VBE_R in ph1, VBE_L in ph2 (swap state 1: VBE_L in ph1,
* VBE_R in ph2). Negative half the reverse. Transmission gates of lvt
* devices pass 0.9 V at ss, 1.62 V, -40 C.

XNAP1  lap    pr    vbe_r VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAP1  lap    pr_b  vbe_r VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAP2  lap    pl    vbe_l VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAP2  lap    pl_b  vbe_l VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAN1  lan    nl    vbe_l VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAN1  lan    nl_b  vbe_l VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAN2  lan    nr    vbe_r VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAN2  lan    nr_b  vbe_r VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Input plates, VBE bank
* ---------------------------------------------------------------------------
* Positive half: VSS in ph1, VBE_R in ph2 (VBE_L in swap state 1).
* Negative half the reverse. The VBE_L gates match the VBE_R ones, so both
* swap states see the same switch charge.

XNRP1  lrp    r1    VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRP2  lrp    rr2   vbe_r VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRP2  lrp    rr2_b vbe_r VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRP3  lrp    rl2   vbe_l VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRP3  lrp    rl2_b vbe_l VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRN1  lrn    rr1   vbe_r VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRN1  lrn    rr1_b vbe_r VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRN3  lrn    rl1   vbe_l VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRN3  lrn    rl1_b vbe_l VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRN2  lrn    r2    VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Right plates of both banks, switched every clock
* ---------------------------------------------------------------------------

XNTP1  tp     ph1   vcm_in VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 3 kOhm at ss, 2 ns with 0.7 pF
XNTP2  tp     ph2   s1n   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTN1  tn     ph1   vcm_in VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTN2  tn     ph2   s1p   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Sampling capacitors, Cu = 50 fF each
* ---------------------------------------------------------------------------
* alpha = 13 units per half (size_modulator.py: mu from 0.38 to 0.61 over
* -40 to 125 C). Top plates face the right-plate nodes.

XCAP0  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP1  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP2  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP3  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP4  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP5  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP6  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP7  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP8  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP9  tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP10 tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP11 tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAP12 tp     lap   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

XCAN0  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN1  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN2  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN3  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN4  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN5  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN6  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN7  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN8  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN9  tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN10 tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN11 tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCAN12 tn     lan   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

XCRP0  tp     lrp   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN0  tn     lrn   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---------------------------------------------------------------------------
* First integrator
* ---------------------------------------------------------------------------

XCI1P  s1n    x1p   sky130_fd_pr__cap_mim_m3_1 w=14.17 l=14.17                $ C_i1 = 410 fF, settled x1 within 0.3 V differential
XCI1N  s1p    x1n   sky130_fd_pr__cap_mim_m3_1 w=14.17 l=14.17

* lvt devices, so the reset passes mid-rail at ss, 1.62 V, -40 C. Their
* leakage follows x1, which averages to zero, so it does not bias mu.
XNI1P  s1n    rst   x1p   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI1P  s1n    rst_b x1p   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI1N  s1p    rst   x1n   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI1N  s1p    rst_b x1n   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

XOTA1  VDD VSS iota1 s1p s1n x1p x1n vcm_out ph1 ph1_b ph2 ph2_b wetherm_ota

* ---------------------------------------------------------------------------
* Second integrator input, C_s2 samples x1 on ph1s
* ---------------------------------------------------------------------------

XNSP1  lsp    ph1s  x1p   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSP1  lsp    ph1s_b x1p   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNSN1  lsn    ph1s  x1n   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSN1  lsn    ph1s_b x1n   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNSP2  lsp    ph2d  vcm_out VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSP2  lsp    ph2d_b vcm_out VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNSN2  lsn    ph2d  vcm_out VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSN2  lsn    ph2d_b vcm_out VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XNUP1  usp    ph1   vcm_in VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNUP2  usp    ph2   s2n   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNUN1  usn    ph1   vcm_in VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNUN2  usn    ph2   s2p   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XCS2P  usp    lsp   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                  $ C_s2 = Cu, b = C_s2/C_i2 = 0.5
XCS2N  usn    lsn   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---------------------------------------------------------------------------
* Feed-forward, unswitched and cross-coupled
* ---------------------------------------------------------------------------
* x1p feeds the summing node of x2n's feedback capacitor (s2p), which adds
* +k x1 to v. A straight connection subtracts it and the loop is unstable.

XCFP0  s2p    x1p   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                  $ C_ff = 2 C_s2 = 100 fF, k/b = 2
XCFP1  s2p    x1p   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFN0  s2n    x1n   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFN1  s2n    x1n   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---------------------------------------------------------------------------
* Second integrator
* ---------------------------------------------------------------------------

XCI2P  s2n    x2p   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92                  $ C_i2 = 100 fF, v within 0.25 V differential
XCI2N  s2p    x2n   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

XNI2P  s2n    rst   x2p   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI2P  s2n    rst_b x2p   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI2N  s2p    rst   x2n   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI2N  s2p    rst_b x2n   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

XOTA2  VDD VSS iota2 s2p s2n x2p x2n vcm_out ph1 ph1_b ph2 ph2_b wetherm_ota

* ---------------------------------------------------------------------------
* Comparator, bs = 1 when x2p > x2n
* ---------------------------------------------------------------------------

XCMP   VDD VSS ph1c x2p x2n bs bs_b wetherm_comparator

* ---------------------------------------------------------------------------
* Estimated wire loads, dropped once the block is drawn
* ---------------------------------------------------------------------------

CWLAP  lap    VSS   40f
CWLAN  lan    VSS   40f
CWLRP  lrp    VSS   8f    $ a third switch, to VBE_L, on each VBE-bank plate
CWLRN  lrn    VSS   8f
CWTP   tp     VSS   20f
CWTN   tn     VSS   20f
CWS1P  s1p    VSS   5f
CWS1N  s1n    VSS   5f
CWX1P  x1p    VSS   10f
CWX1N  x1n    VSS   10f
CWLSP  lsp    VSS   3f
CWLSN  lsn    VSS   3f
CWUSP  usp    VSS   3f
CWUSN  usn    VSS   3f
CWS2P  s2p    VSS   3f
CWS2N  s2n    VSS   3f
CWX2P  x2p    VSS   5f
CWX2N  x2n    VSS   5f
CWSEL  sel    VSS   15f   $ bs from the comparator to the selection gates of both banks, about 150 um
CWSW   swap   VSS   5f    $ swap to the multiplexers and its inverter

.ends wetherm_modulator
