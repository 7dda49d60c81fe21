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
* DEM pointer, one state per microsecond, one-cold from 9 us
* ---------------------------------------------------------------------------
* One-hot (swap state 0) until 9 us, then one-cold (swap state 1). Both
* emitters change current sevenfold on the swap edge, and the charge that
* moves their nodes belongs to no DEM state, so the one-cold window starts
* a state later.

VP0   pt0   0     pulse(0 {vdd} 0u 1n 1n 999n 8u)
VP1   pt1   0     pulse(0 {vdd} 1u 1n 1n 999n 8u)
VP2   pt2   0     pulse(0 {vdd} 2u 1n 1n 999n 8u)
VP3   pt3   0     pulse(0 {vdd} 3u 1n 1n 999n 8u)
VP4   pt4   0     pulse(0 {vdd} 4u 1n 1n 999n 8u)
VP5   pt5   0     pulse(0 {vdd} 5u 1n 1n 999n 8u)
VP6   pt6   0     pulse(0 {vdd} 6u 1n 1n 999n 8u)
VP7   pt7   0     pulse(0 {vdd} 7u 1n 1n 999n 8u)
VSW   swap  0     pwl(0 0 9u 0 9.001u 1)

* Behavioural exchange, so the bench adds no device whose mismatch draw
* would move the draws of the front end's own devices.
BX0   px0   0     v = v(pt0)*(1 - v(swap)) + ({vdd} - v(pt0))*v(swap)
BX1   px1   0     v = v(pt1)*(1 - v(swap)) + ({vdd} - v(pt1))*v(swap)
BX2   px2   0     v = v(pt2)*(1 - v(swap)) + ({vdd} - v(pt2))*v(swap)
BX3   px3   0     v = v(pt3)*(1 - v(swap)) + ({vdd} - v(pt3))*v(swap)
BX4   px4   0     v = v(pt4)*(1 - v(swap)) + ({vdd} - v(pt4))*v(swap)
BX5   px5   0     v = v(pt5)*(1 - v(swap)) + ({vdd} - v(pt5))*v(swap)
BX6   px6   0     v = v(pt6)*(1 - v(swap)) + ({vdd} - v(pt6))*v(swap)
BX7   px7   0     v = v(pt7)*(1 - v(swap)) + ({vdd} - v(pt7))*v(swap)

XB0   px0   0 0 vdd vdd dem0 sky130_fd_sc_hd__buf_2
XB1   px1   0 0 vdd vdd dem1 sky130_fd_sc_hd__buf_2
XB2   px2   0 0 vdd vdd dem2 sky130_fd_sc_hd__buf_2
XB3   px3   0 0 vdd vdd dem3 sky130_fd_sc_hd__buf_2
XB4   px4   0 0 vdd vdd dem4 sky130_fd_sc_hd__buf_2
XB5   px5   0 0 vdd vdd dem5 sky130_fd_sc_hd__buf_2
XB6   px6   0 0 vdd vdd dem6 sky130_fd_sc_hd__buf_2
XB7   px7   0 0 vdd vdd dem7 sky130_fd_sc_hd__buf_2

* The operating point brings the core up through its own start-up, and the
* nodeset only speeds convergence.
.nodeset v(pbias)={vdd-0.75} v(pcas)={vdd-0.95}

* Gear integration, because trapezoidal rings on the branch current after
* each DEM step and biases the charge integral.
.option method=gear klu

.control
save i(vml) i(vmr) v(vbe_r)
set tmax = 5n
tran 2n 18.2u 0 $tmax

* branch charges over whole cycles, windows on the pointer edges; one-hot
* takes Q_L at I_B, one-cold takes Q_R at I_B
let ql = 0
let qr = 0
let qlc = 0
let qrc = 0
meas tran ql integ i(vml) from=1u to=9u
meas tran qr integ i(vmr) from=1u to=9u
meas tran qlc integ i(vml) from=10u to=18u
meas tran qrc integ i(vmr) from=10u to=18u
let onehot_error_pct = 1000
let onecold_error_pct = 1000
if ql > 0
  let onehot_error_pct = abs(qr/ql/7 - 1)*100
end
if qrc > 0
  let onecold_error_pct = abs(qlc/qrc/7 - 1)*100
end
let ratio_error_pct = onehot_error_pct
if onecold_error_pct > ratio_error_pct
  let ratio_error_pct = onecold_error_pct
end
echo "onehot_error_pct = $&onehot_error_pct"
echo "onecold_error_pct = $&onecold_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"
let ib_ua = ql/8u*1e6
echo "ib_ua = $&ib_ua"

* settled currents, last 100 ns of each one-hot state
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

* Q_R falls from 7 I_B to I_B at the swap edge. Its settling to 25 uV
* (0.05% of the step) is read against the end of the state, and must come
* within the 490 ns of ph1.
let swap_settle_ns = 1000
meas tran vbe_end find v(vbe_r) at=9.99u
let vbe_err = abs(v(vbe_r) - vbe_end) - 25u
meas tran tswap when vbe_err=0 cross=last from=9u to=9.99u
let swap_settle_ns = (tswap - 9u)*1e9
echo "swap_settle_ns = $&swap_settle_ns"
.endc
.end
