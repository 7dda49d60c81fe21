# ---------------------------------------------------------------------------
# spice.py    deck helpers and the ngspice runner
# ---------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# A run fails on any of these in its output, as well as on a non-zero exit.
# A failed .meas keeps its old value and an unknown vector echoes nothing,
# so both void the run. ngspice lowercases the d_cosim file name, so a run
# folder with capitals leaves the controller unloaded.
FAILURES = re.compile(r"^\s*Error\b|simulation\(s\) aborted|timestep too small|"
                      r"no such variable|measure .* failed|Unable to open input file|"
                      r"mismatched XSPICE/co-simulator", re.M | re.I)


class SpiceError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def subcircuits(text):
    """Map of subcircuit name to its text, from a SPICE file."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I):
        found[match[1].lower()] = match[0]
    return found


def kit_cells(sources, present=()):
    """Standard cells that the sources use and the netlist lacks."""
    wanted = set()
    for text in sources:
        wanted |= {name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text)}
    wanted -= set(present)
    if not wanted:
        return ""
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    cells = subcircuits(library.read_text())
    missing = wanted - set(cells)
    if missing:
        raise SpiceError(f"kit cells not found in {library}: {sorted(missing)}")
    return "\n".join(cells[name] for name in sorted(wanted))


def plain_start_up(folder):
    """A copy of the run's ngspice start-up file without HSPICE compatibility.

    Returns the folder to give as SPICE_USERINIT_DIR.
    """
    folder = Path(folder) / "plain_spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    lines = source.read_text().splitlines() if os.environ.get("SPICE_USERINIT_DIR") and source.is_file() else []
    lines = [line for line in lines if "ngbehavior" not in line]
    if not any("num_threads" in line for line in lines):
        lines.insert(0, "set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

def simulate(deck, log=None, start_up=None):
    """Run ngspice in batch on a deck, in the deck's folder; return its output.

    The output goes to log (the deck's name with .log by default). start_up
    names a folder whose .spiceinit replaces the environment's.
    """
    deck = Path(deck).resolve()
    log = Path(log) if log else deck.with_suffix(".log")
    environment = dict(os.environ)
    if start_up:
        environment["SPICE_USERINIT_DIR"] = str(start_up)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    failure = FAILURES.search(text)
    if result.returncode != 0 or failure:
        said = f", '{failure[0].strip()}'" if failure else ""
        raise SpiceError(f"ngspice failed on {deck.name} (exit {result.returncode}{said}); see {log}\n{text[-1500:]}")
    return text


def cpu_seconds():
    """User and system time of this process and every child it waited for."""
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)
