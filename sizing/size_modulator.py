# ---------------------------------------------------------------------------
# size_modulator.py    modulator capacitors and OTA1 transconductance
# ---------------------------------------------------------------------------
"""Derive alpha, the integrator capacitors and OTA1's needed gm.

    python3 sizing/size_modulator.py [--process tt]

VBE_R(T) and dVBE come from one ngspice run of the pnp pair at I_B and
7 I_B, with I_B = VT ln 8 / R_B on the bias core's res_high_po resistor.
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

# ---------------------------------------------------------------------------
# Fixed choices
# ---------------------------------------------------------------------------

TEMPS        = [-40, -15, 0, 25, 50, 75, 100, 125]
CU           = 50e-15      # unit capacitor, design review R1
MIM_CA       = 2e-15       # F/um2 of cap_mim_m3_1, nominal
MIM_DW       = 0.15        # um added to each side, nominal
MIM_CA_HIGH  = 2.23e-15
MIM_DW_HIGH  = 0.245
X1_STATE     = 0.30        # settled peak of x1, differential; ph2 kicks use the rest of 0.4 V
B_GAIN       = 0.5         # C_s2 / C_i2, keeps v within 0.25 V differential
CLOCKS       = 4096
SETTLE_ERROR = 5e-4        # int1_settling
SETTLE_LIN   = 300e-9      # linear settling share of the 400 ns limit
INPUT_PAIR   = (42.0, 1.0, 16.0)  # W, L (um) and gm/ID of OTA1's input pair
CMFB_LOAD    = 104e-15     # sense and refresh capacitors on each output in ph2
WIRE_LOAD    = 30e-15      # output wiring and drain junctions
BOLTZMANN_Q  = 8.617333e-5


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 of the given nominal capacitance, um."""
    return math.sqrt(capacitance / MIM_CA) - MIM_DW


def mim_high(side):
    return MIM_CA_HIGH * (side + MIM_DW_HIGH) ** 2


# ---------------------------------------------------------------------------
# Emitter voltages over temperature
# ---------------------------------------------------------------------------

def emitters(process):
    lines = ["pnp pair at I_B and 7 I_B", f".lib {gmid.library()} {process}",
             "VR  rt 0 1", "XRB rt 0 0 sky130_fd_pr__res_high_po w=0.69 l=112",
             "IL  0 el 1u", "IR  0 er 7u",
             "XQL 0 0 el sky130_fd_pr__pnp_05v5_W3p40L3p40",
             "XQR 0 0 er sky130_fd_pr__pnp_05v5_W3p40L3p40",
             ".control", "set num_threads=1"]
    for temp in TEMPS:
        vt = BOLTZMANN_Q * (temp + 273.15)
        lines += [f"option temp={temp}", "op", f"let ib = {vt * math.log(8):.9g}*abs(i(vr))",
                  "let i7 = 7*ib", "alter il dc=$&ib", "alter ir dc=$&i7", f'echo "bias $&ib"',
                  "op", "let vbr = v(er)", "let vbl = v(el)", f'echo "row {temp} $&vbr $&vbl"']
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "pnp.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            output = simulate(deck)
        except SpiceError as error:
            sys.exit(f"size_modulator: {error}")
    rows = [[float(value) for value in match] for match in
            re.findall(r"^row (\S+) (\S+) (\S+)", output, re.M)]
    bias = [float(value) for value in re.findall(r"^bias (\S+)", output, re.M)]
    if len(rows) != len(TEMPS) or len(bias) != len(TEMPS):
        sys.exit(f"size_modulator: ngspice failed:\n{output[-2000:]}")
    return np.column_stack([rows, bias])


# ---------------------------------------------------------------------------
# Ideal loop, x1 in volts per unit of 2 Cu / C_i1
# ---------------------------------------------------------------------------

def loop_peaks(vbe, dvbe, alpha, b_gain=B_GAIN):
    x1 = x2 = 0.0
    peak1 = peakv = 0.0
    ones = 0
    for _ in range(CLOCKS):
        decision = x2 + 2 * b_gain * x1 > 0
        ones += decision
        step = -vbe if decision else alpha * dvbe
        x2 += b_gain * x1
        x1 += step
        peak1 = max(peak1, abs(x1))
        peakv = max(peakv, abs(x2 + 2 * b_gain * x1))
    return ones / CLOCKS, peak1, peakv


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    arguments = parser.parse_args()

    table = emitters(arguments.process)
    temps, vbe_r, vbe_l, bias = table.T
    dvbe = vbe_r - vbe_l
    print("Emitters at I_B and 7 I_B, process", arguments.process)
    print("   T C    I_B uA   VBE_R V   dVBE mV")
    for row in zip(temps, bias, vbe_r, dvbe):
        print(f"  {row[0]:5.0f}  {row[1] * 1e6:8.3f}  {row[2]:8.4f}  {row[3] * 1e3:8.2f}")

    # alpha: integer ratio that centres mu on 1/2 over the range
    def span(alpha):
        mu = alpha * dvbe / (vbe_r + alpha * dvbe)
        return mu.min(), mu.max()
    alpha = min(range(6, 25), key=lambda a: abs(sum(span(a)) - 1))
    low, high = span(alpha)
    print(f"\nalpha = {alpha}: mu from {low:.3f} to {high:.3f}")

    # C_i1 from the settled x1 swing
    peaks = [loop_peaks(vbe_r[i], dvbe[i], alpha) for i in range(len(temps))]
    peak1 = max(peak[1] for peak in peaks)
    peakv = max(peak[2] for peak in peaks)
    ci1 = 2 * CU * peak1 / X1_STATE
    ci1 = math.ceil(ci1 / 10e-15) * 10e-15
    print(f"x1 peak {peak1:.3f} V per (2 Cu / C_i1); C_i1 = {ci1 * 1e15:.0f} fF "
          f"(w = l = {mim_side(ci1):.2f} um), x1 within {2 * CU * peak1 / ci1:.3f} V")

    # second integrator and feed-forward
    cs2 = CU
    ci2 = cs2 / B_GAIN
    cff = 2 * cs2
    print(f"C_s2 = {cs2 * 1e15:.0f} fF, C_i2 = {ci2 * 1e15:.0f} fF (w = l = {mim_side(ci2):.2f} um), "
          f"C_ff = {cff * 1e15:.0f} fF as two units; k/b = 2")
    print(f"v within {2 * CU * peakv / ci1:.3f} V differential")

    # OTA1 gm at ss, 1.62 V, 125 C, res and cap high
    width, length, gm_id = INPUT_PAIR
    point = gmid.lookup("pfet_01v8_lvt", length, gm_id)
    c_input = point["cgg_w"] * width
    unit = mim_high(mim_side(CU))
    integrating = mim_high(mim_side(ci1))
    feedforward = 2 * unit
    beta = integrating / (integrating + (alpha + 1) * unit + c_input)
    load = integrating * (1 - beta) + feedforward + CMFB_LOAD * MIM_CA_HIGH / MIM_CA + WIRE_LOAD
    taus = math.log(1 / SETTLE_ERROR)
    gm = taus * load / (beta * SETTLE_LIN)
    print(f"\nAt cap high: Cu = {unit * 1e15:.1f} fF, C_i1 = {integrating * 1e15:.0f} fF, "
          f"input {c_input * 1e15:.0f} fF, beta = {beta:.3f}, load = {load * 1e15:.0f} fF")
    print(f"OTA1 needs gm >= {gm * 1e6:.1f} uS for {taus:.1f} time constants in {SETTLE_LIN * 1e9:.0f} ns")


if __name__ == "__main__":
    main()
