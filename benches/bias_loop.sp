* wetherm bias loop bench, phase margin of the bias op-amp loop
* ---------------------------------------------------------------------------
* bias_loop.sp    bias op-amp loop gain and phase margin
* ---------------------------------------------------------------------------

VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   10

* ---------------------------------------------------------------------------
* Bias core with every load on its outputs
* ---------------------------------------------------------------------------

XBIAS vdd 0 pbias pcas iota1 iota2 wetherm_bias
XFE   vdd 0 pbias pcas vdd 0 0 0 0 0 0 0 vbe_l vbe_r vbe_l vbe_r wetherm_frontend

* both OTA instances at their ph1 state, inputs at mid-rail
XOTA1 vdd 0 iota1 vmid vmid o1p o1n vmid vdd 0 0 vdd wetherm_ota
XOTA2 vdd 0 iota2 vmid vmid o2p o2n vmid vdd 0 0 vdd wetherm_ota
RMA   vdd   vmid  100k
RMB   vmid  0     100k
CMID  vmid  0     10p
CLO1P o1p   0     0.6p
CLO1N o1n   0     0.6p
CLO2P o2p   0     0.6p
CLO2N o2n   0     0.6p

* ---------------------------------------------------------------------------
* Loop probe
* ---------------------------------------------------------------------------
* The op-amp output and every pbias gate share one net inside the bias cell,
* so the loop cannot be cut there from a bench. The return ratio is taken
* from Blackman's formula instead: the driving-point impedance of pbias with
* the loop closed, and with the op-amp input pair nulled by an AC short
* across its inputs, T = Z_null / Z_closed - 1.

IPRB  0     pbias DC 0 AC 1
CNUL  xbias.ea xbias.eb 1e-18

.nodeset v(pbias)={vdd-0.75} v(pcas)={vdd-0.95}

.control
save v(pbias)
op
let ib_ua = @m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
echo "ib_ua = $&ib_ua"

* start-up injection into the core once it is on, and the sense branch
let startup_na = abs(@m.xbias.xms5.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbias.xms6.msky130_fd_pr__nfet_01v8[id])
let startup_na = (startup_na + abs(@m.xbias.xms7.msky130_fd_pr__pfet_01v8[id]))*1e9
echo "startup_na = $&startup_na"
let startup_ppm = startup_na/ib_ua*1e3
echo "startup_ppm = $&startup_ppm"
let sense_na = (abs(@m.xbias.xms2a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xms3.msky130_fd_pr__pfet_01v8[id]))*1e9
echo "sense_na = $&sense_na"

ac dec 40 10 1g
alter cnul 1
ac dec 40 10 1g
let loop = ac2.v(pbias)/ac1.v(pbias) - 1
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=10
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
echo "phase_margin_deg = $&phase_margin_deg"
let unity_mhz = unity_hz/1e6
echo "unity_mhz = $&unity_mhz"
.endc
.end
