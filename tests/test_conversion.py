# ---------------------------------------------------------------------------
# test_conversion.py    reading of a circuit bench run
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from conversion import main  # noqa: E402
from wetherm import mu_from_temperature  # noqa: E402


def run_folder(folder, count, residue, printed=None):
    bits = [1] * count + [0] * (128 - count)
    (folder / "bitstream.txt").write_text("wetherm bitstream\nclocks = 128\n" + "".join(map(str, bits)) + "\n")
    lines = printed if printed is not None else [f"count = {count}", f"residue_counts = {residue}",
                                                   f"model_count = {count}", f"model_residue_counts = {residue}"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_corrected_reading_takes_the_residue(tmp_path, capsys):
    exact = mu_from_temperature(25.0) * 128
    count = int(exact)
    assert main([str(run_folder(tmp_path, count, exact - count)), "--expect", "25"]) == 0
    output = capsys.readouterr().out
    assert "25.00 C" in output.split("corrected")[1].splitlines()[0]
    assert "in steps of" in output


def test_missing_residue_fails(tmp_path, capsys):
    assert main([str(run_folder(tmp_path, 60, 0.5, ["count = 60"]))]) == 2
    assert "residue_counts" in capsys.readouterr().err


def test_count_against_stream_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, 60, 0.5, ["count = 61", "residue_counts = 0.5", "model_count = 61",
                                              "model_residue_counts = 0.5"])
    assert main([str(folder)]) == 2
    assert "count 61" in capsys.readouterr().err
