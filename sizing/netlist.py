# ---------------------------------------------------------------------------
# netlist.py    device sizes of a SPICE subcircuit
# ---------------------------------------------------------------------------

import sys
from pathlib import Path


def read_subckt(path, name=None):
    """Devices of a .subckt (the first, or the one named): name -> model, nodes and parameters."""
    if not Path(path).is_file():
        sys.exit(f"netlist {path} not found")
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = name is None or words[1] == name
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        values = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key.lower()] = float(value)
            else:
                plain.append(word)
        devices[words[0].upper()] = {"model": plain[-1], "nodes": plain[:-1], **values}
    return devices
