# ---------------------------------------------------------------------------
# size_phases.py    phase generator RC delays and reader thresholds
# ---------------------------------------------------------------------------
"""RC delays, reader thresholds and crossover current of wetherm_phases.

    python3 sizing/size_phases.py [--netlist circuits/wetherm_phases.sp]

Each delay is an inv_1 driving a res_high_po resistor into a cap_mim_m3_1
capacitor, read by a long-channel inverter. The resistors and capacitors
are measured in ngspice at each corner. Driver resistance, gate loads,
the reader's switching threshold and the current that moves its output
come from the gm/ID tables. A stage delay is the ramp to the reader's
threshold plus the time the reader takes to swing its load by half the
supply. The kit gates around each stage are left out, and the upper
bounds carry an allowance for them.

The resistors and capacitors were chosen on the phases bench to put the
intervals at tt near the timing plan (ph1 10.45 ns after CLK, ph1c
3.09 ns after ph1, ph1s 60.39 ns after CLK, ph2d 1.22 ns behind ph2).
The readers switch near 0.4 VDD rather than VDD/2, so a rising ramp
reaches the threshold in about 60% of the time of a falling one.

Against the phases bench at tt, slow and fast, the ph1c and ph1s
estimates are within 13% and the ph2d lag within 19%. The gap estimates
fall 9 to 40% short, because the bench also counts the kit gates in those
paths. At the fast corner the bench reads ph1c 2.18 ns after ph1 and
ph2d 0.96 ns behind ph2 where this script gives 2.47 ns and 1.14 ns, so
those two checks have less margin there than printed.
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
from size_comparator import check_drawn, junction, table_point

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "wetherm_phases.sp"

# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------

# name, process, supply (V), temperature (C), passives
CORNERS = [
    ("tt",             "tt", 1.80,  25, "typical"),
    ("slow",           "ss", 1.62, -40, "high"),
    ("fast",           "ff", 1.98, 125, "low"),
    ("ss_cold",        "ss", 1.62, -40, "typical"),
    ("ff_hot_low",     "ff", 1.62, 125, "typical"),
    ("ss_hot_rc_high", "ss", 1.62, 125, "high"),
    ("ss_rc_low",      "ss", 1.62, -40, "low"),
    ("ff_rc_high",     "ff", 1.98, 125, "high"),
]

SETTLE_WINDOW     = 400e-9      # first integrator settling within ph2
HALF_CLOCK        = 500e-9
DECIDED_BY        = 45e-9       # bs latched, from the clock edge
HOLD_MIN          = 2e-9        # controller hold on bs, ph1c delay alone counted
COMPARATOR_DELAY  = 10e-9       # allowance, over twice the comparator bench's worst
GATE_ALLOWANCE    = 5e-9        # kit gates of one path, upper bounds only
CROSSOVER_BUDGET  = 1e-6        # all readers, a tenth of the phases and drivers line
CLOCK             = 1e6

# Heaviest switch line of the modulator on one inv_4: 38 minimum NMOS
# switches and the route across the capacitor array.
LINE_SWITCH_WIDTH = 15.96       # um of nfet_01v8 at l = 0.15
LINE_WIRE         = 30e-15

# ---------------------------------------------------------------------------
# Drawn sizes
# ---------------------------------------------------------------------------

DRAWN = {
    "XRG": ("res_high_po",  0.35, 34.0),
    "XCG": ("cap_mim_m3_1", 7.0,  7.0),
    "XGN": ("nfet_01v8",    0.42, 4.0),
    "XGP": ("pfet_01v8",    3.0,  4.0),
    "XRS": ("res_high_po",  0.35, 200.0),
    "XCS": ("cap_mim_m3_1", 10.0, 10.0),
    "XSN": ("nfet_01v8",    0.42, 4.0),
    "XSP": ("pfet_01v8",    3.0,  4.0),
    "XRP": ("res_high_po",  0.35, 15.0),
    "XCP": ("cap_mim_m3_1", 7.0,  7.0),
    "XPN": ("nfet_01v8",    0.42, 1.0),
    "XPP": ("pfet_01v8",    1.26, 1.0),
    "XRD": ("res_high_po",  0.35, 8.0),
    "XCD": ("cap_mim_m3_1", 5.0,  5.0),
    "XDN": ("nfet_01v8",    0.42, 1.0),
    "XDP": ("pfet_01v8",    1.26, 1.0),
}

# stage: driver, resistor, capacitor, reader NMOS and PMOS, wire load, reader load
STAGES = {
    "gap":    ("XD1", "XRG", "XCG", "XGN", "XGP", "CW6", "XD3"),
    "sample": ("XS1", "XRS", "XCS", "XSN", "XSP", "CW7", "XS3"),
    "ph1c":   ("XP3", "XRP", "XCP", "XPN", "XPP", "CW8", "XP4"),
    "ph2d":   ("XR2", "XRD", "XCD", "XDN", "XDP", "CW9", "XR3"),
}
LINE_DRIVERS = ("XO1", "XO2", "XO3", "XO4", "XO6", "XO7", "XO9", "XO10")

# kit cell devices, from the cells' netlists
CELLS = {
    "sky130_fd_sc_hd__inv_1": (("nfet_01v8", 0.65, 0.15), ("pfet_01v8_hvt", 1.0, 0.15)),
    "sky130_fd_sc_hd__buf_1": (("nfet_01v8", 0.52, 0.15), ("pfet_01v8_hvt", 0.79, 0.15)),
    "sky130_fd_sc_hd__inv_4": (("nfet_01v8", 2.6, 0.15), ("pfet_01v8_hvt", 4.0, 0.15)),
}
DRIVER_CELL = "sky130_fd_sc_hd__inv_1"
LINE_CELL = "sky130_fd_sc_hd__inv_4"

LIBRARY_SECTION = {"typical": "nom", "high": "high", "low": "low"}


# ---------------------------------------------------------------------------
# Passives at a corner
# ---------------------------------------------------------------------------

def passives(devices, corners):
    """Resistance and capacitance of every drawn resistor and capacitor."""
    folder_kit = gmid.library().parent / "continuous"
    resistors = [name for name, (device, _, _) in DRAWN.items() if device == "res_high_po"]
    capacitors = [name for name, (device, _, _) in DRAWN.items() if device == "cap_mim_m3_1"]
    values = {}
    for section in sorted({passive for _, passive in corners}):
        temps = sorted({temp for temp, passive in corners if passive == section})
        lines = ["kit passives", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 "
                 "process_mc_factor=1 mismatch_factor=1"]
        for part in ("parameters_fet_tt", f"parameters_res_{LIBRARY_SECTION[section]}",
                     f"parameters_cap_{LIBRARY_SECTION[section]}", "models_global",
                     "models_resistors", "models_capacitors"):
            lines.append(f".include {folder_kit / part}.spice")
        for name in resistors:
            lines += [f"V{name} r{name} 0 1", f"{name} r{name} 0 0 sky130_fd_pr__res_high_po "
                      f"w={devices[name]['w']} l={devices[name]['l']}"]
        for name in capacitors:
            lines += [f"V{name} c{name} 0 dc 0 ac 1", f"{name} c{name} 0 sky130_fd_pr__cap_mim_m3_1 "
                      f"w={devices[name]['w']} l={devices[name]['l']}"]
        lines += [".control", "set num_threads=1"]
        for temp in temps:
            lines += [f"option temp={temp}", "op"]
            for name in resistors:
                lines += [f"let r = 1/abs(i(v{name}))", f'echo "res {temp} {name} $&r"']
            lines += ["ac lin 1 1meg 1meg"]
            for name in capacitors:
                lines += [f"let c = abs(imag(i(v{name})))/(2*pi*1e6)", f'echo "cap {temp} {name} $&c"']
        lines += [".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "passives.sp"
            deck.write_text("\n".join(lines) + "\n")
            try:
                output = simulate(deck)
            except SpiceError as error:
                sys.exit(f"size_phases: {error}")
        found = re.findall(r"^(res|cap) (\S+) (\S+) (\S+)", output, re.M)
        if len(found) != len(temps) * (len(resistors) + len(capacitors)):
            sys.exit(f"size_phases: ngspice failed:\n{output[-2000:]}")
        for _, temp, name, value in found:
            values[(section, float(temp), name.upper())] = float(value)
    return values


# ---------------------------------------------------------------------------
# Devices from the tables
# ---------------------------------------------------------------------------

def curve(device, width, length, process, temp, supply, gate):
    """Drain current over an array of gate voltages from VSS, in saturation."""
    table = gmid.load(device, process, temp)
    rows = table[np.isclose(table[:, 0], length)]
    if not len(rows):
        sys.exit(f"size_phases: no {device} table at L = {length} um")
    drive = gate if gmid.DEVICES[device]["polarity"] > 0 else supply - gate
    return np.interp(drive, rows[:, 1], rows[:, 2] * width, left=0.0)


def gate_load(parts, process, temp, supply):
    """Gate capacitance of (device, W, L) parts at half the supply."""
    return sum(table_point(device, length, process, temp, 1, supply / 2)["cgg_w"] * width
               for device, width, length in parts)


def resistance(cell, process, temp, supply):
    """Switching resistance of a kit inverter pulling up and down, 3/4 VDD over the on current."""
    result = []
    for device, width, length in reversed(CELLS[cell]):
        on = table_point(device, length, process, temp, 1, min(supply, 1.8))["id_w"] * width
        result.append(0.75 * supply / on)
    return result


def reader(devices, n_name, p_name, process, temp, supply):
    """Switching threshold and the pull-down and pull-up currents over the input voltage."""
    n_device, p_device = devices[n_name], devices[p_name]
    voltage = np.linspace(0, supply, 1801)
    pull_down = curve("nfet_01v8", n_device["w"], n_device["l"], process, temp, supply, voltage)
    pull_up = curve("pfet_01v8", p_device["w"], p_device["l"], process, temp, supply, voltage)
    crossing = int(np.argmax(pull_down >= pull_up))
    threshold = float(np.interp(0, (pull_down - pull_up)[crossing - 1:crossing + 1],
                                voltage[crossing - 1:crossing + 1]))
    gate = gate_load((("nfet_01v8", n_device["w"], n_device["l"]),
                      ("pfet_01v8", p_device["w"], p_device["l"])), process, temp, supply)
    return threshold, voltage, pull_down, pull_up, gate


def ramp(tau, supply, threshold, voltage, drive, load, rising):
    """Time from the ramp's start until the reader has swung its load by half the supply.

    The input is an RC ramp from VSS (rising) or VDD (falling) with time
    constant tau. Past the threshold, drive is the reader's net output
    current at each input voltage, which charges load.
    """
    if rising:
        start = tau * math.log(supply / (supply - threshold))
        keep = (voltage > threshold) & (voltage < supply)
        steps, current = voltage[keep], drive[keep]
        speed = (supply - steps) / tau
    else:
        start = tau * math.log(supply / threshold)
        keep = (voltage < threshold) & (voltage > 0)
        steps, current = voltage[keep][::-1], drive[keep][::-1]
        speed = steps / tau
    seconds = np.concatenate([[0], np.cumsum(np.abs(np.diff(steps)) * 0.5 * (1 / speed[1:] + 1 / speed[:-1]))])
    charge = np.concatenate([[0], np.cumsum(np.abs(np.diff(steps)) * 0.5
                                             * (current[1:] / speed[1:] + current[:-1] / speed[:-1]))])
    need = load * supply / 2
    if charge[-1] < need:
        return math.inf, start
    return start + float(np.interp(need, charge, seconds)), start


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

def corner(devices, values, process, supply, temp, passive):
    rising_drive, falling_drive = resistance(DRIVER_CELL, process, temp, supply)
    stages = {}
    crossover_total = 0.0
    for stage, (_, resistor, capacitor, n_name, p_name, wire, load_name) in STAGES.items():
        threshold, voltage, pull_down, pull_up, gate = reader(devices, n_name, p_name, process, temp, supply)
        load = values[(passive, float(temp), capacitor)] + devices[wire]["value"] + gate
        rc = values[(passive, float(temp), resistor)]
        output = (gate_load(CELLS[devices[load_name]["model"]], process, temp, supply)
                  + junction(devices[n_name]) + junction(devices[p_name]))

        # ramps through the driver, read by the reader
        rise_tau = (rc + rising_drive) * load
        fall_tau = (rc + falling_drive) * load
        rise, rise_ramp = ramp(rise_tau, supply, threshold, voltage, pull_down - pull_up, output, True)
        fall, fall_ramp = ramp(fall_tau, supply, threshold, voltage, pull_up - pull_down, output, False)

        # crossover charge of one ramp each way
        inside = voltage[1:-1]
        share = np.minimum(pull_down, pull_up)[1:-1]
        charge = (np.trapezoid(share * rise_tau / (supply - inside), inside)
                  + np.trapezoid(share * fall_tau / inside, inside))
        crossover_total += charge * CLOCK
        stages[stage] = {"threshold": threshold, "peak": float(np.minimum(pull_down, pull_up).max()),
                         "load": load, "resistance": rc, "rise": rise, "fall": fall,
                         "rise_ramp": rise_ramp, "fall_ramp": fall_ramp, "current": charge * CLOCK}

    # heaviest switch line, 10 to 90%
    line_load = (gate_load((("nfet_01v8", LINE_SWITCH_WIDTH, 0.15),), process, temp, supply) + LINE_WIRE)
    edge = 2.2 * max(resistance(LINE_CELL, process, temp, supply)) * line_load
    return stages, crossover_total, edge


def checks(name, stages, crossover_total, edge):
    """Failures of one corner. A stage's rise and fall are those of its RC ramp."""
    failures = []
    gap, sample, ph1c, ph2d = (stages[each] for each in ("gap", "sample", "ph1c", "ph2d"))

    # ph1 waits for the falling ramp of the gap, ph2 for the rising one
    for edge_name, delay in (("ph1", gap["fall"]), ("ph2", gap["rise"])):
        if delay < edge:
            failures.append(f"{name}: {edge_name} gap {delay * 1e9:.2f} ns is under the "
                            f"{edge * 1e9:.2f} ns line edge")
    if HALF_CLOCK - gap["rise"] - GATE_ALLOWANCE < SETTLE_WINDOW:
        failures.append(f"{name}: ph2 lasts under the {SETTLE_WINDOW * 1e9:.0f} ns settling window")

    # comparator clock held after ph1, decision before the input plates move
    if ph1c["fall"] < HOLD_MIN:
        failures.append(f"{name}: ph1c delay {ph1c['fall'] * 1e9:.2f} ns is under {HOLD_MIN * 1e9:.0f} ns")
    decided = gap["fall"] + ph1c["fall"] + 2 * GATE_ALLOWANCE + COMPARATOR_DELAY
    if decided > DECIDED_BY:
        failures.append(f"{name}: bs latched at {decided * 1e9:.1f} ns, after {DECIDED_BY * 1e9:.0f} ns")
    if sample["fall"] < decided:
        failures.append(f"{name}: ph1s at {sample['fall'] * 1e9:.1f} ns, before bs is latched "
                        f"at {decided * 1e9:.1f} ns")

    # ph2d behind ph2 on both edges, so the right plates switch first
    for edge_name, delay in (("rise", ph2d["fall"]), ("fall", ph2d["rise"])):
        if delay < edge:
            failures.append(f"{name}: ph2d {edge_name} lags ph2 by {delay * 1e9:.2f} ns, "
                            f"under the {edge * 1e9:.2f} ns line edge")

    if crossover_total > CROSSOVER_BUDGET:
        failures.append(f"{name}: reader crossover {crossover_total * 1e6:.2f} uA exceeds "
                        f"{CROSSOVER_BUDGET * 1e6:.1f} uA")
    return failures, decided


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(NETLIST))
    arguments = parser.parse_args()

    devices = read_subckt(arguments.netlist)
    check_drawn(devices, DRAWN, "size_phases")
    for stage, (driver_name, *_, wire, load_name) in STAGES.items():
        if devices.get(driver_name, {}).get("model") != DRIVER_CELL:
            sys.exit(f"size_phases: {stage} driver {driver_name} is not {DRIVER_CELL}")
        if devices.get(load_name, {}).get("model") not in CELLS:
            sys.exit(f"size_phases: {stage} reader load {load_name} is not a cell this script knows")
        if wire not in devices:
            sys.exit(f"size_phases: wire load {wire} is not in the netlist")
        devices[wire]["value"] = float(devices[wire]["model"].lower().rstrip("f")) * 1e-15
    for name in LINE_DRIVERS:
        if devices.get(name, {}).get("model") != LINE_CELL:
            sys.exit(f"size_phases: line driver {name} is not {LINE_CELL}")

    values = passives(devices, [(temp, passive) for _, _, _, temp, passive in CORNERS])

    print("Corner          process VDD V  T C  passives  stage    R kohm  C fF  vm/VDD  peak uA  "
          "rise ns  fall ns  cross uA")
    failures = []
    summary = []
    for name, process, supply, temp, passive in CORNERS:
        stages, crossover_total, edge = corner(devices, values, process, supply, temp, passive)
        for stage, row in stages.items():
            print(f"{name:15s} {process:7s} {supply:5.2f} {temp:4d}  {passive:8s}  {stage:7s}  "
                  f"{row['resistance'] / 1e3:6.1f}  {row['load'] * 1e15:5.0f}  "
                  f"{row['threshold'] / supply:6.2f}  {row['peak'] * 1e6:7.2f}  {row['rise'] * 1e9:7.2f}  "
                  f"{row['fall'] * 1e9:7.2f}  {row['current'] * 1e6:8.3f}")
        found, decided = checks(name, stages, crossover_total, edge)
        failures += found
        summary.append((name, edge, decided, crossover_total))

    print("\nCorner          line edge ns  bs latched by ns  crossover uA")
    for name, edge, decided, crossover_total in summary:
        print(f"{name:15s} {edge * 1e9:12.2f}  {decided * 1e9:16.1f}  {crossover_total * 1e6:12.3f}")
    print(f"Limits: gaps and ph2d lag above the line edge, ph1c {HOLD_MIN * 1e9:.0f} ns, bs latched by "
          f"{DECIDED_BY * 1e9:.0f} ns and before ph1s, ph2 {SETTLE_WINDOW * 1e9:.0f} ns, "
          f"crossover {CROSSOVER_BUDGET * 1e6:.1f} uA")
    for failure in failures:
        print("FAIL", failure)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
