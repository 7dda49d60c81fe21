* ---------------------------------------------------------------------------
* wetherm_phases.sp    non-overlapping switch phase generator
* ---------------------------------------------------------------------------

.subckt wetherm_phases VDD VSS CLK ph1 ph1_b ph1c ph1s ph1s_b ph2 ph2_b ph2d ph2d_b

* clock input
* SPICE names are case-blind. An inner net called clk would short this
* buffer's output to the CLK port.
XCI   CLK   VSS VSS VDD VDD clock  sky130_fd_sc_hd__buf_1

* non-overlap delay, 10 ns
* Each RC ramp is read by a long-channel inverter, so the crossover current
* on the slow ramp stays near a microampere.
XD1   clock VSS VSS VDD VDD gapn   sky130_fd_sc_hd__inv_1
XRG   gapn  gapr VSS sky130_fd_pr__res_high_po w=0.35 l=34                  $ about 30 kohm
XCG   gapr  VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                         $ 100 fF, with the reader's gate near 0.2 pF
XGN   gapw  gapr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGP   gapw  gapr VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=4 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ threshold near 0.4 VDD (0.70 V at tt)
XD3   gapw  VSS VSS VDD VDD gapb   sky130_fd_sc_hd__inv_1
XD4   gapb  VSS VSS VDD VDD gap    sky130_fd_sc_hd__inv_1

* sampling delay, 60 ns
XS1   clock VSS VSS VDD VDD sdn    sky130_fd_sc_hd__inv_1
XRS   sdn   sdr  VSS sky130_fd_pr__res_high_po w=0.35 l=200                $ about 180 kohm
XCS   sdr   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                       $ 200 fF
XSN   sdw   sdr  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP   sdw   sdr  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=4 ad=0.87  as=0.87  pd=6.58 ps=6.58
XS3   sdw   VSS VSS VDD VDD sdb    sky130_fd_sc_hd__inv_1
XS4   sdb   VSS VSS VDD VDD sd     sky130_fd_sc_hd__inv_1

* ph1 and comparator clock, 3 ns apart
* RC delays with long-channel readers, as above. The kit delay cells were
* avoided because each leaks 0.64 uA at ss and 125 C.
XP1   clock gap  VSS VSS VDD VDD p1n  sky130_fd_sc_hd__nand2_1
XP2   p1n   VSS VSS VDD VDD p1     sky130_fd_sc_hd__inv_1
XP3   p1    VSS VSS VDD VDD p1dn   sky130_fd_sc_hd__inv_1
XRP   p1dn  p1dr VSS sky130_fd_pr__res_high_po w=0.35 l=15                  $ about 14 kohm
XCP   p1dr  VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                         $ 100 fF
XPN   p1dw  p1dr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPP   p1dw  p1dr VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.365 as=0.365 pd=3.2  ps=3.2
XP4   p1dw  VSS VSS VDD VDD p1d    sky130_fd_sc_hd__buf_1
XC1   p1    p1d  VSS VSS VDD VDD ph1c sky130_fd_sc_hd__and2_2

* ph1s, falls with the delayed ph1
XQ1   sd    p1d  VSS VSS VDD VDD qn   sky130_fd_sc_hd__nand2_1
XQ2   qn    VSS VSS VDD VDD q      sky130_fd_sc_hd__inv_1

* ph2 waits for the clock, the gap and ph1s
XR1   clock gap  q    VSS VSS VDD VDD p2 sky130_fd_sc_hd__nor3_1

* ph2d, 1 ns behind ph2 so right plates open first
XR2   p2    VSS VSS VDD VDD p2dn0  sky130_fd_sc_hd__inv_1
XRD   p2dn0 p2dr VSS sky130_fd_pr__res_high_po w=0.35 l=8                   $ about 7 kohm
XCD   p2dr  VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                         $ 50 fF
XDN   p2dw  p2dr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP   p2dw  p2dr VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.365 as=0.365 pd=3.2  ps=3.2
XR3   p2dw  VSS VSS VDD VDD p2d    sky130_fd_sc_hd__buf_1

* output drivers
XO1   p1n   VSS VSS VDD VDD ph1    sky130_fd_sc_hd__inv_4
XO2   p1    VSS VSS VDD VDD ph1_b  sky130_fd_sc_hd__inv_4
XO3   qn    VSS VSS VDD VDD ph1s   sky130_fd_sc_hd__inv_4
XO4   q     VSS VSS VDD VDD ph1s_b sky130_fd_sc_hd__inv_4
XO5   p2    VSS VSS VDD VDD p2n    sky130_fd_sc_hd__inv_1
XO6   p2n   VSS VSS VDD VDD ph2    sky130_fd_sc_hd__inv_4
XO7   p2    VSS VSS VDD VDD ph2_b  sky130_fd_sc_hd__inv_4
XO8   p2d   VSS VSS VDD VDD p2dn   sky130_fd_sc_hd__inv_1
XO9   p2dn  VSS VSS VDD VDD ph2d   sky130_fd_sc_hd__inv_4
XO10  p2d   VSS VSS VDD VDD ph2d_b sky130_fd_sc_hd__inv_4

* estimated wire loads, dropped once the block is drawn
CW1   clock VSS  3f
CW2   gap   VSS  3f
CW3   sd    VSS  3f
CW4   p1    VSS  3f
CW5   p2    VSS  3f
CW6   gapr  VSS  2f
CW7   sdr   VSS  2f
CW8   p1dr  VSS  2f
CW9   p2dr  VSS  2f

.ends wetherm_phases
