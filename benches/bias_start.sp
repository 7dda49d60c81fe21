* wetherm bias start-up bench, fast ramp, brown-out and slow ramps
* ---------------------------------------------------------------------------
* bias_start.sp    bias core start-up from supply ramps
* ---------------------------------------------------------------------------

.param ramp = 1u
.param cut  = 40u

* Supply: ramp up, and in the fast run a brown-out to 0 V for 20 us
VSUP  vsup  0     pwl(0 0 {ramp} {vdd} {cut} {vdd} {cut+1u} 0 {cut+21u} 0 {cut+22u} {vdd})
RSUP  vsup  vdd   10

* ---------------------------------------------------------------------------
* Bias core with its loads
* ---------------------------------------------------------------------------

XBIAS vdd 0 pbias pcas iota1 iota2 wetherm_bias
XFE   vdd 0 pbias pcas vdd 0 0 0 0 0 0 0 src_l src_r vbe_l vbe_r wetherm_frontend

* I_B from unit 0, which feeds Q_L
VML   src_l vbe_l 0
VMR   src_r vbe_r 0

XOTA1 vdd 0 iota1 vmid vmid o1p o1n vmid vdd 0 0 vdd wetherm_ota
XOTA2 vdd 0 iota2 vmid vmid o2p o2n vmid vdd 0 0 vdd wetherm_ota
RMA   vdd   vmid  100k
RMB   vmid  0     100k
CMID  vmid  0     10p
CLO1P o1p   0     0.6p
CLO1N o1n   0     0.6p
CLO2P o2p   0     0.6p
CLO2N o2n   0     0.6p

.option method=gear

.control
save i(vml)

* ---------------------------------------------------------------------------
* Fast ramp and brown-out at the corner, every node from 0 V
* ---------------------------------------------------------------------------

tran 10n 110u 0 20n uic
let ib = i(vml)

* waveform for the datasheet's start-up curve
set wr_singlescale
wrdata startup.txt ib

let ib_end = -1
meas tran ib_end find ib at=39.5u
let t_last = -1
let err = abs(ib/ib_end - 1)
meas tran t_last when err=0.01 cross=last from=0 to=39.5u
let start_1us_us = t_last*1e6
if t_last < 0
  let start_1us_us = 1000
end
if ib_end < 0.1u
  let start_1us_us = 1000
end
echo "start_1us_us = $&start_1us_us"
set start_fast = "$&start_1us_us"
let ib_ua = ib_end*1e6
echo "ib_ua = $&ib_ua"

* brown-out, timed from the start of the return ramp
let ib_back = -1
meas tran ib_back find ib at=109.5u
let t_back = -1
let err_back = abs(ib/ib_back - 1)
meas tran t_back when err_back=0.01 cross=last from=61u to=109.5u
let brownout_us = t_back*1e6 - 61
if t_back < 0
  let brownout_us = 1000
end
if ib_back < 0.5*ib_end
  let brownout_us = 1000
end
echo "brownout_us = $&brownout_us"
set brownout = "$&brownout_us"
let ib_brownout_ua = ib_back*1e6
echo "ib_brownout_ua = $&ib_brownout_ua"

* ---------------------------------------------------------------------------
* 10 ms ramps at both ends of the temperature range
* ---------------------------------------------------------------------------
* The step is held to 5 us on the ramp, and the breakpoint at its end brings
* it back down where the start time is read.

alterparam ramp = 10m
alterparam cut  = 20m
reset
foreach temperature -40 125
  option temp=$temperature
  tran 1u 10.06m 0 5u uic
  let ib = i(vml)
  let ib_slow = -1
  meas tran ib_slow find ib at=10.06m
  let t_slow = -1
  let err = abs(ib/ib_slow - 1)
  meas tran t_slow when err=0.01 cross=last from=0 to=10.06m
  let start_slow = (t_slow - 10m)*1e6
  if start_slow < 0
    let start_slow = 0
  end
  if t_slow < 0
    let start_slow = 1000
  end
  if ib_slow < 0.1u
    let start_slow = 1000
  end
  let ib_slow_ua = ib_slow*1e6
  if $temperature < 0
    echo "start_10ms_cold_us = $&start_slow"
    echo "ib_cold_ua = $&ib_slow_ua"
    set start_cold = "$&start_slow"
  else
    echo "start_10ms_hot_us = $&start_slow"
    echo "ib_hot_ua = $&ib_slow_ua"
    set start_hot = "$&start_slow"
  end
end

* ---------------------------------------------------------------------------
* Worst of the three ramps
* ---------------------------------------------------------------------------
* A core that does not come back after the brown-out fails the row too.

let start_us = $start_fast
if $start_cold > start_us
  let start_us = $start_cold
end
if $start_hot > start_us
  let start_us = $start_hot
end
if $brownout > 999
  let start_us = 1000
end
echo "start_us = $&start_us"
.endc
.end
