# ---------------------------------------------------------------------------
# size_ota.py    folded-cascode OTA operating points from gm/ID tables
# ---------------------------------------------------------------------------
"""Operating points of the wetherm_ota devices at their drawn sizes.

    python3 sizing/size_ota.py

The pair width is chosen for gm at ss, 125 C (int1 settling) and for area
(offset); the script reads gm/ID for each device from the tables at the
currents that ibias sets, so the drawn sizes can be checked against it.
It also refers each matched pair's threshold mismatch to the input, with
the kit's Pelgrom coefficients, and checks each output stack against the
supply at the swing peak with V* = 2/(gm/ID) as its saturation voltage.

The tables are swept at |VDS| = 0.6 V, so their gm/gds is that of a device
with ample headroom. The cascode lengths were set by the ota bench at the
hot, low-supply crossings, where the devices have 0.15 to 0.25 V beyond V*.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid

# ---------------------------------------------------------------------------
# Budgets and drawn sizes
# ---------------------------------------------------------------------------

IBIAS_TT     = 2.0e-6           # from iota1, 2 I_B
IBIAS_SS125  = IBIAS_TT * (398.15 / 298.15) / 1.21   # VT / R_B, with R_B 21% high at ss, 125 C, res high
IBIAS_FF125  = 2.5e-6           # iota1 in the ota bench at ff, 1.62 V, 125 C
GM_SS125     = 45e-6            # design review R1
OFFSET_SIGMA = 0.5e-3           # error budget, 3 sigma of 1.5 mV
TAIL_RATIO  = 6                 # tail, 6 ibias
TOP_RATIO   = 3                 # each top source, 3 ibias
SINK_RATIO  = 6                 # each sink, carries the whole tail when the pair slews

# output stacks at the lowest supply, about vdd/2, with x1 at +/-0.4 V
VDD_LOW     = 1.62
OUTPUT_CM   = VDD_LOW / 2
SWING       = 0.2               # each output, half of the differential peak

# name, device, W, L (um), current in units of ibias
DEVICES = [
    ("input pair", "pfet_01v8_lvt", 168.0, 1.0, TAIL_RATIO / 2),
    ("tail",       "pfet_01v8_lvt", 24.0, 2.0, TAIL_RATIO),
    ("fold sink",  "nfet_01v8",     12.0, 4.0, SINK_RATIO),
    ("n cascode",  "nfet_01v8",     24.0, 4.0, SINK_RATIO - TAIL_RATIO / 2),
    ("top source", "pfet_01v8_lvt", 18.0, 3.0, TOP_RATIO),
    ("p cascode",  "pfet_01v8_lvt", 32.0, 2.0, TOP_RATIO),
]

# devices from the output to each rail
STACKS = {
    "top":    ("top source", "p cascode"),
    "bottom": ("fold sink", "n cascode"),
}

# sigma(VT) of one device times sqrt(W L), in V um, from the kit's
# mismatch parameters (sw_mm_vth0_*)
PELGROM = {
    "nfet_01v8":     3.356e-3,
    "pfet_01v8_lvt": 10.89e-3,
}

# devices whose mismatch between the two halves reaches the input
MATCHED = ("input pair", "fold sink", "top source")


def point(device, width, length, current, process, temp):
    """gm/ID, VGS and gm/gds of a device at a drain current, by table."""
    table = gmid.load(device, process, temp)
    grid = np.unique(table[:, 0])
    nearest = grid[np.argmin(abs(grid - length))]
    rows = table[table[:, 0] == nearest]
    falling = rows[rows[:, 3].argmax():]
    order = falling[:, 2].argsort()
    density = current / width
    return [float(np.interp(density, falling[order, 2], falling[order, column]))
            for column in (3, 1, 4)]


def main():
    for label, process, temp, ibias in (("tt, 25 C", "tt", 25, IBIAS_TT),
                                        ("ss, 125 C", "ss", 125, IBIAS_SS125),
                                        ("ff, 125 C", "ff", 125, IBIAS_FF125)):
        print(f"{label}: ibias = {ibias * 1e6:.2f} uA")
        gm = {}
        saturation = {}
        for name, device, width, length, ratio in DEVICES:
            current = ratio * ibias
            gm_id, vgs, gain = point(device, width, length, current, process, temp)
            gm[name] = gm_id * current
            saturation[name] = 2 / gm_id
            print(f"  {name:10s} {device:14s} W = {width:5.1f} L = {length:3.1f}  "
                  f"id = {current * 1e6:5.2f} uA  gm/ID = {gm_id:5.1f}  vgs = {vgs:.3f} V  gm/gds = {gain:5.0f}")
        pair_gm = gm["input pair"]
        print(f"  OTA gm = {pair_gm * 1e6:.1f} uS" + (f" (target {GM_SS125 * 1e6:.0f} uS)" if process == "ss" else ""))

        # input-referred offset, each half against the other
        total = 0.0
        for name, device, width, length, ratio in DEVICES:
            if name not in MATCHED:
                continue
            sigma = np.sqrt(2) * PELGROM[device] / np.sqrt(width * length) * gm[name] / pair_gm
            total += sigma ** 2
            print(f"  offset from {name:10s} sigma = {sigma * 1e3:.2f} mV")
        print(f"  offset sigma = {np.sqrt(total) * 1e3:.2f} mV (budget {OFFSET_SIGMA * 1e3:.1f} mV)")

        # headroom at the swing peak, 1.62 V
        available = {"top": VDD_LOW - OUTPUT_CM - SWING, "bottom": OUTPUT_CM - SWING}
        for stack, names in STACKS.items():
            need = sum(saturation[name] for name in names)
            print(f"  {stack:6s} stack V* = {need:.3f} V of {available[stack]:.3f} V, "
                  f"spare {available[stack] - need:.3f} V at x1 = +/-{2 * SWING:.1f} V")


if __name__ == "__main__":
    main()
