# ---------------------------------------------------------------------------
# test_model.py    real-number model in Icarus
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

from model.blocks import (SOURCES, ModelError, compile_model, model_output, read_parameters,  # noqa: E402
                          residue_counts, run_model, write_parameters)
from wetherm.decode import temperature_from_mu  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.txt"
FAULTS = ROOT / "tests" / "faults"


def ideal_mu(values):
    delta = values["vbe_r_0"] - values["vbe_l_0"]
    return values["alpha"] * delta / (values["vbe_r_0"] + values["alpha"] * delta)


@pytest.fixture(scope="module")
def binaries(tmp_path_factory):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    return {length: compile_model(folder, length, 1, warmup=2) for length in (128, 1024)}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length", [128, 1024])
def test_ideal_count(binaries, length):
    values = read_parameters(IDEAL)
    count, residue = run_model(binaries[length], IDEAL)[0]
    expected = length * ideal_mu(values)
    assert abs(count - expected) <= 1
    assert abs(count + residue_counts(residue, values) - expected) < 0.01


def test_dem_states_average(binaries, tmp_path):
    """Unequal states that average to the ideal ones give the ideal count."""
    values = read_parameters(IDEAL)
    spread = np.array([3, -1, 2, -4, 1, -2, 4, -3]) * 1e-3
    for state in range(8):
        values[f"vbe_l_{state}"] += spread[state]
    path = write_parameters(tmp_path / "spread.txt", values)
    count, residue = run_model(binaries[1024], path)[0]
    corrected = count + residue_counts(residue, values)
    assert abs(corrected - 1024 * ideal_mu(read_parameters(IDEAL))) < 0.05


def test_offset_charge_sign(binaries, tmp_path):
    """OTA1's offset adds (alpha + 1) Cu Vos each clock whatever bs is."""
    values = read_parameters(IDEAL)
    values["vos1"] = 2e-3
    path = write_parameters(tmp_path / "offset.txt", values)
    count, residue = run_model(binaries[1024], path)[0]
    delta = values["vbe_r_0"] - values["vbe_l_0"]
    expected = (values["alpha"] * delta + (values["alpha"] + 1) * values["vos1"] / 2) / \
        (values["vbe_r_0"] + values["alpha"] * delta)
    assert abs((count + residue_counts(residue, values)) / 1024 - expected) < 2e-5


# ---------------------------------------------------------------------------
# OTA1 offset after the 25 C trim
# ---------------------------------------------------------------------------

def pair_errors(binary, folder, vos1):
    table = np.loadtxt(CASES / "model_pair_tt.txt")
    base = read_parameters(IDEAL)
    base["vos1"] = vos1
    errors = []
    for temperature, vbe_l, vbe_r in table:
        values = dict(base)
        for state in range(8):
            values[f"vbe_l_{state}"] = values[f"vbe_r_{state + 8}"] = vbe_l
            values[f"vbe_r_{state}"] = values[f"vbe_l_{state + 8}"] = vbe_r
        path = write_parameters(folder / f"pair_{temperature:g}.txt", values)
        count, residue = run_model(binary, path)[0]
        mu = (count + residue_counts(residue, values)) / 1024
        errors.append(temperature_from_mu(mu) - temperature)
    errors = np.array(errors)
    return table[:, 0], errors, errors - errors[table[:, 0] == 25][0]


def test_ideal_pair_reads_true(binaries, tmp_path):
    _, errors, _ = pair_errors(binaries[1024], tmp_path, 0.0)
    assert np.abs(errors).max() < 0.02


def test_ota1_offset_trimmed(binaries, tmp_path):
    temperatures, errors, trimmed = pair_errors(binaries[1024], tmp_path, 1e-3)
    assert np.abs(trimmed).max() <= 0.2

    # the untrimmed shift at 25 C follows (alpha + 1) Vos / 2 in the numerator
    table = np.loadtxt(CASES / "model_pair_tt.txt")
    vbe_l, vbe_r = table[temperatures == 25][0][1:]
    delta = vbe_r - vbe_l
    mu = 13 * delta / (vbe_r + 13 * delta)
    shifted = temperature_from_mu(mu + 14 * 1e-3 / 2 / (vbe_r + 13 * delta)) - temperature_from_mu(mu)
    assert errors[temperatures == 25][0] == pytest.approx(shifted, rel=0.05)


# ---------------------------------------------------------------------------
# PNP swap and back-to-back conversions
# ---------------------------------------------------------------------------

def mismatched(folder, shift=1e-3):
    """Ideal blocks with Q_L's VBE raised by shift at either current."""
    values = read_parameters(IDEAL)
    for pattern in range(16):
        values[f"vbe_l_{pattern}"] += shift
    return values, write_parameters(folder / "mismatch.txt", values)


def corrected_mu(binary, path, values, length, swap):
    count, residue = run_model(binary, path, swap=swap)[0]
    return (count + residue_counts(residue, values, swap)) / length


def test_swap_removes_pnp_mismatch(binaries, tmp_path):
    """A VBE shift of Q_L moves mu to first order with the swap off only."""
    shift = 1e-3
    values, path = mismatched(tmp_path, shift)
    ideal = read_parameters(IDEAL)
    high, delta = ideal["vbe_r_0"], ideal["vbe_r_0"] - ideal["vbe_l_0"]

    off = corrected_mu(binaries[1024], path, values, 1024, swap=False)
    assert off == pytest.approx(13 * (delta - shift) / (high + 13 * (delta - shift)), abs=2e-5)

    # what the swap leaves is VBE raised by half the shift, plus the DEM
    # cycles that fall unevenly between the two swap states
    on = corrected_mu(binaries[1024], path, values, 1024, swap=True)
    first_order = off - ideal_mu(ideal)
    assert abs(on - 13 * delta / (high + shift / 2 + 13 * delta)) < 0.03 * abs(first_order)
    assert abs(on - ideal_mu(ideal)) < 0.1 * abs(first_order)


def test_swap_mode_compiled_or_given(binaries, tmp_path):
    values, path = mismatched(tmp_path)
    binary = compile_model(tmp_path, 128, 1, warmup=2, swap=False)
    assert run_model(binary, path) == run_model(binaries[128], path, swap=False)
    assert run_model(binary, path, swap=True) == run_model(binaries[128], path)
    assert run_model(binary, path) != run_model(binaries[128], path)


def test_tap_equals_shorter_conversion(binaries, tmp_path):
    values, path = mismatched(tmp_path)
    binary = compile_model(tmp_path, 1024, 1, warmup=2, tap=128)
    conversions, taps = model_output(binary, path)
    assert taps == run_model(binaries[128], path)
    assert conversions == run_model(binaries[1024], path)


def back_to_back(folder, sources=None):
    values, path = mismatched(folder)
    binary = compile_model(folder, 128, 4, warmup=2, sources=sources)
    return run_model(binary, path, conversions=4)


def test_back_to_back_conversions(tmp_path):
    """Conversions that follow one another read as the first from reset."""
    results = back_to_back(tmp_path)

    # each conversion leaves the pointer and the swap sequence part-way
    count = results[0][0]
    assert (128 - count) % 32 != 0
    assert results == [results[0]] * 4


def test_back_to_back_fault(tmp_path):
    """A controller that keeps its sequences at CLEAR fails the same check."""
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(ROOT / "rtl" / "wetherm_ctrl.sv", copy)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / "ctrl_sequences_kept.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    sources = [copy / "wetherm_ctrl.sv" if source.name == "wetherm_ctrl.sv" else source for source in SOURCES]
    results = back_to_back(tmp_path, sources)
    assert any(result != results[0] for result in results[1:])


# ---------------------------------------------------------------------------
# Bad parameter files
# ---------------------------------------------------------------------------

def test_missing_file(binaries, tmp_path):
    with pytest.raises(ModelError):
        run_model(binaries[128], tmp_path / "absent.txt")


@pytest.mark.parametrize("change", ["drop alpha", "garble alpha", "unknown name", "truncate"])
def test_garbled_file(binaries, tmp_path, change):
    lines = IDEAL.read_text().splitlines()
    if change == "drop alpha":
        lines = [line for line in lines if not line.startswith("alpha")]
    elif change == "garble alpha":
        lines = [line.replace("13", "thirteen") if line.startswith("alpha") else line for line in lines]
    elif change == "unknown name":
        lines.append("alfa 13")
    else:
        lines = lines[:10]
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        run_model(binaries[128], path)
