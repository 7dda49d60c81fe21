# ---------------------------------------------------------------------------
# warmup.py    first conversion after a 10 ms supply ramp
# ---------------------------------------------------------------------------
"""First conversion from a slow supply ramp against a settled one.

The supply ramps from 0 V over 10 ms with the controller in reset and the
clock stopped. That run keeps only its last node voltages, and a second run
starts from them: the clock starts, reset is released 2.25 us after the end of
the ramp, and start stays high, so two conversions follow back to back. The
first runs right after the warm-up clocks; the second starts from a circuit
that has been clocked for a whole conversion.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wetherm.circuit import (LENGTH, PROBES, WARMUP, CircuitError, deck, figures,  # noqa: E402
                             read_table, setting)
from wetherm.measure import MeasureError  # noqa: E402
from wetherm.spice import SpiceError, simulate  # noqa: E402

RAMP_US = 10000.0
KEPT_US = 5.0
RELEASE_US = 2.25
CONVERSIONS = 2


def last_voltages(path):
    """Node voltages at the last point of an ASCII raw file."""
    lines = path.read_text(errors="replace").splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:start + count]]
    kinds = [line.split()[2] for line in lines[start:start + count]]
    values = lines.index("Values:") + 1
    numbers = " ".join(lines[values:]).split()
    points = len(numbers) // (count + 1)
    if points < 1:
        raise CircuitError(f"{path.name} holds no points")
    last = numbers[(points - 1) * (count + 1) + 1:points * (count + 1)]
    nodes = {}
    for name, kind, value in zip(names, kinds, last):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match and "#" not in name:
            nodes[match.group(1)] = float(value)
    return nodes


def source_nets(text):
    """Nets that a voltage source or a controller bridge sets in a deck."""
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Vv":
            nets.update(word.lower() for word in words[1:3])
    for match in re.finditer(r"^A\w*\s+\[[^\]]*\]\s+\[([^\]]*)\]\s+to_analog\b", text, re.M | re.I):
        nets.update(word.lower() for word in match[1].split())
    return nets - {"0"}


def main():
    folder, vdd, alpha = setting()

    # ramp with the clock stopped and reset held
    ramp_raw = folder / "ramp.raw"
    stop = RAMP_US + KEPT_US
    path, _ = deck(folder, vdd, WARMUP, ramp_us=RAMP_US, clock_us=2 * stop, release_us=2 * stop,
                   stop_us=stop, name="ramp", saves="all",
                   analysis=f"tran 1u {stop}u {RAMP_US}u 1u uic\nset filetype=ascii\nwrite {ramp_raw}")
    simulate(path)
    state = last_voltages(ramp_raw)

    # KLU takes .ic only on a net with a matrix element of its own. A net set
    # by a voltage source or a bridge output has none, and its source sets it
    # anyway, so those nets start free.
    sourced = source_nets(path.read_text())
    initial = "\n".join(f".ic v({name})={value:.9g}" for name, value in sorted(state.items())
                        if name.lower() not in sourced)

    # two conversions from the state at the end of the ramp
    stop = RELEASE_US + WARMUP + CONVERSIONS * (LENGTH + 2) + 4
    path, data = deck(folder, vdd, WARMUP, ramp_us=0, clock_us=0.5, release_us=RELEASE_US,
                      stop_us=stop, name="conversions", initial=initial,
                      analysis=f"tran 20n {stop}u 0 20n")
    simulate(path)

    time, waves = read_table(data, PROBES)
    first, _ = figures(time, waves, vdd, alpha, conversion=0)
    second, _ = figures(time, waves, vdd, alpha, conversion=1)
    print(f"ramp_ms = {RAMP_US / 1000:g}")
    print(f"initial_nodes = {len(state)}")
    for label, values in (("first", first), ("settled", second)):
        for name in ("count", "ideal_count", "ideal_error_counts", "x1_residue_v", "pointer_errors",
                     "swap_errors", "count_swap"):
            print(f"{label}_{name} = {values[name]:.6g}")
    print(f"warmup_difference_counts = {abs(first['count'] - second['count']):.6g}")
    residue = abs((first["count"] - first["ideal_count"]) - (second["count"] - second["ideal_count"]))
    print(f"warmup_ideal_difference_counts = {residue:.6g}")
    if first["pointer_errors"] or second["pointer_errors"]:
        raise CircuitError("the DEM pointer broke its rule")
    if first["swap_errors"] or second["swap_errors"] or not (first["count_swap"] and second["count_swap"]):
        raise CircuitError("the swap state broke its sequence, or the swap mode was off")


if __name__ == "__main__":
    try:
        main()
    except (CircuitError, MeasureError, SpiceError) as error:
        print(f"warmup: {error}", file=sys.stderr)
        sys.exit(1)
