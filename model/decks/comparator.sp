* wetherm model block run, comparator offset by a short binary search
* ---------------------------------------------------------------------------
* comparator.sp    StrongARM offset, one decision a trial
* ---------------------------------------------------------------------------
* Devices are placed in the order of the comparator bench, so that a seed
* draws the same mismatch in both.

.include @HEADER@
.include @NETLIST@
@CELLS@

.param vcm = {@VDD@/2}
.param vid = 0

VSUP  vsup  0     @VDD@
RSUP  vsup  vdd   10
VCMP  vcmp  0     @VDD@
RCMP  vcmp  vddc  10

* clock, one rising edge 20 ns after the operating point
VCK   ckin  0     pulse(0 @VDD@ 20n 1n 1n 499n 1u)
XCK   ckin  0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
CWK   clk   0     10f

* inputs behind OTA2's output impedance and integrating capacitance
VIP   sp    0     {vcm+vid/2}
VIN   sn    0     {vcm-vid/2}
RIP   sp    inp   50k
RIN   sn    inn   50k
CIP   inp   0     0.3p
CIN   inn   0     0.3p

XDUT  vddc 0 clk inp inn outp outn wetherm_comparator

* bs route to the bank drivers and the controller, inverse to one gate
CWB   outp  0     20f
XLB   outp  0 0 vdd vdd bsbuf sky130_fd_sc_hd__buf_2
CWN   outn  0     5f
XLN   outn  0 0 vdd vdd bsinv sky130_fd_sc_hd__inv_1

.option method=gear

* Each trial starts from the operating point with the latch reset, so the
* decision carries no history. Ten halvings of 10 mV leave 10 uV, on the
* grid of twelve halvings of 40 mV. An offset outside 5 mV leaves the
* bracket at an edge, and the search is then run again over 40 mV.
.control
set num_threads=1
save v(outp) v(outn)
set searching = 1
foreach span 0.005 0.02
  if $searching > 0
    set low = -$span
    set high = $span
    set left = 10
    if $span > 0.01
      set left = 12
    end
    while $left > 0
      let middle = ($low + $high)/2
      alterparam vid = $&middle
      reset
      tran 0.1n 100n
      let vo = v(outp) - v(outn)
      let decision = 0
      meas tran decision find vo at=95n
      if decision > 0.5
        set high = "$&middle"
      else
        if decision < -0.5
          set low = "$&middle"
        else
          echo "comparator: no decision at vid = $&middle"
          quit 1
        end
      end
      destroy all
      let trials = $left - 1
      set left = "$&trials"
    end
    if $low > -$span and $high < $span
      set searching = 0
    end
  end
end
let offset = -($low + $high)/2
echo "comparator offset $&offset"
.endc
.end
