* ---------------------------------------------------------------------------
* wetherm_comparator.sp    StrongARM comparator with NAND latch
* ---------------------------------------------------------------------------

.subckt wetherm_comparator VDD VSS clk inp inn outp outn

* clocked tail
XMT   tail clk  VSS  VSS sky130_fd_pr__nfet_01v8     w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ weak tail, slower integration for more preamplifier gain

* input pair
XM1   dp   inp  tail VSS sky130_fd_pr__nfet_01v8     w=16 l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2, sigma(dVt) near 1.2 mV; core device matches better than lvt
XM2   dn   inn  tail VSS sky130_fd_pr__nfet_01v8     w=16 l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58

* cross-coupled pair
XM3   xp   xn   dp   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.3  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ longer than minimum for matching, delay is not critical
XM4   xn   xp   dn   VSS sky130_fd_pr__nfet_01v8     w=2  l=0.3  ad=0.58 as=0.58 pd=4.58  ps=4.58
XM5   xp   xn   VDD  VDD sky130_fd_pr__pfet_01v8     w=2  l=0.3  ad=0.58 as=0.58 pd=4.58  ps=4.58
XM6   xn   xp   VDD  VDD sky130_fd_pr__pfet_01v8     w=2  l=0.3  ad=0.58 as=0.58 pd=4.58  ps=4.58

* reset devices
XM7   xp   clk  VDD  VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XM8   xn   clk  VDD  VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XM9   dp   clk  VDD  VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ precharge of dp and dn keeps kickback common mode
XM10  dn   clk  VDD  VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* latch node buffers
* The NAND inputs load xp and xn by an amount that depends on the held
* decision, which gave about 4 mV of hysteresis. Buffers that every reset
* returns to one state keep the regenerating nodes symmetric.
XBP   xp   VSS VSS VDD VDD sp   sky130_fd_sc_hd__buf_1
XBN   xn   VSS VSS VDD VDD sn   sky130_fd_sc_hd__buf_1

* SR latch
XLP   sp   outn VSS VSS VDD VDD outp sky130_fd_sc_hd__nand2_1
XLN   sn   outp VSS VSS VDD VDD outn sky130_fd_sc_hd__nand2_1

* estimated wire loads, dropped once the block is drawn
CWP   xp   VSS  2f
CWN   xn   VSS  2f
CWT   tail VSS  2f
CWOP  outp VSS  2f    $ latch outputs, each crossing to the other NAND and its pin
CWON  outn VSS  17f   $ bs_b routed beside bs; a light bs_b let the solver flip the held latch

.ends wetherm_comparator
