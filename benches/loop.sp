* wetherm loop bench, modulator alone with fixed emitter sources
* ---------------------------------------------------------------------------
* loop.sp    modulator count, swings and current
* ---------------------------------------------------------------------------

.include circuits/wetherm_modulator.sp

VSUP  vsup  0     {vdd}
RSUP  vsup  vdd   10
VBUF  vbuf  0     {vdd}

* ---------------------------------------------------------------------------
* Emitters: Q_R at 7 I_B (3.7 kOhm), Q_L at I_B (26 kOhm)
* ---------------------------------------------------------------------------

VER   er    0     0.68
RER   er    vbe_r 3.7k
VEL   el    0     0.63
REL   el    vbe_l 26k

* OTA bias currents, 2 I_B each, drawn from the supply
IOT1  vdd   iota1 2u
IOT2  vdd   iota2 2u

* ---------------------------------------------------------------------------
* Clock and integrator reset behind kit buffers
* ---------------------------------------------------------------------------

VCK   ckin  0     pulse(0 {vdd} 1u 1n 1n 499n 1u)
XCK   ckin  0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
VRS   rsin  0     pwl(0 {vdd} 4.25u {vdd} 4.251u 0)     $ released in clock 4
XRS   rsin  0 0 vbuf vbuf int_rst sky130_fd_sc_hd__buf_2

XPH   vdd 0 clk ph1 ph1_b ph1c ph1s ph1s_b ph2 ph2_b ph2d ph2d_b wetherm_phases

* ---------------------------------------------------------------------------
* Modulator, loop closed by sel = bs
* ---------------------------------------------------------------------------

XMOD  vdd 0 vbe_l vbe_r iota1 iota2 int_rst ph1 ph1_b ph1c ph1s ph1s_b
+     ph2 ph2_b ph2d ph2d_b bs 0 bs wetherm_modulator

* The CMFB gate nodes have no DC path; the switched capacitors set them.
.ic v(xmod.xota1.cmfb)=0.6 v(xmod.xota2.cmfb)=0.6

.option method=gear

.control
let alpha  = 13                    $ drawn alpha of the modulator
let nclk   = 128
let first  = 4                     $ first counted clock, the one that releases the integrators

save v(bs) v(er) v(el) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(vsup)
let tstop = (first + nclk + 1)*1u
tran 1n $&tstop 0 2n

* ---------------------------------------------------------------------------
* Decisions of the counted clocks, read in the middle of ph1
* ---------------------------------------------------------------------------

let count = 0
let k = 0
let bad = 0
repeat $&nclk
  let tk = (first + k)*1u + 300n
  meas tran bk find v(bs) at=$&tk
  if bk > 1.2
    let count = count + 1
  else
    if bk > 0.6
      let bad = bad + 1
    end
  end
  let k = k + 1
end
echo "count = $&count"
echo "undecided = $&bad"

* ---------------------------------------------------------------------------
* Expected count, and the count that the residue of x1 implies
* ---------------------------------------------------------------------------

meas tran vber find v(er) at=1u
meas tran vbel find v(el) at=1u
let dvbe = vber - vbel
let mu_expected = alpha*dvbe/(vber + alpha*dvbe)
echo "mu_expected = $&mu_expected"
let count_expected = mu_expected*nclk
echo "count_expected = $&count_expected"

* C_i1/Cu from the instances, because the kit's plate widening makes it
* 8.00 at cap high and 8.41 at cap low.
let ratio1 = @c.xmod.xci1p.c1[capacitance]/@c.xmod.xcrp0.c1[capacitance]
echo "ratio1 = $&ratio1"

let t0 = first*1u + 400n
let t1 = (first + nclk)*1u + 300n
let x1d = v(xmod.x1p) - v(xmod.x1n)
meas tran x1start find x1d at=$&t0
meas tran x1end   find x1d at=$&t1
let count_residue = count_expected - (x1end - x1start)*ratio1/(2*(vber + alpha*dvbe))
echo "count_residue = $&count_residue"
let residue_error_counts = abs(count - count_residue)
echo "residue_error_counts = $&residue_error_counts"

* ---------------------------------------------------------------------------
* Swings and supply current over the counted clocks
* ---------------------------------------------------------------------------

let x1abs = abs(x1d)
let x2abs = abs(v(xmod.x2p) - v(xmod.x2n))
let x1cm = (v(xmod.x1p) + v(xmod.x1n))/2
let x2cm = (v(xmod.x2p) + v(xmod.x2n))/2
meas tran x1_peak max x1abs from=$&t0 to=$&t1
meas tran x2_peak max x2abs from=$&t0 to=$&t1
meas tran x1_cm avg x1cm from=$&t0 to=$&t1
meas tran x2_cm avg x2cm from=$&t0 to=$&t1
meas tran isup avg i(vsup) from=$&t0 to=$&t1
let supply_ua = -isup*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
