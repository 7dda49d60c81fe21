* wetherm comparator bench, offset, delay, kickback and current
* ---------------------------------------------------------------------------
* comparator.sp    StrongARM comparator offset, delay and kickback
* ---------------------------------------------------------------------------

.param vcm     = {vdd/2}
.param rsource = 50k
.param csource = 0.3p
.param vid     = 0
.param vfirst  = 0
.param vsecond = 0
.param tedge   = 200n

* bench drivers and comparator on separate supplies
VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   10
VCMP  vcmp  0     {vdd}
RCMP  vcmp  vddc  10

* ---------------------------------------------------------------------------
* Clock, 1 MHz through a kit buffer
* ---------------------------------------------------------------------------

VCK   ckin  0     pulse(0 {vdd} {tedge} 1n 1n 499n 1u)
XCK   ckin  0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
CWK   clk   0     10f

* ---------------------------------------------------------------------------
* Inputs, OTA2 output impedance and integrating capacitance
* ---------------------------------------------------------------------------

* Three clocks: a large input of one sign, the 1 mV overdrive of the other
* sign, then the large input again. vid alone sets the offset search.
VIP   sp    0     pwl(0 {vcm+vid/2+vfirst/2}  950n {vcm+vid/2+vfirst/2}
+                     960n {vcm+vid/2+vsecond/2} 1950n {vcm+vid/2+vsecond/2}
+                     1960n {vcm+vid/2+vfirst/2})
VIN   sn    0     pwl(0 {vcm-vid/2-vfirst/2}  950n {vcm-vid/2-vfirst/2}
+                     960n {vcm-vid/2-vsecond/2} 1950n {vcm-vid/2-vsecond/2}
+                     1960n {vcm-vid/2-vfirst/2})
RIP   sp    inp   {rsource}
RIN   sn    inn   {rsource}
CIP   inp   0     {csource}
CIN   inn   0     {csource}

* ---------------------------------------------------------------------------
* Comparator and its loads
* ---------------------------------------------------------------------------

XDUT  vddc 0 clk inp inn outp outn wetherm_comparator

* bs route to the bank drivers and the controller, inverse to one gate
CWB   outp  0     20f
XLB   outp  0 0 vdd vdd bsbuf sky130_fd_sc_hd__buf_2
CWN   outn  0     5f
XLN   outn  0 0 vdd vdd bsinv sky130_fd_sc_hd__inv_1

.option method=gear

.control
save v(clk) v(inp) v(inn) v(outp) v(outn) v(vddc) i(vcmp)

* ---------------------------------------------------------------------------
* Offset, binary search on the input that flips the decision
* ---------------------------------------------------------------------------

* Each trial starts from its operating point in reset, with the inputs at
* their DC levels, so the clock edge comes at 20 ns rather than 200 ns. The
* decision is still read 90 ns after the edge, as slow needs over 25 ns.
* Twelve halvings of the 80 mV bracket leave 20 uV, a five-hundredth of the
* 10 mV limit.
alterparam tedge = 20n
set low = -0.04
set high = 0.04
repeat 12
  let middle = ($low + $high)/2
  alterparam vid = $&middle
  reset
  tran 0.1n 120n
  let vo = v(outp) - v(outn)
  let decision = 0
  meas tran decision find vo at=110n
  if decision > 0.5
    set high = "$&middle"
  else
    if decision < -0.5
      set low = "$&middle"
    else
      echo "offset search: no decision at vid = $&middle"
      quit 1
    end
  end
  destroy all
end

* offset as a source in series with inp, the negative of the trip point
let offset = ($low + $high)/2
let offset_mv = -1e3*offset
echo "offset_mv = $&offset_mv"
let offset_abs_mv = abs(offset_mv)
echo "offset_abs_mv = $&offset_abs_mv"
set offset = "$&offset"

* ---------------------------------------------------------------------------
* Delay, kickback and current for both signs of the decision
* ---------------------------------------------------------------------------

alterparam vid = $offset
alterparam tedge = 200n
let delay_worst = 0
let delay_best = 1
let kick_worst = 0
let current_sum = 0
foreach sign 1 -1
  let first = -0.2*$sign
  let second = 0.001*$sign
  alterparam vfirst = $&first
  alterparam vsecond = $&second
  reset
  tran 0.1n 2.75u

  let vd = v(inp) - v(inn)
  let vo = v(outp) - v(outn)
  meas tran supply avg v(vddc) from=0 to=150n
  let half = supply/2
  set half = "$&half"

  * clock edges at the comparator, three clocks
  meas tran tr1 when v(clk)=$half rise=1
  meas tran tf1 when v(clk)=$half fall=1
  meas tran tr2 when v(clk)=$half rise=2
  meas tran tf2 when v(clk)=$half fall=2
  meas tran tr3 when v(clk)=$half rise=3
  meas tran tf3 when v(clk)=$half fall=3

  * latched output, small then large input
  let small = -1
  let large = -1
  if $sign > 0
    meas tran small when v(outp)=$half rise=1 from=1.1u
    meas tran large when v(outp)=$half fall=1 from=2.1u
  else
    meas tran small when v(outp)=$half fall=1 from=1.1u
    meas tran large when v(outp)=$half rise=1 from=2.1u
  end
  if small < 0
    echo "no small-input decision for sign $sign"
    quit 1
  end
  if large < 0
    echo "no large-input decision for sign $sign"
    quit 1
  end
  let delay_small = small - tr2
  let delay_min = large - tr3
  if delay_small > delay_worst
    let delay_worst = delay_small
  end
  if delay_min < delay_best
    let delay_best = delay_min
  end

  * kickback, largest departure from the level just before each edge
  foreach edge tr1 tf1 tr2 tf2 tr3 tf3
    let before = $edge - 2n
    let after = $edge + 45n
    let base = 10
    let top = 10
    let bottom = 10
    meas tran base find vd at=$&before
    meas tran top max vd from=$&before to=$&after
    meas tran bottom min vd from=$&before to=$&after
    if base > 1 or top > 1 or bottom > 1
      echo "kickback window at $edge not measured"
      quit 1
    end
    let kick = abs(top - base)
    if abs(bottom - base) > kick
      let kick = abs(bottom - base)
    end
    if kick > kick_worst
      let kick_worst = kick
    end
  end

  * supply current over the small and large decisions
  meas tran iavg avg i(vcmp) from=1u to=2.6u
  let current_sum = current_sum - iavg

  set delay_worst = "$&delay_worst"
  set delay_best = "$&delay_best"
  set kick_worst = "$&kick_worst"
  set current_sum = "$&current_sum"
  destroy all
  let delay_worst = $delay_worst
  let delay_best = $delay_best
  let kick_worst = $kick_worst
  let current_sum = $current_sum
end

let delay_ns = 1e9*delay_worst
echo "delay_ns = $&delay_ns"
let delay_min_ns = 1e9*delay_best
echo "delay_min_ns = $&delay_min_ns"
let kickback_mv = 1e3*kick_worst
echo "kickback_mv = $&kickback_mv"
let comparator_ua = 1e6*current_sum/2
echo "comparator_ua = $&comparator_ua"
.endc
.end
