# ---------------------------------------------------------------------------
# test_circuit.py    whole-circuit figures: the comparator latch in reset
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from wetherm.circuit import CircuitError, latch_held

VDD = 1.8


def waves(bs_moves):
    """ph1c high for 0.4 us of each 1 us clock from 0.1 us; bs steps at bs_moves."""
    time = np.linspace(0, 4e-6, 40001)
    ph1c = np.where(((time % 1e-6) > 0.1e-6) & ((time % 1e-6) < 0.5e-6), VDD, 0.0)
    bs = np.zeros_like(time)
    for index, instant in enumerate(bs_moves):
        bs[time >= instant] = VDD if index % 2 == 0 else 0.0
    return time, {"bs": bs, "xana.ph1c": ph1c}


def test_decisions_while_ph1c_is_high_pass():
    time, values = waves([1.12e-6, 2.13e-6, 3.11e-6])
    latch_held(time, values, VDD / 2)


def test_a_move_in_reset_stops_the_run():
    time, values = waves([1.12e-6, 2.75e-6])
    with pytest.raises(CircuitError, match="1 times while the comparator was in reset"):
        latch_held(time, values, VDD / 2)


def test_a_comparator_that_never_fires_stops_the_run():
    time, values = waves([])
    values["xana.ph1c"] = np.zeros_like(time)
    with pytest.raises(CircuitError, match="ph1c never rose"):
        latch_held(time, values, VDD / 2)
