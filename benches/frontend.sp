* wetherm front-end bench, settled branch currents over one DEM cycle
* ---------------------------------------------------------------------------
* frontend.sp    front end alone on a bench bias
* ---------------------------------------------------------------------------

VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   10

* ---------------------------------------------------------------------------
* Bench bias: a unit mirror device and the bias core's pcas diode
* ---------------------------------------------------------------------------

IREF  pref  0     1u
XMREF pref  pref  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=4    l=8  ad=1.16 as=1.16 pd=8.58 ps=8.58
RPB   pref  pbias 10k

ICAS  cref  0     0.5u
XMCAS cref  cref  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
RPC   cref  pcas  10k

* ---------------------------------------------------------------------------
* Front end, PNP pair as the load
* ---------------------------------------------------------------------------

XFE   vdd 0 pbias pcas dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 src_l src_r
+     vbe_l vbe_r wetherm_frontend

* branch ammeters
VML   src_l vbe_l 0
VMR   src_r vbe_r 0

* sampling capacitors, estimated: 13 x 50 fF on vbe_l and 14 x 50 fF on vbe_r
XCSL  vbe_l 0     sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCSR  vbe_r 0     sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* ---------------------------------------------------------------------------
* DEM pointer, one state per microsecond, through kit buffers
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

* Gear integration, because trapezoidal rings on the branch current after
* each DEM step.
.option method=gear

.control
save i(vml) i(vmr)
tran 2n 9.2u 0 5n

* settled currents, last 100 ns of each state, states 1 to 7 then 0
let il = 0
let ir = 0
let failed = 0
let k = 2
repeat 8
  let t1 = k*1u - 0.1u
  let t2 = k*1u
  let ilk = -1
  let irk = -1
  meas tran ilk avg i(vml) from=$&t1 to=$&t2
  meas tran irk avg i(vmr) from=$&t1 to=$&t2
  if ilk <= 0
    let failed = 1
  end
  if irk <= 0
    let failed = 1
  end
  let il = il + ilk
  let ir = ir + irk
  let k = k + 1
end
let settled_error_pct = 1000
if failed = 0
  let settled_error_pct = abs(ir/il/7 - 1)*100
end
echo "settled_error_pct = $&settled_error_pct"
let ib_ua = il/8*1e6
echo "ib_ua = $&ib_ua"

* branch charges over the same cycle
let ql = -1
let qr = -1
meas tran ql integ i(vml) from=1u to=9u
meas tran qr integ i(vmr) from=1u to=9u
let charge_error_pct = 1000
if ql > 0
  let charge_error_pct = abs(qr/ql/7 - 1)*100
end
echo "charge_error_pct = $&charge_error_pct"
.endc
.end
