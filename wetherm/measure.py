# ---------------------------------------------------------------------------
# measure.py    waveform measurements for the benches
# ---------------------------------------------------------------------------

import numpy as np


_trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time runs backwards")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level in the given direction."""
    time, value = _waveform(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample_at(time, value, instants):
    """Values at the given instants, by linear interpolation."""
    time, value = _waveform(time, value)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def settle_time(time, value, start, stop, tolerance=5e-4):
    """Time from start until value stays within tolerance of its step.

    The step is the change from start to the value at stop, which is also
    the final value.
    """
    time, value = _waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("settling window lies outside the waveform")
    final = sample_at(time, value, stop)[0]
    step = final - sample_at(time, value, start)[0]
    if step == 0:
        raise MeasureError("no step to settle")
    inside = (time >= start) & (time <= stop)
    window_time, window_value = time[inside], value[inside]
    outside = np.abs(window_value - final) > tolerance * abs(step)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(window_time):
        raise MeasureError("value never settles within the window")
    return float(window_time[last + 1] - start)


def charge(time, current, start, stop):
    """Charge of a current between start and stop, by the trapezoid rule."""
    time, current = _waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("charge window lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(_trapezoid(np.interp(grid, time, current), grid))


def ratio_error_pct(charge_left, charge_right, ratio=7.0):
    """Magnitude of the deviation of charge_right / charge_left from ratio, in %."""
    if charge_left == 0:
        raise MeasureError("no charge in the left branch")
    return abs(charge_right / charge_left / ratio - 1.0) * 100.0


def ideal_count(bits, delta_vbe, vbe, alpha):
    """Count that the charges actually taken call for.

    bits[i] is the decision of clock i; delta_vbe[i] and vbe[i] are read at
    that clock's sampling instants.  Clocks with bs = 0 take alpha dVBE and
    clocks with bs = 1 take VBE, so only those values enter each mean.
    """
    bits = np.asarray(bits, dtype=int)
    delta_vbe = np.asarray(delta_vbe, dtype=float)
    vbe = np.asarray(vbe, dtype=float)
    if not bits.shape == delta_vbe.shape == vbe.shape or bits.ndim != 1 or not len(bits):
        raise MeasureError("bits and samples must be equal-length vectors")
    if set(np.unique(bits)) - {0, 1}:
        raise MeasureError("bits other than 0 and 1")
    if bits.all() or not bits.any():
        raise MeasureError("a stream of one value balances no charge")
    signal = alpha * delta_vbe[bits == 0].mean()
    reference = vbe[bits == 1].mean()
    return len(bits) * signal / (reference + signal)


def worst(values):
    """The value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a loop gain T(f) at its first unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below):
        raise MeasureError("loop gain never crosses unity")
    index = below[0]
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    phase = np.unwrap(np.angle(loop_gain))
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180.0 + np.degrees(crossing) - 360.0 * np.round(np.degrees(phase[0]) / 360.0))


def decisions(time, value, edges, threshold, before=2e-9):
    """Levels of a logic waveform just before each edge, as 0 or 1.

    A level within 40% of the threshold on either side is neither 0 nor 1
    and fails, because the register that reads it would be metastable.
    """
    time, value = _waveform(time, value)
    levels = sample_at(time, value, np.asarray(edges, dtype=float) - before)
    unclear = np.abs(levels - threshold) < 0.6 * threshold
    if unclear.any():
        index = int(np.nonzero(unclear)[0][0])
        raise MeasureError(f"decision {index} reads {levels[index]:.3f} V, neither 0 nor 1")
    return (levels > threshold).astype(int)


def pointer_errors(bits, states):
    """Clocks on which the DEM pointer broke its rule.

    states[i] holds the eight DEM lines during clock i and bits[i] the
    decision of that clock. The pointer must be one-hot, advance by one
    (line k to line k + 1) after a 0 and hold after a 1.
    """
    bits = np.asarray(bits, dtype=int)
    states = np.asarray(states, dtype=bool)
    if states.ndim != 2 or states.shape != (len(bits), 8):
        raise MeasureError("states must hold eight lines for each decision")
    errors = int(np.count_nonzero(states.sum(axis=1) != 1))
    for index in range(len(bits) - 1):
        expected = states[index] if bits[index] else np.roll(states[index], 1)
        errors += int(not np.array_equal(states[index + 1], expected))
    return errors


def swap_errors(bits, pointers, swapped, enabled=True):
    """Clocks whose swap state breaks the 0, 1, 1, 0 sequence over DEM cycles.

    pointers[i] holds the DEM pointer of clock i as one-hot lines (the DEM
    lines with the swap state taken out), swapped[i] the swap state. A
    conversion starts in state 0 of both, and the swap state of a clock
    follows from the DEM cycles completed before it. With the swap mode off
    the state stays 0.
    """
    bits = np.asarray(bits, dtype=int)
    pointers = np.asarray(pointers, dtype=bool)
    swapped = np.asarray(swapped, dtype=bool)
    if pointers.shape != (len(bits), 8) or swapped.shape != bits.shape:
        raise MeasureError("pointers and swap states must match the decisions")
    states = np.argmax(pointers, axis=1)
    errors = int(states[0] != 0 or swapped[0])
    cycles = 0
    for index in range(1, len(bits)):
        if states[index - 1] == 7 and states[index] == 0:
            cycles += 1
        errors += int(swapped[index] != (enabled and cycles % 4 in (1, 2)))
    return errors


def average(time, value, start, stop):
    """Mean of a waveform between start and stop."""
    return charge(time, value, start, stop) / (stop - start)
