# ---------------------------------------------------------------------------
# test_decode.py    decoder and command-line cases
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from wetherm import DecodeError, decode_count, decode_stream, mu_from_temperature, read_stream, temperature_from_mu
from wetherm.__main__ import main
from wetherm.coefficients import MU_RANGE
from wetherm.decode import TEMPERATURE_RANGE

CASES = Path(__file__).resolve().parent / "cases"


def test_known_stream_reads_25c():
    result = decode_stream(read_stream(CASES / "stream_25c.txt"))
    assert result["clocks"] == 4096
    assert abs(result["temperature_c"] - 25.0) < 0.5


def test_sign_flip_moves_reading():
    good = decode_stream(read_stream(CASES / "stream_25c.txt"))
    flipped = decode_stream(read_stream(CASES / "stream_25c_inverted.txt"))
    assert abs(flipped["mu"] - (1 - good["mu"])) < 1e-12
    assert abs(flipped["temperature_c"] - good["temperature_c"]) > 20


def test_swapped_bit_order_of_count_is_refused():
    count = decode_stream(read_stream(CASES / "stream_25c.txt"))["count"]
    swapped = int(format(count, "013b")[::-1], 2)
    with pytest.raises(DecodeError):
        decode_count(swapped, 4096)


def test_reversed_stream_keeps_mean():
    bits = read_stream(CASES / "stream_25c.txt")
    assert decode_stream(bits[::-1])["count"] == decode_stream(bits)["count"]


def test_truncated_file_is_refused():
    with pytest.raises(DecodeError, match="3000 bits"):
        read_stream(CASES / "stream_25c_truncated.txt")


def test_garbled_file_is_refused():
    with pytest.raises(DecodeError, match="other than 0 and 1"):
        read_stream(CASES / "stream_garbled.txt")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(DecodeError, match="no such file"):
        read_stream(tmp_path / "absent.txt")


def test_trim_offset_is_subtracted():
    plain = decode_count(1940, 4096)["temperature_c"]
    assert decode_count(1940, 4096, offset_c=1.5)["temperature_c"] == pytest.approx(plain - 1.5)


def test_fit_round_trip_over_range():
    for temperature in (-40.0, 25.0, 125.0):
        mu = mu_from_temperature(temperature)
        assert decode_count(round(mu * 1e6), 1000000)["temperature_c"] == pytest.approx(temperature, abs=0.01)


def test_command_line(capsys):
    assert main([str(CASES / "stream_25c.txt")]) == 0
    assert "temperature" in capsys.readouterr().out
    assert main([str(CASES / "stream_garbled.txt")]) == 2
    assert "other than 0 and 1" in capsys.readouterr().err


def test_command_line_expected_count(capsys):
    assert main(["--count", "60", "--clocks", "128", "--expect", "25"]) == 0
    lines = dict(line.split("=", 1) for line in capsys.readouterr().out.splitlines())
    expected = float(lines["expected    "].split()[0])
    assert expected == pytest.approx(128 * mu_from_temperature(25.0), abs=0.01)
    assert main(["--count", "60", "--clocks", "128", "--expect", "125"]) == 0
    hot = dict(line.split("=", 1) for line in capsys.readouterr().out.splitlines())
    assert float(hot["expected    "].split()[0]) > expected + 10


def test_decodes_beyond_specified_range():
    for temperature in (-60.0, 145.0):
        mu = mu_from_temperature(temperature)
        assert decode_count(round(mu * 1e6), 1000000)["temperature_c"] == pytest.approx(temperature, abs=0.01)


def test_refusal_names_applied_bounds():
    low, high = MU_RANGE
    bounds = [f"{low:.4f}", f"{high:.4f}", f"{TEMPERATURE_RANGE[0]:.2f}", f"{TEMPERATURE_RANGE[1]:.2f}"]
    for mu in (low - 1e-4, high + 1e-4):
        with pytest.raises(DecodeError) as refused:
            temperature_from_mu(mu)
        assert all(bound in str(refused.value) for bound in bounds)
    with pytest.raises(DecodeError) as refused:
        mu_from_temperature(TEMPERATURE_RANGE[1] + 1)
    assert all(bound in str(refused.value) for bound in bounds)
    assert temperature_from_mu(low) == pytest.approx(TEMPERATURE_RANGE[0])
