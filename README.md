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

The figures below come from `.ci/run` on a clean clone of commit ef1b7dd on 2026-12-22, with an empty HOME. That run ended in SIGNOFF OPEN and took 18 minutes of wall time and 101 CPU minutes on 8 cores. Every figure is from the schematic with estimated wire loads, because no block is drawn yet.

| Row | Limit | Figure | Where |
|---|---|---|---|
| dem_ratio | at most 0.1 % | 0.066 % | slow, worst of 40 seeds at each corner |
| bias_phase_margin | at least 55 deg | 67.4 deg | fast |
| bias_startup | at most 20 us | 5.0 us | slow |
| int1_settling | at most 400 ns | 347 ns | slow |
| function_typical | at most 2 counts | 0.53 counts | tt, 25 C |
| function_corners | at most 2 counts | 1.58 counts | fast, 125 C, worst of nine |
| supply_current | at most 100 uA | 77.4 uA | tt, 25 C |
| comparator_offset (project row) | at most 10 mV | 1.40 mV | tt, worst of 20 seeds |
| agreement | at most 2 counts | not measured | needs the model |
| error_trimmed_high and _low | within ±2.5 C | not measured | needs the model |
| logic_bench, logic_reset | 0 | not measured | controller bench not built |
| flow rows | 0 violations, slack at least 0 | not measured | flow not built |

The circuit bench gave the following counts in that run. The ideal count is the charge balance of the samples that the modulator actually took, read at the instants that the right plates open.

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt, count (error) | 49 (0.70) | 61 (0.53) | 79 (0.14) |
| slow, count (error) | 49 (0.003) | 61 (0.19) | 78 (0.86) |
| fast, count (error) | 49 (0.92) | 61 (0.76) | 78 (1.58) |

The planted bias fault (tests/faults/bias_miller_open.patch) is caught by bias_phase_margin in that run. Applied once to a copy outside CI, it gave -22.5, -23.3 and -19.2 degrees at tt, slow and fast. The duration of every bench run is in doc/bench_durations.rst.

## 3 State

The design is at its first milestone, with every block in place at typical and its transistor rows measured at every corner. The table below gives the state of each block.

| Block | File | State |
|---|---|---|
| Bias core | circuits/wetherm_bias.sp | Working. Start-up with no stored state, met from 1 us and 10 ms ramps and after a brown-out. No sizing script. |
| Front end | circuits/wetherm_frontend.sp | Working on the schematic. dem_ratio is met there, but the specification judges it on the extracted front end, which is not drawn yet. |
| OTA | circuits/wetherm_ota.sp | Working. DC gain 71.4 to 74.2 dB from scratch decks only, and no OTA bench or offset run in the project. |
| Comparator | circuits/wetherm_comparator.sp | Working, with its own bench (offset, delay, kickback). |
| Phases | circuits/wetherm_phases.sp | Working, with ph1c 3 ns after ph1 at tt and positive gaps at every corner. |
| Modulator | circuits/wetherm_modulator.sp | Working. alpha = 13 units of 50 fF, loop proven alone (benches/loop.sp) and in the whole circuit. |
| Analog top | circuits/wetherm_analog.sp | Wiring of the blocks above, with sel tied to bs. |
| Controller | rtl/wetherm_ctrl.sv | Working in the whole circuit through d_cosim. Its self-checking bench, reset test and flow are not built. |
| Decoder | wetherm/ | Count or bitstream to μ and temperature, with tests. Its fit is still from an ideal bias. |
| Model | model/ | Not built. |

The following do not work yet or are outside the limits of the plan:

- The supply current rises with temperature, from 58 uA at -40 C to 104 uA at 125 C at tt, and to 124 uA at fast and 125 C. The limit applies at tt and 25 C only, where it is met, but the 54 uA budget of the plan is exceeded.
- The comparator input v moves by 13 to 36 mV between the end of ph2 and the decision, where the plan has it undisturbed.
- The circuit bench took 7 to 10 minutes a run in that CI run, against the plan's 3 minutes.
- The loop and int1 benches start the OTA common-mode feedback from initial conditions.

Every open row and part is listed in signoff/pending, which CI prints.

## 4 Commands

On a fresh machine with the kit and tools installed, the main job, one 128-clock conversion of the whole circuit at tt, 1.8 V and 25 C that prints count, μ and temperature, is

    make conversion

It runs for about 9 minutes and also prints the count that the decoder's fit expects at 25 C. A count or a bitstream file is decoded by

    python3 -m wetherm --count 60 --clocks 128
    python3 -m wetherm tests/cases/stream_25c.txt

The tests, pytest and the sign-off run, are

    make test

## 5 Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/wetherm.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. CI (.ci/run) installs the Python packages, builds the gm/ID tables and the controller, runs `make test` and prints signoff/pending.

## 6 Tools and packages

ngspice 45, Icarus Verilog with ngspice's d_cosim, the SKY130 kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest, and signoff.
