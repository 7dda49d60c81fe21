# ---------------------------------------------------------------------------
# size_frontend.py    DEM source array operating points and checks
# ---------------------------------------------------------------------------
"""Check the drawn sizes of wetherm_frontend against gm/ID tables.

    python3 sizing/size_frontend.py [--netlist circuits/wetherm_frontend.sp]

The unit sources hang on the bias core's pbias and pcas, so the bias core's
operating point (sizing/size_bias.py) sets their currents and voltages. The
script stops when a checked device differs from the netlist, and exits
non-zero when a check fails.

The mirror length (l = 8 um), the 0.45 V across the mirrors at slow and the
cascode width (w = 2 um) were set by the dem bench over 40 seeds (worst seed
0.066% at slow). The script checks the headroom, the random DEM residue that
the cascodes' threshold mismatch leaves, the steering edges and the charge
that a DEM step puts on pcas.
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import size_bias
from size_modulator import MIM_CA, MIM_DW
from size_bias import Checks, at_current, at_voltage, body_shift, mismatch

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "wetherm_frontend.sp"

# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------

UNITS          = 8
DEM_LIMIT      = 1e-3           # ratio error over one DEM cycle, every seed
GATE_NODE      = 8e-15          # largest capacitance on a node a DEM step moves
STEER_WINDOW   = 50e-9          # ph1 to ph1s, pointer step to the first sample
STEER_TAUS     = 10             # time constants within that window
SWITCH_DRAINS  = 0.39e-15       # XSL and XPL drain junctions, kit operating point at tt

# ---------------------------------------------------------------------------
# Drawn sizes
# ---------------------------------------------------------------------------

# per unit: instance prefix, model, W, L (um)
UNIT = [
    ("XMU", "pfet_01v8_lvt", 4.0,  8.0),
    ("XML", "pfet_01v8_lvt", 2.0,  0.5),
    ("XMR", "pfet_01v8_lvt", 2.0,  0.5),
    ("XIN", "nfet_01v8",     0.42, 0.15),
    ("XIP", "pfet_01v8",     0.84, 0.15),
    ("XJN", "nfet_01v8",     0.42, 0.15),
    ("XJP", "pfet_01v8",     0.84, 0.15),
    ("XSL", "nfet_01v8_lvt", 0.42, 0.15),
    ("XPL", "pfet_01v8",     0.42, 0.15),
    ("XSR", "nfet_01v8_lvt", 0.42, 0.15),
    ("XPR", "pfet_01v8",     0.42, 0.15),
]
DEVICES = {f"{prefix}{unit}": (model, width, length, 0.0)
           for unit in range(UNITS) for prefix, model, width, length in UNIT}
PASSIVES = {"XCPC": ("cap_mim_m3_1", 30.0, 30.0)}
PAIR = ("XQL", "XQR")

# front-end device and its twin in the bias core
TWINS = {"XMU0": "XMPA", "XML0": "XMCA", "XMR0": "XMCA"}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--bias", default=str(size_bias.NETLIST))
    arguments = parser.parse_args()

    size_bias.check_drawn(arguments.netlist, "wetherm_frontend", DEVICES, PASSIVES, PAIR)
    size_bias.check_drawn(arguments.bias, "wetherm_bias", size_bias.DEVICES, size_bias.PASSIVES)
    checks = Checks()

    # unit devices are the bias core's, so each unit carries I_B
    drawn = size_bias.read_subcircuit(arguments.netlist, "wetherm_frontend")
    core = size_bias.read_subcircuit(arguments.bias, "wetherm_bias")
    for instance, twin in TWINS.items():
        mine, theirs = drawn[instance], core[twin]
        same = mine[0] == theirs[0] and (mine[1]["w"], mine[1]["l"]) == (theirs[1]["w"], theirs[1]["l"])
        checks.add("all", f"{instance} drawn as {twin}", "same" if same else "differs", "same", same)

    # drivers balanced, PMOS twice the NMOS
    ratio = DEVICES["XIP0"][1] / DEVICES["XIN0"][1]
    checks.add("all", "driver PMOS / NMOS width", f"{ratio:.1f}", "2.0", abs(ratio - 2) < 1e-9)

    decoupling = MIM_CA * (PASSIVES["XCPC"][1] + MIM_DW) * (PASSIVES["XCPC"][2] + MIM_DW)
    for corner in size_bias.CORNERS:
        name, process, vdd, temp, passives = corner
        op = size_bias.operating_point(corner)
        kit, points, ib = op["kit"], op["points"], op["ib"]
        unit, cascode = points["XMPA"], points["XMCA"]

        # headroom: the mirror as in the bias core, the cascodes above VBE_R at 7 I_B
        spare = op["unit_vsd"] - unit["vstar"]
        checks.add(name, "mirror VSD - V*", f"{spare:.3f} V", ">= 0", spare >= 0)
        cascode_vsd = vdd - op["unit_vsd"] - kit["vbe_r"]
        spare = cascode_vsd - cascode["vstar"]
        checks.add(name, f"cascode VSD - V* at VBE_R {kit['vbe_r']:.3f} V", f"{spare:.3f} V", ">= 0", spare >= 0)

        # A cascode threshold step moves the mirror drain. The ratio error is
        # the mean over eight units of the difference between their cascodes.
        gain = unit["gm_id"] / unit["gm_gds"]
        residue = 3 * gain * mismatch("pfet_01v8_lvt", 2.0, 0.5) / math.sqrt(UNITS)
        checks.add(name, "DEM residue of cascode VT, 3 sigma", f"{residue * 100:.3f} %",
                   f"<= {DEM_LIMIT * 100:.1f} %", residue <= DEM_LIMIT)

        # gate node that a DEM step moves, without its wiring
        gate = cascode["cgg_w"] * DEVICES["XML0"][1] + SWITCH_DRAINS
        checks.add(name, "cascode gate node", f"{gate * 1e15:.2f} fF", f"<= {GATE_NODE * 1e15:.0f} fF",
                   gate <= GATE_NODE)

        # switch to pcas, with its on-resistance read as 1/gm at the same drive
        drive = vdd - op["pcas"] - body_shift(kit, "switch", op["pcas"])
        switch = at_voltage("nfet_01v8_lvt", 0.42, 0.15, drive, process, temp)
        if switch["gm"] <= 0:
            checks.add(name, "pcas switch drive", f"{drive:.3f} V", "on", False)
        else:
            tau = gate / switch["gm"]
            limit = STEER_WINDOW / STEER_TAUS
            checks.add(name, f"pcas switch tau at {drive:.2f} V drive", f"{tau * 1e9:.2f} ns",
                       f"<= {limit * 1e9:.0f} ns", tau <= limit)
        release = at_voltage("pfet_01v8", 0.42, 0.15, vdd, process, temp)
        tau = gate / release["gm"]
        checks.add(name, "VDD switch tau", f"{tau * 1e9:.2f} ns", f"<= {STEER_WINDOW / STEER_TAUS * 1e9:.0f} ns",
                   tau <= STEER_WINDOW / STEER_TAUS)

        # two gates drop from VDD to pcas at each step
        kick = 2 * gate * (vdd - op["pcas"]) / decoupling
        spare = op["unit_vsd"] - unit["vstar"]
        checks.add(name, "pcas kick at a DEM step", f"{kick * 1e3:.2f} mV", f"< {spare * 1e3:.0f} mV", kick < spare)

        print(f"{name}: I_B = {ib * 1e6:.3f} uA, pcas = {op['pcas']:.3f} V, mirror VSD = {op['unit_vsd']:.3f} V, "
              f"cascode VSD = {cascode_vsd:.3f} V, VBE_L = {kit['vbe_l']:.3f} V, VBE_R = {kit['vbe_r']:.3f} V")
        for label, point in (("mirror", unit), ("cascode", cascode)):
            print(f"  {label:8s} gm/ID = {point['gm_id']:5.1f}  V* = {point['vstar']:.3f} V  "
                  f"gm/gds = {point['gm_gds']:5.0f}  vgs = {point['vgs']:.3f} V")

    print()
    sys.exit(0 if checks.report() else 1)


if __name__ == "__main__":
    main()
