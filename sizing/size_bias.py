# ---------------------------------------------------------------------------
# size_bias.py    PTAT bias core operating points and checks
# ---------------------------------------------------------------------------
"""Check the drawn sizes of wetherm_bias against gm/ID tables.

    python3 sizing/size_bias.py [--netlist circuits/wetherm_bias.sp]

I_B, R_Z, the emitter voltages and the start-up pull-up current come from one
ngspice run of the kit's devices at each corner. Every other MOSFET is read
from the gm/ID tables at the current that I_B sets. The script stops when a
checked device differs from the netlist, and exits non-zero when a check fails.

The tables stop at L = 4 um, so a longer device is read at L = 4 um with its
width scaled by 4/L. Its gm/gds is then a lower bound. The tables are swept
at |VDS| = 0.6 V and VSB = 0, and the kit run gives the threshold rise of the
devices whose source sits off their body. Narrow devices are read from the
5 um tables, which puts pcas about 0.14 V low at ff and 125 C against an
operating point of the core, so the cascode headroom there is understated.
The eight-piece pull-up stack is simulated whole for the same reason.

Some sizes were set by benches rather than by these tables. The 30 x 30 um
Miller capacitor, the 290 kOhm nulling resistor and the output stage at
2 I_B were set by bias_loop (phase margin 67 to 72 degrees at tt, slow and
fast). The 4/8 unit sources and XMPC at l = 12 um were set by the dem bench
(worst of 40 seeds 0.066% at slow).
"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT))
import gmid
from netlist import read_subckt
from wetherm.coefficients import ALPHA
from wetherm.spice import SpiceError, simulate

NETLIST = ROOT / "circuits" / "wetherm_bias.sp"
BOLTZMANN_Q = 8.617333e-5

# ---------------------------------------------------------------------------
# Corners and budgets
# ---------------------------------------------------------------------------

# name, process, supply, temperature, res and cap corner
CORNERS = [
    ("tt",        "tt", 1.80,  25, "nom"),
    ("slow",      "ss", 1.62, -40, "high"),
    ("slow hot",  "ss", 1.62, 125, "high"),
    ("fast low",  "ff", 1.62, 125, "nom"),
    ("fast",      "ff", 1.98, 125, "low"),
]

IB_TARGET      = 1.0e-6         # I_B at tt, 25 C
IB_TOLERANCE   = 0.1
LEAK_LIMIT     = 1e-3           # start-up leakage into the core, share of I_B
RELEASE_LIMIT  = 0.5            # pull-up against the sensed core current
TRIMMED_BUDGET = 0.2            # bias op-amp offset through VBE, C at 3 sigma

# sigma(VT) of one device times sqrt(W L), in V um (sw_mm_vth0_* of the kit)
PELGROM = {
    "nfet_01v8":     3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8":     5.856e-3,
    "pfet_01v8_lvt": 10.89e-3,
}

# ---------------------------------------------------------------------------
# Drawn sizes
# ---------------------------------------------------------------------------

# instance, model, W, L (um), drain current in units of I_B
DEVICES = {
    "XMPA":  ("pfet_01v8_lvt", 4.0,  8.0,  1.0),
    "XMPB":  ("pfet_01v8_lvt", 4.0,  8.0,  1.0),
    "XMPR":  ("pfet_01v8_lvt", 4.0,  8.0,  1.0),
    "XMCA":  ("pfet_01v8_lvt", 2.0,  0.5,  1.0),
    "XMCB":  ("pfet_01v8_lvt", 2.0,  0.5,  1.0),
    "XMCR":  ("pfet_01v8_lvt", 2.0,  0.5,  1.0),
    "XMN8":  ("nfet_01v8",     4.0,  4.0,  1.0),
    "XMN9":  ("nfet_01v8",     2.0,  4.0,  0.5),
    "XMPC":  ("pfet_01v8_lvt", 0.42, 12.0, 0.5),
    "XMN1":  ("nfet_01v8_lvt", 16.0, 1.0,  0.5),
    "XMN2":  ("nfet_01v8_lvt", 16.0, 1.0,  0.5),
    "XMN5":  ("nfet_01v8",     4.0,  4.0,  1.0),
    "XMP3":  ("pfet_01v8_lvt", 1.0,  2.0,  0.5),
    "XMP4":  ("pfet_01v8_lvt", 1.0,  2.0,  0.5),
    "XMP6A": ("pfet_01v8_lvt", 1.0,  2.0,  0.5),
    "XMP6B": ("pfet_01v8_lvt", 1.0,  2.0,  0.5),
    "XMP6C": ("pfet_01v8_lvt", 1.0,  2.0,  0.5),
    "XMP6D": ("pfet_01v8_lvt", 1.0,  2.0,  0.5),
    "XMN7A": ("nfet_01v8",     4.0,  4.0,  1.0),
    "XMN7B": ("nfet_01v8",     4.0,  4.0,  1.0),
    "XMS1":  ("nfet_01v8",     2.0,  2.0,  1.0),
    "XMS5":  ("nfet_01v8",     0.42, 2.0,  0.0),
    "XMS6":  ("nfet_01v8",     0.42, 2.0,  0.0),
    "XMS7":  ("pfet_01v8",     0.42, 2.0,  0.0),
    "XMI1A": ("pfet_01v8_lvt", 4.0,  8.0,  1.0),
    "XMI1B": ("pfet_01v8_lvt", 4.0,  8.0,  1.0),
    "XMI2A": ("pfet_01v8_lvt", 4.0,  8.0,  1.0),
    "XMI2B": ("pfet_01v8_lvt", 4.0,  8.0,  1.0),
    "XMC1A": ("pfet_01v8_lvt", 1.0,  0.5,  1.0),
    "XMC1B": ("pfet_01v8_lvt", 1.0,  0.5,  1.0),
    "XMC2A": ("pfet_01v8_lvt", 1.0,  0.5,  1.0),
    "XMC2B": ("pfet_01v8_lvt", 1.0,  0.5,  1.0),
}
PULL_UP = [f"XMS2{letter}" for letter in "ABCDEFGH"]
for name in PULL_UP:
    DEVICES[name] = ("pfet_01v8", 0.42, 8.0, 0.0)

PASSIVES = {
    "XRB": ("res_high_po",   0.69, 112.0),
    "XRZ": ("res_high_po",   0.35, 300.0),
    "XCC": ("cap_mim_m3_1",  30.0, 30.0),
}
PNP = "pnp_05v5_W3p40L3p40"
CORE_PNP = ["XQ1"] + [f"XQ8{letter}" for letter in "ABCDEFGH"]


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read_subcircuit(path, name):
    """Instances of one subcircuit as {instance: (model, {parameter: value})}."""
    instances = {}
    for instance, device in read_subckt(path, name).items():
        if instance.startswith("X"):
            parameters = {key: value for key, value in device.items() if key not in ("model", "nodes")}
            instances[instance] = (device["model"].replace("sky130_fd_pr__", ""), parameters)
    if not instances:
        sys.exit(f"sizing: no subcircuit {name} in {path}")
    return instances


def check_drawn(path, name, devices, passives=None, bipolar=()):
    """Stop unless every listed device is drawn with the listed model and size."""
    drawn = read_subcircuit(path, name)
    errors = []
    expected = {key: (model, width, length) for key, (model, width, length, *_) in devices.items()}
    expected.update(passives or {})
    for instance, (model, width, length) in expected.items():
        if instance not in drawn:
            errors.append(f"{instance} is missing")
            continue
        found, parameters = drawn[instance]
        size = (parameters.get("w"), parameters.get("l"))
        if found != model or size != (width, length):
            errors.append(f"{instance} is {found} w={size[0]} l={size[1]}, the script has {model} w={width} l={length}")
    for instance in bipolar:
        if instance not in drawn or drawn[instance][0] != PNP:
            errors.append(f"{instance} is not a {PNP}")
    if errors:
        sys.exit(f"sizing: {path} differs from the script:\n  " + "\n  ".join(errors))
    return drawn


# ---------------------------------------------------------------------------
# Kit run
# ---------------------------------------------------------------------------

def header(process, passives):
    """Model includes of one corner, as the sign-off runs write them."""
    kit = gmid.library().parent
    pair = "res_typical__cap_typical" if passives == "nom" else f"res_{passives}__cap_{passives}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{passives}.spice",
             f".include {kit}/continuous/parameters_cap_{passives}.spice"]
    lines += [f".include {kit}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{pair}.spice", f".include {kit}/rescap/{pair}__lin.spice"]
    return lines


# devices whose threshold rise with source-body voltage the tables lack
BODY = {
    "switch":  ("nfet_01v8_lvt", 0.42, 0.15),
    "pair":    ("nfet_01v8_lvt", 16.0, 1.0),
    "cascode": ("pfet_01v8_lvt", 2.0,  0.5),
}
BODY_LEVELS = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)


def kit_run(process, passives, temp, vdd=1.8, body=True):
    """I_B = VT ln 8 / R_B, R_Z, VBE at I_B and 7 I_B, start-up pull-up, threshold rise with VSB."""
    vt = BOLTZMANN_Q * (temp + 273.15)
    lines = [f"kit devices at {process}, {temp} C, res {passives}"] + header(process, passives) + [
        f".temp {temp}",
        "VRB rb 0 1", "XRB rb 0 0 sky130_fd_pr__res_high_po w=0.69 l=112",
        "VRZ rz 0 1", "XRZ rz 0 0 sky130_fd_pr__res_high_po w=0.35 l=300",
        "IL 0 el 1u", "IR 0 er 7u",
        f"XQL 0 0 el sky130_fd_pr__{PNP}", f"XQR 0 0 er sky130_fd_pr__{PNP}",
        "VTOP top 0 1.8", "VSRC src 0 0", "VGATE gate 0 0.6", "VPSRC psrc 0 1.8", "VPGATE pgate 0 1.2",
        f"VSUP sup 0 {vdd}", "VSX sx 0 0.05"]
    stack = ["sx"] + [f"su{index}" for index in range(1, len(PULL_UP))] + ["sup"]
    for index, instance in enumerate(PULL_UP):
        model, width, length, _ = DEVICES[instance]
        lines.append(f"{instance} {stack[index]} 0 {stack[index + 1]} sup sky130_fd_pr__{model} "
                     f"w={width} l={length} {gmid.junctions(width)}")
    for label, (device, width, length) in BODY.items() if body else ():
        junction = gmid.junctions(width)
        if device.startswith("n"):
            lines.append(f"X{label} gate gate src 0 sky130_fd_pr__{device} w={width} l={length} {junction}")
        else:
            lines.append(f"X{label} pgate pgate psrc top sky130_fd_pr__{device} w={width} l={length} {junction}")
    lines += [".control", "set num_threads=1", "op",
              f"let ib = {vt * math.log(8):.9g}*abs(i(vrb))", "let i7 = 7*ib",
              "let rz = 1/abs(i(vrz))", 'echo "rb $&ib $&rz"',
              "alter il dc=$&ib", "alter ir dc=$&i7", "op",
              "let vbl = v(el)", "let vbr = v(er)", "let pull = abs(i(vsx))", 'echo "vbe $&vbl $&vbr $&pull"']
    for level in BODY_LEVELS if body else ():
        lines += [f"alter vsrc dc={level}", f"alter vgate dc={level + 0.6}",
                  f"alter vpsrc dc={1.8 - level}", f"alter vpgate dc={1.2 - level}", "op"]
        for label, (device, _, _) in BODY.items():
            lines += [f"let vth = abs(@m.x{label.lower()}.msky130_fd_pr__{device}[vth])",
                      f'echo "vth {label} {level} $&vth"']
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "kit.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            output = simulate(deck)
        except SpiceError as error:
            sys.exit(f"sizing: {error}")
    bias = re.findall(r"^rb (\S+) (\S+)", output, re.M)
    vbe = re.findall(r"^vbe (\S+) (\S+) (\S+)", output, re.M)
    vth = re.findall(r"^vth (\S+) (\S+) (\S+)", output, re.M)
    expected = len(BODY_LEVELS) * len(BODY) if body else 0
    if len(bias) != 1 or len(vbe) != 1 or len(vth) != expected:
        sys.exit(f"sizing: kit run failed at {process}, {temp} C:\n{output[-2000:]}")
    shifts = {}
    for label in BODY if body else ():
        levels = np.array([[float(level), float(value)] for name, level, value in vth if name == label])
        shifts[label] = np.column_stack([levels[:, 0], levels[:, 1] - levels[0, 1]])
    return {"ib": float(bias[0][0]), "rz": float(bias[0][1]),
            "vbe_l": float(vbe[0][0]), "vbe_r": float(vbe[0][1]), "pull_up": float(vbe[0][2]), "body": shifts}


def body_shift(kit, label, source):
    """Threshold rise of a BODY device with its source the given voltage off its body."""
    shifts = kit["body"][label]
    return float(np.interp(source, shifts[:, 0], shifts[:, 1]))


# ---------------------------------------------------------------------------
# Table reads
# ---------------------------------------------------------------------------

def rows_at(device, length, width, process, temp):
    """Table rows for the device's length, and the width to read them with."""
    table = gmid.load(device, process, temp)
    grid = np.unique(table[:, 0])
    longest = grid[-1]
    if length > longest:
        width, length = width * longest / length, longest
    nearest = grid[np.argmin(abs(grid - length))]
    if abs(nearest - length) > 1e-9:
        raise ValueError(f"sizing: L = {length} um is not on the table grid")
    return table[table[:, 0] == nearest], width


def at_current(device, width, length, current, process, temp):
    """Operating point of a saturated device at a drain current."""
    rows, width = rows_at(device, length, width, process, temp)
    falling = rows[rows[:, 3].argmax():]
    density = current / width
    if not falling[0, 2] <= density <= falling[-1, 2]:
        raise ValueError(f"sizing: {density:.3g} A/um is outside the {device} table at L = {length}")
    order = falling[:, 2].argsort()
    point = {name: float(np.interp(density, falling[order, 2], falling[order, column]))
             for column, name in enumerate(gmid.COLUMNS) if name not in ("l", "id_w")}
    point["vstar"] = 2 / point["gm_id"]
    point["gm"] = point["gm_id"] * current
    point["id"] = current
    return point


def at_voltage(device, width, length, vgs, process, temp):
    """Drain current and gm of a saturated device at a gate voltage."""
    rows, width = rows_at(device, length, width, process, temp)
    if vgs < rows[0, 1]:
        # The table stops at 1 pA per 5 um, which then bounds the leakage.
        return {"id": rows[0, 2] * width, "gm": 0.0}
    current = float(np.interp(vgs, rows[:, 1], rows[:, 2])) * width
    return {"id": current, "gm": float(np.interp(vgs, rows[:, 1], rows[:, 3])) * current}


def mismatch(device, width, length):
    """sigma of the threshold difference of two equal devices, V."""
    return math.sqrt(2) * PELGROM[device] / math.sqrt(width * length)


# ---------------------------------------------------------------------------
# Operating point of one corner
# ---------------------------------------------------------------------------

def operating_point(corner, kit=None):
    name, process, vdd, temp, passives = corner
    kit = kit or kit_run(process, passives, temp, vdd)
    ib = kit["ib"]
    points = {}
    for instance, (device, width, length, ratio) in DEVICES.items():
        if ratio > 0:
            points[instance] = at_current(device, width, length, ratio * ib, process, temp)
    op = {"corner": corner, "kit": kit, "ib": ib, "points": points, "vdd": vdd}

    # pcas sits one XMPC VSG below the supply, and each cascode source one
    # cascode VSG above pcas, raised by its own body effect
    op["pcas"] = vdd - points["XMPC"]["vgs"]
    unit_vsd = points["XMPC"]["vgs"] - points["XMCA"]["vgs"]
    for _ in range(10):
        cascode_vsg = points["XMCA"]["vgs"] + body_shift(kit, "cascode", unit_vsd)
        unit_vsd = points["XMPC"]["vgs"] - cascode_vsg
    op["unit_vsd"] = unit_vsd
    op["cascode_vsg"] = cascode_vsg
    op["pbias"] = vdd - points["XMPA"]["vgs"]

    # input pair source, with its body on VSS
    tail_vds = kit["vbe_l"] - points["XMN1"]["vgs"]
    for _ in range(10):
        tail_vds = kit["vbe_l"] - points["XMN1"]["vgs"] - body_shift(kit, "pair", max(tail_vds, 0.0))
    op["tail_vds"] = tail_vds
    return op


# ---------------------------------------------------------------------------
# Trimmed error of a VBE shift
# ---------------------------------------------------------------------------

def vbe_sensitivity(alpha):
    """Largest trimmed error over -40 to 125 C, C per volt of VBE shift, at tt."""
    temps = np.array([-40, -15, 0, 25, 50, 75, 100, 125], dtype=float)
    runs = [kit_run("tt", "nom", temp, body=False) for temp in temps]
    vbe = np.array([run["vbe_r"] for run in runs])
    dvbe = vbe - np.array([run["vbe_l"] for run in runs])
    mu = alpha * dvbe / (vbe + alpha * dvbe)
    shift = 1e-3
    shifted = alpha * dvbe / (vbe + shift + alpha * dvbe)
    fit = np.polyfit(mu, temps, 3)
    error = np.polyval(fit, shifted) - np.polyval(fit, mu)
    trimmed = error - np.interp(25, temps, error)
    return float(np.abs(trimmed).max() / shift)


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

class Checks:
    def __init__(self):
        self.rows = []

    def add(self, corner, what, value, limit, passed):
        self.rows.append((corner, what, value, limit, passed))

    def report(self):
        print(f"  {'corner':9s} {'check':44s} {'value':>12s}  {'limit':>14s}")
        for corner, what, value, limit, passed in self.rows:
            print(f"  {corner:9s} {what:44s} {value:>12s}  {limit:>14s}  {'ok' if passed else 'FAIL'}")
        failed = [row for row in self.rows if not row[4]]
        if failed:
            print(f"{len(failed)} of {len(self.rows)} checks failed")
        return not failed


def print_points(op, names):
    corner = op["corner"]
    print(f"{corner[0]}: {corner[1]}, {corner[2]:.2f} V, {corner[3]} C, res {corner[4]}, "
          f"I_B = {op['ib'] * 1e6:.3f} uA")
    for instance in names:
        point = op["points"][instance]
        device, width, length, _ = DEVICES[instance]
        print(f"  {instance:6s} {device:14s} W = {width:5.2f} L = {length:5.2f}  id = {point['id'] * 1e6:5.2f} uA  "
              f"gm/ID = {point['gm_id']:5.1f}  V* = {point['vstar']:.3f}  vgs = {point['vgs']:.3f}  "
              f"gm/gds = {point['gm_gds']:5.0f}")


def check_corner(op, checks):
    name, process, vdd, temp, passives = op["corner"]
    points = op["points"]
    ib = op["ib"]
    kit = op["kit"]
    vbe = kit["vbe_l"]

    # unit source and core cascode headroom
    unit, cascode = points["XMPA"], points["XMCA"]
    spare = op["unit_vsd"] - unit["vstar"]
    checks.add(name, "unit source VSD - V*", f"{spare:.3f} V", ">= 0", spare >= 0)
    cascode_vsd = vdd - op["unit_vsd"] - vbe
    spare = cascode_vsd - cascode["vstar"]
    checks.add(name, "core cascode VSD - V*", f"{spare:.3f} V", ">= 0", spare >= 0)

    # op-amp input common mode, VBE at I_B
    pair, tail, load = points["XMN1"], points["XMN5"], points["XMP3"]
    tail_vds = op["tail_vds"]
    spare = tail_vds - tail["vstar"]
    checks.add(name, f"tail VDS - V* at VBE {vbe:.3f} V", f"{spare:.3f} V", ">= 0", spare >= 0)
    pair_vds = vdd - load["vgs"] - tail_vds
    spare = pair_vds - pair["vstar"]
    checks.add(name, "input pair VDS - V*", f"{spare:.3f} V", ">= 0", spare >= 0)

    # output stage, pbias one unit VSG below the supply
    spare = op["pbias"] - points["XMN7A"]["vstar"]
    checks.add(name, "output sink VDS - V*", f"{spare:.3f} V", ">= 0", spare >= 0)

    # cascode gate generator: XMN9 drain at pcas
    spare = op["pcas"] - points["XMN9"]["vstar"]
    checks.add(name, "XMN9 VDS - V*", f"{spare:.3f} V", ">= 0", spare >= 0)

    # Miller zero below the op-amp's unity-gain frequency, in the left half-plane
    second = points["XMP6A"]["gm"] * 4
    first = pair["gm"]
    margin = kit["rz"] - 1 / second - 1 / first
    checks.add(name, "R_Z - 1/gm6 - 1/gm1", f"{margin / 1e3:.0f} kOhm", "> 0", margin > 0)

    # start-up pull-up against the sensed core current
    pull_up = kit["pull_up"]
    share = pull_up / ib
    checks.add(name, "pull-up / sensed I_B", f"{share:.3f}", f"<= {RELEASE_LIMIT}", share <= RELEASE_LIMIT)
    sense_off = at_voltage("nfet_01v8", 2.0, 2.0, 0.0, process, temp)
    ratio = pull_up / max(sense_off["id"], 1e-18)
    checks.add(name, "pull-up / sense leakage at zero current", f"{ratio:.0f}", ">= 10", ratio >= 10)

    # start-up leakage into pbias, pcas and o1 once the core is on
    leakage = sum(at_voltage(DEVICES[instance][0], DEVICES[instance][1], DEVICES[instance][2], 0.0,
                             process, temp)["id"] for instance in ("XMS5", "XMS6", "XMS7"))
    share = leakage / ib
    checks.add(name, "start-up leakage / I_B", f"{share * 100:.4f} %", f"< {LEAK_LIMIT * 100:.1f} %",
               share < LEAK_LIMIT)
    return pull_up


def offset(op):
    """Sigma of the core's balance referred to the op-amp input, V, by term.

    The PNP pair's own mismatch is left out, since no MOSFET size sets it.
    """
    points = op["points"]
    vt = BOLTZMANN_Q * (op["corner"][3] + 273.15)
    pair, load, unit = points["XMN1"], points["XMP3"], points["XMPA"]
    terms = {
        "input pair":    mismatch("nfet_01v8_lvt", 16.0, 1.0),
        "active load":   mismatch("pfet_01v8_lvt", 1.0, 2.0) * load["gm"] / pair["gm"],
        "unit sources":  vt * unit["gm_id"] * mismatch("pfet_01v8_lvt", 4.0, 8.0),
        "core cascodes": vt * unit["gm_id"] / unit["gm_gds"] * mismatch("pfet_01v8_lvt", 2.0, 0.5),
    }
    return terms


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(NETLIST))
    arguments = parser.parse_args()

    check_drawn(arguments.netlist, "wetherm_bias", DEVICES, PASSIVES, CORE_PNP)
    checks = Checks()

    # matched groups drawn alike
    drawn = read_subcircuit(arguments.netlist, "wetherm_bias")
    for group in (["XMPA", "XMPB", "XMPR", "XMI1A", "XMI1B", "XMI2A", "XMI2B"],
                  ["XMP4", "XMP6A", "XMP6B", "XMP6C", "XMP6D"], ["XMN8", "XMN5", "XMN7A", "XMN7B"]):
        sizes = {(drawn[instance][1]["w"], drawn[instance][1]["l"]) for instance in group}
        checks.add("all", f"{group[0]} group drawn alike", f"{len(sizes)} size", "1", len(sizes) == 1)

    # current ratios set by W/L against the nb diode and the first stage
    def aspect(instance):
        return drawn[instance][1]["w"] / drawn[instance][1]["l"]
    for instance, ratio in (("XMN5", 1.0), ("XMN9", 0.5), ("XMS1", 1.0)):
        value = aspect(instance) / aspect("XMN8")
        checks.add("all", f"{instance} / XMN8 current", f"{value:.3f}", f"{ratio:.3f}", abs(value - ratio) < 1e-9)
    sources = sum(aspect(instance) for instance in ("XMP6A", "XMP6B", "XMP6C", "XMP6D")) / aspect("XMP4") / 2
    sinks = sum(aspect(instance) for instance in ("XMN7A", "XMN7B")) / aspect("XMN8")
    checks.add("all", "output source / sink current (I_B)", f"{sources:.2f}/{sinks:.2f}", "equal",
               abs(sources - sinks) < 1e-9)

    operating = []
    for corner in CORNERS:
        op = operating_point(corner)
        operating.append(op)
        print_points(op, ["XMPA", "XMCA", "XMPC", "XMN8", "XMN1", "XMN5", "XMP3", "XMP6A", "XMN7A"])
        pull_up = check_corner(op, checks)
        print(f"  pcas = {op['pcas']:.3f} V, unit VSD = {op['unit_vsd']:.3f} V, pbias = {op['pbias']:.3f} V, "
              f"R_Z = {op['kit']['rz'] / 1e3:.0f} kOhm, pull-up = {pull_up * 1e6:.3f} uA")

    tt = operating[0]
    ib = tt["ib"]
    checks.add("tt", "I_B", f"{ib * 1e6:.3f} uA", f"{IB_TARGET * 1e6:.1f} +/- {IB_TOLERANCE * 100:.0f} %",
               abs(ib / IB_TARGET - 1) <= IB_TOLERANCE)

    # op-amp offset moves I_B by Vos / (VT ln 8), so VBE by Vos / ln 8
    sensitivity = vbe_sensitivity(ALPHA)
    for op in operating:
        terms = offset(op)
        sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
        error = 3 * sigma / math.log(8) * sensitivity
        if op is tt:
            for label, value in terms.items():
                print(f"  offset from {label:13s} sigma = {value * 1e3:.3f} mV")
            print(f"  trimmed error of a VBE shift: {sensitivity / 1e3:.3f} C/mV at alpha = {ALPHA}")
        checks.add(op["corner"][0], f"offset {sigma * 1e3:.2f} mV, trimmed error 3 sigma", f"{error:.3f} C",
                   f"<= {TRIMMED_BUDGET} C", error <= TRIMMED_BUDGET)

    print()
    sys.exit(0 if checks.report() else 1)


if __name__ == "__main__":
    main()
