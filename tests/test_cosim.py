"""Known-answer tests of the co-simulation's settling measure"""

import math

from hyarin.cosim import SETTLE_CYCLES, settle_index


def decay(start, tau, count):
    return [start * math.exp(-index / tau) for index in range(count)]


def test_settle_on_a_known_decay():
    # 100 ps decaying by e every 10 edges falls to 10 ps at edge 23.03, so edge 24 is the first
    errors = decay(100e-12, 10, 200)
    assert settle_index(errors) == 24


def test_sign_does_not_matter():
    errors = [-value for value in decay(100e-12, 10, 200)]
    assert settle_index(errors) == 24


def test_excursion_restarts_the_hold():
    errors = [1e-12] * 200
    errors[10] = 20e-12
    errors[40] = -11e-12
    assert settle_index(errors) == 11
    errors[30] = 50e-12
    assert settle_index(errors) == 41


def test_hold_must_last_the_full_time():
    errors = [100e-12] * 10 + [1e-12] * SETTLE_CYCLES
    assert settle_index(errors) is None
    errors.append(1e-12)
    assert settle_index(errors) == 10


def test_open_loop_samples_never_settle():
    assert settle_index([math.nan] * 100) is None
    assert settle_index([None] * 100) is None
    assert settle_index([]) is None


def test_start_skips_earlier_edges():
    errors = [1e-12] * 30 + [30e-12] + [1e-12] * 50
    assert settle_index(errors) == 0
    assert settle_index(errors, start=10) == 31
