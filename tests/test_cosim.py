# ---------------------------------------------------------------------------
# test_cosim.py    controller through ngspice d_cosim
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_controller_in_ngspice():
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)
    result = subprocess.run(["ngspice", "-b", "tests/cases/ctrl_cosim.sp"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {name: float(value) * 1e6 for name, value in re.findall(r"^(\w+_us) = (\S+)$", result.stdout, re.M)}
    assert set(figures) == {"dem0_low_us", "dem1_high_us", "release_us", "done_us", "swap_high_us"}, result.stdout[-2000:]

    # reset at 1.5 us, 32 warm-up clocks, one idle and one clear clock
    assert 34.5 < figures["release_us"] < 36.5
    assert abs(figures["done_us"] - figures["release_us"] - 128) < 0.5
    assert figures["release_us"] < figures["dem0_low_us"]
    assert abs(figures["dem0_low_us"] - figures["dem1_high_us"]) < 0.01

    # swap on: state 1 after the first DEM cycle, eight decisions of 0
    assert figures["release_us"] + 8 < figures["swap_high_us"] < figures["release_us"] + 14
