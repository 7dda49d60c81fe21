* wetherm DEM bench, branch charge ratio over one DEM cycle
* ---------------------------------------------------------------------------
* dem.sp    DEM-cycle current ratio of the front end
* ---------------------------------------------------------------------------

VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   10

* ---------------------------------------------------------------------------
* Bias and front end
* ---------------------------------------------------------------------------

XBIAS vdd 0 pbias pcas iota1 iota2 wetherm_bias
XFE   vdd 0 pbias pcas dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 src_l src_r
+     vbe_l vbe_r wetherm_frontend

* branch ammeters
VML   src_l vbe_l 0
VMR   src_r vbe_r 0

* OTA bias pins, diode loads
XOL1  iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOL2  iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sampling capacitors, estimated: 13 x 50 fF on vbe_l and 14 x 50 fF on vbe_r
XCSL  vbe_l 0     sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCSR  vbe_r 0     sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* ---------------------------------------------------------------------------
* DEM pointer, one state per microsecond
* ---------------------------------------------------------------------------

VP0   pt0   0     pulse(0 {vdd} 0u 1n 1n 999n 8u)
VP1   pt1   0     pulse(0 {vdd} 1u 1n 1n 999n 8u)
VP2   pt2   0     pulse(0 {vdd} 2u 1n 1n 999n 8u)
VP3   pt3   0     pulse(0 {vdd} 3u 1n 1n 999n 8u)
VP4   pt4   0     pulse(0 {vdd} 4u 1n 1n 999n 8u)
VP5   pt5   0     pulse(0 {vdd} 5u 1n 1n 999n 8u)
VP6   pt6   0     pulse(0 {vdd} 6u 1n 1n 999n 8u)
VP7   pt7   0     pulse(0 {vdd} 7u 1n 1n 999n 8u)

XB0   pt0   0 0 vdd vdd dem0 sky130_fd_sc_hd__buf_2
XB1   pt1   0 0 vdd vdd dem1 sky130_fd_sc_hd__buf_2
XB2   pt2   0 0 vdd vdd dem2 sky130_fd_sc_hd__buf_2
XB3   pt3   0 0 vdd vdd dem3 sky130_fd_sc_hd__buf_2
XB4   pt4   0 0 vdd vdd dem4 sky130_fd_sc_hd__buf_2
XB5   pt5   0 0 vdd vdd dem5 sky130_fd_sc_hd__buf_2
XB6   pt6   0 0 vdd vdd dem6 sky130_fd_sc_hd__buf_2
XB7   pt7   0 0 vdd vdd dem7 sky130_fd_sc_hd__buf_2

* The operating point brings the core up through its own start-up, and the
* nodeset only speeds convergence.
.nodeset v(pbias)={vdd-0.75} v(pcas)={vdd-0.95}

* Gear integration, because trapezoidal rings on the branch current after
* each DEM step and biases the charge integral.
.option method=gear klu

.control
save i(vml) i(vmr)
set tmax = 5n
tran 2n 9.2u 0 $tmax

* branch charges over one whole cycle, windows on the pointer edges
let ql = 0
let qr = 0
meas tran ql integ i(vml) from=1u to=9u
meas tran qr integ i(vmr) from=1u to=9u
let ratio_error_pct = 1000
if ql > 0
  let ratio_error_pct = abs(qr/ql/7 - 1)*100
end
echo "ratio_error_pct = $&ratio_error_pct"
let ib_ua = ql/8u*1e6
echo "ib_ua = $&ib_ua"

* settled currents, last 100 ns of each state
let il = 0
let ir = 0
let k = 2
repeat 8
  let t1 = k*1u - 0.1u
  let t2 = k*1u
  let ilk = 0
  let irk = 0
  meas tran ilk avg i(vml) from=$&t1 to=$&t2
  meas tran irk avg i(vmr) from=$&t1 to=$&t2
  let il = il + ilk
  let ir = ir + irk
  let k = k + 1
end
let settled_error_pct = abs(ir/il/7 - 1)*100
echo "settled_error_pct = $&settled_error_pct"
.endc
.end
