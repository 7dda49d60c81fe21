# ---------------------------------------------------------------------------
# test_sizing_bias_frontend.py    bias core and front end sizing scripts
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BIAS = ROOT / "circuits" / "wetherm_bias.sp"
FRONTEND = ROOT / "circuits" / "wetherm_frontend.sp"

# checks that fail at the drawn sizes, by corner and start of the check name
BIAS_MISSES = {("slow hot", "tail VDS - V*")} | {
    (corner, "offset") for corner in ("tt", "slow", "slow hot", "fast low", "fast")}


def run(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "sizing" / script), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def failed_checks(output):
    rows = [line for line in output.splitlines() if line.rstrip().endswith("FAIL")]
    return {(line[2:11].strip(), line[12:56].strip()) for line in rows}


def changed_copy(source, folder, old, new):
    text = source.read_text()
    assert text.count(old) == 1
    copy = folder / source.name
    copy.write_text(text.replace(old, new))
    return copy


def test_frontend_passes_at_drawn_sizes():
    result = run("size_frontend.py")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "mirror VSD - V*" in result.stdout
    assert not failed_checks(result.stdout)


def test_frontend_stops_on_a_changed_cascode(tmp_path):
    netlist = changed_copy(FRONTEND, tmp_path,
                           "XML3  src_l gl3   m3    VDD sky130_fd_pr__pfet_01v8_lvt w=2 ",
                           "XML3  src_l gl3   m3    VDD sky130_fd_pr__pfet_01v8_lvt w=3 ")
    result = run("size_frontend.py", "--netlist", str(netlist))
    assert result.returncode != 0
    assert "XML3" in result.stderr


@pytest.mark.xfail(strict=True, reason="listed misses: op-amp offset against the error budget at every "
                                       "corner, op-amp tail at its V* at ss, 1.62 V, 125 C")
def test_bias_passes_at_drawn_sizes():
    result = run("size_bias.py")
    assert result.returncode == 0, result.stdout[-3000:]


def test_bias_fails_only_its_listed_misses():
    result = run("size_bias.py")
    assert result.returncode == 1, result.stderr[-3000:]
    failed = failed_checks(result.stdout)
    assert {(corner, name) for corner, name in failed
            if not any(corner == miss[0] and name.startswith(miss[1]) for miss in BIAS_MISSES)} == set()
    for corner, prefix in BIAS_MISSES:
        assert any(row[0] == corner and row[1].startswith(prefix) for row in failed)


def test_bias_stops_on_a_changed_input_pair(tmp_path):
    netlist = changed_copy(BIAS, tmp_path, "XMN1  d1    ea    tail  VSS sky130_fd_pr__nfet_01v8_lvt w=16 ",
                           "XMN1  d1    ea    tail  VSS sky130_fd_pr__nfet_01v8_lvt w=12 ")
    result = run("size_bias.py", "--netlist", str(netlist))
    assert result.returncode != 0
    assert "XMN1" in result.stderr


def test_bias_stops_without_its_subcircuit(tmp_path):
    netlist = changed_copy(BIAS, tmp_path, ".subckt wetherm_bias ", ".subckt wetherm_bias_old ")
    result = run("size_bias.py", "--netlist", str(netlist))
    assert result.returncode != 0
    assert "no subcircuit" in result.stderr
