# wetherm

wetherm is a BJT temperature sensor IP for SKY130 microcontrollers. It reads die temperature from -40 to 125 C after a one-point trim at 25 C, or a two-point trim at 25 and 85 C. Two substrate PNPs (pnp_05v5) are biased at I_B and 7·I_B by eight equal PMOS cascode sources that rotate between the branches (dynamic element matching), and the two PNPs exchange roles over the DEM cycles (the PNP swap). A fully differential second-order switched-capacitor modulator balances α·ΔVBE against VBE, both taken from the emitter at 7·I_B. The mean of its bitstream is

    mu = alpha·dVBE / (VBE + alpha·dVBE)

and Python turns a count or a bitstream into μ and temperature through a polynomial fit.

## 1 Block diagram

```
            pbias, pcas                  vbe_l, vbe_r
 +--------+ ----------> +-------------+ ------------> +-----------------------+
 |  bias  |             |  front end  |               |  modulator            |
 |  core  | iota1,iota2 |  8 sources, |               |  sampling banks,      |
 |        | ------------+-  PNP pair  |  ------------>|  OTA1, OTA2, C_ff,    |--> bs
 +--------+             +-------------+  dem[7:0]     |  StrongARM comparator |
                                 ^         swap       +-----------------------+
                                 |           |              ^ ph1 ph1c ph1s ph2 ph2d
 CLK --> phases --> ph1 --> controller (rtl/wetherm_ctrl.sv) |
               swap_en -->    int_rst, dem, swap, count, count_swap, done, busy
```

The sensor's modes are controller inputs, latched when a conversion starts and reported beside the count, because a trim holds for one set of modes only. The table below lists them.

| Mode | Input | Product setting | Effect |
|---|---|---|---|
| PNP swap | swap_en | on | Q_L and Q_R exchange roles over the DEM cycles in the sequence 0, 1, 1, 0, with the DEM lines one-cold in swap state 1, so the mismatch of Q_L against Q_R cancels to first order |

The decoder keeps one trim for each set of modes in a trim file and refuses a code whose modes have no trim. Each trim reading is the mean of 16 conversions of 4096 clocks, given as the summed count over 65536 clocks, because the two-point trim carries its readings' error into every reading (design review B5). The trims are listed below.

| Trim | Test temperatures | Corrects | Refused |
|---|---|---|---|
| One-point | 25 C | offset, T = T1 + (T_fit − R1) | a reading outside the decoder's range |
| Two-point | 25 and 85 C | offset and gain, T = T1 + g·(T_fit − R1), g = (T2 − T1)/(R2 − R1) | test temperatures less than 10 C apart, a gain correction beyond ±5%, a reading outside the decoder's range |

## 2 Results

The figures below come from `.ci/run` on a clean clone of commit d2a05f0 on 2026-12-24, with an empty HOME and nothing else running on the machine. That run ended in SIGNOFF OPEN, with OTA1's offset, a project row that three recorded attempts show out of reach (doc/records), as its only failing item. It took 29 minutes of wall time and 152.7 CPU minutes on 8 cores, against the plan's 150 (section 3 and signoff/pending). The circuit bench's figures are the same as in the CI run of 720db56, and the model's moved with the decoder's wider fit. The front end is simulated from its extracted layout (capacitance only) in every bench, the other blocks are schematics with estimated wire loads, and the accuracy rows come from the real-number model fed by block simulations at each corner and sample. The PNP swap is on in the circuit bench and the model. The datasheet (doc/datasheet.rst) gives every row with its view.

| Row | Limit | Figure | Where |
|---|---|---|---|
| dem_ratio | at most 0.1 % | 0.082 % | slow, extracted front end, worst of 40 seeds at each corner, the worse of the one-hot and one-cold patterns |
| swap_settling (project row) | at most 490 ns | 175 ns | slow, the emitter that falls to I_B at a swap, 40 seeds at each corner |
| bias_phase_margin | at least 55 deg | 67.3 deg | fast |
| bias_startup | at most 20 us | 5.1 us | slow |
| int1_settling | at most 400 ns | 346 ns | slow, int1 bench from initial conditions; a conversion's first ph2 settles close to the limit |
| function_typical | at most 2 counts | 0.59 counts | tt, 25 C |
| function_corners | at most 2 counts | 0.65 counts | tt, 125 C, worst of nine |
| agreement | at most 2 counts | 1 count | tt and slow, worst of nine |
| supply_current | at most 100 uA | 77.9 uA | tt, 25 C |
| error_trimmed_high | within ±2.5 C, mean ± 3 sigma | +0.43 C | 30 seeds at each corner, model, swap on |
| error_trimmed_low | within ±2.5 C, mean ± 3 sigma | -0.53 C | 30 seeds at each corner, model, swap on |
| error_trimmed_high and _low, stretch | within ±1.0 C | +0.43 C, -0.53 C | met with the swap on |
| error_two_point_high and _low (project rows) | within ±0.5 C, mean ± 3 sigma | +0.28 C, -0.30 C | slow, 30 seeds at each corner, model, swap on, trim at 25 and 85 C with reading and test-temperature errors |
| error_untrimmed (stretch, printed) | none | 12.9 C | worst of 90 samples, model |
| resolution (stretch) | at most 0.1 C | 0.065 C | slow, model, noise estimated from .noise |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | controller bench around the model in Icarus |
| flow_violations | 0 | 0 | controller through the stock OpenROAD flow on sky130_fd_sc_hd |
| flow slow setup and hold slack | at least 0 ns | 47.8 ns, 0.77 ns | 5% derate; swap must settle within 50 ns of ph1 |
| flow fast setup and hold slack | at least 0 ns | 49.1 ns, 0.21 ns | 5% derate |
| comparator_offset (project row) | at most 10 mV | 1.73 mV | worst of 20 seeds at each corner |
| ota_gain (project row) | at least 70 dB | 74.9 dB | slow |
| ota1_offset (project row) | within ±1.5 mV, mean ± 3 sigma | -7.1 mV | slow, 20 seeds at each corner; out of reach after three recorded attempts |
| residue_agreement (project row) | within ±0.025 count | +0.0099 count | worst of nine |
| function_fast_low_supply, residue_agreement_fast_low_supply (project rows) | at most 2 counts, within ±0.025 count | 0.45 counts, +0.0105 count | ff, 1.62 V, 125 C with the fast corner's passives |
| fit_typical (project row) | at most 0.1 C | 0.0024 C | tt, model without mismatch |

The model bench prints, beside the locked rows, the same errors with the swap off, the trimmed error of the plain 4096-clock count that the product gives, and the error after the two-point trim, over the same 30 samples. The two-point trim takes readings at 25 and 85 C, each the mean of 16 readings given the resolution bound of 0.1 C rms as a seeded error (0.025 C rms), with the die 0.1 C above the 85 C that the tester records. The same seeds serve every corner, and those errors set most of the two-point figure. The one-point columns take their 25 C reading without such an error. The table below gives mean - 3 sigma of the lowest and mean + 3 sigma of the highest trimmed error at each corner, and the largest untrimmed error of any sample.

| Corner | Trimmed, swap on | Trimmed, swap off | Plain 4096-clock count, swap on | Two-point, swap on | Untrimmed, swap on / off |
|---|---|---|---|---|---|
| tt | -0.28 / +0.20 C | -1.10 / +1.16 C | -0.38 / +0.38 C | -0.30 / +0.28 C | 10.2 / 10.0 C |
| slow | -0.53 / +0.27 C | -1.20 / +1.05 C | -0.58 / +0.41 C | -0.30 / +0.28 C | 12.9 / 12.9 C |
| fast | -0.23 / +0.43 C | -1.16 / +1.39 C | -0.38 / +0.53 C | -0.30 / +0.28 C | 8.5 / 8.8 C |

The circuit bench gave the following counts in that run, with the model's count beside each and the difference of the two after the first integrator's final residue is added to each.

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt, circuit / model (difference) | 49 / 49 (+0.0089) | 60 / 61 (+0.0068) | 79 / 79 (+0.0042) |
| slow, circuit / model (difference) | 49 / 49 (+0.0088) | 60 / 61 (+0.0039) | 78 / 78 (+0.0013) |
| fast, circuit / model (difference) | 49 / 49 (+0.0099) | 61 / 61 (+0.0077) | 78 / 78 (+0.0081) |

The front end's own configuration, in the same run, ended in SIGNOFF PASS: DRC clean in Magic and KLayout, LVS matched, 3344 um2, and a settled-current ratio within 0.031 % of 7 over 20 seeds at each corner. All four planted faults of the sign-off are caught: the bias fault by bias_phase_margin, the alpha-bank fault by fit_typical, the controller fault (tests/faults/ctrl_pointer_after_one.patch) by logic_bench, and the layout fault by LVS in the front end's own configuration. tests/test_model.py plants a fifth, tests/faults/ctrl_sequences_kept.patch, which keeps the sequences from one conversion to the next, and sees back-to-back conversions differ. The duration of every bench run is in doc/bench_durations.rst.

Outside CI, at commit e23592a, `make warmup` gave 60 for the first conversion after a 10 ms supply ramp (ideal count 60.592) and 61 for the settled conversion that follows it (ideal count 60.588), within the one count allowed, with the swap on and no pointer or swap error. `make crossings` at commit 720db56 ran through with every figure within its bound (doc/crossings.rst): at the five crossings the circuit bench's count errors are 0.28 to 0.37 count and its residue differences +0.0013 to +0.0208 count, and ff, 1.62 V, 125 C, the crossing that once stopped the whole circuit, reads 0.37 count and +0.0110 count with typical passives. It is held in CI by the two project rows above, with the fast corner's passives.

## 3 State

Every row and part of the specification is built: the transistor blocks at every corner with the front end drawn and extracted, the real-number model and its bench, the controller with its bench, reset test and OpenROAD flow, the decoder fitted to the front end, and the datasheet (doc/datasheet.rst). The table below gives the state of each block.

| Block | File | State |
|---|---|---|
| Bias core | circuits/wetherm_bias.sp | Working. Start-up with no stored state, met from 1 us and 10 ms ramps and after a brown-out. sizing/size_bias.py finds its op-amp offset above the error budget's line and its tail without headroom when hot at low supply. |
| Front end | circuits/wetherm_frontend.sp, layout/wetherm_frontend.py | Drawn by its gdstk script in common centroid, clean in Magic and KLayout DRC, matched by LVS, and simulated extracted (capacitance only) in every bench. Its own configuration, signoff/wetherm_frontend.toml, holds the settled-current ratio to 0.1%. |
| OTA | circuits/wetherm_ota.sp | Working, with its own bench (benches/ota.sp) for gain, offset and gm. The input offset misses the error budget after three attempts. |
| Comparator | circuits/wetherm_comparator.sp | Working, with its own bench (offset, delay, kickback), offset over 20 seeds at every corner. Its latch outputs carry estimated route loads, without which the solver flipped the held latch at two points (doc/design_notes.rst 1.61, 1.63). |
| Phases | circuits/wetherm_phases.sp | Working, with ph1c 3 ns after ph1 at tt and positive gaps at every corner and crossing. |
| Modulator | circuits/wetherm_modulator.sp | Working. alpha = 13 units of 50 fF, loop proven alone (benches/loop.sp) and in the whole circuit. In swap state 1 kit multiplexers exchange the alpha bank's levels and the VBE bank takes VBE_L. |
| Analog top | circuits/wetherm_analog.sp | Wiring of the blocks above, with sel tied to bs and the swap line to the modulator. |
| Controller | rtl/wetherm_ctrl.sv | Working in the whole circuit through d_cosim, with the PNP swap (swap_en latched when a conversion starts, the sequences returned there), with a self-checking bench around the model and a reset test (rtl/wetherm_ctrl_tb.sv, rtl/wetherm_ctrl_reset_tb.sv, benches/logic.py), and routed by the stock OpenROAD flow (flow/, benches/flow.py). |
| Model | model/ | Real-number model (model/wetherm_model.sv) fed by block runs at the corner and sample (model/blocks.py, model/decks/), with the emitters of all sixteen DEM patterns from one front-end run, its bench (benches/model.py) with the swap on and off, and tests that include back-to-back conversions from an unaligned state. |
| Decoder | wetherm/ | Count or bitstream to μ and temperature, one- and two-point trims kept per set of modes (wetherm/trim.py), with tests. Its fifth-degree polynomial is fitted to the bias core and extracted front end at tt from -70 to 155 C by `make fit`, so that every die of the untrimmed spread decodes, and a refusal names its bounds. |
| Sizing | sizing/ | gm/ID tables and a sizing script for every block, each checked against its netlist. |

The drawn front end is shown below (doc/wetherm_frontend.png, made by scripts/plot_frontend.py).

![Drawn front end](doc/wetherm_frontend.png)

The following do not meet a target of the plan, and each stands in signoff/pending:

- OTA1's input offset, as mean ± 3 sigma, reaches four to five times the error budget's 1.5 mV. pfet_01v8_lvt's threshold mismatch would need about 950 um2 per input device to meet it. The trim takes the offset, and the trimmed-error rows are met with it.
- The bias op-amp's offset is worth about 0.4 C at 3 sigma after trim, against the error budget's 0.2 C, and its tail has no headroom left at ss, 1.62 V, 125 C.
- Each OTA draws about 30 uA at tt and 25 C, against budgets of 20 and 10 uA, and every bias follows the PTAT I_B. The specification's limit at tt and 25 C is met.
- At ff, 1.62 V and 125 C the OTA's gain averaged over a swing of ±0.4 V is 69.6 dB.
- The circuit bench took 6.2 to 8.6 CPU minutes a run in the CI run of 720db56, 7.1 to 10.3 in that of ad9b158 and 7.1 to 9.0 in that of d2a05f0, against the plan's 3. Five CI runs of the same simulations on this machine, with nothing else running, took 141.1 (720db56), 133.2 (47cf1da), 155.3 (d9fb18f), 158.6 (ad9b158) and 164.9 (669732a) CPU minutes against the plan's 150, with every row's figure the same, so the host's speed moves the total by more than the margin. The CI run of d2a05f0, with the two-point trim and the wider decoder fit, took 152.7, and those of 123b871 and 113f0c4, later commits with every row's figure the same, took 161.4 and 193.1 (doc/bench_durations.rst, from the run of 113f0c4, whose ten circuit runs took 9.9 to 13.4 CPU minutes each). It runs on KLU with the clock started after the supply ramp (doc/design_notes.rst 1.57). Every setting tried that cuts the time points by a third or more, on the Gear method, damped the comparator's regeneration and left decisions to the solver's rounding (1.56, 1.57). Trapezoidal integration took less than half the time, but it rang on the switched nodes or, damped, took d_cosim back in time at edges of ph1. A looser truncation tolerance (xtrtol 10) took about a fifth off a run but flipped the latch at two of the nine points, and a start from a full-supply operating point flipped it at the same points (1.65). Its time-out is 90 minutes.
- The comparator's NAND latch is left with both outputs high wherever the comparator ends an evaluation undecided, which the simulation gives at exactly balanced inputs (in the warm-up and at the first clock of a conversion) and, on the Gear method, at long time steps. The latch then settles by the solver's rounding when reset lifts both inputs. The circuit bench stops wherever bs moves while the comparator is in reset, and no run of the CI run of 1a5f62f did so. On KLU the solver also flipped the held latch in reset at ff, 1.62 V, 125 C and at tt, -40 C, and route loads on bs and bs_b hold every CI point (doc/design_notes.rst 1.61, 1.63, 1.64). The bench takes every rising edge of ph1 in a single time step of 0.3 to 1.5 ns, and the one flip read with the latch's nodes saved, at a longer step, fell in such a step (1.65).
- The loop and int1 benches start the OTA common-mode feedback from initial conditions, and the second integrator's summing node settles slowly after power-up.

The stretch bound of ±1.0 C on the trimmed error, missed before from the mismatch of Q_L against Q_R (doc/design_notes.rst 1.47), is met at every corner with the PNP swap on (doc/design_notes.rst 1.60). The design notes (doc/design_notes.rst) give each design failure with its cause and fix.

## 4 Commands

On a fresh machine with the kit and tools installed, the main job, one 128-clock conversion of the whole circuit at tt, 1.8 V and 25 C with the model beside it, that prints count, μ and temperature, is

    make conversion

As the first command in a fresh clone it builds the layout and installs the Python packages that it needs. It ran in a fresh clone of commit 499ddc0 with an empty HOME and printed the following. A 128-clock count moves in steps of about 5.5 C, so the plain count reads a few degrees off. The circuit bench also reads the first integrator's final residue, which the product cannot read, and the count plus that residue gives the reading that the charge balance sets.

```
count       = 60 of 128
mu          = 0.468750
temperature = 21.75 C from the count, in steps of 5.53 C a count
residue     = +0.5950 count, the first integrator's final state
corrected   = 60.5950 of 128, 25.04 C
model       = 61 of 128, corrected 60.5882
expected    = 60.5881 of 128 at 25 C by the decoder's fit
```

A count or a bitstream file is decoded by

    python3 -m wetherm --count 60 --clocks 128
    python3 -m wetherm tests/cases/stream_25c.txt

A trim is made from readings at known temperatures (summed counts of 16 conversions, or bitstream files) and applied to codes of the same modes by

    python3 -m wetherm --write-trim trim.txt --point 25 COUNT/65536 --point 85 COUNT/65536 --modes swap=on
    python3 -m wetherm --count COUNT --clocks 4096 --trim trim.txt --modes swap=on

with one --point for a one-point trim.

The tests, pytest and the two sign-off runs, are

    make test

which also builds the controller, the layout and the Python packages that they need.

Other targets, all outside CI:

| Target | What it does |
|---|---|
| `make fit` | Runs the model bench at tt without mismatch with its front-end sweep widened to -70 to 155 C, and fits the decoder to it (wetherm/coefficients.py, tests/cases/model_pair_tt.txt). In a fresh clone of 499ddc0 it gave the committed coefficients again |
| `make sizing` | Runs every sizing script against its netlist; it fails today on the two bias findings above |
| `make logic`, `make flow` | The controller benches in Icarus, and the controller through the OpenROAD flow (about 2 minutes) |
| `make crossings` | Each block's shortest bench at the crossings, tabled in doc/crossings.rst (about 30 minutes on 4 cores) |
| `make warmup` | A first conversion from a 10 ms supply ramp against the settled one (about 20 minutes) |
| `make picture` | doc/wetherm_frontend.png from the layout that `make layout` builds |

After `make test`, `make datasheet RUN="..."` redraws the datasheet's curves (doc/datasheet_error.png, doc/datasheet_startup.png) and its row table (doc/datasheet_rows.rst) from the sign-off runs in build/signoff, with RUN naming the run.

## 5 Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/wetherm.toml` judges every row of the specification, the project's own rows and three planted faults, and `signoff run signoff/wetherm_frontend.toml` judges the drawn front end alone (DRC, LVS, extraction, its ratio row and the planted layout fault). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. CI (.ci/run) installs the Python packages, builds the gm/ID tables, the controller and the front-end layout, runs `make test`, prints the CPU minutes of the whole job, which the plan holds within 150, and prints signoff/pending. doc/bench_durations.rst gives each bench's runs, wall time, CPU time where the bench prints it, and time-out.

## 6 Tools and packages

ngspice 45, Icarus Verilog with ngspice's d_cosim, the SKY130 kit under $PDK_ROOT, OpenROAD-flow-scripts at $FLOW_HOME with Yosys and OpenROAD, Python 3 with numpy, scipy, pytest and gdstk, matplotlib for the datasheet's curves, KLayout (for the picture), Magic and Netgen (through signoff), and signoff.
