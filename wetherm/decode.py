# ---------------------------------------------------------------------------
# decode.py    bitstream and count to temperature
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .coefficients import MU_RANGE, TEMPERATURE_POLYNOMIAL

HEADER = "wetherm bitstream"

# Means outside the fitted range are refused, not extrapolated. The fit
# reaches 30 C past the specified range, beyond the untrimmed spread of
# every corner.
TEMPERATURE_RANGE = tuple(float(np.polyval(TEMPERATURE_POLYNOMIAL, mu)) for mu in MU_RANGE)


class DecodeError(ValueError):
    pass


def decoder_range():
    """The bounds that the decoder applies, in mu and in C."""
    return (f"{MU_RANGE[0]:.4f} to {MU_RANGE[1]:.4f} "
            f"({TEMPERATURE_RANGE[0]:.2f} to {TEMPERATURE_RANGE[1]:.2f} C)")


def temperature_from_mu(mu, offset_c=0.0):
    """Temperature in C from the bitstream mean, less a 25 C trim offset."""
    low, high = MU_RANGE
    if not low <= mu <= high:
        raise DecodeError(f"mu = {mu:.4f} is outside the decoder's range {decoder_range()}")
    return float(np.polyval(TEMPERATURE_POLYNOMIAL, mu)) - offset_c


def mu_from_temperature(temperature_c):
    """Bitstream mean at a temperature, the inverse of the fit."""
    low, high = TEMPERATURE_RANGE
    if not low <= temperature_c <= high:
        raise DecodeError(f"{temperature_c:g} C is outside the decoder's range {decoder_range()}")
    return brentq(lambda mu: np.polyval(TEMPERATURE_POLYNOMIAL, mu) - temperature_c, *MU_RANGE)


def decode_count(count, clocks, offset_c=0.0):
    if clocks <= 0:
        raise DecodeError("a conversion needs at least one clock")
    if not 0 <= count <= clocks:
        raise DecodeError(f"count {count} does not fit {clocks} clocks")
    mu = count / clocks
    return {"count": int(count), "clocks": int(clocks), "mu": mu,
            "temperature_c": temperature_from_mu(mu, offset_c)}


def read_headed(path, header, error=DecodeError):
    """Path and lines of a text file whose first line is the header."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != header:
        raise error(f"{path}: first line is not '{header}'")
    return path, lines


def read_stream(path):
    """Read a bitstream file: a header line, a clocks line, then the bits.

    The file holds 'wetherm bitstream', then 'clocks = N', then N digits 0
    or 1 in the order the comparator decided them, with any white space.
    """
    path, lines = read_headed(path, HEADER)
    if len(lines) < 2 or not lines[1].replace(" ", "").startswith("clocks="):
        raise DecodeError(f"{path}: second line is not 'clocks = N'")
    try:
        clocks = int(lines[1].split("=", 1)[1])
    except ValueError:
        raise DecodeError(f"{path}: unreadable clock count '{lines[1]}'") from None
    digits = "".join("".join(lines[2:]).split())
    if set(digits) - {"0", "1"}:
        raise DecodeError(f"{path}: bits other than 0 and 1")
    if len(digits) != clocks:
        raise DecodeError(f"{path}: {len(digits)} bits where the header gives {clocks}")
    return np.array([int(digit) for digit in digits], dtype=int)


def decode_stream(bits, offset_c=0.0):
    bits = np.asarray(bits)
    return decode_count(int(bits.sum()), len(bits), offset_c)
