# ---------------------------------------------------------------------------
# plot_datasheet.py    generates the datasheet's curves from a sign-off run
# ---------------------------------------------------------------------------
"""Draw doc/datasheet_error.png and doc/datasheet_startup.png.

    python3 scripts/plot_datasheet.py "RUN" build/signoff/wetherm

The folder is the output of `signoff run signoff/wetherm.toml`; RUN names
that run on each plot.
"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
LIMIT_C = 2.5


def curves(folder, corner):
    """Temperature, mu and trimmed error of every mismatch sample of a corner."""
    files = sorted((folder / "spec/model").glob(f"{corner}_sample_*/curve.csv"))
    if not files:
        sys.exit(f"plot_datasheet: no model curves for {corner} under {folder}")
    tables = [np.genfromtxt(path, delimiter=",", names=True) for path in files]
    temperature = tables[0]["temperature_c"]
    for table in tables:
        if not np.array_equal(table["temperature_c"], temperature):
            sys.exit("plot_datasheet: model curves with different temperature grids")
    mu = np.array([table["mu"] for table in tables])
    trimmed = np.array([table["trimmed_c"] for table in tables])
    return temperature, mu, trimmed


def error_plot(folder, run, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    for corner, colour in CORNERS.items():
        temperature, mu, trimmed = curves(folder, corner)
        top.plot(temperature, mu.mean(axis=0), color=colour, label=corner)
        mean = trimmed.mean(axis=0)
        sigma = trimmed.std(axis=0, ddof=1)
        bottom.plot(temperature, mean, color=colour, label=f"{corner}, mean of {len(trimmed)}")
        bottom.fill_between(temperature, mean - 3 * sigma, mean + 3 * sigma, color=colour, alpha=0.2)
    for bound in (-LIMIT_C, LIMIT_C):
        bottom.axhline(bound, color="black", linestyle="--", linewidth=0.8)
    top.set_ylabel("μ")
    top.legend()
    top.grid(True, linewidth=0.3)
    bottom.set_xlabel("Temperature, C")
    bottom.set_ylabel("Trimmed error, C (mean ± 3σ)")
    bottom.legend(fontsize="small")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle(f"Bitstream mean and trimmed error, model, {run}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def startup_plot(folder, run, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, colour in CORNERS.items():
        data = folder / "spec/bias_start" / corner / "startup.txt"
        if not data.is_file():
            sys.exit(f"plot_datasheet: {data} not found")
        table = np.loadtxt(data)
        shown = table[:, 0] <= 10e-6
        axes.plot(table[shown, 0] * 1e6, table[shown, 1] * 1e6, color=colour, label=corner)
    axes.set_xlabel("Time from the start of a 1 µs supply ramp, µs")
    axes.set_ylabel("I_B, µA")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Bias core start-up, schematic, {run}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run.")
    parser.add_argument("run", help="the run, as the plots name it")
    parser.add_argument("folder", help="output folder of signoff run signoff/wetherm.toml")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    error_plot(folder, arguments.run, ROOT / "doc/datasheet_error.png")
    startup_plot(folder, arguments.run, ROOT / "doc/datasheet_startup.png")


if __name__ == "__main__":
    main()
