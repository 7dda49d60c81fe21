# ---------------------------------------------------------------------------
# conversion.py    reading of one whole-circuit conversion
# ---------------------------------------------------------------------------
"""Temperature of a circuit bench run, plain and residue-corrected.

A 128-clock count moves in steps of about 5.5 C, so the plain count can
read several degrees off. The circuit bench also prints the first
integrator's final residue in counts, which the product cannot read; the
count plus that residue resolves about 0.001 count and reads the
temperature that the charge balance gives.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wetherm.decode import DecodeError, decode_stream, mu_from_temperature, read_stream, temperature_from_mu  # noqa: E402


def printed(log):
    """Figures that the circuit bench printed, as name = value lines."""
    if not log.is_file():
        raise DecodeError(f"{log}: no such file")
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+) = (\S+)$", log.read_text(errors="replace"), re.M)}
    missing = {"count", "residue_counts", "model_count", "model_residue_counts"} - set(values)
    if missing:
        raise DecodeError(f"{log}: the circuit bench printed no {', '.join(sorted(missing))}")
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Reading of a circuit bench run.")
    parser.add_argument("run", type=Path, help="run folder of the circuit bench")
    parser.add_argument("--expect", type=float, metavar="C", help="temperature of the run")
    options = parser.parse_args(arguments)
    try:
        result = decode_stream(read_stream(options.run / "bitstream.txt"))
        values = printed(options.run / "command.log")
        if values["count"] != result["count"]:
            raise DecodeError(f"bitstream holds {result['count']} ones, the bench printed count {values['count']:g}")
        clocks = result["clocks"]
        corrected = result["count"] + values["residue_counts"]
        model = values["model_count"] + values["model_residue_counts"]
        step = temperature_from_mu((result["count"] + 1) / clocks) - result["temperature_c"]
        lines = [
            ("count", f"{result['count']} of {clocks}"),
            ("mu", f"{result['mu']:.6f}"),
            ("temperature", f"{result['temperature_c']:.2f} C from the count, in steps of {step:.2f} C a count"),
            ("residue", f"{values['residue_counts']:+.4f} count, the first integrator's final state"),
            ("corrected", f"{corrected:.4f} of {clocks}, {temperature_from_mu(corrected / clocks):.2f} C"),
            ("model", f"{values['model_count']:g} of {clocks}, corrected {model:.4f}"),
        ]
        if options.expect is not None:
            lines.append(("expected", f"{mu_from_temperature(options.expect) * clocks:.4f} of {clocks} "
                                      f"at {options.expect:g} C by the decoder's fit"))
    except DecodeError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 2
    for name, text in lines:
        print(f"{name:<11} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
