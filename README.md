# wetherm

wetherm is a BJT temperature sensor IP for SKY130 microcontrollers. It reads die temperature from -40 to 125 C after a one-point trim at 25 C. Two substrate PNPs (pnp_05v5) are biased at I_B and 7·I_B by eight equal PMOS cascode sources that rotate between the branches (dynamic element matching), and a fully differential second-order switched-capacitor modulator balances α·ΔVBE against VBE. The mean of its bitstream is

    mu = alpha·dVBE / (VBE + alpha·dVBE)

and Python turns a count or a bitstream into μ and temperature through a polynomial fit.

## 1 Block diagram

```
            pbias, pcas                  vbe_l, vbe_r
 +--------+ ----------> +-------------+ ------------> +-----------------------+
 |  bias  |             |  front end  |               |  modulator            |
 |  core  | iota1,iota2 |  8 sources, |               |  sampling banks,      |
 |        | ------------+-  PNP pair  |  ------------>|  OTA1, OTA2, C_ff,    |--> bs
 +--------+             +-------------+    dem[7:0]   |  StrongARM comparator |
                                 ^           ^        +-----------------------+
                                 |           |              ^ ph1 ph1c ph1s ph2 ph2d
 CLK --> phases --> ph1 --> controller (rtl/wetherm_ctrl.sv) |
                              int_rst, dem, count, done, busy
```

## 2 Results

The figures below come from `.ci/run` on a clean clone of commit 4689a28 on 2026-12-23, with an empty HOME. That run ended in SIGNOFF OPEN and took 24 minutes of wall time and 106 CPU minutes on 8 cores, while the crossing runs and the warm-up bench shared the machine. The front end is simulated from its extracted layout (capacitance only) in every bench; the other blocks are schematics with estimated wire loads.

| Row | Limit | Figure | Where |
|---|---|---|---|
| dem_ratio | at most 0.1 % | 0.082 % | slow, extracted front end, worst of 40 seeds at each corner |
| bias_phase_margin | at least 55 deg | 67.3 deg | fast |
| bias_startup | at most 20 us | 5.1 us | slow |
| int1_settling | at most 400 ns | 348 ns | slow |
| function_typical | at most 2 counts | 1.59 counts | tt, 25 C |
| function_corners | at most 2 counts | 1.59 counts | tt, 25 C, worst of nine |
| supply_current | at most 100 uA | 77.9 uA | tt, 25 C |
| comparator_offset (project row) | at most 10 mV | 1.74 mV | fast, worst of 20 seeds at each corner |
| ota_gain (project row) | at least 70 dB | 74.9 dB | slow |
| ota1_offset (project row) | within ±1.5 mV, mean ± 3 sigma | -7.1 mV | slow, 20 seeds at each corner; unmet after three attempts |
| agreement | at most 2 counts | not measured | needs the model |
| error_trimmed_high and _low | within ±2.5 C | not measured | needs the model |
| logic_bench, logic_reset | 0 | not measured | controller bench not built |
| flow rows | 0 violations, slack at least 0 | not measured | flow not built |

The front end's own configuration, in the same run, ended in SIGNOFF PASS: DRC clean in Magic and KLayout, LVS matched, 3344 um2, 407 fF of extracted wiring capacitance, and a settled-current ratio within 0.031 % of 7 over 20 seeds at each corner.

The circuit bench gave the following counts in that run. The ideal count is the charge balance of the samples that the modulator actually took, read at the instants that the right plates open.

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt, count (error) | 49 (0.80) | 60 (1.59) | 78 (1.15) |
| slow, count (error) | 49 (0.05) | 60 (1.26) | 78 (0.88) |
| fast, count (error) | 49 (0.99) | 61 (0.79) | 78 (1.58) |

The planted bias fault (tests/faults/bias_miller_open.patch) is caught by bias_phase_margin, and the planted layout fault (tests/faults/frontend_cascode_gate.patch) by LVS, in that run. The duration of every bench run is in doc/bench_durations.rst.

Outside CI, at the same commit, `make warmup` gave 61 for the first conversion after a 10 ms supply ramp and 61 for the settled conversion that follows it (ideal counts 0.008 count apart), and `make crossings` ran each block's shortest bench at five crossings (doc/crossings.rst).

## 3 State

The design is at its second milestone: every transistor row is measured at every corner, the front end is drawn and simulated from its extracted layout, and the blocks have been run at the crossings of process, supply, temperature and passives (doc/crossings.rst). The table below gives the state of each block.

| Block | File | State |
|---|---|---|
| Bias core | circuits/wetherm_bias.sp | Working. Start-up with no stored state, met from 1 us and 10 ms ramps and after a brown-out. No sizing script. |
| Front end | circuits/wetherm_frontend.sp, layout/wetherm_frontend.py | Drawn by its gdstk script in common centroid, clean in Magic and KLayout DRC, matched by LVS, and simulated extracted (capacitance only) in every bench. Its own configuration, signoff/wetherm_frontend.toml, holds the settled-current ratio to 0.1%. |
| OTA | circuits/wetherm_ota.sp | Working, with its own bench (benches/ota.sp) for gain, offset and gm. The input offset misses the error budget after three attempts. |
| Comparator | circuits/wetherm_comparator.sp | Working, with its own bench (offset, delay, kickback), offset over 20 seeds at every corner. |
| Phases | circuits/wetherm_phases.sp | Working, with ph1c 3 ns after ph1 at tt and positive gaps at every corner and crossing. |
| Modulator | circuits/wetherm_modulator.sp | Working. alpha = 13 units of 50 fF, loop proven alone (benches/loop.sp) and in the whole circuit. |
| Analog top | circuits/wetherm_analog.sp | Wiring of the blocks above, with sel tied to bs. |
| Controller | rtl/wetherm_ctrl.sv | Working in the whole circuit through d_cosim. Its self-checking bench, reset test and flow are not built. |
| Decoder | wetherm/ | Count or bitstream to μ and temperature, with tests. Its fit is still from an ideal bias. |
| Model | model/ | Not built. |

The drawn front end is shown below (doc/wetherm_frontend.png, made by scripts/plot_frontend.py).

![Drawn front end](doc/wetherm_frontend.png)

The following do not work yet or are outside the limits of the plan:

- OTA1's input offset, as mean ± 3 sigma, reaches four to five times the error budget's 1.5 mV. pfet_01v8_lvt's threshold mismatch would need about 950 um2 per input device to meet it.
- Each OTA draws about 30 uA at tt and 25 C, against budgets of 20 and 10 uA, and every bias follows the PTAT I_B. The specification's limit at tt and 25 C is met.
- At ff, 1.62 V and 125 C the OTA's gain averaged over a swing of ±0.4 V is 69.6 dB.
- The circuit bench took 10 to 14 minutes a run in the CI run of 4689a28, with other runs sharing the machine, against the plan's 3 minutes.
- The loop and int1 benches start the OTA common-mode feedback from initial conditions.

Every open row and part is listed in signoff/pending, which CI prints. The design notes (doc/design_notes.rst) give each design failure with its cause and fix.

## 4 Commands

On a fresh machine with the kit and tools installed, the main job, one 128-clock conversion of the whole circuit at tt, 1.8 V and 25 C that prints count, μ and temperature, is

    make conversion

It runs for about 9 minutes and also prints the count that the decoder's fit expects at 25 C. A count or a bitstream file is decoded by

    python3 -m wetherm --count 60 --clocks 128
    python3 -m wetherm tests/cases/stream_25c.txt

The tests, pytest and the two sign-off runs, are

    make test

Outside CI, `make crossings` runs each block's shortest bench at the crossings and writes doc/crossings.rst (about 30 minutes on 4 cores), `make warmup` runs a first conversion from a 10 ms supply ramp against the settled one (about 20 minutes), and `make picture` draws doc/wetherm_frontend.png from the layout that `make layout` builds.

## 5 Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/wetherm.toml` judges every row of the specification, and `signoff run signoff/wetherm_frontend.toml` judges the drawn front end alone (DRC, LVS, extraction, its ratio row and the planted layout fault). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. CI (.ci/run) installs the Python packages, builds the gm/ID tables, the controller and the front-end layout, runs `make test` and prints signoff/pending.

## 6 Tools and packages

ngspice 45, Icarus Verilog with ngspice's d_cosim, the SKY130 kit under $PDK_ROOT, Python 3 with numpy, scipy, pytest and gdstk, KLayout (for the picture), Magic and Netgen (through signoff), and signoff.
