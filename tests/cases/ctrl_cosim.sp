controller through d_cosim
* ---------------------------------------------------------------------------
* ctrl_cosim.sp    controller in ngspice through d_cosim and kit buffers
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

Vdd   VDD 0 {vdd}
Vclk  clk_src 0 PULSE(0 {vdd} 10n 1n 1n 489n 1u)
Vrst  rst_n 0 PWL(0 0 1.5u 0 1.501u {vdd})
Vbs   bs_src 0 PULSE(0 {vdd} 200n 1n 1n 1u 3u)
Rclk  clk_src clk 1k
Rbs   bs_src bs 1k
Cclk  clk 0 5f
Cbs   bs 0 5f

* bridges, delays set on purpose
.model to_digital adc_bridge in_low=0.7 in_high=1.1 rise_delay=100p fall_delay=100p
.model to_analog  dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model controller d_cosim simulation="ivlng" sim_args=["build/rtl/wetherm_ctrl_cosim.vvp"]

aindig [clk rst_n rst_n bs VDD] [dclk drst dstart dbs dswe] to_digital
actrl  [dclk drst dstart dbs dswe] [d7 d6 d5 d4 d3 d2 d1 d0 dswap dint ddone dbusy dcswap c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] controller
aout   [d0 d1 dint ddone dswap] [a0 a1 aint adone aswap] to_analog

* kit drivers
xb0 a0   0 0 VDD VDD dem0    sky130_fd_sc_hd__buf_2
xb1 a1   0 0 VDD VDD dem1    sky130_fd_sc_hd__buf_2
xb2 aint 0 0 VDD VDD int_rst sky130_fd_sc_hd__buf_2
Cl0 dem0    0 20f
Cl1 dem1    0 20f
Cl2 int_rst 0 20f

.control
set num_threads=1
tran 2n 200u
meas tran dem0_low  when v(dem0)=0.9 fall=1
meas tran dem1_high when v(dem1)=0.9 rise=1
meas tran release   when v(int_rst)=0.9 fall=1
meas tran finish    when v(adone)=0.9 rise=1
meas tran swapped   when v(aswap)=0.9 rise=1
echo "dem0_low_us = $&dem0_low"
echo "dem1_high_us = $&dem1_high"
echo "release_us = $&release"
echo "done_us = $&finish"
echo "swap_high_us = $&swapped"
.endc
.end
