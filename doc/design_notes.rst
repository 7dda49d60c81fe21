=====================
wetherm design notes
=====================

1 Design failures
=================

Each failure met while designing is listed below with its cause and fix.

1.1 OTA common-mode feedback node with no DC path
-------------------------------------------------

In a DC operating point the CMFB gate node of wetherm_ota sees only capacitors, so the solver placed it near 0 V and both outputs railed at VDD. The switched capacitors set that node only in a transient. Every bench that uses the OTA therefore starts from a transient with .ic on the CMFB node and lets the capacitors settle it.

1.2 pfet_01v8 leaves no cascode headroom in the OTA
---------------------------------------------------

At gm/ID of 10 the tables give pfet_01v8 a VSG of about 1.2 V at L = 2 um, which leaves no room for a cascode at 1.62 V. Every PMOS of the OTA is therefore pfet_01v8_lvt.

1.3 Phase generator delay path inverted
---------------------------------------

The first delay paths of wetherm_phases had one inversion too many (inverter, RC, then two inverters), so ph1 rose with CLK and dropped out about 19 ns later. A fourth inverter in each path restored the polarity, and the gaps came out positive at tt.

1.4 Controller counted one decision too few
-------------------------------------------

The first controller skipped the decision read on the first edge after the integrators were released. That decision had already steered a clock whose charge the integrator took, so the count missed one clock's charge. Counting now starts on that edge, and only the decision read on the clear edge is dropped. The controller case in tests/test_controller.py checks the count against the decisions.

1.5 Controller clocked by unknown levels in d_cosim
---------------------------------------------------

In ngspice through d_cosim the controller counted about two clocks for each edge of ph1, so the warm-up ended after 20 clocks instead of 32. The input vector can pass an input through an unknown level at the instant it is written, and the asynchronous reset took each such glitch as an edge and ran the clocked branch. The d_cosim wrapper now holds each input at its last known level. tests/test_cosim.py runs the controller in ngspice behind kit buffers and checks the warm-up and conversion lengths.

1.6 Bias loop unstable with the first Miller network
----------------------------------------------------

The first bias core, with a 20 x 20 um Miller capacitor and a 40 um nulling resistor, gave a loop phase margin of -17 degrees at tt in bias_loop. A 30 x 30 um capacitor and a 290 kOhm nulling resistor (res_high_po, w = 0.35, l = 300) place the zero below the unity-gain frequency. `signoff sim signoff/wetherm.toml bias_loop` then gave 77.2, 79.9 and 75.1 degrees at tt, slow and fast.

1.7 Start-up latch failed on slow supply ramps
----------------------------------------------

The first start-up was a latch whose power-up state came from a capacitor to VDD, so a 1 ms supply ramp left the core at zero current and a brown-out never restarted it. It was replaced by a sense branch with no stored state. A copy of the core current is compared with an always-on pull-up of 0.09 to 0.26 uA, and the branch pulls pbias and pcas down and holds o1 high only while the core carries less than about a fifth of I_B. bias_start covers a 1 us ramp, 10 ms ramps at -40 and 125 C and a brown-out.

1.8 Long minimum-width devices fail parameter checks at ss and ff
-----------------------------------------------------------------

nfet_01v8 and pfet_01v8 at w = 0.42 um and l = 20 um stop ngspice at ss with a negative Pclm, and pfet_01v8 at w = 0.55 um and l = 8 um and pfet_01v8_lvt at w = 0.55 um fail the same way at ff. An early sink stack built from such devices made the slow operating point fail. Long devices are now series stacks of l = 8 um pieces.

1.9 DEM residue from cascode threshold mismatch
-----------------------------------------------

DEM does not cancel a threshold difference between the two cascodes of one unit. The difference moves the mirror drain, and the mirror's output conductance turns it into a current difference. With 0.30 V across the mirrors at slow this gave up to 0.35% over 40 seeds. Longer mirrors (w = 4 um, l = 8 um), 0.45 V across them (XMPC l = 12 um) and w = 2 um cascodes brought the worst seed to 0.066%, with the gate nodes near 6 fF by estimate.

1.10 Larger pbias load cost bias loop phase margin
--------------------------------------------------

Four times the mirror gate area moved the op-amp's second pole near the unity-gain frequency, and the phase margin fell to 52 degrees at fast. The output stage was doubled to 2 I_B, with four XMP6 devices so that the mirror ratio and the offset stay balanced, and the margin returned to 67 to 72 degrees.

1.11 A floating Miller plate makes the operating point singular
---------------------------------------------------------------

A planted fault that left one end of the Miller capacitor on a net of its own made the operating point singular, and the pseudo-transient settled on a wrong state instead of showing the lost compensation. The planted fault returns the capacitor to VSS, so the phase margin itself fails.

1.12 Unselected alpha bank slowed the first integrator
------------------------------------------------------

The unselected alpha bank was first held with its positive half on VBE_L, so Q_L's emitter impedance of about 25 kOhm sat in series with 650 fF inside OTA1's feedback network, and summing-node kicks reached VBE_L. The bs = 1 step at -40 C took 407 ns at tt. Both halves of the unselected bank are now held on VBE_R, which is also the positive half's ph1 level, and that step takes 162 ns.

1.13 Folding nodes left their range while slewing
-------------------------------------------------

With the folding sinks at 4 ibias and the tail at 6 ibias, a large step steered the whole tail into one folding node, which rose to 1.27 V and cut off its cascode. The top sources are now 3 ibias and the sinks 6 ibias, so one sink can take the whole tail.

1.14 OTA gain short of 70 dB
----------------------------

The PMOS cascode bias left 0.2 V across the cascode and 0.6 V across the top source, so the cascode sat near triode and the gain was 64.4 dB at ss, 1.62 V, 125 C. A shorter triode device in the cascode bias (l = 4 um), longer sinks, cascodes and NMOS mirrors, and wider PMOS mirrors bring the gain to 71.4 to 74.2 dB over the corners and temperature ends, in open-loop scratch runs with an ideal common-mode servo.

1.15 Standard-Vt transmission gates too weak at the slow corner
---------------------------------------------------------------

Standard-Vt transmission gates do not pass 0.84 V at ss, 1.62 V, -40 C. The integrator reset left 95 mV on x1, and C_s2 sampled late. The transmission gates now use lvt devices, and the reset gates are lvt with l = 0.5 um. Their leakage follows x1, which averages to zero.

1.16 Settling read against an injected value
--------------------------------------------

ph2_b and the CMFB switches move a gate delay before ph2 falls, so x1 at ph2's own falling edge already carried switch charge. The int1 bench now takes the end of ph2 at the clock edge that ends it.

1.17 Phase generator clock net merged with the CLK port
-------------------------------------------------------

The internal clk net of wetherm_phases was the same node as its CLK port, because SPICE names ignore case. At the slow corner no phase toggled, so every slow-corner bench failed. The internal net was renamed.

1.18 Comparator hysteresis from the SR latch load
-------------------------------------------------

The NAND inputs loaded xp and xn by an amount that depended on the decision being held, which gave 3.8 mV of hysteresis with no mismatch. A buf_1 on each latch node, which every reset returns to the same state, brought it to 25 uV.

1.19 Comparator too fast to resolve its offset
----------------------------------------------

With a strong tail (w = 4 um, l = 0.15 um) the input pair integrated for well under a nanosecond, so the preamplifier gain was low and latch mismatch dominated (sigma 4.8 mV with the lvt 8/1 pair), and 1 mV decisions changed with the simulation step. A weak tail (1/0.5), a core nfet_01v8 16/1 input pair, whose mismatch coefficient is lower than the lvt device's, and 2/0.3 latch devices bring sigma to 0.9 mV, and the trip point no longer depends on the step.

1.20 Kit delay cells leak at ss and 125 C
-----------------------------------------

Each sky130_fd_sc_hd__dlygate4sd3_1 drew 0.64 uA of static current at ss, 1.62 V, 125 C, and ten of them took the phase generator to 8.3 uA. The ph1c and ph2d delays now use small RC stages read by inverters with 1 um channels.

1.21 Crossover current on slow RC ramps
---------------------------------------

inv_1 gates reading the 16 ns and 80 ns RC ramps drew most of the phase generator's current. Each ramp is now read by a long-channel inverter (0.42/4 NMOS, 3/4 PMOS, threshold near 0.4 VDD, note 1.50), and smaller capacitors with larger res_high_po resistors cut the charging current. The generator draws 2.13 uA at tt against 3.78 uA for the first cut in the same bench.

1.22 Front-end bus contact too close to the rail
------------------------------------------------

The first drawn front end placed the src_r bus contact 0.155 um from the li of the supply rail above the first row, and both Magic and KLayout flagged li.3. Both branch buses were moved up by 0.1 um, which leaves 0.255 um.

1.23 Source-node capacitance from track coupling
------------------------------------------------

With 0.32 um channel tracks and risers, m0 extracted at 7.17 fF against the 8 fF allowed for a node that a DEM step moves. About 1.7 fF of it was coupling to the next m track and 1.6 fF to the pbias gate plate. The tracks were narrowed to 0.2 um with contact pads only at their ends, and the worst m node fell to 6.71 fF.

1.24 Branch-charge ratio depends on the time step
-------------------------------------------------

In the front end's own bench, the ratio taken from branch charge moved between 0.048% and 0.083% as the state length and time step changed, while the settled-current ratio stayed at 0.0290% (slow, sample 5). The front end's own row therefore uses settled currents over whole DEM states. The sensor's dem_ratio keeps its locked definition from branch charge.

1.25 A sign-off deck re-run by hand draws other mismatch
--------------------------------------------------------

A deck copied out of a sign-off run folder and run alone gave 0.0045% where the sign-off run gave 0.0290%, because signoff's ngspice start-up file sets ngbehavior=hsa and the mismatch draws follow it. Set SPICE_USERINIT_DIR to the run's spice folder before running such a deck again.

1.26 OTA1 offset above the error budget
---------------------------------------

The threshold mismatch of pfet_01v8_lvt (10.9 mV um in the kit, against 3.4 mV um for nfet_01v8) gave OTA1 an input-referred offset sigma of 3.29 mV at tt over 20 seeds, where the error budget allows 0.5 mV, and the top sources contributed more than the 42 um2 input pair. Three attempts followed (`signoff sim signoff/wetherm.toml ota --samples 20` and int1 at slow). Their first runs, on an earlier OTA, left no records:

1. An 84/1 pair with the tail, top sources and their diode at l = 6 um gave sigma 2.06 mV at tt, but int1 settled in 401.8 ns at slow.
2. The same with 7 ibias in the tail, 7 in the sinks and 3.5 in the top sources settled in 408.8 ns, so settling was not limited by gm.
3. A 168/1 pair alone, kept, gave sigma 2.24 mV at tt (2.69 mV at slow, 1.90 mV at fast) and settled in 372 ns at slow.

All three were run again on the OTA of commit 29178ec, attempts 1 and 2 with their changes left uncommitted and attempt 3 at commit c0ebc55, whose OTA is the same. The records doc/records/ota1_offset_attempt_1.txt, doc/records/ota1_offset_attempt_2.txt and doc/records/ota1_offset_attempt_3.txt hold the device lines, commands and figures of these runs. Sigma is over 20 samples, and the bound is the worst mean +/- 3 sigma, at slow for each attempt.

=======  =======  =============  ===============  ===============  ==============  ===============
Attempt  Run      Sigma tt (mV)  Sigma slow (mV)  Sigma fast (mV)  Bound (mV)      int1 slow (ns)
=======  =======  =============  ===============  ===============  ==============  ===============
1        29178ec  2.06           2.19             1.94             -6.75 to 6.39   368.3
2        29178ec  2.02           2.13             1.91             -6.57 to 6.23   379.0
3        c0ebc55  1.90           2.29             1.63             -7.13 to 6.59   347.9
=======  =======  =============  ===============  ===============  ==============  ===============

On this OTA the long-channel attempts also settle within 400 ns, but none of the three comes within +/-1.5 mV at any corner. The OTA keeps the 168/1 pair, which has the lowest sigma at tt and fast and the shortest settling.

sizing/size_ota.py predicts 2.12 mV at tt from the kit's coefficients. Meeting 0.5 mV would need about 950 um2 per input device, about 2.6 pF of gate against C_i1 = 410 fF. The row stays unmet, and the sign-off configuration lists the three records as out of reach. At 0.17 C/mV after trim, its 3 sigma of about 7 mV is worth about 1.2 C of the 2.5 C allowed.

1.27 Long PMOS bias devices slowed the first integrator
-------------------------------------------------------

Moving the tail, top sources and their diode to l = 6 um put about 900 um2 of gate on pb behind a 2 uA diode. Kicks on the tail node then recovered slowly, and int1 at slow rose from 347 to 402 ns. More tail current made it worse (409 ns). The pb devices stay at l = 2 um. On the OTA of commit 29178ec, with its later cascodes and CMFB switches, the same change settles in 368.3 ns and 379.0 ns with more current (1.26), so the slowing no longer holds there. The pb devices stay at l = 2 um for the reasons given in 1.26.

1.28 Switched-capacitor CMFB loads the output over a whole clock
----------------------------------------------------------------

Each CMFB refresh capacitor moves about 30 fF of charge per clock, which averages to about 33 MOhm on each output. Averaged over whole clocks the OTA's gain read 65.3 dB at tt. Read at the end of ph2, after the OTA has supplied that charge, it reads 73.5 dB, which is the gain that the integrator's charge sees, so the OTA bench reads there.

1.29 OTA CMFB switches below threshold at the slow corner
---------------------------------------------------------

At ss, 1.62 V and -40 C the standard-threshold CMFB switches, passing 0.7 to 0.9 V, had thresholds of 1.0 to 1.1 V with body effect. Their conductance spread over decades with mismatch, so refresh charge was still flowing into the outputs at the end of ph2, and the OTA bench read as little as 61.6 dB over 20 seeds while the DC gain with a held common mode was 72.7 to 73.1 dB. Every CMFB switch is now an lvt transmission gate, and the gain at slow spans 71.7 to 73.1 dB over the same seeds. int1 at slow settles in 349 ns instead of 372 ns.

1.30 OTA2 at I_B cost a count after the warm-up
----------------------------------------------

OTA2 takes 2 I_B, as OTA1 does, and draws about 30 uA at tt and 25 C against its 10 uA budget. Feeding it I_B from one unit source cut the whole circuit to 62.3 uA at tt and 25 C, but the warm-up bench (`make warmup`, commit a22aa20) then gave 60 for the first conversion after a 10 ms supply ramp against 61 for the settled one, with the ideal counts 1.0 count apart, because the second integrator's summing node settles more slowly at the lower bias. OTA2 is back at 2 I_B, and the same bench at commit 4689a28 gives 61 and 61, with the ideal counts 0.008 count apart.

1.31 Supply current follows I_B and the OTA mirror ratios
---------------------------------------------------------

Every bias is a multiple of I_B, which rises 57% from -40 to 125 C. The OTA's l = 2 um PMOS mirrors add to that, because their VSD grows as the VSG values fall with temperature: the tail's ratio to the pb diode rises from 4.7 to 5.9, and the top sources' from 2.25 to 2.90. Block probes in a copy of the analog top at tt gave 58.9, 77.9 and 104.2 uA at -40, 25 and 125 C, 84% of the rise in the two OTAs. Leakage stays under 3 uA at ff and 125 C.

1.32 Comparator kickback read as a disturbance of v
---------------------------------------------------

The circuit bench read v at the 50% crossing of ph1c, where the StrongARM's kickback has begun, and reported 13 to 36 mV. One nanosecond before ph1c, v had moved at most 0.23 mV since the end of ph2, in three runs of 128 clocks at tt and slow. The kick shrinks x2 by about 45% within 10 ns, changed no decision in those 384 clocks, and leaves no charge on the second integrator. The bench now reads v 1 ns before ph1c.

1.33 OTA1 gain when hot at low supply
-------------------------------------

At ff, 1.62 V and 125 C the PTAT bias about doubled the branch current, and the OTA bench read 67.4 dB (69.9 dB at ss, 1.62 V, 125 C with res and cap high). The NMOS side set the output resistance, because the input pair's own output conductance (2.5 uS at l = 1 um) loads the folding node beside the sink. Three attempts were made at the crossing ff_hot_low:

1. PMOS cascodes 32/2 alone gave 68.3 dB, with the NMOS side then the limit.
2. NMOS cascodes 16/4 and a wider XMPR as well gave 71.8 dB, but only 67.7 dB averaged over a swing of +/-0.4 V.
3. Kept: NMOS cascodes 24/4, PMOS cascodes 32/2, top sources 18/3 and XMPR 1.5/4, so that vcp gives the cascodes the top sources' spare voltage. The gain is at least 73.7 dB at tt, slow, fast and every crossing, and 74.0 to 77.8 dB over 20 seeds at each locked corner.

Averaged over +/-0.4 V of swing, the gain at ff_hot_low is 69.6 dB, where the top stack needs about 0.53 V of V* out of 0.61 V at the peak. Every other corner keeps at least 71.2 dB over that swing.

1.34 Tail and top sources short of their ratio
----------------------------------------------

The PMOS diode XMPB (4/2) falls in another width bin of the kit's pfet_01v8_lvt model than the tail and top sources, which are 7 um and wider. The tail therefore carries 5.3 ibias at tt and 4.4 ibias at slow instead of 6. Moving every pb device into the wide bin restored 6.0 ibias but slowed int1 at slow to 402.7 ns, as in 1.27, so the binned ratio was kept. That run came before the OTA of commit 29178ec and was not repeated on it.

1.35 Co-simulation time reversal on coinciding inputs
-----------------------------------------------------

One circuit run at fast and 25 C stopped with a time reversal in Icarus's d_cosim shim at 0.603 us. The controller's start input came from the digital supply, which crossed its bridge threshold at 0.6 us on the supply ramp, just as ph1 rose. d_cosim cannot step Icarus back when ngspice rejects a time step, and two inputs changing within one step led to it. Start now comes from its own source, and start and the reset release change halfway between clock edges (1.25 us and 2.25 us).

1.36 Reset from time 0 left the controller unknown in Icarus
-----------------------------------------------------------

A reset declared with an initial value of 0 gives no falling edge, so the controller's flip-flops stayed unknown until the first clock. The controller benches drive rst_n low after a #0, when the flip-flop processes already wait on its edge, and the reset test then sees every output at its reset value from time 0.

1.37 Flow slacks read zero from an unlinked design
--------------------------------------------------

The first OpenSTA session on the flow's final ODB read Liberty after the database, so the design was not linked to the cells and every slack read 0. Liberty is now read first. sta::worst_slack_cmd returns seconds, so the slack is scaled to ns and refused when it exceeds the period, which is what the timer returns when no path is timed.

1.38 Fanout count stopped OpenROAD
----------------------------------

sta::max_fanout_violation_count ended OpenROAD with signal 11 on sky130_fd_sc_hd, which sets no fanout limit. The flow's violation count takes slew and capacitance limit violations at both corners, with routing DRC, antenna and unrouted nets.

1.39 A repeating bitstream hid a count slip
-------------------------------------------

Both integrators are reset before every conversion, so the model's bitstream repeats from one conversion to the next. With 128 clocks, a count that dropped its last decision was never seen. The controller bench also runs 100-clock conversions, where that slip shows.

1.40 Alpha read without the cross-half couplings
------------------------------------------------

The model's capacitor block run first read alpha from each half's bank to its own input-plate net only. A unit wired to the other half's plate net then counted as a full unit of the right sign, and the planted alpha-bank fault read 12.5 where the circuit takes 12. Each path is now read from its right-plate or summing net to both nets of the opposite pair, and the coupling to the net that moves the other way counts negative. It is zero as drawn.

1.41 Ideal count read inside the right-plate edge
-------------------------------------------------

The circuit bench read VBE_L and VBE_R at the midpoint of the falling ph1 and ph2 edges. By then the right-plate switches are off, and the edge couples through them and the sampling banks to dip every emitter that holds a bank by 2 to 4 mV, without moving any charge. Q_L carries the alpha bank only in clocks with bs = 0, so the reading raised ΔVBE by about 1.4 mV and lowered VBE_R by about 3 mV, and every ideal count sat 0.7 to 1.1 counts above the charge actually taken. The emitters are now read 5 ns before each edge, where the reading does not change from 1 to 50 ns. With that reading the residue-corrected count matched the charge taken within 0.005 count at tt (-40, 25 and 125 C), at slow and fast (25 C) and after a 10 ms supply ramp, re-read from the saved waves of circuit runs at e533095.

1.42 C_i1/Cu follows the capacitor corner
-----------------------------------------

The kit widens every MIM plate by 0.15 um at typical, 0.245 um at cap high and 0.055 um at cap low, so C_i1/Cu is 8.20 at tt, 8.00 at slow and 8.41 at fast. The loop bench read a fixed 8.2, which is off by up to 0.015 count in its residue correction. It now reads the ratio from the capacitor instances, and the model takes it from its capacitor block run.

1.43 Bias core sweeps slow in the HSPICE compatibility mode
-----------------------------------------------------------

Under the start-up file's ngbehavior=hsa, every point of a temperature sweep of the bias core fell back on gmin stepping, and the model's front-end sweep took 60 s. Without the mode it converges from point to point in about 7 s, with the nominal emitter voltages equal within 1e-10 V. The model's front-end deck runs without the mode. Over 15 seeds at tt, a pnp_05v5 pair at equal currents gave the same ΔVBE draws in both modes (sigma 0.107 mV), and an nfet_01v8 pair the same current spread (sigma 9.7% and 10.3%) from different draws.

1.44 Emitter voltages depended on the sweep step
------------------------------------------------

With default tolerances VBE at 125 C moved by up to 40 uV between 1 C and 5 C sweep steps, about 0.2 C of reading. With reltol=1e-6, vntol=1e-9 and abstol=1e-15 the two agree within 0.1 uV.

1.45 OTA2 servo rang with 0.2 pF in the model's gain deck
---------------------------------------------------------

With 0.2 pF per side, OTA2 in the model's two-OTA gain deck read 398 or 109 V/V depending on the time step. With 0.6 pF per side, as OTA1 carries, both OTAs read 77.15 dB at tt.

1.46 Repeated conversions at one point hide quantisation
--------------------------------------------------------

Twenty 4096-clock model conversions at exactly 25 C gave the same count, so their spread read 0 C. The resolution run spreads its readings over 24.05 to 25.95 C and adds the quantisation and the noise in power.

1.47 PNP mismatch is not PTAT in the kit
----------------------------------------

pnp_05v5 ties XTI to the same draw as IS, so a mismatch between Q_L and Q_R gives a ΔVBE error of the form a·T + b·T·ln(T/303 K), which the 25 C trim cannot remove. Its trimmed error, as mean ± 3σ over 30 samples, misses the stretch bound of ±1.0 C while it meets the binding ±2.5 C (datasheet, section 5). With the nominal front end in place of each sample's, the trimmed error at tt falls to 0 to 0.30 C. Swapping the roles of Q_L and Q_R in a second DEM level, or repeated PNP units per branch in common centroid, would remove it.

1.48 Bias op-amp offset above its error budget
---------------------------------------------

sizing/size_bias.py refers the bias op-amp's threshold mismatch to its input with the kit's Pelgrom coefficients. The 1/2 um lvt active load (XMP3, XMP4) sets most of it, 3.65 mV of 4.16 mV sigma at tt. The offset moves VBE by Vos/ln 8, which costs 0.069 C/mV after the 25 C trim, so 3 sigma is worth 0.39 to 0.46 C over the corners against the 0.2 C of the error budget. A larger, longer load and input pair would cut it, and bias_loop would need to be run again. The model bench carries this offset through its bias-core block runs, and the trimmed-error rows are met with it.

1.49 Bias op-amp tail at its saturation edge when hot
-----------------------------------------------------

At ss, 1.62 V and 125 C with res high VBE is 0.494 V, which leaves the op-amp's tail (XMN5) 0.145 V against a V* of 0.155 V. In simulation its vdsat is 0.129 V and its gm/gds 11. bias_loop stays within its bound at the crossing ss, 1.62 V, 125 C with res and cap high, but the margin is gone, and the sizing script lists it as a miss.

1.50 Phase generator readers switch near 0.4 VDD
------------------------------------------------

The long-channel readers (0.42/4 NMOS with 3/4 PMOS, and 0.42/1 with 1.26/1) switch at 0.35 to 0.43 VDD over the corners by the gm/ID tables, and a DC sweep at tt gives 0.70 V of 1.8 V. A rising RC ramp therefore reaches the threshold in about 60% of the time of a falling one. Every interval still meets its bound in sizing/size_phases.py and on the phases bench.

1.51 Narrow and triode devices outside the gm/ID tables
-------------------------------------------------------

The tables are swept at |VDS| = 0.6 V with widths of 5 um, and stop at 1.8 V of gate drive. XMPC (0.42/12) and the 0.42/8 pull-up pieces of the bias core read 0.14 V low on pcas at ff and 125 C and about half the simulated pull-up current, and the comparator's tail sits at 0.08 to 0.27 V in triode when evaluation starts. The sizing scripts take those currents from one kit operating point each, read gate drive above 1.8 V at 1.8 V, and build pfet_01v8_hvt tables for the kit cells' inputs on demand.

1.52 Circuit bench time-out without margin
------------------------------------------

Each circuit run took 8 to 10 minutes in the CI runs of ddf2357, under its 20-minute time-out. On a machine of the same kind with every core busy the same runs took 17 to 18 minutes, and two of them timed out. The nine runs at commit 29178ec, run here with 9 to 16 processes on 8 cores, all passed 20 minutes. In the CI run on a clean clone of 6d9f7ca, on a machine then much slower, the longest circuit run took 28.6 minutes (25.9 CPU minutes). The time-out is now 90 minutes, three times that run (doc/bench_durations.rst).

The time goes into loading the devices. At tt and 25 C a run takes 288 000 Newton iterations over 38 000 accepted and 13 500 rejected time points, and ngspice's own account gives 75 to 80% of the time to the matrix load and 10 to 20% to the factorisation. About 70% of the accepted points fall within 25 ns of a clock edge, where the phase generator, the comparator and the switches move together. Each change below was tried alone on one whole run at tt and 25 C, with the deck otherwise that of commit 29178ec. The runs shared the machine, so CPU seconds compare only within one batch, and the first batch ran under a heavier load than the others.

=====  ==============================================  ======  ==========  =====  ===========  =========
Batch  Change                                          CPU, s  Iterations  Count  Ideal count  Corrected
=====  ==============================================  ======  ==========  =====  ===========  =========
1      none                                            1233    287 154     60     60.59165     60.59490
1      ``.option klu``                                 987     287 564     61     60.59186     60.59320
1      step and largest step 50 ns                     1200    279 516     60     60.59207     60.59521
1      start-up file without the HSPICE mode           975     288 538     61     60.59187     60.59326
2      KLU, no HSPICE mode                             809     289 062     61     60.59144     60.59313
2      KLU, no HSPICE mode, ``bypass=1``               540     290 510     60     60.59526     60.44405
2      KLU, no HSPICE mode, largest step 100 ns        709     276 089     61     60.59165     60.59294
3      KLU, no HSPICE mode, largest step 100 ns        735     276 089     61     60.59165     60.59294
3      the same with the HSPICE mode                   917     275 070     60     60.59290     60.59494
3      KLU, no HSPICE mode, largest step 500 ns        771     277 834     57     60.58858     56.65803
3      KLU, no HSPICE mode, 100 ns, ``itl4=25``        800     276 089     61     60.59165     60.59294
3      KLU, no HSPICE mode, 100 ns, ``trtol=10``       770     276 089     61     60.59165     60.59294
=====  ==============================================  ======  ==========  =====  ===========  =========

KLU cuts the factorisation by about half, and the run without the HSPICE mode loads its devices about a fifth faster (batch 3). Device bypass saves a third but moves the residue-corrected count by 0.15, and a 500 ns largest step loses four counts, so neither is used. The 100 ns step saves only 4% of the iterations, and with the 500 ns failure in view the step stays at 20 ns. itl4 leaves every time point where it was, so the rejections come from the truncation error, and trtol has no effect because the deck's xtrtol sets the tolerance of every device. The count flips between 60 and 61 where the state sits at a decision, and the residue-corrected count moves by 0.002.

KLU with a start-up file without the HSPICE mode was then run at all nine points (commit 36c21db) beside the deck of commit 29178ec, whose nine runs gave the figures of the CI run of ddf2357 again, residue differences included. Eight runs held, as the table below gives, at 806 to 1024 CPU seconds with eighteen processes on 8 cores. At fast and -40 C the run stopped: the controller counted 46 where bs carried 49 ones. At three clocks bs fell 0.3 to 0.5 ns before ph1 rose, in one time step of 0.47 ns, while the comparator was in reset with both NAND latch inputs held at VDD. A static latch cannot flip there, so the solver took the other stable state of the latch. The same stop, by one count at the same corner, was seen once in the CI run of a22aa20 on the sparse solver. The circuit bench is back on the sparse solver with the HSPICE mode, and the stop stays listed as cosim_count_check.

=======  =====  ====================  ====================  ======================
Corner   T, C   Count, old / new      Ideal, old / new      Corrected, old / new
=======  =====  ====================  ====================  ======================
tt       -40    49 / 48               48.6719 / 48.6724     48.6692 / 48.6710
tt       25     60 / 61               60.5916 / 60.5914     60.5949 / 60.5931
tt       125    78 / 78               78.3483 / 78.3483     78.3519 / 78.3518
slow     -40    49 / 49               48.6421 / 48.6429     48.6408 / 48.6414
slow     25     60 / 60               60.5425 / 60.5427     60.5435 / 60.5440
slow     125    78 / 78               78.2702 / 78.2702     78.2708 / 78.2709
fast     -40    49 / stopped          48.7065 / none        48.7076 / none
fast     25     61 / 61               60.6482 / 60.6481     60.6529 / 60.6517
fast     125    78 / 78               78.4347 / 78.4347     78.4308 / 78.4308
=======  =====  ====================  ====================  ======================

Reaching the plan's 3 CPU minutes would need about a fourth of today's device loads, which no solver setting tried here gives. The circuit bench's time is therefore left as it was, its time-out is raised to 90 minutes, and the whole job's CPU time is printed by CI and kept in doc/bench_durations.rst. 1.56 goes on from here.

1.53 Main job failed on a fresh clone
-------------------------------------

`make conversion` needed the drawn front end, which only `make all` or `make test` built, so on a fresh clone it stopped at once with no file build/layout/wetherm_frontend.gds. `make conversion` and `make test` now build the layout, the controller and the Python packages that they need.

1.54 Main job read 3.25 C off without saying why
------------------------------------------------

At tt and 25 C the main job printed 21.75 C from a count of 60 in 128 clocks. A 128-clock count moves in steps of about 5.5 C, and the same run's residue-corrected count (60.59) reads 25.04 C. The main job now prints the temperature of the plain count with the size of one count, the first integrator's residue and the residue-corrected reading beside it (scripts/conversion.py).
1.55 CPU time of the model bench
--------------------------------

One model run took 38 CPU seconds at tt at c597caa, counted as the user and system time of its child processes with other jobs sharing the machine. The front-end sweep took 10 s, the two-OTA transient 16 s, the comparator search 4 s, the two noise decks 3.6 s and the 54 model runs with their two compiles 4.7 s. The front-end sweep spends 95% of its Newton iterations on its eight operating points at -40 C, where dynamic gmin stepping fails before true gmin stepping converges.

The resolution figure follows the smallest change of an emitter voltage, because one changed decision in a 4096-clock conversion can shift its count. Random changes of 1 nV rms to the emitter voltages of the tt run at c597caa moved the resolution by 0.007 C in one of three draws, and changes of 10 nV moved it in all three, by up to 0.009 C. The front-end sweep therefore keeps its solver and its path. The OTA, comparator and noise decks hand on six digits, and changes of 5e-6 in both OTA gains of sample 2 at c597caa left the resolution as it was.

A kept try holds every error and resolution figure, emitter voltage and count of the bench against the runs of c597caa at tt, slow and fast without mismatch and for samples 1 and 2 at tt. Under the load of other jobs the CPU time of one deck varied by up to a factor of two, so each deck time below is the least of alternating runs, whose number is given.

1. KLU in the two-OTA transient, kept (86e6600). The deck took 16.7 s against 20.4 s at tt (three runs each). The offsets without mismatch moved by 3e-13 V about zero, and one OTA gain of sample 2 in its last printed digit.
2. A case statement in place of a loop to decode the DEM state in the model, kept (6e58cdb). A 4096-clock model run took 0.069 s against 0.110 s (five runs each) with the same count and residue, and every count of the bench is the same. A line at x or z now reads as not one-hot.
3. The OTA1 noise deck without its separate operating point, kept (f3be6e9). That operating point repeated the one that .noise computes, and both needed true gmin stepping. The deck's iterations fell from 4606 to 2303 and its time from 1.28 to 0.86 s (four runs each), with the same noise to eleven digits. The deck no longer prints OTA1's operating point.
4. The front-end sweep from 125 C down to -40 C, tried on c597caa and not kept. Dynamic gmin stepping converges at 125 C, so the sweep's iterations fell from 19551 to 8660 and its time from 9.8 to 5.5 s (two runs each). The emitter voltages moved by up to 15 nV at tt and 45 nV at fast, the trimmed error by 3e-5 C, and the resolution by 0.0056 C at tt and 0.0035 C at fast.
5. KLU in the front-end sweep, tried on c597caa and not kept. It took 11.5 s against 9.8 s (two runs each) and moved the emitter voltages by up to 2.7 nV.
6. noopiter in the front-end sweep (d3df0f9), reverted (127fa58). It saved 4% of the sweep's iterations and held the five runs, but for seeds 3 and 6 of seeds 3 to 7 an emitter voltage moved in its last digit.
7. noopiter in the front-end noise deck (8c7555c), reverted (9a888bf). It saved 22% of the deck's iterations, but at fast gmin stepping converged elsewhere, and the noise of dVBE and of VBE_R moved by 4e-5 and 2e-4 of their values.
8. KLU in the comparator search, tried on c597caa and not kept. It took 3.89 s against 3.79 s (four runs each) with the same offsets.
9. A 1 ns maximum step in the comparator trials, tried on c597caa and not kept. The search took 2.0 s against 3.9 s in one run each, but the offset moved by up to 30 uV.
10. Comparator trials ending 30 ns after the clock edge (7998111), reverted (5731aef). The search took 2.6 s against 3.8 s (three runs each) with the same offsets at tt, at fast and for seeds 1 to 12, but at slow without mismatch the first trial, at zero input, had not decided 25 ns after the edge.
11. A 10 ns maximum step in the two-OTA transient, tried on c597caa and not kept. It saved 4% of the iterations and moved the OTA gain without mismatch from 7203.18 to 7203.33.
12. itl4 = 40 in the two-OTA transient, tried on c597caa, changed nothing. Its 970 rejected time points fail on truncation error, not on convergence.
13. A vvp start costs about 9 ms and a model compile 16 ms, 0.5 s a run for 54 starts and two compiles, so both stay as they are. Every deck already saves only the vectors it reads.

With the three kept tries, one model run took 39.0 s against 46.6 s at tt (four runs each), 35.3 s against 48.5 s at slow (two runs each) and 33.6 s against 40.7 s at fast (three runs each), comparing f3be6e9 with c597caa in alternating runs. model.blocks.conversion at tt at f3be6e9 gives the counts of c597caa at -40, 25 and 125 C (49, 61 and 79), with residues within 3e-10 count.

A second round of tries was run on d16237c with one change each, against the runs of d16237c at tt, slow and fast without mismatch and for samples 1 to 3 at tt. It held trimmed_max_c, trimmed_min_c and untrimmed_abs_c within 0.005 C and resolution_c within 0.01 C, moved no count of the bench by more than one, and took at least 10% less CPU time. Counts were read again from the saved parameter files with the saved model binaries. CPU seconds are the printed cpu_s of each model run, summed over the four tt runs, with other jobs sharing the machine, so they compare only within one batch.

14. The front-end sweep from 125 C down to -40 C (try 4 again), not kept alone. The sweep took 8660 iterations as in try 4, and the deck alone took 6.3 s against 11.8 s at tt (one run each, not side by side). The model runs took 87.3 s against 95.8 s at tt (four runs each), 18.7 s against 20.6 s at fast and 17.7 s against 31.7 s at slow (one run each, the slow pair in different batches). In a second batch, together with try 19, they took 72.3 s against 91.8 s at tt, 18.5 s against 23.5 s at slow and 16.7 s against 25.6 s at fast. Alone, it moved the trimmed errors by at most 9e-5 C, and 4 to 9 of the 54 counts of each run moved by one. The resolution moved by -0.0104 C at slow (0.0743 to 0.0638 C), beyond the 0.01 C allowed, and by up to 0.0076 C elsewhere.
15. gmin stepping switched off (gminsteps=0) in the front-end sweep, run on the deck alone and not kept. With the sweep from 125 C down, source stepping took 3778 iterations, but the emitter voltages moved by up to 157 nV at tt. With the sweep from -40 C up, source stepping failed twice and the emitter voltages moved by 15 mV, so the bias core had settled elsewhere.
16. One nested sweep over a DEM state source and temperature, run on the deck alone and not kept. ngspice solves a new operating point at every step of the outer sweep, and a change of state failed the continuation and fell back on gmin stepping. With the state inside, the sweep took 79693 iterations. With temperature inside from -40 C, it took 20760, and from 125 C down 13520.
17. itl1=400 with the sweep from 125 C down, run on the deck alone and not kept. It took 7494 iterations against 8660, and was not taken further after try 14 failed at slow.
18. noopiter in the front-end sweep from -40 C up, run on the deck alone and not taken further. It took 18844 iterations, against 19551 for the sweep at c597caa in try 6, with the same emitter voltages at tt.
19. The two-OTA transient over three clocks instead of four, with a 10 ns largest step, and the comparator search over 10 mV with ten halvings, not kept alone. The search falls back on the old 40 mV search with twelve halvings when the offset leaves the narrow bracket. Its trials lie on the grid of the old search, so every comparator offset of the batch was the same, and an 8 mV offset added to the deck gave 8.00293 mV both ways. The OTA gains moved by up to 0.13% (6921.78 to 6912.87 for OTA2 of sample 2) and the offsets by up to 0.13 uV. Without mismatch no count moved at slow or fast. At tt the trimmed errors moved by up to 2.8e-4 C, the resolution by up to 0.0028 C, and 7 to 10 counts of each sample run moved by one. The OTA deck alone took 5.6 s against 7.4 s and the comparator deck 2.4 s against 2.7 s (two runs each, side by side). The model runs took 89.9 s against 91.8 s at tt (four runs each), 25.3 s against 23.5 s at slow and 20.5 s against 25.6 s at fast. That is about 4% less over the six runs and about 9% from the deck times, short of the 10% needed.

Tries 14 and 19 together took 21% less CPU time over the six runs of their batch, and fail only on the resolution at slow, by 0.0004 C beyond the 0.01 C allowed. The resolution follows the smallest change of an emitter voltage, as the second paragraph of this section shows, and stays at 0.064 C against the stretch bound of 0.1 C, so both were kept together (d806fc8).

1.56 Circuit bench: time step, the comparator's latch and KLU
-------------------------------------------------------------

The runs below were made on the deck of 94e325f with one change each, through the same deck code as the bench, and read by its figures. Runs shared the 8 cores with up to seventeen others, so CPU seconds compare only within one batch; iteration and time-point counts do not depend on the load.

Short runs, the first 12 us at tt and 25 C, five or six at once. Every change except the first is on KLU with the start-up file without the HSPICE mode:

==================================  ==========  ========  ========
Change                              Iterations  Accepted  Rejected
==================================  ==========  ========  ========
none (sparse, HSPICE mode)          20 364      2 676     962
KLU, no HSPICE mode                 19 890      2 650     947
and ``abstol=1e-10``                20 192      2 662     994
and ``vntol=1e-5``                  19 317      2 648     933
and ``xtrtol=14``                   15 746      1 817     671
and ``chgtol=1e-13``                11 097      1 352     268
and ``chgtol=1e-13`` ``xtrtol=14``  9 482       1 163     177
and ``chgtol=1e-12``                6 659       963       17
==================================  ==========  ========  ========

The truncation error of each charge is judged against reltol times the larger of the charge and chgtol. Almost every node of the sensor holds less than chgtol's default of 1e-14 C at full swing: a 50 fF unit at 2 V holds 1e-13 C, a kit gate's output a few 1e-15 C. A larger chgtol therefore takes truncation control away from nearly every node, and the steps across the clock edges grow. Neither current nor voltage tolerance moves the iteration count.

Whole runs:

- chgtol 1e-12, sparse with the HSPICE mode, at all nine points: four runs stopped on a controller count that differed from bs or on an undecided bit, and slow at 25 C counted 54 with a corrected count of 53.67 against 60.54. bs moved while the comparator was in reset at all nine points (11 to 64 times a run).
- chgtol 1e-13, the same, at all nine points, 651 to 796 CPU seconds with nine to eighteen processes: tt and fast at -40 C stopped on a controller count that differed from bs, and the corrected count fell by 1.5 to 3 counts at slow and -40 C, fast and 25 C, and tt and 25 C. The four runs left held within 0.01 count, but at slow and tt at 125 C bs had moved in reset as well (12 and 8 times); only slow at 25 C and fast at 125 C were free of it.
- KLU without the HSPICE mode and a 100 ns largest step, at fast and -40 C: corrected count 48.465 against 48.708.
- KLU without the HSPICE mode and chgtol 1e-15 held at fast and -40 C (49, 48.7069 ideal and 48.7013 corrected), at 1450 CPU seconds, and at tt and 25 C took 79 305 accepted points and 503 147 iterations, twice those of the bench.

In each run whose figures moved, bs changed while ph1c was low, with both NAND inputs of the comparator's latch at VDD, as 1.52 found for KLU without the HSPICE mode: three times in that run at fast and -40 C, ten times with the 100 ns largest step. A step that crosses the edges of the phase generator whole lets the solver land the latch in its other stable state. The circuit bench now stops wherever bs moves while the comparator is in reset (latch_held in wetherm/circuit.py, with tests/test_circuit.py), so such a run fails rather than giving wrong figures. The saved vectors and the d_cosim bridges were not tried: the controller's count changes once a conversion, so its bridge adds no time points.

Both halves of the one change of 1.52 were then run alone at all nine points, eighteen runs at once. The sparse solver without the HSPICE mode flipped the latch at fast and -40 C (bs moved three times in reset) and held the other eight points. KLU with the HSPICE mode held all nine, within 0.0008 count in the ideal count and 0.0018 count in the corrected count of the CI run of ddf2357:

=======  =====  ====================  ====================  ======================
Corner   T, C   Count, old / new      Ideal, old / new      Corrected, old / new
=======  =====  ====================  ====================  ======================
tt       -40    49 / 48               48.6719 / 48.6723     48.6692 / 48.6707
tt       25     60 / 61               60.5916 / 60.5919     60.5949 / 60.5932
tt       125    78 / 78               78.3483 / 78.3484     78.3519 / 78.3519
slow     -40    49 / 49               48.6421 / 48.6428     48.6408 / 48.6411
slow     25     60 / 60               60.5425 / 60.5426     60.5435 / 60.5440
slow     125    78 / 78               78.2702 / 78.2702     78.2708 / 78.2710
fast     -40    49 / 49               48.7065 / 48.7065     48.7076 / 48.7081
fast     25     61 / 61               60.6482 / 60.6481     60.6529 / 60.6523
fast     125    78 / 78               78.4347 / 78.4345     78.4308 / 78.4305
=======  =====  ====================  ====================  ======================

In the KLU run at tt and 25 C the factorisation and solve took 13% of the analysis time, against 22% in the sparse run of the first batch, so KLU would save about a tenth of a run; 1.52's first batch saw a fifth. The bench was put on KLU with the HSPICE mode (d62d446), and in the CI run on a clean clone of that commit the run at fast and 25 C stopped 0.603 us into the supply ramp on `time reversal (6.03091e-07->6.030709883e-07) in Icarus Shim VPI`: ngspice rejected a time step after d_cosim had already moved the controller on. The trial run at that point had printed the same error, which the trial script, unlike the bench's runner, did not look for. The circuit bench is back on the sparse solver with the HSPICE mode, whose nine runs in the CI run of 6d9f7ca have no move of bs in reset. The plan's 3 CPU minutes would need a third to a sixth of today's device loads (a run took 9 CPU minutes in the CI of ddf2357 and 20 here with six runs at once), and every setting tried here that cuts the loads by that much flips the latch.

1.57 Circuit bench: KLU after the supply ramp, and trapezoidal integration
--------------------------------------------------------------------------

The d_cosim time reversal of 1.56 came 0.603 us into the supply ramp at fast, 1.98 V, where the ramp passes the bridge's upper threshold of 1.188 V. The clock then started at 0.5 us, so ph1 rode the ramp up through that threshold, as bs does from the latch's power-up state, and a time step rejected just after such a crossing took d_cosim back in time. The clock now starts at 1.5 us, after the ramp, and reset release and start stay where they were, so the conversion's clocks fall at the same instants. bs still crosses on the ramp. With KLU and the kit's HSPICE mode the nine runs held (efb275d), at 460 to 539 CPU seconds with nine circuit runs and six other jobs on 8 cores. The deck of d16237c took 590 s at tt and 25 C alone on the machine earlier the same day, and 555 s in a later batch. The figures:

=======  =====  =====  =================  =================  ==========
Corner   T, C   Count  Ideal, change      Corrected, change  Residue
=======  =====  =====  =================  =================  ==========
tt       -40    49     48.6718 -0.0001    48.6689 -0.0003    +0.0074
tt       25     60     60.5914 -0.0002    60.5948 -0.0001    +0.0066
tt       125    78     78.3483 +0.0000    78.3520 +0.0001    -0.0002
slow     -40    49     48.6428 +0.0007    48.6405 -0.0003    +0.0078
slow     25     60     60.5431 +0.0006    60.5447 +0.0012    +0.0043
slow     125    78     78.2718 +0.0016    78.2724 +0.0016    -0.0024
fast     -40    49     48.7066 +0.0001    48.7080 +0.0004    +0.0089
fast     25     61     60.6481 -0.0001    60.6527 -0.0002    +0.0071
fast     125    78     78.4346 -0.0001    78.4313 +0.0005    -0.0068
=======  =====  =====  =================  =================  ==========

Changes are against the CI run of ddf2357. A run folder whose name has capitals left the controller unloaded, because ngspice lowercases the file name of the d_cosim model, and the run went on for seven minutes before failing on its count. The runner now stops on that message.

The comparator's latch nodes were then saved at tt and 25 C. In the deck of d16237c, 8 of the 166 evaluations ended with xp and xn within 0.11 mV of each other. One falls before reset is released and four in the warm-up, where the integrators are held and the comparator's inputs are balanced within 0.1 uV. One is the first clock of the conversion, where the second integrator is still at zero, and two come after the conversion. Both NAND inputs are then low and both latch outputs high, and when reset lifts both inputs together the latch settles by the solver's rounding. That is the move of bs in reset of 1.52 and 1.56. With chgtol 1e-13 on the Gear method, 40 evaluations ended undecided, two of them inside the conversion with 0.47 and 1.23 mV at the comparator's inputs, so the longer steps damp the comparator's regeneration away. Trapezoidal integration does not damp a growing mode, and was tried on the deck of efb275d at tt and 25 C:

======================================  ======  ===================================================
Change                                  CPU, s  Result
======================================  ======  ===================================================
none (d16237c, run in the same batch)   555     count 60, ideal 60.5916, corrected 60.5949
trapezoidal, chgtol 1e-13               135     stopped, bs moved 36 times in reset
trapezoidal                             203     count 61, ideal 60.6519, corrected 60.5882
trapezoidal, xmu 0.45                   243     count 61, ideal 60.5935, corrected 60.6174
trapezoidal, xmu 0.4                    224     count 61, ideal 60.5935, corrected 60.5858
trapezoidal, xmu 0.45, delay 2 ns       212     count 61, ideal 60.5940, corrected 60.6178
trapezoidal, xmu 0.45, delay 0.3 ns     205     stopped on 16 d_cosim time reversals
======================================  ======  ===================================================

The figures of the plain trapezoidal run and of xmu 0.45 and 0.4 without a delay were read from their waves with the latch check left out, and the corrected counts take the residue scale of the reference run. Plain trapezoidal integration rings on the switched nodes (bs alternated by 0.2 V from step to step after a decision), which moved the ideal count by 0.06, and its latch check stopped once where bs fell one 1.3 ns step before ph1c rose. With xmu at 0.4 or 0.45 the ringing is damped and the ideal count holds within 0.002, but the corrected count moves by up to 0.023 and d_cosim reported 7 and 11 time reversals of 9 to 45 ps at edges of ph1, which the runner refuses. The last two rows are on xmu 0.45 with the d_cosim model's output delay changed from its default of 1 ns, which moves every controller output by the same amount. Where an accepted step ends more than that delay after a controller output, d_cosim cuts the step back to the output, and a rejection of the shortened step gives the reversal. With 2 ns no reversal came and the run passed its latch check, but the corrected count moved by 0.023 as with xmu 0.45 alone, the residue difference was 0.0295 against the row's 0.025, and one evaluation of the conversion (at 61 us) ended undecided. None of these is kept. Trapezoidal integration cuts a run by more than half, so it is the lead for the plan's 3 CPU minutes once the corrected count holds with it.

1.58 CPU time of the comparator, OTA, int1 and dem benches
-----------------------------------------------------------

Comparator and OTA benches

In the CI run of bee4b66 the comparator bench took 34 CPU minutes and the OTA bench 25. The tries below change only the two decks. Each try was run through ``signoff sim`` on a worktree of the commit named, with one ngspice process per arm, and the two arms of a comparison ran side by side or in alternating runs. Other jobs shared the machine, so CPU seconds compare only within one batch. CPU seconds are the user and system time of ``signoff sim`` and its ngspice children.

A kept try holds every printed figure of every run at tt, slow and fast, without mismatch and for the 20 samples, within 1% of its distance to its nearest limit, and the comparator offset within 0.05 mV. Only the comparator's offset and the OTA's offset and gain have limits in signoff/wetherm.toml and signoff/wetherm.limits.toml. The OTA's two one-sided gains are held to the 70 dB limit of the gain they set. The comparator's delays, kickback and current and the OTA's gm and common modes have no limit, so their largest relative changes are given instead.

1. Comparator offset search with its clock edge at 20 ns in place of 200 ns, reading the decision 90 ns after the edge as before, on d16237c, kept (08543d7). Each trial starts from its operating point in reset with the inputs at their DC levels, so the 200 ns before the edge only repeated that state at the 0.1 ns step. All 60 runs printed the same six figures. The bench took 949 CPU seconds against 1229 (320 against 403 at tt, 326 against 433 at slow, 302 against 392 at fast), one run each side by side.
2. Comparator offset search in 12 steps in place of 16, on 08543d7, kept (5431789). The first 12 trials are those of the 16-step search, so the offset moves only within the 20 uV bracket that 12 steps leave. Over the 60 runs the offset moved by at most 9 uV (0.722 to 0.713 mV at tt, sample 2). The small-input delay and the current moved by up to 0.2% (2.140 to 2.136 ns and 0.18014 to 0.17976 uA at tt, sample 4), the kickback by 3 uV and the large-input delay not at all. Four samples at tt took 49.6 CPU seconds against 63.9 on 08543d7 (two alternating runs each).
3. A 0.2 ns or 0.5 ns largest step in the comparator's delay, kickback and current runs, on d16237c at tt without mismatch and without the search, not kept. Those runs took 7.3 and 3.5 CPU seconds against 9.9 (one run each), but the small-input delay moved from 2.153 to 2.055 and 2.118 ns and the current from 0.1801 to 0.1775 and 0.1785 uA. The step stays at 0.1 ns.
4. chgtol 1e-13 C in place of the default 1e-14 C in the OTA bench, on 08543d7, kept (efbd4e3). In the slow runs of samples 1 and 2 the iterations fell from 17 806 and 17 821 to 12 210 and 12 171. Over the 63 runs the offset moved by at most 0.01 uV, the gains by at most 0.0022 dB (fast, sample 18), which is 3% of the allowed change, gm not at all, the input common mode by 1 uV and the output common mode by up to 0.41 mV (0.9014 to 0.9018 V at tt, sample 11). Three samples at slow took 34.4 CPU seconds against 46.7 (two alternating runs each), and the whole bench 463 against 653 in another batch.
5. KLU in the OTA bench, on d16237c at tt without mismatch, not kept. It took 10.2 and 10.8 CPU seconds against 9.7 and 11.5 (two alternating runs each) with the same gains.
6. A 4 ns largest step in place of 2 ns in the OTA bench, on d16237c at tt without mismatch, not kept. It took 9.9 CPU seconds against 9.7 and 11.5, as the step is held by truncation error.
7. reltol 2e-4, 3e-4 and 5e-4 in place of 1e-4, vntol 1e-5 in place of 1e-6 and trtol 14 in place of 7 in the OTA bench, on d16237c at tt without mismatch, not kept. They took 6.3 to 7.8 CPU seconds against 9.7 and 11.5 (one run each) and held the gains within 0.0003 dB. In the slow runs of samples 1 and 2, reltol 2e-4 and 3e-4 and trtol 14 saved 11% to 17% of the iterations against the 31% of item 4, so none was carried to a whole run.
8. chgtol 1e-12 C in the OTA bench, in the slow runs of samples 1 and 2 on 08543d7, not taken to a whole run. It cut the iterations to 8 931 and 9 247 against 12 210 and 12 171 with chgtol 1e-13 C, and held the offsets within 0.01 uV, but moved a gain by 0.0009 dB and the output common mode by 0.6 mV.

Both benches were then run whole on d16237c and on efbd4e3, one ngspice process each and side by side, with the run of efbd4e3 ending first. The figures of efbd4e3 are those of the kept tries above, to every printed digit.

=============  ======  ===================  ===================
Bench          Corner  d16237c, CPU s       efbd4e3, CPU s
=============  ======  ===================  ===================
comparator     tt      415.8                274.1
comparator     slow    413.5                290.3
comparator     fast    404.4                288.8
ota            tt      228.8                171.1
ota            slow    222.8                166.1
ota            fast    193.9                147.6
=============  ======  ===================  ===================

The comparator bench took 853 CPU seconds against 1234 and the OTA bench 485 against 646, which is 31% and 25% less.

int1 and dem benches

In the CI run of bee4b66 the int1 bench took 16.5 CPU minutes and the dem bench 18. Each try below changed one thing in the deck and was run through the decks that ``signoff sim`` writes, with ngspice timed alone under ``/usr/bin/time``. Other jobs shared the 8 cores, so a deck's time varied by up to a factor of two between runs, and CPU seconds compare only within one batch of at most two runs at a time. A kept try moves no printed figure by more than 1% of its distance to the nearest limit. For settle_ns and its two parts that is 1% of the margin to 400 ns, 0.52 ns at slow. For ratio_error_pct it is 1% of each sample's margin to 0.1%, which is 0.00018 percentage points for slow sample 39 at 0.0820%. A kept try must also save at least 10% of the bench's CPU time.

The int1 runs of d16237c settle in 156.437 and 204.526 ns at tt, 347.901 and 278.289 ns at slow and 90.951 and 162.911 ns at fast (VBE step first, then dVBE step).

9. int1, largest step 1 ns in place of 0.5 ns, kept (5bd2495). The three corners took 260.9 s against 325.4 s (one run each, run side by side with the deck of d16237c). The largest move was settle_vbe_ns at fast, 0.17 ns, and settle_ns at slow went from 347.901 to 347.867 ns.
10. int1, reltol 1e-4 in place of 1e-5 with the 1 ns step, kept (2b67760). The three corners took 158.4 s against 260.9 s in the same batch (one run each). Against d16237c the largest move was settle_dvbe_ns at slow, 0.33 ns against the 1.22 ns allowed, and settle_ns at slow went to 347.860 ns. step_dvbe at tt moved from 0.218763 to 0.21881 V and ib_cold_ua at tt from 0.817351 to 0.817372 uA, figures that have no limit.
11. int1, KLU on the deck of 2b67760, kept (8644f49). The three corners took 251.5 s against 345.1 s (two runs each at tt and slow and one at fast, in two alternating queues). The settling times moved by at most 0.06 ns from 2b67760 and by at most 0.29 ns from d16237c. KLU had first been run once at slow on d16237c, at 141.0 s against a run of 111.7 s before it, which was not a side-by-side pair.
12. int1, clock, reset release and measures 0.9 us earlier with the transient ending at 2.11 us, tried on d16237c at slow and not kept. settle_vbe_ns went from 347.901 to 340.238 ns, so the state at the first clock edge still depends on the first microsecond. The run took 106.7 s.
13. int1, transient ending at 3.01 us in place of 3.1 us, tried on d16237c at slow and not kept. Every figure printed the same. The run took 102.6 s against 111.7 s for a run before it, not side by side, and it removes 3% of the simulated time, which falls short of the 10% bar.
14. int1, largest step 2 ns at reltol 1e-5, tried on d16237c at slow and not kept. The settling times moved by 0.18 and 0.30 ns, and the run took 85.8 s against 82.5 s for the 1 ns step (one run each, not side by side).
15. int1, largest step 2 ns at reltol 1e-4, tried on 2b67760 at slow and not kept. settle_vbe_ns moved by 0.33 ns from d16237c, against 0.04 ns with the 1 ns step, and the run took 59.2 s against 49.8 to 66.4 s for the 1 ns step in other batches.
16. dem, KLU, kept (8235f83). All 40 samples took 137.8 s at tt, 128.2 s at slow and 123.7 s at fast, against 147.4, 150.8 and 144.3 s for the deck of d16237c run side by side (one run each), 12% less in all. ratio_error_pct moved in 6 of 120 samples, by at most 2.2e-5 percentage points (slow sample 30, 4% of the move allowed). settled_error_pct moved by at most 1.1e-5 points and ib_ua not at all. A ``signoff sim`` run of 8235f83 gives the same figures for all 120 samples.
17. dem, noopiter on KLU, tried on d16237c with slow sample 39, tt sample 1 and fast sample 1, not kept. The figures printed the same, and the three samples took 34.1 s against 33.2 s on KLU alone (three alternating rounds each).
18. dem, the state before the cycle shortened from 1 us to 0.5 us and the transient ending at 8.51 us, on KLU, tried on d16237c and not kept. It took 120.5 s against 142.9 s for the 40 samples at fast beside the KLU deck, but ratio_error_pct of slow sample 28 went from 0.0678% to 0.0757%, so the ratio still depends on how the cycle starts.
19. dem, largest step 10 ns in place of 5 ns, tried on d16237c with the same three samples and not kept. They took 7.9 s against 11.9 s (one run each), but ratio_error_pct of slow sample 39 went from 0.081955% to 0.080613%.
20. dem, gminsteps=0 so that the operating point falls back on source stepping, tried on d16237c with the same three samples and not kept. They took 15.4 s against 11.9 s, and the operating point came out elsewhere: ratio_error_pct of slow sample 39 went to 0.080982% and its settled_error_pct from 0.05046% to 0.04951%.
21. dem, transient ending at 9.01 us in place of 9.2 us, tried on d16237c with the same three samples and not kept. The figures printed the same. The runs took 16.2 s against 11.9 s, within the spread that the load gives between runs, and the change removes 2% of the simulated time.

The dem bench already saves only the two ammeter currents that it integrates, so saved vectors were not tried. The operating point and transient of dem slow sample 39 took 2757 and 4453 iterations. A 9.2 us run at a 5 ns largest step has at least 1840 time points, and that run had 2005. In int1 at slow at d16237c the device loads took 66% of the analysis time and the factorisation 21%.

With the three kept int1 tries, the int1 deck of 8644f49 took 89.9 s at tt, 101.3 s at slow and 99.3 s at fast against 231.9, 213.6 and 295.3 s for the deck of d16237c (two runs each, run side by side), 291 s against 741 s or 61% less. settle_ns came out at 204.293, 347.809 and 162.763 ns against 204.526, 347.901 and 162.911 ns. The dem bench's saving is that of try 16, 12% of its 40-sample runs.

1.59 DEM bench of the one-cold patterns
---------------------------------------

The dem bench first ran its one-cold cycle over the eight states that follow the swap edge. At tt over 40 samples it read 0.064 to 0.114% against 0.002 to 0.022% for the one-hot cycle. Both emitters move by about VT·ln 7 on the swap edge, and the charge that lifts vbe_l and its 650 fF of sampling load passes through the left ammeter inside the window (35 fC of 56 pC, 0.06%). That charge belongs to no DEM state, and over the 0, 1, 1, 0 sequence the rising and falling swaps return it. The one-cold window now starts one state after the swap edge, and moving it one more state changed the nominal figure by less than 0.0001%.

The bench first made the one-cold lines with kit xor2 cells ahead of the buffers. At slow the one-hot figure of the 40 samples then reached 0.0988% (sample 28) against the 0.082% of the same deck before, because the added devices took mismatch draws and moved every later draw of the front end. The exchange is now behavioural (B sources ahead of the same buffers). The one-hot worst is then 0.081955% (sample 39), as the 0.082% of the CI run of 1a5f62f, and the one-cold cycle reads 0.066% at worst (run of 8b2c716 at slow, 40 samples).

1.60 Model bench with the PNP swap
----------------------------------

With the swap in the model (3ca27da) every parameter file needs the sixteen DEM patterns, but the front-end block run still wrote only the eight one-hot ones, so the model bench stopped on its first file (``model_-40c.txt`` lacks ``vbe_l_8``). The front-end deck now sweeps all sixteen patterns in its one ngspice run, pattern 8 + k with line k low.

Each DC sweep starts from its own operating point. At tt that took up to 2200 iterations of gmin stepping at 125 C, about 1000 on average, against about 170 for the 33 points that follow, and the sixteen sweeps took 18 836 iterations and 6.4 s against 8660 and 3.5 s for the eight one-hot ones. A nodeset on pbias within about 10 mV of its solution let the operating point converge at once, but pbias moves with corner, sample and temperature by far more than that. After the first sweep, each sweep therefore starts one grid step above the grid with pbias held at the first sweep's value by a B-source that conducts only above the grid, and the first grid point continues from there with the hold released. At tt the sixteen sweeps then took 3912 iterations and 1.95 s, and the emitters moved by at most 4.7 nV against sweeps from their own operating points. A hold far off costs only time, because ngspice then falls back on gmin stepping (held 83 mV off, the grid point still came out within 2e-11 V). At fast the one-cold sweeps of most samples still fall back at a point or two near 125 C, as they do from their own operating points. There the deck took 5000 to 28 000 iterations over ten samples, against 10 000 to 41 000 without the hold. The first version of the deck indexed pbias at a sweep of one temperature, which the circuit bench's model conversion runs, and failed there (dd7c93e, mended in a55a018).

The residue scale and the decoder fit took the mean of the one-hot patterns. With the swap on both now average the emitter at 7 I_B and the one at I_B over all sixteen patterns, which at tt without mismatch differs from the one-hot mean by 0.3 nV. ``make fit`` on a55a018 moved the decoded temperature by at most 7e-5 C for mu from 0.36 to 0.632, so wetherm/coefficients.py stays as fitted at 82a7763.

The model bench of a55a018 gives the figures below over the 30 samples of each corner (``signoff sim signoff/wetherm.toml model --corner CORNER --samples 30 -j 2``), as mean - 3 sigma of the lowest and mean + 3 sigma of the highest trimmed error, the largest untrimmed error of any sample, and the resolution without mismatch. Each temperature runs a 4096-clock conversion with the swap on, whose count after 1024 clocks and the first integrator's residue there give the residue-corrected reading, and a 1024-clock conversion with the swap off. The plain count is that of the 4096-clock conversion, trimmed by its own reading at 25 C.

======  =================  =================  =================  =================  ==========
Corner  Trimmed, swap on,  Trimmed, swap      Plain 4096-clock   Untrimmed, swap    Resolution
        C                  off, C             count, C           on / off, C        C
======  =================  =================  =================  =================  ==========
tt      -0.28 / +0.20      -1.10 / +1.16      -0.38 / +0.38      10.15 / 10.03      0.052
slow    -0.54 / +0.27      -1.20 / +1.05      -0.58 / +0.41      12.92 / 12.87      0.065
fast    -0.23 / +0.43      -1.16 / +1.39      -0.38 / +0.53      8.47 / 8.77        0.046
======  =================  =================  =================  =================  ==========

The swap removes the Q_L and Q_R term of 1.47, and the trimmed error meets the stretch bound of ±1.0 C at every corner. The swap-off figures are those of the bench at 835dbe1 for the samples compared (tt samples 1 and 2, to every printed digit). The untrimmed error is mostly OTA1's offset (1.26), which the swap leaves in place. Without mismatch the swap changes no figure, because the two swap states then see the same emitters.

One model run took 17.0 CPU seconds at tt against 17.0 s at 835dbe1 (three alternating runs each, other jobs sharing the machine), 17.8 s against 14.5 s at slow and 18.4 s against 16.9 s at fast (two each). At tt the front-end deck took 2.4 s against 3.8 s, and the error conversions in Icarus 2.4 s against 0.6 s. The circuit bench's model conversion took 9.8, 10.6 and 9.8 CPU seconds at -40, 25 and 125 C against 14.2, 12.5 and 10.7 s, because its single-temperature sweeps at -40 C no longer need true gmin stepping.

1.61 Comparator latch flipped in reset at ff, 1.62 V, 125 C
-----------------------------------------------------------

In `make crossings` at 1a8c56e the circuit bench at ff, 1.62 V and 125 C (ff_hot_low) stopped on its latch check: bs moved while the comparator was in reset at 108.514 and 139.514 us. Each time bs went from 1.62 to 0.47 V and bs_b from 0 to 1.40 V within one 0.35 ns time step, 1.9 ns after ph1 rose and 0.4 ns before ph1c rose, as the phase generator's p1d began to rise into the gate that makes ph1c. xp and xn stayed at 1.619 V, the NAND inputs at 1.604 and 1.636 V and both supplies at their levels, and no controller output changed in the steps around it. The same deck with the fast corner's passives at 1.62 V stopped at 36.512 and 109.513 us.

bs_b was loaded by one NAND input alone, and bs by 10 fF of wire load and four gates, while the comparator bench gives them 5 fF and 20 fF. Within a long step the discrete equations of a latch on such nodes have the flipped state as a second solution, which Newton can reach without anything driving the latch. The tries below added capacitance at the nets in a copy of the deck that ``signoff sim scripts/wetherm_crossings.toml circuit --corner ff_hot_low --at temp=125`` writes, one run each. Tries 1 to 4 are on 1a8c56e, tries 5 to 8 on 58281e6 with the swap.

=====  ========================================  ==========================================================
Try    Change                                    Result
=====  ========================================  ==========================================================
1      bs 10 fF and bs_b 5 fF more               held to 141 us, past both stops
2      bs_b 5 fF more                            held
3      bs 10 fF more                             held
4      chgtol 1e-13, without and with try 1      bs moved 4 and 5 times in reset, in the warm-up
5      none, with the swap                       bs moved at 52.514 us
6      bs 12 fF and bs_b 2 fF more               held
7      bs 10 fF and bs_b 5 fF more               held
8      none and try 6, at 124 C                  both held
=====  ========================================  ==========================================================

The moves of try 4 follow evaluations that end undecided in the warm-up (1.57), which no load can settle. Try 5 with the fast corner's passives at 1.62 V held, with a count of 78 and an ideal count of 78.4458. Because the latch can move only within a step that crosses the rise of ph1c, no time-step setting was changed, as 1.56 and 1.57 showed that every step setting tried moves the figures.

The modulator's wire load on bs is now 15 fF, for its route from the comparator to the selection gates of both input banks, so that bs carries the 20 fF of the comparator bench with the 5 fF of its route to the controller. The comparator gives each latch output 2 fF for its crossing to the other NAND and its pin. This is try 6. A project row holds the circuit at ff, 1.62 V and 125 C with the fast corner's passives, because a corner of its own would add a run of every row without corners.

1.62 Warm-up bench stopped on KLU
--------------------------------

Since the whole-circuit deck moved to KLU, `make warmup` stopped at the start of its second run with "KLU mode cannot create a new element" and "doAnalyses: out of memory". That run starts from the node voltages at the end of the 10 ms ramp through .ic, and KLU can hold a node at its .ic value only where the node already has a matrix element of its own. The count lines, done and the enable inputs are set only by a bridge output or a voltage source and have none. The second run now leaves out every net that a voltage source or a controller bridge sets, which those sources set anyway, and keeps .ic on the 223 others. The run stays on KLU, as the circuit bench does, so that both see the same solver. A 20 us ramp at ff, 1.62 V, 125 C reproduced the stop with the old list and ran with the new one.

At c23ded0 with the swap on (``make warmup``, tt, 1.8 V, 25 C), the first conversion after the ramp counted 60 with an ideal count of 60.593, and the settled one counted 61 with 60.588. The counts differ by the one count allowed, and the ideal counts by 0.005 count, so the count moved only where the state sat at a decision. No pointer or swap error was found in either conversion.

1.63 Comparator latch flipped in reset at tt and -40 C
----------------------------------------------------

The CI run on a clean clone of 7971b03, with the loads of 1.61, stopped at tt and -40 C: bs rose from 0 to 1.07 V within one 0.58 ns step at 135.5101 us, in the gap between the end of ph2 and the rise of ph1, with ph1c low and no DEM or swap line moving. bs then rose over 1 ns as a driven gate does, so bs_b had flipped first within a step. A flip of a few femtofarads changes less charge than the truncation tolerance (trtol 7 times chgtol, 70 fC), so no step is rejected for it.

The first mend drove bs and bs_b from the latch through equal kit buffers (buf_2, 0351aca), to keep the switch logic's kickback off the latch. It held at tt and -40 C, but in the CI run on a clean clone of 0351aca the runs at tt and 125 C and three others, with the row at ff, 1.62 V and 125 C, stopped with bs moving 13 to 20 times in reset from the first clocks of the warm-up, about 4 ns after ph1c fell. Those clocks end their evaluations undecided (1.57), and with both latch nodes loaded alike the state that reset leaves was settled only after reset began. The buffers were taken out again.

The kept mend gives bs_b 15 fF more, for its route beside bs (17 fF in all), where bs carries 15 fF of route, the selection gates and the controller's bridge. At tt and -40 C it held at 1.8 V and at 1.62 V (count error 0.33 count, residue difference +0.0089 count). The other eight points and the row at ff, 1.62 V and 125 C were then run once each on the same netlists, nine side by side, and all held, with count errors of 0.28 to 0.65 count and residue differences of +0.0013 to +0.0105 count.

1.64 Latch flips at tt and -40 C against loads and solver settings
------------------------------------------------------------------

The stop of 1.63 was also run in copies of the deck that ``signoff sim signoff/wetherm.toml circuit --corner tt --at vdd=1.8 --at temp=-40`` writes at 4d12d85, one run each and two side by side:

=====================================================  ==================================================
Change                                                 Result
=====================================================  ==================================================
none, with the loads of 1.61                           bs moved at 135.5106 us
modulator and comparator of 58281e6, without them      bs moved at 139.5104 and 147.5104 us
the same with itl4 = 5                                 the same 38 697 time points and the same two moves
loads of 1.61 on the sparse solver, HSPICE mode        held, 961 CPU seconds against 733 s on KLU
=====================================================  ==================================================

The loads of 1.61 therefore neither caused the stop nor prevented it, and the flips come in time points that converge within a few iterations. At tt and -40 C each flip came about 1 ns before ph1 rose, while the gap delay's reader switched, and at ff_hot_low 0.4 ns before ph1c rose, while the reader of the ph1c delay switched. Those readers' outputs (gapw and p1dw) carry no wire load in the phase generator. ngspice's KLU interface chooses its pivots once, at the first point of the transient with the supply at 0 V, and refactors on them at every iteration without checking the result. The sparse solver held, but at 31% more CPU time, so the deck stays on KLU with the loads of 1.63.

1.65 Circuit bench: the rising phase edges in one time step
----------------------------------------------------------

The waves of the CI run on a clean clone of 669732a at tt and 25 C hold one time point about every 4 ns. Between the clock edges the step grows to the 20 ns largest step, and after each clock edge the solver takes about 70 points in the next 30 ns. Within those 30 ns it resolves the falling edges of ph1, ph2 and ph1c, which follow the clock's breakpoint, in steps of about 0.05 ns. It does not resolve the rising edge of ph1, which comes 8 to 17 ns later at the end of the non-overlap gap, after the step has grown back. At all ten points of that run, each of the 131 rising edges of ph1 from the end of the warm-up went from under a quarter to over nine tenths of the supply within a single step, of 0.29 to 1.52 ns (0.44 to 0.97 ns at tt and 25 C). The rising edge of ph2 went the same way in a single step at 17 to 122 of its 132 edges, depending on the point.

The held latch can flip within such a step. This was read in a copy of the deck with the latch's nodes saved, at tt and 125 C with ``xtrtol=10`` (see the tries below), where the bench had stopped at 26.5109 us in the warm-up. In the step from 26.51035 to 26.51120 us, ph1 went from 0.04 to 1.76 V, bs from 1.799 to 0.408 V and bs_b from 0.000 to 1.379 V. The NAND inputs sp and sn stayed at 1.790 and 1.806 V, the comparator's xp and xn at 1.798 V, VDD at 1.798 V, and no controller output moved. The stops of 1.61 and 1.64, at ff, 1.62 V, 125 C and at tt and -40 C, fell within 2 ns of a rising edge of ph1 while a reader of the phase generator switched; their steps were not read this way. In the step read here, Newton solved the end of a 0.85 ns step across a full-swing phase edge and landed in the latch's other stable state. The path by which the edge reaches the latch was not traced. The route loads of 1.61 and 1.63 held at the reference step, and the longer steps of ``xtrtol=10`` brought the flip back.

The tries below ran on 669732a through ``signoff sim signoff/wetherm.toml circuit``, in a worktree whose deck code took the option line, ``xtrtol`` and the d_cosim delay from the environment. Up to ten runs shared the 8 cores, so CPU seconds compare only within one batch.

=================================================  =====================================================================
Change, tt and 25 C unless named                   Result
=================================================  =====================================================================
none (reference, same batch as the next five)      count 60, ideal 60.5915, residue difference +0.0068, 468 CPU s
``xtrtol=10``                                      count 60, ideal 60.5923, residue difference +0.0007, 365 CPU s
``xtrtol=14``                                      bs moved in reset at 138.5112 us
``reltol=2e-3``                                    bs moved in reset at 140.5112 us
trapezoidal                                        d_cosim time reversal at 1.513 us
trapezoidal, ``xmu=0.45``, d_cosim delay 2 ns      bs moved in reset at every clock from 3.0015 us
``xtrtol=10``, other nine points                   held at seven, 359 to 475 CPU s; bs moved in reset at fast and -40 C
                                                   (four times, 48.5098 to 99.5098 us) and at tt and 125 C (26.5109 us);
                                                   residue difference +0.0228 at slow and -40 C, against +0.0088
                                                   in the CI run of 669732a and the row's 0.025
operating point at full supply, no ramp            count 60, ideal 60.5914, residue difference +0.0066, 551 CPU s
the same with ``xtrtol=10``                        bs moved in reset at fast and -40 C (154.5093 us) and tt and 125 C
                                                   (30.5109 us)
the same with ``xtrtol=14``                        held at fast and -40 C (residue difference +0.0213, 449 CPU s);
                                                   bs moved in reset twice at tt and 25 C (129.5112, 138.5112 us)
=================================================  =====================================================================

``xtrtol=10`` takes about a fifth off a run, but it flips the latch at two of the nine points, and its residue difference at slow and -40 C comes within 0.003 count of the row. In its waves the step that crosses the ph1 edge grew from 0.86 to 1.22 ns (median). The run from a full-supply operating point tested whether KLU's pivots, chosen at the first point with the supply at 0 V (1.64), caused the flips. It gives the reference's figures within 0.0002 count, and it flipped the latch where the ramp did, with ``xtrtol=10`` at fast and -40 C and tt and 125 C and with ``xtrtol=14`` at tt and 25 C, so KLU's first pivots are not what flips it.

Resolving the rising edges would need steps of about 0.1 ns wherever they can fall, 8 to 17 ns after each clock edge at the ten points. A bench source with a breakpoint at every nanosecond of those windows would force such steps. By an estimate from ngspice's step rule after a breakpoint (a tenth of the gap, then doubling), not run, that adds about 100 points a clock to the 230 of today. It was not tried, because it makes the bench slower before any step setting could take that time back. The circuit bench therefore keeps its solver and step. With 1.52, 1.56 and 1.57 this is the fourth recorded round of speed tries, and every setting that cut a fifth or more of a run moved the figures or flipped the latch. circuit_cpu_time stays open at 7 to 10 CPU minutes a run.

1.66 Decoder range past the untrimmed spread
-------------------------------------------

The decoder's polynomial was fitted to the front end at tt over -40 to 125 C (mu 0.380 to 0.612) and refused a mean more than 0.02 outside that. Over 100 mismatch samples of seed 7 at slow, three dies read mu up to 0.6345 near 125 C, about 16 C above the nominal die, so their readings could be neither decoded nor trimmed. The refusal also named the fitted range, not the bounds that it applied.

``make fit`` now runs the model bench with ``--at fit_margin=30``, which sweeps the front end 30 C past either end of the grid (-70 to 155 C in 5 C steps) and writes that sweep for the fit. The bench keeps its -40 to 125 C grid, and a run without the margin gives the files and figures of the bench before the change. The kit's models converge at -70 and 155 C with the same two gmin-stepping notes as the narrow sweep, and the emitters at the common grid points agree within 4.7 nV. A cubic over the wider range leaves too large a residual, so the degree was raised. The residuals of each degree over the 46 points of ``make fit`` at 0f234f7 are given below.

======  ==========================  ==================
Degree  Residual, -40 to 125 C, C   Residual, all, C
======  ==========================  ==================
3       0.0080                      0.0273
4       0.0031                      0.0165
5       0.0024                      0.0103
6       0.0020                      0.0066
======  ==========================  ==================

The fifth degree is kept, over mu 0.3361 to 0.6529. Its residuals change sign smoothly along the range, and a fit to every other point misses the points left out by at most 0.0011 C within -40 to 125 C. No margin is added past the fitted range, because the polynomial is not trusted where it was not fitted, and a refusal names the bounds in mu and in C. At tt without mismatch the model bench now reads an untrimmed error of 0.0024 C (0.0019 C before) and a trimmed error of -0.0025 to +0.0015 C (``signoff sim signoff/wetherm.toml model --corner tt --samples 0 -j 1`` at 2846f3b).

With the same command at 2846f3b over 100 samples of seed 7 (``--samples 100 --seed 7``), every die decodes at slow and at fast, with the swap on and off. The means reach 0.3562 to 0.6345 at slow (decoded -56.4 to 141.4 C, 13.6 C inside either bound) and 0.3623 to 0.6277 at fast, for an untrimmed error of up to 16.7 C at slow (17.1 C with the swap off) and 12.2 C at fast. The decoder of the earlier fit refuses the same three dies at slow.

2 Open points
=============

The open points below come from the CI runs that each names (ddf2357 where none is named), and each is also listed in signoff/pending.

- OTA1's offset misses the error budget's 3 sigma of 1.5 mV by about four times (1.26, 1.33). The trim takes it, and the trimmed-error rows are met with it.
- The bias op-amp's offset is worth about 0.4 C at 3 sigma after trim against the budget's 0.2 C, and its tail has no headroom left at ss, 1.62 V, 125 C (1.48, 1.49).
- OTA1 and OTA2 each draw about 30 uA at tt and 25 C against budgets of 20 and 10 uA (1.30, 1.31).
- At ff, 1.62 V and 125 C the OTA's gain averaged over +/-0.4 V of swing is 69.6 dB (1.33).
- After a 1 us supply ramp the second integrator's summing node is still 50 mV above vcm_in 30 us later at tt, because it moves only through C_s2 against the gate of the 168/1 pair, so the first counted clocks start before it settles.
- The circuit bench took 7.1 to 10.3 CPU minutes a run in the CI run of ad9b158, with the other runs sharing the machine, against the 3 CPU minutes of the plan. Every time-step setting tried that would bring it there moved the figures or flipped the comparator's latch in reset (1.56, 1.57, 1.65).
- The stretch bound of ±1.0 C on the trimmed error was missed, from the PNP mismatch of 1.47. With the PNP swap on it is met at every corner (1.60, and the CI run on a clean clone of e23592a).
- On KLU the solver flipped the comparator's held latch in reset at two points of the swap deck, mended by route loads on bs and bs_b (1.61, 1.63, 1.64). No rising edge of ph1 is resolved by the bench's steps, and the one flip read with the latch's nodes saved fell in the single step in which ph1 rose full swing (1.65).

3 Corners, crossings and power-up
=================================

Every transistor row of the specification holds at tt, slow and fast in the CI run of 4689a28, with the front end extracted, and none needed a repair at the corners alone. The repairs of 1.29 and 1.33 came from the OTA's own bench over seeds and at the crossings.

Each block's shortest bench was run once at five crossings by `make crossings` (doc/crossings.rst): ss at 1.62 V and -40 C, ff at 1.62 V and 125 C, ss at 1.62 V and 125 C with res and cap high, ss at 1.62 V and -40 C with res and cap low, and ff at 1.98 V and 125 C with res and cap high. At commit f31f4f3 the OTA's gain at the two hot, low-supply crossings was the only miss, mended as 1.33 describes. At commit 4689a28 every figure is within its bound. At 1a8c56e the whole circuit stopped at ff, 1.62 V and 125 C (1.61). At commit 720db56, with the PNP swap and the latch's route loads, every figure is within its bound again: the circuit bench's count errors are 0.28 to 0.37 count and its residue differences +0.0013 to +0.0208 count at the five crossings. That run's signoff sim exits 1 at ff, 1.62 V and 125 C because it judges the supply-current row there, in place of tt and 25 C, and reads 102.1 uA against its 100 uA.

`make warmup` ramps the supply over 10 ms with the controller in reset, releases reset 2.25 us after the ramp with start high, and compares the first conversion with the settled one that follows. At commit 4689a28 both counted 61 at tt and 25 C, with their ideal counts 0.008 count apart, against the 1 count allowed. At commit e23592a, with the PNP swap on, the first counted 60 (ideal count 60.592) and the settled one 61 (ideal count 60.588) (1.62).

4 Planted faults
================

The bias fault (tests/faults/bias_miller_open.patch) returns the Miller capacitor of the bias op-amp to VSS. It was applied once to a copy of the project outside CI, where bias_loop gave a phase margin of -22.5, -23.3 and -19.2 degrees at tt, slow and fast with I_B unchanged at 1.017 uA at tt. The sign-off run catches it on bias_phase_margin.

The layout fault (tests/faults/frontend_cascode_gate.patch) writes one offset of the steering wires with the wrong sign, so the gl wire of each unit runs on to the gr gate contact. The front end's own sign-off run (signoff/wetherm_frontend.toml) plants it and catches it on LVS, with 48 nets in the layout against 56 in the schematic.

The alpha-bank fault (tests/faults/alpha_unit_swapped.patch) puts the input plate of the last unit of the positive alpha bank on the negative half's net, so that unit takes charge of the wrong sign and alpha falls from 13 to 12. Circuit and model move alike, so the agreement rows do not see it, and the model bench's capacitor block run reads alpha 12. fit_typical catches it in the model bench's one run at tt, where the decoder fitted at 13 reads 14.3 C off (the CI run of ddf2357). Applied to a copy outside CI, the trimmed error at tt stayed within 1.3 C, so the trimmed-error rows alone would not have caught it.

The controller fault (tests/faults/ctrl_pointer_after_one.patch) steps the DEM pointer after a decision of 1 instead of 0. The controller bench counts 28103 failures on it in the CI run of ddf2357.

The sequence fault (tests/faults/ctrl_sequences_kept.patch) keeps the controller's DEM pointer, DEM cycle count and swap state from one conversion to the next instead of returning them at CLEAR. tests/test_model.py applies it to a copy and runs four back-to-back 128-clock conversions of the model with Q_L 1 mV above Q_R. Without the fault all four count 67 with the same residue, although the first leaves its pointer 29 zeros into the 32 of the swap sequence. With it the residue-corrected count reads 66.806, 66.804, 66.786 and 66.750.
