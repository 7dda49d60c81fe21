# ---------------------------------------------------------------------------
# test_trim.py    one- and two-point trims and their modes
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from wetherm import DEFAULT_MODES, Modes, TrimError, decode_stream, decode_trimmed, mu_from_temperature, one_point, \
    read_stream, temperature_from_mu, two_point
from wetherm.__main__ import main
from wetherm.decode import TEMPERATURE_RANGE
from wetherm.trim import read_trims, write_trims

CASES = Path(__file__).resolve().parent / "cases"
SWAP_OFF = Modes(swap=False)


def die_reading(temperature, gain_error=0.03, offset_c=1.5):
    """Fitted temperature of a die that reads offset_c high at 25 C and
    whose slope is off by gain_error, through the decoder's own fit."""
    return temperature_from_mu(mu_from_temperature(temperature + offset_c + gain_error * (temperature - 25)))


def outputs(capsys):
    return dict((key.strip(), value.strip()) for key, value in
                (line.split("=", 1) for line in capsys.readouterr().out.splitlines()))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_two_point_known_answer():
    trim = two_point(die_reading(25.0), 25.0, die_reading(85.0), 85.0)
    assert trim.gain == pytest.approx(1 / 1.03, abs=1e-6)
    for temperature in (-40.0, 25.0, 125.0):
        assert trim.temperature(die_reading(temperature)) == pytest.approx(temperature, abs=0.001)


def test_one_point_removes_offset():
    trim = one_point(die_reading(25.0, gain_error=0.0))
    assert trim.gain == 1.0 and trim.modes == DEFAULT_MODES
    for temperature in (-40.0, 25.0, 125.0):
        assert trim.temperature(die_reading(temperature, gain_error=0.0)) == pytest.approx(temperature, abs=0.001)


def test_either_order_gives_same_trim():
    assert two_point(24.4, 25.0, 86.1, 85.0) == two_point(86.1, 85.0, 24.4, 25.0)


def test_trim_is_immutable():
    with pytest.raises(AttributeError):
        one_point(24.4).gain = 1.01


# ---------------------------------------------------------------------------
# Refused trims
# ---------------------------------------------------------------------------

def test_equal_temperatures_refused():
    with pytest.raises(TrimError, match="both test temperatures are 25 C"):
        two_point(24.4, 25.0, 24.5, 25.0)
    with pytest.raises(TrimError, match="closer than"):
        two_point(24.4, 25.0, 33.4, 34.0)


def test_gain_correction_limit():
    assert two_point(25.0, 25.0, 25.0 + 60 / 1.049, 85.0).gain == pytest.approx(1.049)
    for gain in (1.051, 0.949):
        with pytest.raises(TrimError, match="gain correction"):
            two_point(25.0, 25.0, 25.0 + 60 / gain, 85.0)


def test_reading_outside_fitted_range_refused():
    with pytest.raises(TrimError, match="outside the decoder's range"):
        two_point(24.4, 25.0, TEMPERATURE_RANGE[1] + 5, 125.0)
    with pytest.raises(TrimError, match="outside the decoder's range"):
        one_point(TEMPERATURE_RANGE[0] - 5, -40.0)


def test_gain_beyond_limit_in_file_refused():
    with pytest.raises(TrimError, match="line 3: gain correction"):
        read_trims(CASES / "trim_gain_high.txt")


# ---------------------------------------------------------------------------
# Modes
# ---------------------------------------------------------------------------

def test_code_of_untrimmed_modes_refused():
    count = round(4096 * mu_from_temperature(25.0))
    with pytest.raises(TrimError) as refused:
        decode_trimmed(count, 4096, one_point(24.4), SWAP_OFF)
    assert "swap=off" in str(refused.value) and "swap=on" in str(refused.value)


def test_trim_chosen_by_modes():
    trims = read_trims(CASES / "trim_two_sets.txt")
    count = round(4096 * mu_from_temperature(25.0))
    on = decode_trimmed(count, 4096, trims, DEFAULT_MODES)
    off = decode_trimmed(count, 4096, trims, SWAP_OFF)
    assert on["trimmed_c"] == pytest.approx(25 + 1.015 * (on["temperature_c"] - 24.381))
    assert off["trimmed_c"] == pytest.approx(25 + 0.982 * (off["temperature_c"] - 26.904))


def test_modes_text():
    assert Modes.parse("swap=0") == Modes.parse(" swap = off ") == SWAP_OFF and str(DEFAULT_MODES) == "swap=on"
    for text in ("chop=on", "swap", "swap=on,swap=off"):
        with pytest.raises(TrimError):
            Modes.parse(text)


# ---------------------------------------------------------------------------
# Trim files and command line
# ---------------------------------------------------------------------------

def test_trim_file_round_trip(tmp_path):
    trims = [two_point(24.4, 25.0, 86.1, 85.0), one_point(26.9, modes=SWAP_OFF)]
    write_trims(tmp_path / "trim.txt", trims)
    assert read_trims(tmp_path / "trim.txt") == trims


def test_command_line_round_trip(tmp_path, capsys):
    path = tmp_path / "trim.txt"
    cold = decode_stream(read_stream(CASES / "stream_25c.txt"))["temperature_c"]
    hot = round(4096 * mu_from_temperature(cold + 1.03 * 60))
    assert main(["--write-trim", str(path), "--point", "25", str(CASES / "stream_25c.txt"),
                 "--point", "85", f"{hot}/4096"]) == 0
    assert outputs(capsys)["modes"] == "swap=on"
    assert main(["--write-trim", str(path), "--point", "25", "1940/4096", "--modes", "swap=off"]) == 0
    capsys.readouterr()
    assert [str(trim.modes) for trim in read_trims(path)] == ["swap=on", "swap=off"]

    assert main(["--count", str(hot), "--clocks", "4096", "--trim", str(path)]) == 0
    assert float(outputs(capsys)["trimmed"].split()[0]) == pytest.approx(85.0, abs=0.01)
    assert main(["--count", "1940", "--clocks", "4096", "--trim", str(path), "--modes", "swap=off"]) == 0
    assert float(outputs(capsys)["trimmed"].split()[0]) == pytest.approx(25.0, abs=0.01)


def test_command_line_refusals(tmp_path, capsys):
    path = tmp_path / "trim.txt"
    assert main(["--write-trim", str(path), "--point", "25", "1940/4096"]) == 0
    capsys.readouterr()
    assert main(["--count", "1940", "--clocks", "4096", "--trim", str(path), "--modes", "swap=off"]) == 2
    assert "wetherm: no trim for the code's modes swap=off" in capsys.readouterr().err
    assert main(["--write-trim", str(path), "--point", "25", "1940/4096", "--point", "26", "1950/4096"]) == 2
    assert "closer than" in capsys.readouterr().err
    assert main(["--count", "1940", "--trim", str(CASES / "trim_gain_high.txt")]) == 2
    assert "gain correction" in capsys.readouterr().err
