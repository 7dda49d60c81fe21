# ---------------------------------------------------------------------------
# test_sizing_comparator_phases.py    comparator and phase sizing scripts
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import size_phases  # noqa: E402
from netlist import read_subckt  # noqa: E402


def run(script, netlist=None):
    command = [sys.executable, str(ROOT / "sizing" / script)]
    if netlist:
        command += ["--netlist", str(netlist)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def changed_copy(tmp_path, name, instance, old, new):
    """Copy of a netlist with one parameter of one instance changed."""
    text = (ROOT / "circuits" / name).read_text()
    pattern = rf"^({instance}\s.*?\s){re.escape(old)}(\s)"
    edited, count = re.subn(pattern, rf"\g<1>{new}\g<2>", text, count=1, flags=re.M)
    assert count == 1, f"{instance} {old} not found in {name}"
    path = tmp_path / name
    path.write_text(edited)
    return path


# ---------------------------------------------------------------------------
# Drawn netlists pass
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("script", ["size_comparator.py", "size_phases.py"])
def test_drawn_sizes_pass(script):
    result = run(script)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "FAIL" not in result.stdout
    assert "Limits:" in result.stdout


# ---------------------------------------------------------------------------
# A changed size stops the script
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("script, netlist, instance, old, new", [
    ("size_comparator.py", "wetherm_comparator.sp", "XM1", "w=16", "w=8"),
    ("size_comparator.py", "wetherm_comparator.sp", "XMT", "l=0.5", "l=0.15"),
    ("size_phases.py",     "wetherm_phases.sp",     "XRG", "l=34", "l=20"),
    ("size_phases.py",     "wetherm_phases.sp",     "XDP", "w=1.26", "w=2"),
])
def test_changed_size_fails(tmp_path, script, netlist, instance, old, new):
    result = run(script, changed_copy(tmp_path, netlist, instance, old, new))
    assert result.returncode != 0
    assert instance in result.stdout + result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run("size_phases.py", tmp_path / "absent.sp")
    assert result.returncode != 0


# ---------------------------------------------------------------------------
# Netlist reading and the phase checks
# ---------------------------------------------------------------------------

def test_read_subckt(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text("* title\n.subckt block a b\n"
                    "XM1 a b a a sky130_fd_pr__nfet_01v8 w=2 l=0.5 $ note w=9\n"
                    "+ ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
                    "C1 a b 3f\n.ends block\nXM2 a b a a sky130_fd_pr__nfet_01v8 w=7 l=7\n")
    devices = read_subckt(path)
    assert set(devices) == {"XM1", "C1"}
    assert devices["XM1"]["model"] == "sky130_fd_pr__nfet_01v8"
    assert (devices["XM1"]["w"], devices["XM1"]["l"], devices["XM1"]["pd"]) == (2.0, 0.5, 4.58)


def stages(**delays):
    """Stage delays in ns, rise and fall alike unless given as a pair."""
    rows = {}
    for stage in ("gap", "sample", "ph1c", "ph2d"):
        value = delays[stage]
        rise, fall = value if isinstance(value, tuple) else (value, value)
        rows[stage] = {"rise": rise * 1e-9, "fall": fall * 1e-9}
    return rows


def test_phase_checks_pass_at_plan():
    failures, decided = size_phases.checks("plan", stages(gap=10, sample=60, ph1c=3, ph2d=1), 0.0, 0.5e-9)
    assert failures == []
    assert decided == pytest.approx(33e-9)


@pytest.mark.parametrize("ph2d, edge", [((1, 0.2), "rise"), ((0.2, 1), "fall")])
def test_phase_checks_catch_each_ph2d_edge(ph2d, edge):
    failures, _ = size_phases.checks("case", stages(gap=10, sample=60, ph1c=3, ph2d=ph2d), 0.0, 0.5e-9)
    assert len(failures) == 1
    assert f"ph2d {edge} lags" in failures[0]


def test_phase_checks_catch_early_sample_and_short_hold():
    failures, _ = size_phases.checks("case", stages(gap=10, sample=30, ph1c=1.5, ph2d=1), 0.0, 0.5e-9)
    text = " ".join(failures)
    assert "ph1s at 30.0 ns" in text
    assert "ph1c delay 1.50 ns" in text


def test_phase_checks_catch_crossover():
    failures, _ = size_phases.checks("case", stages(gap=10, sample=60, ph1c=3, ph2d=1), 2e-6, 0.5e-9)
    assert any("crossover" in failure for failure in failures)
