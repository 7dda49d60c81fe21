# ---------------------------------------------------------------------------
# test_measure.py    waveform measurement cases
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from wetherm.measure import (MeasureError, average, charge, crossings, decisions, ideal_count,
                             phase_margin_deg, pointer_errors, ratio_error_pct, sample_at, settle_time,
                             swap_errors, worst)


def test_crossings_find_each_edge_direction():
    time = np.linspace(0, 4e-6, 4001)
    clock = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    rising = crossings(time, clock, 0.9, rising=True)
    falling = crossings(time, clock, 0.9, rising=False)
    assert np.allclose(falling[:2], [0.5e-6, 1.5e-6], atol=2e-9)
    assert np.allclose(rising[:2], [1.0e-6, 2.0e-6], atol=2e-9)


def test_settle_time_of_known_exponential():
    tau = 40e-9
    time = np.linspace(0, 1e-6, 200001)
    value = 1 - np.exp(-time / tau)
    expected = tau * np.log(1 / 5e-4)
    assert settle_time(time, value, 0.0, 1e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_is_sign_blind():
    time = np.linspace(0, 1e-6, 100001)
    assert settle_time(time, -(1 - np.exp(-time / 40e-9)), 0.0, 1e-6) == pytest.approx(
        settle_time(time, 1 - np.exp(-time / 40e-9), 0.0, 1e-6))


def test_charge_and_ratio():
    time = np.linspace(0, 8e-6, 801)
    left = np.full_like(time, 1e-6)
    right = np.full_like(time, 7.007e-6)
    error = ratio_error_pct(charge(time, left, 0, 8e-6), charge(time, right, 0, 8e-6))
    assert error == pytest.approx(0.1, rel=1e-3)
    assert ratio_error_pct(1.0, 6.993) == pytest.approx(0.1, rel=1e-3)


def test_ideal_count_balances_charge():
    bits = np.array([0, 1] * 64)
    count = ideal_count(bits, np.full(128, 0.05), np.full(128, 0.65), alpha=13)
    assert count == pytest.approx(128 * 0.65 / 1.3)


def test_ideal_count_from_sampling_instants_ignores_kicks():
    # Each clock's sampling kick dips the emitters for 20 and 100 ns; a time average
    # would read VBE low, while samples taken at the instants do not.
    period, step = 1e-6, 1e-9
    time = np.arange(0, 128 * period, step)
    phase = time % period
    vbe_r = 0.65 + np.where(phase < 20e-9, -0.01 * (1 - phase / 20e-9), 0.0)
    vbe_l = 0.60 + np.where(phase < 100e-9, -0.03 * (1 - phase / 100e-9), 0.0)
    instants = np.arange(128) * period + 500e-9
    bits = np.array([0, 1] * 64)
    sampled = ideal_count(bits, sample_at(time, vbe_r - vbe_l, instants), sample_at(time, vbe_r, instants), 13)
    exact = ideal_count(bits, np.full(128, 0.05), np.full(128, 0.65), 13)
    averaged = ideal_count(bits, np.full(128, np.mean(vbe_r - vbe_l)), np.full(128, np.mean(vbe_r)), 13)
    assert abs(sampled - exact) < 0.05
    assert abs(averaged - exact) > 0.05


def test_worst_picks_largest_magnitude_in_both_orders():
    assert worst([0.2, -0.5]) == -0.5
    assert worst([-0.5, 0.2]) == -0.5
    assert worst([3.0, 1.0]) == 3.0
    assert worst([1.0, 3.0]) == 3.0


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 9, 9001)
    s = 2j * np.pi * frequency
    pole1, pole2, gain = 2 * np.pi * 10, 2 * np.pi * 1e6, 1e5
    loop = gain / ((1 + s / pole1) * (1 + s / pole2))
    # unity crossing near 786 kHz, where the second pole gives 38.2 degrees
    assert phase_margin_deg(frequency, loop) == pytest.approx(51.8, abs=0.5)


@pytest.mark.parametrize("call", [
    lambda: sample_at([0, 1], [0, 1], [2]),
    lambda: settle_time([0, 1], [0, 0], 0, 1),
    lambda: crossings([0, 1, 0.5], [0, 1, 2], 0.5),
    lambda: charge([0, 1], [0, float("nan")], 0, 1),
    lambda: ideal_count([0, 2], [0.05, 0.05], [0.6, 0.6], 13),
    lambda: ideal_count([1, 1], [0.05, 0.05], [0.6, 0.6], 13),
    lambda: worst([]),
    lambda: phase_margin_deg([1, 2], [0.5, 0.4]),
])
def test_garbled_or_missing_input_fails(call):
    with pytest.raises(MeasureError):
        call()


def clocked_bits(pattern, vdd=1.8):
    """A latch output that takes each bit 40 ns into its microsecond."""
    time = np.linspace(0, len(pattern) * 1e-6, len(pattern) * 1000 + 1)
    index = np.clip(((time - 40e-9) // 1e-6).astype(int), 0, len(pattern) - 1)
    value = np.where(time < 40e-9, 0.0, np.asarray(pattern)[index] * vdd)
    return time, value


def test_decisions_read_each_clock_before_its_edge():
    pattern = [1, 0, 0, 1, 1, 0, 1, 0]
    time, value = clocked_bits(pattern)
    edges = np.arange(1, len(pattern)) * 1e-6
    assert list(decisions(time, value, edges, 0.9)) == pattern[:-1]


def test_decisions_refuse_a_level_between_rails():
    time, value = clocked_bits([1, 0, 1])
    value[(time > 1.5e-6) & (time < 2.2e-6)] = 0.8
    with pytest.raises(MeasureError):
        decisions(time, value, [1e-6, 2e-6], 0.9)


def one_hot(position):
    state = np.zeros(8, dtype=bool)
    state[position % 8] = True
    return state


def test_pointer_steps_only_after_a_zero():
    bits = [0, 1, 1, 0, 0, 1, 0, 1]
    position, states = 0, []
    for bit in bits:
        states.append(one_hot(position))
        position += 1 - bit
    assert pointer_errors(bits, states) == 0
    stepped_after_one = [one_hot(index) for index in range(8)]
    assert pointer_errors(bits, stepped_after_one) == 3
    backwards = [one_hot(-index) for index in range(8)]
    assert pointer_errors([0] * 8, backwards) == 7


def test_pointer_must_be_one_hot():
    states = [one_hot(0) for _ in range(4)]
    states[2] = states[2] | one_hot(5)
    assert pointer_errors([1, 1, 1, 1], states) == 3
    with pytest.raises(MeasureError):
        pointer_errors([1, 1], states)


def swap_sequence(bits):
    position, pointers, swapped = 0, [], []
    for bit in bits:
        pointers.append(one_hot(position))
        swapped.append((position // 8) % 4 in (1, 2))
        position += 1 - bit
    return pointers, swapped


def test_swap_follows_the_dem_cycles():
    bits = ([0, 1] * 40)[:72]
    pointers, swapped = swap_sequence(bits)
    assert any(swapped) and not all(swapped)
    assert swap_errors(bits, pointers, swapped) == 0
    assert swap_errors(bits, pointers, [False] * len(bits)) == sum(swapped)
    assert swap_errors(bits, pointers, [False] * len(bits), enabled=False) == 0


def test_swap_must_start_from_the_first_states():
    bits = [0] * 40
    pointers, swapped = swap_sequence(bits)
    assert swap_errors(bits, pointers[8:] + pointers[:8], swapped[8:] + swapped[:8]) > 0


def test_average_of_a_pulse_train():
    time = np.linspace(0, 4e-6, 40001)
    value = np.where((time % 1e-6) < 0.25e-6, 8e-6, 0.0)
    assert average(time, value, 0, 4e-6) == pytest.approx(2e-6, rel=2e-3)
    assert average(time, value, 0, 0.25e-6) == pytest.approx(8e-6, rel=1e-3)


def test_ideal_count_reads_emitters_before_the_plate_edge():
    # The right-plate edge dips each emitter that carries a bank, after the
    # charge is taken: VBE_L by 3.6 mV only in clocks with bs = 0, VBE_R by
    # 2.5 mV in every clock. A reading 5 ns before the edge is exact; one at
    # the edge midpoint reads dVBE high and VBE low.
    period, step = 1e-6, 0.25e-9
    bits = np.array([0, 1] * 64)
    time = np.arange(0, 128 * period, step)
    clock = np.minimum((time // period).astype(int), 127)
    phase = time % period
    dip = np.exp(-np.clip(phase - 500e-9, 0, None) / 2e-9) * (phase >= 500e-9)
    vbe_r = 0.65 - 0.0025 * dip
    vbe_l = 0.60 - 0.0036 * dip * (bits[clock] == 0)
    edges = np.arange(128) * period + 500e-9
    exact = ideal_count(bits, np.full(128, 0.05), np.full(128, 0.65), 13)
    before = edges - 5e-9
    held = ideal_count(bits, sample_at(time, vbe_r - vbe_l, before), sample_at(time, vbe_r, before), 13)
    middle = ideal_count(bits, sample_at(time, vbe_r - vbe_l, edges), sample_at(time, vbe_r, edges), 13)
    assert abs(held - exact) < 0.01
    assert middle - exact > 0.5
