# ---------------------------------------------------------------------------
# size_comparator.py    StrongARM comparator offset, gain and delay
# ---------------------------------------------------------------------------
"""Operating points of the wetherm_comparator devices at their drawn sizes.

    python3 sizing/size_comparator.py [--netlist circuits/wetherm_comparator.sp]

The tail is in triode at the start of evaluation, where the gm/ID tables
do not reach, so one ngspice operating point of the tail and input pair
per process gives the pair current. Everything else is read from the
tables at that current. The input-referred offset adds the pair's
threshold mismatch to the latch's, divided by the preamplifier gain
(gm/ID of the pair times the latch NMOS threshold, the drop of dp and dn
before the latch conducts). The delay is the integration of dp and xp
followed by regeneration from a 1 mV input.

The estimates are deliberately coarse. The latch term divides the PMOS
mismatch by the first phase's gain alone, so it is an upper bound. The
delay leaves out the clock edge and the latch gates, and the switching
current leaves out leakage. Against the comparator bench (largest of 20
samples at each corner, sigma of the offset) they compare as follows.

    corner   offset sigma mV     delay ns         current uA
             bench   script      bench   script   bench   script
    tt       0.89    1.83        2.20    0.93     0.18    0.10
    slow     0.85    1.50        3.91    1.66     0.15    0.09
    fast     1.01    2.44        1.70    0.68     0.62    0.12

The delay checks keep a factor of eight over the bench, and leakage sets
the current at the fast corner.
"""
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import gmid
from wetherm.spice import SpiceError, simulate
from netlist import read_subckt

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "wetherm_comparator.sp"

# kit cells use hvt PMOS, which the stock tables leave out
gmid.DEVICES.setdefault("pfet_01v8_hvt", {"polarity": -1, "min_l": 0.15})

# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------

# name, process, supply (V), temperature (C)
CORNERS = [
    ("tt",         "tt", 1.80,  25),
    ("slow",       "ss", 1.62, -40),
    ("fast",       "ff", 1.98, 125),
    ("ss_hot",     "ss", 1.62, 125),
    ("ff_hot_low", "ff", 1.62, 125),
]

OFFSET_LIMIT     = 10e-3        # 3 sigma, comparator offset target
DECISION_WINDOW  = 32e-9        # ph1c at 13 ns, bs latched by 45 ns
OVERDRIVE        = 1e-3         # smallest input of the comparator bench
RESET_WINDOW     = 490e-9       # ph1c low, about half a clock
RESET_RESIDUE    = 0.1e-3       # left on a precharged node, well under the offset
CLOCK            = 1e6
CURRENT_BUDGET   = 1e-6         # a tenth of the comparator, phases and drivers line

# ---------------------------------------------------------------------------
# Drawn sizes
# ---------------------------------------------------------------------------

# The tail was sized on the comparator bench, not from the tables. A
# 4/0.15 tail with an lvt 8/1 pair gave an offset sigma of 4.8 mV, set by
# the latch, and 1/0.5 with the core 16/1 pair gives 0.89 mV at tt.
DRAWN = {
    "XMT":  ("nfet_01v8", 1.0,  0.5),
    "XM1":  ("nfet_01v8", 16.0, 1.0),
    "XM2":  ("nfet_01v8", 16.0, 1.0),
    "XM3":  ("nfet_01v8", 2.0,  0.3),
    "XM4":  ("nfet_01v8", 2.0,  0.3),
    "XM5":  ("pfet_01v8", 2.0,  0.3),
    "XM6":  ("pfet_01v8", 2.0,  0.3),
    "XM7":  ("pfet_01v8", 1.0,  0.15),
    "XM8":  ("pfet_01v8", 1.0,  0.15),
    "XM9":  ("pfet_01v8", 1.0,  0.15),
    "XM10": ("pfet_01v8", 1.0,  0.15),
}
MATCHED = (("XM1", "XM2"), ("XM3", "XM4"), ("XM5", "XM6"))

# buf_1 input devices, from the kit cell's netlist
BUFFER_INPUT = (("nfet_01v8", 0.52, 0.15), ("pfet_01v8_hvt", 0.79, 0.15))

# sigma(VT) of one device times sqrt(W L), in V um (sw_mm_vth0_*)
PELGROM = {
    "nfet_01v8": 3.356e-3,
    "pfet_01v8": 5.856e-3,
}

# Zero-bias junction capacitance, the larger of n and p diffusion at ss,
# and the gate-edge sidewall applied to the whole perimeter, so node
# capacitances come out high.
JUNCTION_AREA = 1.55e-15        # F/um2
JUNCTION_EDGE = 0.24e-15        # F/um


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def check_drawn(devices, drawn, script):
    """Stop when a checked device differs from the sizes this script assumes."""
    for name, (device, width, length) in drawn.items():
        found = devices.get(name)
        if found is None:
            sys.exit(f"{script}: {name} is not in the netlist")
        if found["model"] != f"sky130_fd_pr__{device}":
            sys.exit(f"{script}: {name} is {found['model']} in the netlist, sky130_fd_pr__{device} here")
        if not (math.isclose(found.get("w", -1), width, abs_tol=1e-6)
                and math.isclose(found.get("l", -1), length, abs_tol=1e-6)):
            sys.exit(f"{script}: {name} is w={found.get('w')} l={found.get('l')} in the netlist, "
                     f"w={width} l={length} here")


# ---------------------------------------------------------------------------
# Table points
# ---------------------------------------------------------------------------

def table_point(device, length, process, temp, column, value):
    """Table columns at a length, where column has the given value."""
    table = gmid.load(device, process, temp)
    grid = np.unique(table[:, 0])
    if not grid[0] <= length <= grid[-1]:
        raise ValueError(f"length {length} um is outside the {device} table")
    upper = grid[np.searchsorted(grid, length)]
    lower = grid[max(np.searchsorted(grid, length, side="right") - 1, 0)]
    points = []
    for each in dict.fromkeys((lower, upper)):
        rows = table[table[:, 0] == each]
        key = rows[:, column]
        if column == 2:
            key = np.log(key)
            value_key = math.log(value)
        else:
            value_key = value
        if not key.min() <= value_key <= key.max():
            raise ValueError(f"{gmid.COLUMNS[column]} = {value:.3g} is outside the {device} table at L = {each}")
        order = np.argsort(key)
        points.append((each, {name: float(np.interp(value_key, key[order], rows[order, index]))
                              for index, name in enumerate(gmid.COLUMNS)}))
    if len(points) == 1:
        return points[0][1]
    (l0, p0), (l1, p1) = points
    share = (length - l0) / (l1 - l0)
    return {name: p0[name] + share * (p1[name] - p0[name]) for name in p0}


def at_current(device, width, length, current, process, temp):
    return table_point(device, length, process, temp, 2, current / width)


def at_vgs(device, length, vgs, process, temp):
    # The tables stop at 1.8 V, so gate drive above it is read at 1.8 V.
    return table_point(device, length, process, temp, 1, min(vgs, 1.8))


def junction(device):
    return JUNCTION_AREA * device["ad"] + JUNCTION_EDGE * device["pd"]


# ---------------------------------------------------------------------------
# Tail and pair at the start of evaluation
# ---------------------------------------------------------------------------

def evaluation_start(devices, process, cases):
    """Tail current and tail voltage with clk, dp and dn at VDD, inputs at VDD/2."""
    def card(name, drain, gate, source):
        device = devices[name]
        return (f"{name} {drain} {gate} {source} 0 {device['model']} w={device['w']} l={device['l']} "
                f"ad={device['ad']} as={device['as']} pd={device['pd']} ps={device['ps']}")

    lines = ["comparator tail and pair at the start of evaluation", f".lib {gmid.library()} {process}",
             "VDD vdd 0 1.8", "VCM cm 0 0.9",
             card("XMT", "tail", "vdd", "0"), card("XM1", "vdd", "cm", "tail"), card("XM2", "vdd", "cm", "tail"),
             ".control", "set num_threads=1"]
    for index, (supply, temp) in enumerate(cases):
        lines += [f"option temp={temp}", f"alter vdd dc={supply}", f"alter vcm dc={supply / 2}", "op",
                  "let itail = -i(vdd)", "let vtail = v(tail)", f'echo "row {index} $&itail $&vtail"']
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "tail.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            output = simulate(deck)
        except SpiceError as error:
            sys.exit(f"size_comparator: {error}")
    rows = {int(index): (float(current), float(voltage)) for index, current, voltage in
            re.findall(r"^row (\d+) (\S+) (\S+)", output, re.M)}
    if len(rows) != len(cases):
        sys.exit(f"size_comparator: ngspice failed:\n{output[-2000:]}")
    return [rows[index] for index in range(len(cases))]


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

def corner(devices, process, supply, temp, tail_current, tail_voltage):
    pair = devices["XM1"]
    latch_n = devices["XM3"]
    latch_p = devices["XM5"]
    reset = devices["XM7"]
    current = tail_current / 2

    # input pair and latch at the pair current
    inputs = at_current("nfet_01v8", pair["w"], pair["l"], current, process, temp)
    n_latch = at_current("nfet_01v8", latch_n["w"], latch_n["l"], current, process, temp)
    p_latch = at_current("pfet_01v8", latch_p["w"], latch_p["l"], current, process, temp)
    gain = inputs["gm_id"] * n_latch["vth"]

    # offset
    def sigma(name):
        device = devices[name]
        kind = DRAWN[name][0]
        return math.sqrt(2) * PELGROM[kind] / math.sqrt(device["w"] * device["l"])
    pair_sigma = sigma("XM1")
    latch_sigma = math.hypot(sigma("XM3"), sigma("XM5")) / gain
    offset_sigma = math.hypot(pair_sigma, latch_sigma)

    # node capacitances
    half = supply / 2
    gate_n = at_vgs("nfet_01v8", latch_n["l"], half, process, temp)["cgg_w"] * latch_n["w"]
    gate_p = at_vgs("pfet_01v8", latch_p["l"], half, process, temp)["cgg_w"] * latch_p["w"]
    buffer = sum(at_vgs(kind, length, half, process, temp)["cgg_w"] * width
                 for kind, width, length in BUFFER_INPUT)
    c_dp = junction(pair) + junction(latch_n) + junction(devices["XM9"]) + gate_n
    c_xp = (junction(latch_n) + junction(latch_p) + junction(reset) + gate_n + gate_p + buffer
            + devices["CWP"]["value"])

    # delay: dp falls by the NMOS threshold, xp by the PMOS one, then regeneration
    integrate = c_dp * n_latch["vth"] / current
    fall = c_xp * p_latch["vth"] / current
    gm_latch = (n_latch["gm_id"] + p_latch["gm_id"]) * current
    regenerate = c_xp / gm_latch * math.log(half / (gain * OVERDRIVE))
    delay = integrate + fall + regenerate

    # precharge through one reset device at full gate drive
    on = at_vgs("pfet_01v8", reset["l"], supply, process, temp)
    resistance = supply / (on["id_w"] * reset["w"])
    reset_time = resistance * c_xp * math.log(supply / RESET_RESIDUE)

    # dp, dn and one latch node discharge every clock
    dynamic = (2 * c_dp + c_xp) * supply * CLOCK

    return {
        "current": current, "tail_voltage": tail_voltage, "pair_gm_id": inputs["gm_id"],
        "pair_vgs": inputs["vgs"], "latch_vth": n_latch["vth"], "gain": gain,
        "pair_sigma": pair_sigma, "latch_sigma": latch_sigma, "offset_sigma": offset_sigma,
        "c_dp": c_dp, "c_xp": c_xp, "integrate": integrate, "fall": fall, "regenerate": regenerate,
        "delay": delay, "reset_time": reset_time, "dynamic": dynamic,
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(NETLIST))
    arguments = parser.parse_args()

    devices = read_subckt(arguments.netlist)
    check_drawn(devices, DRAWN, "size_comparator")
    for first, second in MATCHED:
        if any(devices[first][key] != devices[second][key] for key in ("w", "l", "ad", "pd")):
            sys.exit(f"size_comparator: {first} and {second} are not drawn alike")
    if "CWP" not in devices:
        sys.exit("size_comparator: wire load CWP is not in the netlist")
    devices["CWP"]["value"] = float(devices["CWP"]["model"].lower().rstrip("f")) * 1e-15

    results = []
    by_process = {}
    for name, process, supply, temp in CORNERS:
        by_process.setdefault(process, []).append((name, supply, temp))
    for process, cases in by_process.items():
        points = evaluation_start(devices, process, [(supply, temp) for _, supply, temp in cases])
        for (name, supply, temp), (tail_current, tail_voltage) in zip(cases, points):
            results.append((name, process, supply, temp,
                            corner(devices, process, supply, temp, tail_current, tail_voltage)))
    results.sort(key=lambda row: [each[0] for each in CORNERS].index(row[0]))

    print("Corner      process  VDD V  T C   id uA  vtail V  gm/ID  vth3 V  gain   "
          "sigma mV (pair latch all)  dp fF  xp fF  delay ns  reset ns  dyn uA")
    failures = []
    for name, process, supply, temp, row in results:
        print(f"{name:10s}  {process:7s}  {supply:5.2f}  {temp:4d}  {row['current'] * 1e6:5.2f}  "
              f"{row['tail_voltage']:7.3f}  {row['pair_gm_id']:5.1f}  {row['latch_vth']:6.3f}  {row['gain']:5.1f}  "
              f"{row['pair_sigma'] * 1e3:6.2f} {row['latch_sigma'] * 1e3:6.2f} {row['offset_sigma'] * 1e3:6.2f}"
              f"        {row['c_dp'] * 1e15:5.1f}  {row['c_xp'] * 1e15:5.1f}  {row['delay'] * 1e9:8.2f}  "
              f"{row['reset_time'] * 1e9:8.3f}  {row['dynamic'] * 1e6:6.3f}")
        if 3 * row["offset_sigma"] > OFFSET_LIMIT:
            failures.append(f"{name}: offset 3 sigma {3 * row['offset_sigma'] * 1e3:.2f} mV "
                            f"exceeds {OFFSET_LIMIT * 1e3:.0f} mV")
        if row["delay"] > DECISION_WINDOW:
            failures.append(f"{name}: delay {row['delay'] * 1e9:.1f} ns exceeds {DECISION_WINDOW * 1e9:.0f} ns")
        if row["reset_time"] > RESET_WINDOW:
            failures.append(f"{name}: precharge {row['reset_time'] * 1e9:.1f} ns exceeds "
                            f"{RESET_WINDOW * 1e9:.0f} ns")
        if row["dynamic"] > CURRENT_BUDGET:
            failures.append(f"{name}: switching current {row['dynamic'] * 1e6:.2f} uA exceeds "
                            f"{CURRENT_BUDGET * 1e6:.1f} uA")

    print(f"Limits: offset 3 sigma {OFFSET_LIMIT * 1e3:.0f} mV, delay {DECISION_WINDOW * 1e9:.0f} ns "
          f"at {OVERDRIVE * 1e3:.0f} mV, precharge {RESET_WINDOW * 1e9:.0f} ns, "
          f"switching current {CURRENT_BUDGET * 1e6:.1f} uA")
    for failure in failures:
        print("FAIL", failure)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
