* ---------------------------------------------------------------------------
* wetherm_bias.sp    PTAT bias core with start-up
* ---------------------------------------------------------------------------
* Unit source: pfet_01v8_lvt w=4 l=8 on pbias, cascoded by pfet_01v8_lvt
* w=2 l=0.5 on pcas, gives I_B = VT ln 8 / R_B (1.0 uA at tt).

.subckt wetherm_bias VDD VSS pbias pcas iota1 iota2

* ---------------------------------------------------------------------------
* PTAT core
* ---------------------------------------------------------------------------

* unit sources
XMPA  sa    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ long unit, DEM needs its output resistance
XMCA  ea    pcas  sa    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMPB  sb    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMCB  eb    pcas  sb    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* 1:8 PNP pair and R_B
XQ1   VSS   VSS   ea    sky130_fd_pr__pnp_05v5_W3p40L3p40
XRB   eb    e8    VSS   sky130_fd_pr__res_high_po w=0.69 l=112                                       $ 53 kOhm at tt
XQ8A  VSS   VSS   e8    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8B  VSS   VSS   e8    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8C  VSS   VSS   e8    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8D  VSS   VSS   e8    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8E  VSS   VSS   e8    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8F  VSS   VSS   e8    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8G  VSS   VSS   e8    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8H  VSS   VSS   e8    sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------------------
* NMOS bias and cascode gate
* ---------------------------------------------------------------------------

XMPR  sr    pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMCR  nb    pcas  sr    VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN8  nb    nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ weak inversion, low VDS need of tail
XMN9  pcas  nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ I_B/2
XMPC  pcas  pcas  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ 0.45 V across the units at slow, 0.33 V for the cascodes

* ---------------------------------------------------------------------------
* Two-stage Miller op-amp
* ---------------------------------------------------------------------------

* input stage
XMN1  d1    ea    tail  VSS sky130_fd_pr__nfet_01v8_lvt w=16   l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58  $ weak inversion, VBE down to 0.49 V
XMN2  o1    eb    tail  VSS sky130_fd_pr__nfet_01v8_lvt w=16   l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN5  tail  nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ I_B tail
XMP3  d1    d1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMP4  o1    d1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58

* output stage
XMP6A pbias o1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58   $ four times XMP4, no systematic offset
XMP6B pbias o1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMP6C pbias o1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMP6D pbias o1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMN7A pbias nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 2 I_B against the pbias gate load
XMN7B pbias nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58

* Miller compensation
XRZ   pbias zc    VSS   sky130_fd_pr__res_high_po w=0.35 l=300                                       $ zero below unity gain, 290 kOhm
XCC   zc    o1    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The start-up holds no state. sx stays high while the core carries less
* than the pull-up stack (about a fifth of I_B), and only then do XMS5 and
* XMS6 pull pbias and pcas down. XMS7 holds o1 high meanwhile, because the
* output stage would otherwise pull pbias up against the injection before the
* op-amp has tail current.

* zero-current sense
XMS1  sx    nb    VSS   VSS sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ mirrors about I_B once on
XMS2A sx    VSS   su1   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ always-on stack, 0.1 to 0.3 uA
XMS2B su1   VSS   su2   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ l=8 pieces, the l=20 bin fails at ss
XMS2C su2   VSS   su3   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMS2D su3   VSS   su4   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMS2E su4   VSS   su5   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMS2F su5   VSS   su6   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMS2G su6   VSS   su7   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMS2H su7   VSS   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMS3  sy    sx    VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMS4  sy    sx    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42

* injection
XMS5  pbias sx    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ long for low leakage at 125 C
XMS6  pcas  sx    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMS7  o1    sy    VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* OTA bias outputs, 2 I_B each
* ---------------------------------------------------------------------------

XMI1A s1a   pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMI1B s1b   pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMC1A iota1 pcas  s1a   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMC1B iota1 pcas  s1b   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMI2A s2a   pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMI2B s2b   pbias VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMC2A iota2 pcas  s2a   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMC2B iota2 pcas  s2b   VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* Estimated wire loads, dropped once the block is drawn
* ---------------------------------------------------------------------------

CWPB  pbias VSS   20f
CWPC  pcas  VSS   20f
CWEA  ea    VSS   5f
CWEB  eb    VSS   5f
CWO1  o1    VSS   3f
CWNB  nb    VSS   5f
CWSX  sx    VSS   3f
CWSY  sy    VSS   2f

.ends wetherm_bias
