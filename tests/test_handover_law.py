"""Known answers for the handover bench's law measures"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "handover.py"
spec = importlib.util.spec_from_file_location("handover_bench", BENCH)
handover = importlib.util.module_from_spec(spec)
spec.loader.exec_module(handover)

PERIOD = handover.PERIOD
FIRST = handover.FIRST_EDGE


# cycle means

def test_cycle_means_of_a_square_wave():
    time = np.linspace(0, FIRST + 5 * PERIOD, 20001)
    high = ((time - FIRST) % PERIOD) < 0.25 * PERIOD
    means = handover.cycle_means(time, np.where(high, 2.0, 0.0))
    assert len(means) == 5
    assert means == pytest.approx(0.5, abs=0.01)


def test_cycle_means_follow_a_ramp_in_order():
    time = np.linspace(0, FIRST + 4 * PERIOD, 8001)
    means = handover.cycle_means(time, time / PERIOD)
    assert np.all(np.diff(means) == pytest.approx(1.0, abs=1e-3))


# settling fit

def test_settle_finds_final_value_and_time_constant():
    cycles = np.arange(30, dtype=float)
    values = 0.6 - 0.1 * np.exp(-cycles / 8.0)
    final, tau = handover.settle(values, 30)
    assert final == pytest.approx(0.6, abs=1e-4)
    assert tau == pytest.approx(8.0, rel=0.01)


def test_settle_keeps_the_sign_of_a_falling_approach():
    cycles = np.arange(30, dtype=float)
    values = 0.2 + 0.1 * np.exp(-cycles / 8.0)
    final, _ = handover.settle(values, 30)
    assert final == pytest.approx(0.2, abs=1e-4)


def test_settle_of_a_flat_tail_returns_its_level():
    final, _ = handover.settle(np.full(20, 0.3))
    assert final == pytest.approx(0.3, abs=1e-6)


# law crossings

def test_crossing_of_a_known_law():
    offsets = [0, 15, 30, 45, 60]
    shares = [0.0, 0.25, 0.5, 0.75, 1.0]
    assert handover.crossing(offsets, shares, 0.5) == pytest.approx(30.0)
    assert handover.crossing(offsets, shares, 0.2) == pytest.approx(12.0)
    assert handover.crossing(offsets, shares, 0.8) == pytest.approx(48.0)


def test_crossing_missing_gives_nan():
    assert np.isnan(handover.crossing([0, 30, 60], [0.1, 0.2, 0.3], 0.5))


def test_crossing_takes_the_first_rise_only():
    assert handover.crossing([0, 10, 20, 30], [0.1, 0.6, 0.4, 0.9], 0.5) == pytest.approx(8.0)


# start levels

def test_start_levels_interpolate_between_runs():
    done = {0: dict(vint=0.1, vref=0.3), 60: dict(vint=0.4, vref=0.32)}
    vint, vref = handover.start_levels(done, 30)
    assert vint == pytest.approx(0.25)
    assert vref == pytest.approx(0.31)


def test_start_levels_without_runs_use_the_guess():
    assert handover.start_levels({}, 30) == (handover.START_GUESS, handover.START_GUESS)
