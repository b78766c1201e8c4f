"""Known-answer tests of the co-simulation's settling measure"""

import math

from hyarin.cosim import SETTLE_CYCLES, relock_figures, settle_index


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


def rows(locks, releases, start_ps=0, error=-3e-12):
    return [(start_ps + 4000 * index, error, lock, 0, div_rst)
            for index, (lock, div_rst) in enumerate(zip(locks, releases))]


def test_relock_figures_take_the_rise_after_the_wake():
    # Lock still high from before standby for two edges, released at edge 4, risen at edge 7
    history = rows([1, 1, 0, 0, 0, 0, 0, 1, 1], [0, 1, 1, 1, 0, 0, 0, 0, 0], start_ps=10000)
    figures = relock_figures(history, wake_ps=9000)
    assert figures["release_ns"] == 17.0
    assert figures["relock_pin_ns"] == 29.0
    assert math.isclose(figures["relock_pin_error_ps"], 3.0)


def test_relock_figures_ignore_edges_before_the_wake():
    history = rows([0, 1, 0, 0, 1], [1, 0, 1, 0, 0])
    figures = relock_figures(history, wake_ps=8000)
    assert figures["release_ns"] == 4.0
    assert figures["relock_pin_ns"] == 8.0


def test_relock_figures_without_a_rise_are_none():
    history = rows([1, 0, 0, 0], [0, 1, 0, 0])
    figures = relock_figures(history, wake_ps=0)
    assert figures["release_ns"] == 8.0
    assert figures["relock_pin_ns"] is None and figures["relock_pin_error_ps"] is None
    assert relock_figures([], wake_ps=0)["release_ns"] is None
