* wetherm phases bench, gaps, delays and supply current
* ---------------------------------------------------------------------------
* phases.sp    phase generator gaps, delays and current
* ---------------------------------------------------------------------------

* phase generator alone on VSUP, bench drivers and comparator apart
VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   10
VDRV  vdrv  0     {vdd}
VREF  vref  0     {vdd/3}

VCK   ckin  0     pulse(0 {vdd} 100n 1n 1n 499n 1000n)
XCK   ckin  0 0 vdrv vdrv ck sky130_fd_sc_hd__buf_2
XDUT  vdd 0 ck ph1 ph1_b ph1c ph1s ph1s_b ph2 ph2_b ph2d ph2d_b wetherm_phases

* ---------------------------------------------------------------------------
* Modulator switch loads
* ---------------------------------------------------------------------------
* Minimum transmission gates (0.42/0.15), one wide device per line:
*   ph1, ph2      28 right plates, 8 CMFB, 2 C_s2 right plates (38 NMOS)
*   ph1_b, ph2_b  28 right plates, 4 CMFB (32 PMOS)
*   ph1s, ph2d    28 input plates, 2 C_s2 input plates (30 each)
* Channels sit at the input CM reference, VDD/3.

XL1   vref  ph1    vref 0    sky130_fd_pr__nfet_01v8 w=15.96 l=0.15 ad=4.63 as=4.63 pd=32.5 ps=32.5
XL2   vref  ph1_b  vref vdrv sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9  as=3.9  pd=27.5 ps=27.5
XL3   vref  ph1s   vref 0    sky130_fd_pr__nfet_01v8 w=12.6  l=0.15 ad=3.65 as=3.65 pd=25.8 ps=25.8
XL4   vref  ph1s_b vref vdrv sky130_fd_pr__pfet_01v8 w=12.6  l=0.15 ad=3.65 as=3.65 pd=25.8 ps=25.8
XL5   vref  ph2    vref 0    sky130_fd_pr__nfet_01v8 w=15.96 l=0.15 ad=4.63 as=4.63 pd=32.5 ps=32.5
XL6   vref  ph2_b  vref vdrv sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9  as=3.9  pd=27.5 ps=27.5
XL7   vref  ph2d   vref 0    sky130_fd_pr__nfet_01v8 w=12.6  l=0.15 ad=3.65 as=3.65 pd=25.8 ps=25.8
XL8   vref  ph2d_b vref vdrv sky130_fd_pr__pfet_01v8 w=12.6  l=0.15 ad=3.65 as=3.65 pd=25.8 ps=25.8

* routes across the capacitor array, about 200 um each
CW1   ph1    0     30f
CW2   ph1_b  0     30f
CW3   ph1s   0     30f
CW4   ph1s_b 0     30f
CW5   ph2    0     30f
CW6   ph2_b  0     30f
CW7   ph2d   0     30f
CW8   ph2d_b 0     30f
CW9   ph1c   0     10f

* comparator clocked by ph1c, inputs at the OTA2 output level
VCP   cmpp  0     {vdd/2+1m}
VCN   cmpn  0     {vdd/2}
XCMP  vdrv 0 ph1c cmpp cmpn bs bs_b wetherm_comparator

.option method=gear

.control
save v(ck) v(ph1) v(ph1_b) v(ph1c) v(ph1s) v(ph1s_b) v(ph2) v(ph2_b) v(ph2d) v(ph2d_b) v(vdd) i(vsup)
tran 0.05n 2.2u

meas tran supply avg v(vdd) from=0 to=100n
let mid = supply/2
let low = 0.1*supply
let high = 0.9*supply
set mid = "$&mid"
set low = "$&low"
set high = "$&high"

* ---------------------------------------------------------------------------
* Edges of the second clock
* ---------------------------------------------------------------------------

meas tran tck   when v(ck)=$mid rise=2
meas tran tckf  when v(ck)=$mid fall=2
meas tran t1r   when v(ph1)=$mid rise=2
meas tran t1f   when v(ph1)=$mid fall=2
meas tran t1cr  when v(ph1c)=$mid rise=2
meas tran t1sr  when v(ph1s)=$mid rise=2
meas tran t2r   when v(ph2)=$mid rise=2
meas tran t2f   when v(ph2)=$mid fall=2
meas tran t2dr  when v(ph2d)=$mid rise=2
meas tran t2df  when v(ph2d)=$mid fall=2

* switch-off and switch-on levels, 10% for NMOS and 90% for PMOS lines
meas tran n1r   when v(ph1)=$low rise=2
meas tran n1f   when v(ph1)=$low fall=2
meas tran n2r   when v(ph2)=$low rise=2
meas tran n2f   when v(ph2)=$low fall=2
meas tran p1r   when v(ph1_b)=$high fall=2
meas tran p1f   when v(ph1_b)=$high rise=2
meas tran p2r   when v(ph2_b)=$high fall=2
meas tran p2f   when v(ph2_b)=$high rise=2
meas tran n1sr  when v(ph1s)=$low rise=2
meas tran n1sf  when v(ph1s)=$low fall=2
meas tran n2dr  when v(ph2d)=$low rise=2
meas tran n2df  when v(ph2d)=$low fall=2
meas tran p1sr  when v(ph1s_b)=$high fall=2
meas tran p1sf  when v(ph1s_b)=$high rise=2
meas tran p2dr  when v(ph2d_b)=$high fall=2
meas tran p2df  when v(ph2d_b)=$high rise=2

meas tran isup  avg i(vsup) from=1.1u to=2.1u

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

* gaps between one line leaving its off level and the other reaching it
let ph1_gap_ns = 1e9*min(vecmin(n1r-n2f), vecmin(p1r-p2f))
echo "ph1_gap_ns = $&ph1_gap_ns"
let ph2_gap_ns = 1e9*min(vecmin(n2r-n1f), vecmin(p2r-p1f))
echo "ph2_gap_ns = $&ph2_gap_ns"
let ph1s_ph2d_gap_ns = 1e9*min(vecmin(n1sr-n2df), vecmin(p1sr-p2df))
echo "ph1s_ph2d_gap_ns = $&ph1s_ph2d_gap_ns"
let ph2d_ph1s_gap_ns = 1e9*min(vecmin(n2dr-n1sf), vecmin(p2dr-p1sf))
echo "ph2d_ph1s_gap_ns = $&ph2d_ph1s_gap_ns"

* delays at half supply
let ph1_delay_ns = 1e9*(t1r-tck)
echo "ph1_delay_ns = $&ph1_delay_ns"
let ph1c_delay_ns = 1e9*(t1cr-t1r)
echo "ph1c_delay_ns = $&ph1c_delay_ns"
let ph1s_delay_ns = 1e9*(t1sr-tck)
echo "ph1s_delay_ns = $&ph1s_delay_ns"
let ph2_delay_ns = 1e9*(t2r-tckf)
echo "ph2_delay_ns = $&ph2_delay_ns"
let ph2d_lag_ns = 1e9*min(vecmin(t2dr-t2r), vecmin(t2df-t2f))
echo "ph2d_lag_ns = $&ph2d_lag_ns"

let phases_ua = -1e6*isup
echo "phases_ua = $&phases_ua"
.endc
.end
