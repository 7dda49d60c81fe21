# ---------------------------------------------------------------------------
# trim.py    one- and two-point trims, one per set of modes
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields
from pathlib import Path

from .decode import TEMPERATURE_RANGE, DecodeError, decode_count, decoder_range, read_headed

HEADER = "wetherm trim"

# Closer test temperatures are refused. The readings' error reaches a
# reading at T scaled by (T - T1) / (T2 - T1), which is 6.5 times at -40 C
# for test points at 25 and 35 C.
MINIMUM_SPAN_C = 10.0
GAIN_LIMIT = 0.05


class TrimError(DecodeError):
    pass


# ---------------------------------------------------------------------------
# Modes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Modes:
    """Modes of a conversion, as the controller reports them beside its count.

    Each mode is a field that is True when on; a new mode is a new field.
    """
    swap: bool = True

    def __str__(self):
        return ",".join(f"{field.name}={'on' if getattr(self, field.name) else 'off'}" for field in fields(self))

    @classmethod
    def parse(cls, text):
        """Modes from 'swap=on' (on, off, 1 or 0), naming every mode once."""
        known = [field.name for field in fields(cls)]
        settings = {}
        for item in text.split(","):
            name, equals, value = (part.strip() for part in item.partition("="))
            if not equals or value not in ("on", "off", "1", "0"):
                raise TrimError(f"modes '{text}': write each as NAME=on or NAME=off")
            if name not in known:
                raise TrimError(f"modes '{text}': unknown mode '{name}' (known: {', '.join(known)})")
            if name in settings:
                raise TrimError(f"modes '{text}': {name} is given twice")
            settings[name] = value in ("on", "1")
        missing = [name for name in known if name not in settings]
        if missing:
            raise TrimError(f"modes '{text}' leave out {', '.join(missing)}")
        return cls(**settings)


DEFAULT_MODES = Modes()


# ---------------------------------------------------------------------------
# Trims
# ---------------------------------------------------------------------------

def check_reading(reading_c):
    low, high = TEMPERATURE_RANGE
    if not low <= reading_c <= high:
        raise TrimError(f"trim reading {reading_c:.4f} C is outside the decoder's range {decoder_range()}")


@dataclass(frozen=True)
class Trim:
    """T = test_c + gain (fitted - reading_c), taken in one set of modes."""
    reading_c: float
    test_c: float
    gain: float = 1.0
    modes: Modes = DEFAULT_MODES

    def __post_init__(self):
        for name in ("reading_c", "test_c", "gain"):
            if not math.isfinite(getattr(self, name)):
                raise TrimError(f"trim {name} is {getattr(self, name)}")
        check_reading(self.reading_c)
        if abs(self.gain - 1) > GAIN_LIMIT:
            raise TrimError(f"gain correction {self.gain:.4f} is beyond 1 +/- {GAIN_LIMIT:g}")
        if not isinstance(self.modes, Modes):
            raise TrimError(f"trim modes {self.modes!r} are not a Modes")

    def temperature(self, fitted_c):
        """Trimmed temperature from the fitted (untrimmed) one."""
        return self.test_c + self.gain * (fitted_c - self.reading_c)

    def fitted(self, temperature_c):
        """Fitted temperature that trims to temperature_c."""
        return self.reading_c + (temperature_c - self.test_c) / self.gain


def one_point(reading_c, temperature_c=25.0, modes=DEFAULT_MODES):
    return Trim(float(reading_c), float(temperature_c), 1.0, modes)


def two_point(reading1_c, temperature1_c, reading2_c, temperature2_c, modes=DEFAULT_MODES):
    """Offset and gain from readings at two test temperatures, in either order."""
    first, second = sorted([(float(temperature1_c), float(reading1_c)), (float(temperature2_c), float(reading2_c))])
    for temperature, reading in (first, second):
        if not math.isfinite(temperature):
            raise TrimError(f"test temperature {temperature}")
        check_reading(reading)
    if second[0] == first[0]:
        raise TrimError(f"both test temperatures are {first[0]:g} C")
    if second[0] - first[0] < MINIMUM_SPAN_C:
        raise TrimError(f"test temperatures {first[0]:g} and {second[0]:g} C are closer than {MINIMUM_SPAN_C:g} C")
    if second[1] == first[1]:
        raise TrimError(f"readings at {first[0]:g} and {second[0]:g} C are equal ({first[1]:.4f} C)")
    gain = (second[0] - first[0]) / (second[1] - first[1])
    return Trim(first[1], first[0], gain, modes)


def select(trims, modes):
    """The trim taken in the given modes, from one trim or several."""
    trims = [trims] if isinstance(trims, Trim) else list(trims)
    for trim in trims:
        if trim.modes == modes:
            return trim
    taken = "; ".join(str(trim.modes) for trim in trims) or "none"
    raise TrimError(f"no trim for the code's modes {modes}; trims were taken with {taken}")


def decode_trimmed(count, clocks, trims, modes=DEFAULT_MODES):
    """decode_count, plus the temperature after the trim of the code's modes."""
    trim = select(trims, modes)
    result = decode_count(count, clocks)
    result.update(modes=modes, trimmed_c=trim.temperature(result["temperature_c"]))
    return result


# ---------------------------------------------------------------------------
# Trim files
# ---------------------------------------------------------------------------

def write_trims(path, trims):
    """Write one row a set of modes under the header line."""
    trims = list(trims)
    if len({trim.modes for trim in trims}) != len(trims):
        raise TrimError("two trims for one set of modes")
    lines = [HEADER, f"# {'modes':<14} {'test_c':>8}  {'reading_c':>22}  {'gain':>22}"]
    lines += [f"{str(trim.modes):<16} {trim.test_c!r:>8}  {trim.reading_c!r:>22}  {trim.gain!r:>22}" for trim in trims]
    Path(path).write_text("\n".join(lines) + "\n")


def read_trims(path):
    path, lines = read_headed(path, HEADER, TrimError)
    trims = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 4:
            raise TrimError(f"{path}, line {number}: expected modes, test_c, reading_c and gain")
        try:
            test_c, reading_c, gain = (float(word) for word in words[1:])
        except ValueError:
            raise TrimError(f"{path}, line {number}: unreadable number") from None
        try:
            trims.append(Trim(reading_c, test_c, gain, Modes.parse(words[0])))
        except TrimError as error:
            raise TrimError(f"{path}, line {number}: {error}") from None
    if not trims:
        raise TrimError(f"{path}: no trim")
    if len({trim.modes for trim in trims}) != len(trims):
        raise TrimError(f"{path}: two trims for one set of modes")
    return trims


def store_trim(path, trim):
    """Add a trim to a trim file, in place of any with the same modes."""
    path = Path(path)
    trims = read_trims(path) if path.exists() else []
    write_trims(path, [old for old in trims if old.modes != trim.modes] + [trim])
