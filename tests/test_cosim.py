"""Known-answer tests of the co-simulation's settling measure"""

import math

import pytest

from hyarin.cosim import (SETTLE_CYCLES, STATE_PROBE, WakeFailure, relock_figures, settle_index, spread,
                          wake_figures)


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


def wake_rows(errors, locks, releases, pe_large, force=None, start_ps=0, c1=0.3):
    force = force or [0] * len(errors)
    return [(start_ps + 4000 * index, error, lock, 7, div_rst, flag, 0, push, c1 + 1e-6 * index)
            for index, (error, lock, div_rst, flag, push)
            in enumerate(zip(errors, locks, releases, pe_large, force))]


def test_wake_figures_on_a_known_wake():
    print("wake: force 2 cycles down, release at edge 10 with 80 ps decaying, pe_large to edge 14")
    count = 120
    errors = [math.nan] * 10 + decay(80e-12, 10, count - 10)
    releases = [1] * 10 + [0] * (count - 10)
    locks = [0] * 90 + [1] * (count - 90)
    pe_large = [0] * 10 + [1] * 5 + [0] * (count - 15)
    force = [0] * 4 + [-1, -1] + [0] * (count - 6)
    rows = wake_rows(errors, locks, releases, pe_large, force, start_ps=2000)
    figures = wake_figures(rows, wake_ps=1000)

    # 80 ps by e every 10 edges is within 10 ps from edge 10 + 21 on
    assert figures["release_ns"] == 41.0
    assert figures["relock_ns"] == 41.0 + 4 * 21
    assert figures["relock_pin_ns"] == 361.0
    assert figures["error_at_release_ps"] == pytest.approx(80.0)
    assert figures["pe_large_ns"] == 16.0
    assert figures["force_cycles"] == 2 and figures["force_first"] == -1
    assert figures["c1_error_mv"] == pytest.approx(-1e-3 * (count - 1 - 10))
    assert figures["band_search"] == 0


def test_wake_that_never_settles_has_no_relock():
    print("wake whose error stays at 30 ps, and one whose pin never rises")
    count = 200
    rows = wake_rows([30e-12] * count, [0] * 100 + [1] * 100, [1] * 5 + [0] * (count - 5), [0] * count)
    figures = wake_figures(rows, wake_ps=0)
    assert figures["relock_ns"] is None
    assert figures["relock_pin_ns"] == 400.0
    rows = wake_rows([math.nan] * 5 + [1e-12] * (count - 5), [0] * count, [1] * 5 + [0] * (count - 5), [0] * count)
    figures = wake_figures(rows, wake_ps=0)
    assert figures["relock_ns"] == 20.0 and figures["relock_pin_ns"] is None
    with pytest.raises(WakeFailure):
        spread([{"relock_pin_ns": 300.0}, figures], "relock_pin_ns")


def test_wake_figures_see_a_band_search():
    rows = [row[:3] + (STATE_PROBE,) + row[4:] for row in wake_rows([1e-12] * 50, [0] * 50, [1] * 50, [0] * 50)]
    assert wake_figures(rows, wake_ps=0)["band_search"] == 1
    assert wake_figures([], wake_ps=0)["release_ns"] is None


@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_the_worst_wake_in_either_order(order):
    print(f"worst and best of four wakes, {'forward' if order > 0 else 'reversed'}")
    values = [250.0, 391.0, 183.0, 327.0][::order]
    found = spread([{"relock_ns": value} for value in values], "relock_ns")
    assert found["worst"] == 391.0 and values[found["worst_index"]] == 391.0
    assert found["best"] == 183.0 and values[found["best_index"]] == 183.0
    assert found["count"] == 4


def test_spread_fails_without_wakes_or_values():
    with pytest.raises(WakeFailure):
        spread([], "relock_ns")
    with pytest.raises(WakeFailure):
        spread([{"relock_ns": 200.0}, {"relock_ns": None}], "relock_ns")
    with pytest.raises(WakeFailure):
        spread([{"relock_ns": 200.0}, {"relock_ns": math.nan}], "relock_ns")
    with pytest.raises(WakeFailure):
        spread([{"relock_ns": 200.0}, {}], "relock_ns")
