# ---------------------------------------------------------------------------
# circuit.py    whole-circuit conversion of 128 clocks
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import ModelError, conversion, read_parameters, residue_counts  # noqa: E402
from wetherm.circuit import (LENGTH, PROBES, WARMUP, CircuitError, deck, figures,  # noqa: E402
                             read_table, setting, write_stream)
from wetherm.measure import MeasureError  # noqa: E402
from wetherm.spice import SpiceError, cpu_seconds, simulate  # noqa: E402


def main():
    folder, vdd, alpha = setting()
    path, data = deck(folder, vdd, WARMUP)
    simulate(path, folder / "ngspice.log")

    time, waves = read_table(data, PROBES)
    values, bits = figures(time, waves, vdd, alpha)
    if values["pointer_errors"]:
        raise CircuitError(f"the DEM pointer broke its rule on {values['pointer_errors']} clocks")
    if values["swap_errors"] or not values["count_swap"]:
        raise CircuitError(f"the swap state broke its sequence on {values['swap_errors']} clocks "
                           f"(swap mode reported {values['count_swap']})")
    write_stream(folder / "bitstream.txt", bits)

    # model at the same corner and temperature, fed by this run's block runs
    model = conversion(folder, float(os.environ["SIGNOFF_TEMP"]), LENGTH, WARMUP)
    model_values = read_parameters(model["parameters"])
    circuit_residue = residue_counts(values["x1_residue_v"], model_values)
    values.update({
        "model_count": model["count"],
        "model_error_counts": abs(values["count"] - model["count"]),
        "residue_counts": circuit_residue,
        "model_residue_counts": model["residue_counts"],
        "residue_difference_counts": (values["count"] + circuit_residue) - (model["count"] + model["residue_counts"]),
    })
    values["cpu_s"] = cpu_seconds()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (CircuitError, MeasureError, ModelError, SpiceError) as error:
        print(f"circuit: {error}", file=sys.stderr)
        sys.exit(1)
