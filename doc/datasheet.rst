==================================================
wetherm: BJT temperature sensor for SKY130
==================================================

1 Description
=============

wetherm is a temperature sensor IP for SKY130 microcontrollers. It reads die temperature from -40 to 125 C with a one-point offset trim at 25 C or a two-point trim at 25 and 85 C, from a 1 MHz clock and one supply of 1.62 to 1.98 V.

Two substrate PNPs (pnp_05v5_W3p40L3p40), Q_L and Q_R, are biased at I_B and 7·I_B. The currents come from eight equal PMOS cascode sources that a DEM pointer rotates between the two branches, so the ratio averaged over eight steps is exactly 7. A PTAT bias core sets I_B = VT·ln 8 / R_B, about 1 µA at 25 C. A fully differential second-order switched-capacitor modulator balances α·ΔVBE against VBE_R, and the mean of its bitstream is

.. math::

   \mu = \frac{\alpha \, \Delta V_{BE}}{V_{BE} + \alpha \, \Delta V_{BE}}

with α = 13 set by a ratio of cap_mim_m3_1 unit capacitors, and VBE and ΔVBE taken from the emitter at 7·I_B. A SystemVerilog controller sequences a conversion, steps the DEM pointer after every clock whose decision was 0, exchanges the roles of Q_L and Q_R over the DEM cycles (the PNP swap), and counts the ones into a 13-bit code. The decoder (Python package ``wetherm``) turns a count or a bitstream into μ and temperature through a fifth-degree polynomial fit, less the offset found at 25 C.

The IP contains the following blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Contents
   * - Bias core
     - circuits/wetherm_bias.sp
     - PTAT core with a two-stage Miller op-amp (nfet_01v8_lvt input pair), R_B on res_high_po, start-up with no stored state
   * - Front end
     - circuits/wetherm_frontend.sp, layout/wetherm_frontend.py
     - Eight unit sources with two cascodes each and their steering drivers, Q_L and Q_R, drawn in common centroid
   * - OTA
     - circuits/wetherm_ota.sp
     - Folded cascode with switched-capacitor common-mode feedback, used for both integrators
   * - Comparator
     - circuits/wetherm_comparator.sp
     - StrongARM with NAND SR latch
   * - Phases
     - circuits/wetherm_phases.sp
     - Non-overlapping ph1 and ph2 with delayed copies
   * - Modulator
     - circuits/wetherm_modulator.sp
     - Sampling banks, integrating and feed-forward capacitors, switches, common-mode references, two OTAs, comparator
   * - Controller
     - rtl/wetherm_ctrl.sv
     - Warm-up, conversion sequence, DEM pointer, PNP swap, count
   * - Model
     - model/wetherm_model.sv
     - Real-number model of the front end and modulator
   * - Decoder
     - wetherm/
     - Count or bitstream to μ and temperature

2 Ports
=======

The analog top (circuits/wetherm_analog.sp) has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - 1 MHz clock, 50% duty cycle
   * - dem0 to dem7
     - input
     - DEM lines; source k feeds Q_L while demk is high and Q_R while it is low
   * - int_rst
     - input
     - Shorts both integrating capacitors while high
   * - swap
     - input
     - Swap state; while high, VBE and ΔVBE are taken from Q_L
   * - ph1
     - output
     - Start of the sampling phase; clocks the controller
   * - bs
     - output
     - Comparator decision, held by the SR latch

The controller (rtl/wetherm_ctrl.sv) has the following ports. Its outputs drive the analog top through sky130_fd_sc_hd buffers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - ph1 from the analog top
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low; a 32-clock warm-up follows its release
   * - start
     - input
     - 1
     - Requests a conversion; a request during a conversion is held until it ends
   * - bs
     - input
     - 1
     - Comparator decision
   * - swap_en
     - input
     - 1
     - PNP swap mode, tied high in the product; latched when a conversion starts
   * - dem
     - output
     - 8
     - DEM lines, one-hot in swap state 0 and one-cold in swap state 1
   * - swap
     - output
     - 1
     - Swap state
   * - int_rst
     - output
     - 1
     - Integrator reset, high between conversions
   * - count
     - output
     - 13
     - Ones counted in the last conversion, held until the next one ends
   * - count_swap
     - output
     - 1
     - Swap mode of the conversion that gave count
   * - done
     - output
     - 1
     - High from the end of a conversion until the next one starts
   * - busy
     - output
     - 1
     - High during a conversion

3 Operating conditions
======================

The sensor is specified over the following conditions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     -
     - 125
     - C
   * - Clock frequency
     -
     - 1
     -
     - MHz
   * - Conversion length, reading
     -
     - 4096
     -
     - clocks
   * - Warm-up after reset
     -
     - 32
     -
     - clocks

Process corners are tt at 1.8 V and 25 C, slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C, resistors and capacitors low). Mismatch runs use fixed seeds.

4 Operation
===========

After rst_n rises the controller holds int_rst high for 32 clocks, so the bias core, the OTAs' common-mode feedback and the references settle before any conversion. A rising start then begins a conversion: int_rst falls on the next ph1 edge, and the controller counts the decisions of the following N clocks. At the end int_rst rises again, count holds the number of ones and done is asserted until the next conversion starts.

One clock lasts 1 µs, with the events below in order.

.. list-table::
   :header-rows: 1

   * - Time in clock
     - Event
   * - 0
     - CLK rises and ph2 ends, right plates first
   * - 10 ns
     - ph1 rises; right plates go to the input common-mode reference; the controller registers the previous bs and steps the DEM pointer if it was 0
   * - 13 ns
     - ph1c rises and the comparator evaluates
   * - 45 ns at most
     - bs is latched
   * - 60 ns
     - ph1s rises; the input plates that bs selects go to their ph1 levels
   * - 500 ns
     - CLK falls and ph1 ends, right plates first
   * - 510 ns
     - ph2 rises; input plates move and both integrators integrate
   * - 910 ns at most
     - the first integrator has settled to 0.05% of its step

In each clock the comparator decides 13 ns after ph1 rises, and the decision selects the charge that the first integrator takes in ph2. With bs = 0 it takes +α·Cu·ΔVBE, with bs = 1 it takes -Cu·VBE, both from the emitter at 7·I_B. Every sampling capacitor's right plate switches every clock, so OTA1's offset and the switch charge are the same whatever bs is, and the trim removes them. The DEM pointer steps only after a clock whose decision was 0, so every eight ΔVBE samples use all eight states.

The sensor's modes are listed below. Each is a controller input that is latched when a conversion starts and reported beside the count, because a trim holds for one set of modes only.

.. list-table::
   :header-rows: 1

   * - Mode
     - Input
     - Product setting
     - Effect
   * - PNP swap
     - swap_en
     - on
     - Q_L and Q_R exchange roles over the DEM cycles, so their mismatch cancels to first order

With the swap on, the swap state follows 0, 1, 1, 0 over four DEM cycles and changes only where the pointer completes its eight steps. In swap state 1 the controller drives the DEM lines one-cold, so source k feeds Q_R and the other seven feed Q_L. The modulator then exchanges the α bank's ph1 and ph2 levels (VBE_L in ph1, VBE_R in ph2), takes VBE from VBE_L, and holds an unselected α bank at VBE_L. swap moves with dem after ph1 rises and before ph1s, when every input-plate switch is open, so no input plate moves while ph2 is high. Q_R, which falls from 7·I_B to I_B at a swap, settles to 25 µV within 175 ns at slow (swap_settling, 40 samples, the CI run of d2a05f0), well inside ph1. When a conversion starts, the pointer, the swap state and the DEM-cycle counter return to their first values, so every conversion runs the same sequences.

The temperature is read by the decoder from a count and its clocks, or from a bitstream file. Its polynomial is fitted to the nominal die at tt from -70 to 155 C, 30 C past the operating range on either side, so that every die of the untrimmed spread decodes. A mean outside 0.3361 to 0.6529 is refused with those bounds in the message.

A trim is taken at one or two test temperatures for one set of modes, and is stored in a trim file with one row for each set of modes. A code is decoded with the trim of its own modes, and a code whose modes have no trim is refused. The two trims are given in the table below.

.. list-table::
   :header-rows: 1

   * - Trim
     - Test temperatures
     - Corrects
     - Refused
   * - One-point
     - 25 C
     - offset, T = T1 + (T_fit − R1)
     - a reading outside the decoder's range
   * - Two-point
     - 25 and 85 C
     - offset and gain, T = T1 + g·(T_fit − R1) with g = (T2 − T1)/(R2 − R1)
     - test temperatures less than 10 C apart, a gain correction beyond ±5%, a reading outside the decoder's range

R1 and R2 are the decoder's untrimmed readings at the test temperatures T1 and T2. Errors e1 and e2 of the two readings reach a reading at T as e1·(1 − x) + e2·x with x = (T − 25)/60, 2.08 and -1.08 times at -40 C. Each trim reading should therefore be the mean of 16 conversions of 4096 clocks, given to the decoder as the summed count over 65536 clocks, which brings one reading's resolution of 0.046 to 0.065 C rms to under 0.02 C. The commands are

.. code-block:: none

   python3 -m wetherm --write-trim trim.txt --point 25 COUNT/65536 --point 85 COUNT/65536 --modes swap=on
   python3 -m wetherm --count COUNT --clocks 4096 --trim trim.txt --modes swap=on

with one --point for a one-point trim. A bitstream file can be given in place of a count, and --offset still applies a one-point offset without a trim file.

5 Electrical characteristics
============================

The table below gives every row of the specification and of the project, with the worst figure over the corners, temperatures and mismatch samples that the row names. The view says whether the figure comes from the real-number model, the schematic or the extracted front end. Every figure comes from `.ci/run` on a clean clone of commit d2a05f0 on 2026-12-24, with an empty HOME, with the PNP swap on. The front end is simulated from its extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads. The table is written from that run's sign-off reports by scripts/datasheet_table.py.

.. include:: datasheet_rows.rst

The int1_settling figure comes from the int1 bench, which starts each OTA's common-mode feedback near balance from initial conditions. In a conversion after the warm-up, the first ph2 after int_rst falls settles more slowly, close to the 400 ns limit at slow.

The circuit bench runs the whole sensor for 128 clocks at each corner and temperature, and the model beside it, fed by that run's own block simulations. The table below gives the circuit's count, the model's count, and their difference after the first integrator's final residue is added to each (the row residue_agreement), from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 25 C
     - 125 C
   * - tt, circuit / model count
     - 49 / 49
     - 60 / 61
     - 79 / 79
   * - tt, residue-corrected difference
     - +0.0089
     - +0.0068
     - +0.0042
   * - slow, circuit / model count
     - 49 / 49
     - 60 / 61
     - 78 / 78
   * - slow, residue-corrected difference
     - +0.0088
     - +0.0039
     - +0.0013
   * - fast, circuit / model count
     - 49 / 49
     - 61 / 61
     - 78 / 78
   * - fast, residue-corrected difference
     - +0.0099
     - +0.0077
     - +0.0081

The residue-corrected difference changes from its 25 C value by at most 0.0026 count (slow, 125 C against 25 C), and the row at ff, 1.62 V and 125 C reads +0.0105 count. The supply current over a conversion is 77.9 µA at tt and 25 C, where the specification states it, and 51.4 to 123.6 µA over the other corners and temperatures, because every bias follows the PTAT I_B.

The model rows use a 1024-clock conversion at every 5 C from -40 to 125 C with the swap on, with the count corrected by the first integrator's residue, and a trim of the offset at 25 C. The plain 4096-clock count that the product gives reads -0.58 to +0.53 C after the same trim (mean ± 3σ, slow and fast), and with the swap off the residue-corrected error reaches -1.20 to +1.39 C. At tt without mismatch the untrimmed error is 0.002 C, because the decoder is fitted to the same bias core and front end. After a two-point trim at 25 and 85 C the error is -0.30 to +0.28 C (mean ± 3σ) at every corner. There each trim reading is the mean of 16 readings, given the 0.1 C rms resolution bound of one reading as a seeded error of 0.025 C rms, and the die sits 0.1 C above the 85 C that the tester records. Those errors, drawn alike at every corner, set most of the figure, because the swap leaves little but gain in the one-point error. The resolution, 0.046 to 0.065 C rms over the corners, is an estimate: the noise of the front end and OTA1 is taken from .noise and injected as seeded random values in the model, and quantisation dominates it.

6 Typical curves
================

The curves below come from the CI run of d2a05f0. Figure 1 gives μ and the trimmed error against temperature at each corner, as the mean and the mean ± 3σ over 30 mismatch samples of the model with the swap on (scripts/plot_datasheet.py). The trim removes the error at 25 C, and the PNP swap removes most of the spread that grew away from it, from the mismatch of Q_L against Q_R.

.. figure:: datasheet_error.png

   Figure 1. Bitstream mean and trimmed error, model, 30 samples at each corner.

Figure 2 gives I_B, read in the front end's unit 0, from a 1 µs supply ramp at each corner (schematic bias core with the extracted front end). I_B is within 1% of its final value 3.4 to 5.1 µs after the ramp starts.

.. figure:: datasheet_startup.png

   Figure 2. Start-up of I_B from a 1 µs supply ramp.

Figure 3 shows the drawn front end (doc/wetherm_frontend.png, made by scripts/plot_frontend.py from the layout that `make layout` builds). The mirror devices of the eight unit sources sit in two rows as point-symmetric halves with dummies at the ends, the cascodes and steering above them, the PNP pair below, and the MIM decoupling capacitor to the right.

.. figure:: wetherm_frontend.png

   Figure 3. Front end layout, 3344 µm².

7 Departures from the classic architecture
==========================================

The design follows the classic ratiometric BJT sensor in its charge balance, its DEM of the bias currents and its one-point trim. It departs from it in the four places below.

No beta compensation
   The PNPs are fed emitter currents with their bases at VSS, so VBE follows the collector current I_E·β/(β+1), and the spread of β with process and temperature moves VBE. The classic remedy, a resistor in each base scaled to R_B, is left out to keep the front end and the bias core simple. The error budget carries β spread and its temperature dependence as a 0.2 C systematic term, and the 25 C trim removes its offset.

No chopping
   The first integrator's offset is not chopped. Every sampling capacitor's right plate switches every clock, so the offset charge is the same in every clock whatever bs is, and the 25 C trim leaves little of it. The model case of tests/test_model.py with 1 mV on OTA1 alone, run when the model was written, read -0.011 to +0.002 C after the trim from -40 to 125 C, against the 0.17 C/mV that the error budget allowed. Chopping would need a second set of switches at the summing nodes and a sign-alternating count, for an error that the trim already takes to first order.

PNP swap
   The classic sensor keeps Q_L at I_B and Q_R at 7·I_B and leaves their mismatch to the trim. SKY130's pnp_05v5 ties its temperature exponent to the same draw as its saturation current, so that mismatch leaves an error that grows away from the trim point, which one trim cannot remove (+1.39 and -1.20 C at mean ± 3σ without the swap, the CI run of ddf2357). The swap exchanges the roles of the two PNPs over the DEM cycles and cancels the term to first order, at the cost of two multiplexers in the switch logic and a swap line from the controller.

MIM capacitors set α
   α is 13 unit capacitors of 50 fF against one, in cap_mim_m3_1, rather than α clocks of ΔVBE integration against one of VBE. Integrating ΔVBE thirteen times per decision would stretch a conversion thirteen-fold at the same clock. The MIM units are not rotated, so their mismatch stays as a random term. The model's capacitor block runs give σ(α)/α of 0.06% over 30 samples at each corner in the CI run of ddf2357, against the 0.1% that the error budget allowed.

8 Limitations
=============

The following figures miss their targets in the CI run of d2a05f0, and each stands in signoff/pending.

- OTA1's input offset, as mean ± 3σ over 20 samples, reaches -7.1 mV at slow against the error budget's ±1.5 mV. Three recorded attempts showed it out of reach with pfet_01v8_lvt input devices that the first integrator can drive. The offset charge is the same in every clock, so the trim takes it, and the trimmed-error rows are met with it.
- The bias op-amp's offset, referred by sizing/size_bias.py, is worth about 0.4 C at 3σ against 0.2 C in the error budget, and its tail has no headroom left at ss, 1.62 V and 125 C.
- OTA1 and OTA2 each draw about 30 µA at tt and 25 C, against budgets of 20 and 10 µA, and the supply current reaches 123.5 µA at fast and 125 C.
- At ff, 1.62 V and 125 C the OTA's gain averaged over ±0.4 V of swing is 69.6 dB against the 70 dB target.

Noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The model is compared with the transistors on 128-clock conversions at nine points; the trimmed-error and resolution rows rest on the model alone.
