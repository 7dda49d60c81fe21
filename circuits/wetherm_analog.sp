* ---------------------------------------------------------------------------
* wetherm_analog.sp    analog top of the temperature sensor
* ---------------------------------------------------------------------------
* Leaf blocks are supplied by the netlister; only the modulator is a parent.

.subckt wetherm_analog VDD VSS CLK dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7
+ int_rst swap ph1 bs

* bias core
xbias      VDD VSS pbias pcas iota1 iota2 wetherm_bias

* front end, branches joined to the emitters here
xfrontend  VDD VSS pbias pcas dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7
+          vbe_l vbe_r vbe_l vbe_r wetherm_frontend

* phase generator
xphases    VDD VSS CLK ph1 ph1_b ph1c ph1s ph1s_b ph2 ph2_b ph2d ph2d_b
+          wetherm_phases

* modulator, its input banks selected by its own decision and the swap state
xmod       VDD VSS vbe_l vbe_r iota1 iota2 int_rst ph1 ph1_b ph1c ph1s ph1s_b
+          ph2 ph2_b ph2d ph2d_b bs swap bs wetherm_modulator

.ends wetherm_analog
