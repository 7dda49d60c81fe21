=====================
wetherm design review
=====================

1 Findings
==========

The plan was reviewed before any circuit was designed, and a second reading of the plan and the specification added the cases of section 2. The table below gives each finding with its failing case, severity, fix and the test or run that covers it. A test marked pending is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R1
     - First-integrator settling reaches about 600 ns at the slow corner with a 30 uS OTA
     - high
     - Cu = 50 fF; OTA1 sized for at least 45 uS at ss, 1.62 V, 125 C (the OTA's first cut is sized to 47.8 uS there by its sizing script)
     - int1_settling at every corner; slow, int1 bench from initial conditions; a conversion's first ph2 settles close to the limit; int1 once at the crossing ss, 1.62 V, 125 C with res and cap high, 344 ns (doc/crossings.rst, commit 4689a28)
   * - R2
     - VBE sampled from Q_L cannot recover within ph2
     - high
     - VBE taken from Q_R at 7 I_B; alpha = 13
     - int1_settling, bs = 1 step at -40 C; slow, int1 bench from initial conditions; a conversion's first ph2 settles close to the limit
   * - R3
     - A straight C_ff makes the second-order loop unstable
     - high
     - C_ff cross-coupled, with a sign table for every path
     - function_typical and function_corners with the peaks of x1 and x2; met, worst 0.59 count over nine runs (the CI run on a clean clone of commit ddf2357)
   * - R4
     - The comparator fires while C_s2 disturbs x1
     - medium
     - Comparator on ph1c, C_s2 and input plates on ph1s (wetherm_phases makes both)
     - Change of v from the end of ph2 to 1 ns before ph1c, printed by the circuit bench as v_move_mv; at most 0.23 mV in three runs read again at tt and slow (design notes 1.32), where the reading at the 50% point of ph1c had given 13 to 36 mV of comparator kickback; agreement met, worst 1 count, and residue_agreement within 0.0086 count over nine runs (the CI run on a clean clone of commit ddf2357)
   * - R5
     - A DEM pointer stepped every clock aliases with the bitstream
     - medium
     - The pointer advances after each clock whose decision was 0 (rtl/wetherm_ctrl.sv)
     - tests/test_controller.py checks the pointer against random decisions in Icarus (passes); the controller bench around the model checks it at every change (logic_bench, 0 failures), and the model rows run on a 5 C grid (the CI run on a clean clone of commit ddf2357)
   * - R6
     - Time-averaged emitter voltages bias the ideal count by sampling kicks
     - medium
     - ideal_error_counts reads VBE_L and VBE_R 5 ns before each clock's right-plate edges (wetherm.measure.ideal_count), because the edges themselves dip the emitters (design notes 1.41)
     - tests/test_measure.py, a kick waveform of known shape within 0.05 count and an edge dip read before the edge (pass); function_typical met, 0.59 count at tt (the CI run on a clean clone of commit ddf2357)
   * - R7
     - Steering at the cascode drains moves charge between the branches
     - medium
     - Steering at the cascode gates; at most 8 fF on a node a DEM step can move
     - dem_ratio on the extracted front end, worst 0.082% at slow over 40 seeds (the CI run on a clean clone of commit ddf2357); the front end's own row prints the settled-current ratio, worst 0.031%
   * - R8
     - The 2-count agreement row is far looser than the accuracy it underwrites
     - high
     - Residue-corrected circuit-to-model difference held as a row of the project
     - residue_agreement at nine points, held to ±0.025 count; met, worst +0.0086 count at fast and -40 C (the CI run on a clean clone of commit ddf2357); the planted alpha-bank fault is caught by fit_typical, because it moves circuit and model alike
   * - R9
     - With still unselected capacitors the offset charge depends on bs
     - medium
     - Every right plate switches every clock; budget split into systematic and random terms
     - tests/test_model.py, Vos = 1 mV alone leaves -0.011 to +0.002 C after trim (passes); error_trimmed_high and _low met at every corner over 30 seeds, +1.39 and -1.20 C (the CI run on a clean clone of commit ddf2357)
   * - R10
     - The CPU budget left out faults and a 2-core machine
     - medium
     - Shorter runs; faults aimed at rows of few runs
     - Bench durations of every run recorded in doc/bench_durations.rst from the CI run on a clean clone of commit ddf2357; every fault aims at a row of one to three runs or at LVS; the circuit bench still takes 8 to 10 minutes a run (pending)

2 Cases of the second reading
=============================

The four cases below were found by reading the plan. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Fix
     - State
   * - S1
     - bias_start uses only a 1 us ramp, so PMOS gates lagging VDD can start the core while the start-up branch is dead; a 10 ms ramp may leave I_B at zero
     - bias_start also runs a 10 ms ramp at -40 C and at 125 C, timed from VDD reaching its final value, and reports the worst start_us
     - bias_start runs the 1 us ramp, the brown-out and 10 ms ramps at -40 and 125 C; met, worst 5.1 us at slow (the CI run on a clean clone of commit ddf2357)
   * - S2
     - The controller had no start input, and the life of done and count was undefined
     - A start input; count changes only when a conversion ends, and count and done hold until the next start
     - Built in rtl/wetherm_ctrl.sv; tests/test_controller.py and the controller bench around the model check that count and done hold until the next start (logic_bench, 0 failures, the CI run on a clean clone of commit ddf2357)
   * - S3
     - A first conversion after power-up could count while the bias is still starting, about 2 C of error at -40 C
     - int_rst stays high and the counter stopped for 32 clocks after rst_n rises (parameter WARMUP), and a start during that time waits
     - Built in rtl/wetherm_ctrl.sv; tests/test_controller.py, tests/test_cosim.py and the controller bench check the 32-clock hold (pass); `make warmup` gave 61 for both the first conversion after a 10 ms supply ramp and the settled one at commit 4689a28
   * - S4
     - The residue-corrected circuit-to-model difference, the only row tying model accuracy to the transistors, had no limit; a leakage of 0.5 count at 125 C would pass every row
     - At each corner the change of that difference from its 25 C value is held to 0.05 count (about 0.3 C), an error-budget term
     - Each run sees one temperature, so the row residue_agreement holds the difference itself to ±0.025 count, which keeps its change from 25 C within 0.05 count; met, largest change 0.015 count at fast (the CI run on a clean clone of commit ddf2357)

3 Review of the first cuts
==========================

The first cuts of the bias core and front end were read and their benches rerun with the bias core alone from supply ramps. The table below gives each finding with its fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - F1
     - The start-up latch took its state from a capacitor to VDD, so a 1 ms ramp left I_B at 0.5 nA and a brown-out never restarted it
     - high
     - A start-up with no stored state that compares a copy of the core current with an always-on pull-up and injects only while the core is off
     - bias_start with a 1 us ramp, 10 ms ramps at -40 and 125 C and a brown-out; met, worst 5.1 us at slow (the CI run on a clean clone of commit ddf2357); injection into the running core 0.17 ppm of I_B at tt and 28 ppm at fast, printed by bias_loop
   * - F2
     - The dem bench switched the start-up off with .ic, so two fast samples measured a dead core
     - high
     - The core comes up through its own start-up in the operating point, and I_B is printed beside the ratio
     - dem_ratio at every corner over 40 seeds; met on the extracted front end, worst 0.082% at slow (the CI run on a clean clone of commit ddf2357)
   * - F3
     - Trapezoidal ringing and a window starting inside a DEM state biased the charge integral
     - medium
     - Gear integration and windows on the DEM state edges
     - dem_ratio; halving the step at slow without mismatch moved the figure from 0.02674% to 0.02508%, 0.0017 points
   * - F4
     - Finite output impedance of the 7 I_B branch left 0.047% of systematic residue at slow
     - medium
     - Mirrors w = 4 um, l = 8 um with 0.45 V across them, w = 2 um cascodes
     - dem_ratio at slow; 0.082% worst over 40 seeds on the extracted front end (the CI run on a clean clone of commit ddf2357)
   * - F5
     - The comparator had never been simulated, and ph1c followed ph1 by 0.5 ns
     - medium
     - Comparator bench, comparator repaired for offset and hysteresis, ph1c 3 ns after ph1 from an RC delay
     - comparator_offset, worst 1.74 mV over 20 seeds at each corner (the CI run on a clean clone of commit ddf2357); phases bench ph1c delay 2.2 to 5.0 ns over the corners; the circuit bench's controller count agrees with bs read before each ph1 edge in all nine runs of that CI run and of the CI run of 4689a28, and differed by one once at fast and -40 C in the CI run of a22aa20 (listed as cosim_count_check)

4 Review of the sign-off at commit 29178ec
==========================================

A second machine of the same kind ran the CI job on a clean clone of commit 29178ec and the main job on a fresh clone. The table below gives each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - G1
     - With every core busy, two circuit runs took more than their 20-minute time-out, so the sign-off failed on a machine twice as slow
     - high
     - Every command bench's time-out at least three times its longest run in a CI run with all cores busy, the circuit bench's at 90 minutes against a longest run of 28.6 minutes in the CI run of 6d9f7ca. The circuit bench runs on KLU with the clock started after the supply ramp and stops where the comparator's latch moves in reset (design notes 1.56, 1.57), and the model, comparator, OTA, int1 and dem benches take less CPU (1.55, 1.58)
     - doc/bench_durations.rst from the CI run on a clean clone of 1a5f62f: 129.3 CPU minutes against 150, each circuit run 7.7 minutes at most against its 90-minute time-out
   * - G2
     - `make conversion` stopped at once on a fresh clone, because the front end's layout had not been built
     - high
     - `make conversion` and `make test` build the layout, the controller and the packages that they need (design notes 1.53)
     - `make conversion` as the first command in a fresh clone of commit 69c49ff with an empty HOME, which printed 21.75 C from the count of 60 in steps of 5.53 C and 25.04 C from the residue-corrected count of 60.5948
   * - G4
     - The main job printed 21.75 C for a conversion at 25 C, a 128-clock count in steps of about 5.5 C, without saying so
     - medium
     - The main job prints the plain count's temperature with the size of one count, and the residue-corrected reading beside it (design notes 1.54)
     - tests/test_conversion.py; `make conversion` in a fresh clone of commit 69c49ff, which printed 21.75 C from the count of 60 in steps of 5.53 C and 25.04 C from the residue-corrected count of 60.5948

5 Review of the plan's section 8 and of the sign-off at commit 1a8c56e
=====================================================================

The plan's section 8 was reviewed before the modes were built, and the CI job and the make targets of commit 1a8c56e were run again by a second reading. The table below gives the findings that the PNP swap and its repairs cover, with the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - B1
     - The DEM pointer and the swap state were not returned when a conversion starts, so a conversion that followed another started its sequences where the last one left them
     - high
     - At CLEAR the controller returns the DEM pointer, the DEM-cycle counter and the swap state to their first values (rtl/wetherm_ctrl.sv)
     - logic_bench checks the states at every CLEAR, with a conversion whose forced decisions leave the sequences unaligned (0 failures, the CI run on a clean clone of e23592a); tests/test_model.py runs four back-to-back model conversions, the first ending 29 zeros into the 32 of the swap sequence, and all four read the same, while the planted sequence fault (tests/faults/ctrl_sequences_kept.patch) makes them differ (passes); the circuit bench fails on a swap state out of sequence from the first clock (swap_errors, 0 at every point of the CI run on a clean clone of e23592a)
   * - B3
     - A mode changed between conversions, or in the middle of one, would be read with a trim made in another set of modes
     - medium
     - swap_en is latched at CLEAR and reported as count_swap beside the count; the decoder keeps one trim per set of modes in its trim file and refuses a code whose set has none (wetherm/trim.py)
     - logic_bench changes swap_en in the middle of a conversion, both ways, and checks that it takes effect at the next CLEAR and that count_swap reports it (0 failures, the CI run on a clean clone of d2a05f0); tests/test_trim.py decodes a code taken with the swap off against a trim taken with it on, through the function, which fails with a message that names both sets, and through the command line, which exits 2 with that message (passes in the same run)
   * - B5
     - A two-point trim carries the error of its two readings into every reading, 2.08 and -1.08 times at -40 C, and the error of its 85 C test temperature with them
     - medium
     - Each trim reading is the mean of 16 conversions of 4096 clocks (the datasheet's procedure); the model bench gives each trim reading that error and the 85 C point a 0.1 C error
     - error_two_point_high and error_two_point_low at ±0.5 C over 30 samples at every corner: +0.28 and -0.30 C at slow (the CI run on a clean clone of d2a05f0); tests/test_trim.py checks the trim's answer, the points in either order, and refusals of test temperatures less than 10 C apart, of a gain correction beyond 5% and of a reading outside the decoder's range (passes in the same run)
   * - G3
     - The accuracy rows read a residue-corrected 1024-clock count, which the product cannot read
     - medium
     - The model bench also prints the trimmed error of the plain 4096-clock count (plain_trimmed_max_c, plain_trimmed_min_c)
     - The model bench's plain 4096-clock count with the swap on, trimmed at 25 C, over 30 samples at each corner of the CI run on a clean clone of e23592a: tt -0.38 / +0.38 C; slow -0.58 / +0.41 C; fast -0.38 / +0.53 C (mean - 3 sigma of the lowest and mean + 3 sigma of the highest error)
   * - H3
     - `make warmup` stopped at once: its second run's .ic on KLU gave "KLU mode cannot create a new element"
     - medium
     - The second run leaves out the nets that a voltage source or a controller bridge sets (design notes 1.62)
     - `make warmup` at commit e23592a with the swap on: first conversion 60 (ideal count 60.592) against the settled 61 (ideal count 60.588), within one count
   * - H4
     - The decoder refused dies whose untrimmed reading ran past its range (3 of 100 samples of seed 7 at slow near 125 C), and its refusal named the fitted range, not the bounds it applied
     - high
     - The decoder's polynomial is fitted from -70 to 155 C at fifth degree, mu 0.3361 to 0.6529 (`make fit`, design notes 1.66), and a refusal names its bounds in mu and in C
     - tests/test_decode.py decodes mu at -60 and 145 C within 0.01 C and checks the refusal's bounds (passes in the CI run on a clean clone of d2a05f0); the model bench at 2846f3b over 100 samples of seed 7 at slow and fast decodes every die with the swap on and off, 13.6 C inside either bound at slow; in the CI run of d2a05f0 every one of the 90 samples decodes, with an untrimmed error of up to 12.9 C
   * - H5
     - At ff, 1.62 V and 125 C the solver flipped the comparator's latch in reset and the whole circuit stopped
     - high
     - Wire loads on bs (15 fF, its route to the selection gates) and on both latch outputs (design notes 1.61), and 15 fF more on bs_b after the same stop at tt and -40 C (1.63, 1.64); project rows function_fast_low_supply and residue_agreement_fast_low_supply at ff, 1.62 V, 125 C with the fast corner's passives
     - The CI run on a clean clone of e23592a: the nine points hold their figures (count errors at most 0.65 count, residue differences at most 0.0099 count), and function_fast_low_supply reads 0.45 count with residue_agreement_fast_low_supply +0.0105 count (the CI run of 720db56 gave the same figures); `make crossings` at commit 720db56 ran through with every figure within its bound, ff, 1.62 V, 125 C with typical passives reading 0.37 count and +0.0110 count (doc/crossings.rst)
