# ---------------------------------------------------------------------------
# logic.py    controller benches in Icarus
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl/wetherm_ctrl.sv"
MODEL = ROOT / "model/wetherm_model.sv"
PARAMETERS = ROOT / "tests/cases/model_tt_25c.txt"
LENGTHS = (128, 100, 4096)


class BenchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=log.parent)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed (exit {result.returncode}); see {log}")
    return text


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"no single '{name}' in {log}")
    return int(found[0])


def simulate(folder, name, sources, parameters=(), plusargs=()):
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}_compile.log"
    text = run(["iverilog", "-g2012", "-o", str(binary), *parameters, *map(str, sources)], log)

    # Icarus can drop a construct it does not support with only a message.
    if re.search(r"sorry", text, re.I):
        raise BenchError(f"iverilog left a construct out; see {log}")
    return run(["vvp", "-n", str(binary), *plusargs], folder / f"{name}.log"), folder / f"{name}.log"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (CONTROLLER, MODEL, PARAMETERS):
        if not path.exists():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")

    # controller around the model
    failures = 0
    for length in LENGTHS:
        text, log = simulate(folder, f"ctrl_{length}",
                             [ROOT / "rtl/wetherm_ctrl_tb.sv", CONTROLLER, MODEL],
                             [f"-Pwetherm_ctrl_tb.LENGTH={length}"], [f"+model={PARAMETERS}"])
        count = figure(text, "failures", log)
        print(f"failures_{length} = {count}")
        failures += count

    # reset with unknown inputs
    text, log = simulate(folder, "reset", [ROOT / "rtl/wetherm_ctrl_reset_tb.sv", CONTROLLER])
    failures += figure(text, "failures", log)
    unknowns = figure(text, "reset_unknowns", log)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
