"""Known answers for the waveform measurements"""

import numpy as np
import pytest
from scipy.special import jv

from hyarin import measure

PS = 1e-12
NS = 1e-9
REFERENCE = 250e6
CARRIER = 4e9


def uneven_grid(stop, step, seed=1):
    """Time points from 0 to stop with steps scattered between 0.5 and 1.5 of step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < stop]
    return np.append(times, stop)


def tones(times, levels_dbc):
    """A unit carrier with sidebands at carrier - reference and carrier + reference."""
    lower, upper = (10 ** (level / 20) for level in levels_dbc)
    return (np.cos(2 * np.pi * CARRIER * times)
            + lower * np.cos(2 * np.pi * (CARRIER - REFERENCE) * times + 0.3)
            + upper * np.cos(2 * np.pi * (CARRIER + REFERENCE) * times + 1.1))


# crossings

def test_crossings_of_a_sine_with_known_phase():
    frequency, phase, level = 1e9, 0.4, 0.5
    times = uneven_grid(5 * NS, 2 * PS)
    wave = np.sin(2 * np.pi * frequency * times + phase)
    cycles = np.arange(5)
    rising = (np.arcsin(level) - phase + 2 * np.pi * cycles) / (2 * np.pi * frequency)
    falling = (np.pi - np.arcsin(level) - phase + 2 * np.pi * cycles) / (2 * np.pi * frequency)

    found = measure.crossings(times, wave, level, "rise")
    np.testing.assert_allclose(found, rising[rising > 0], atol=0.01 * PS)
    found = measure.crossings(times, wave, level, "fall")
    np.testing.assert_allclose(found, falling[falling > 0], atol=0.01 * PS)


def test_crossings_of_a_differential_pair():
    times = uneven_grid(1.9 * NS, 1 * PS)
    positive = 0.35 + 0.2 * np.sin(2 * np.pi * 1e9 * times)
    negative = 0.35 - 0.2 * np.sin(2 * np.pi * 1e9 * times)
    found = measure.crossings(times, positive - negative, 0.0, "rise")
    np.testing.assert_allclose(found, [1 * NS], atol=0.01 * PS)


def test_crossings_hysteresis_ignores_ripple():
    times = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * NS
    wave = np.array([-1, 0.5, -0.05, 0.5, 1, -1, 0.5, 0.6, 0.7])
    np.testing.assert_allclose(measure.crossings(times, wave, 0.0, "rise"),
                               [2 / 3 * NS, 2.0909090909 * NS, 17 / 3 * NS])
    np.testing.assert_allclose(measure.crossings(times, wave, 0.0, "rise", hysteresis=0.1),
                               [2 / 3 * NS, 17 / 3 * NS])


def test_crossings_refuses_an_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# phase errors

def test_phase_errors_are_positive_when_the_signal_is_late():
    reference = np.arange(1, 9) * 4 * NS
    ring = np.arange(0, 130) * 250 * PS + 20 * PS
    np.testing.assert_allclose(measure.phase_errors(reference, ring), 20 * PS, atol=1e-3 * PS)
    ring = np.arange(0, 130) * 250 * PS - 7 * PS
    np.testing.assert_allclose(measure.phase_errors(reference, ring), -7 * PS, atol=1e-3 * PS)


def test_phase_errors_from_switch_turn_off_to_ring_crossing():
    times = uneven_grid(12 * NS, 1 * PS)
    ref_s = 0.35 + 0.35 * np.cos(2 * np.pi * REFERENCE * times)
    lag = 5 * PS
    phase = 2 * np.pi * CARRIER * (times - 1 * NS - lag)
    p3, n3 = 0.2 + 0.1 * np.sin(phase), 0.2 - 0.1 * np.sin(phase)

    turn_off = measure.crossings(times, ref_s, 0.35, "fall")
    ring = measure.crossings(times, p3 - n3, 0.0, "rise")
    errors = measure.phase_errors(turn_off, ring)
    assert errors.size == 3
    np.testing.assert_allclose(errors, lag, atol=0.05 * PS)


def test_phase_errors_refuse_reference_edges_beyond_the_signal():
    ring = np.arange(10) * 250 * PS
    with pytest.raises(ValueError):
        measure.phase_errors([4 * NS], ring)
    np.testing.assert_allclose(measure.phase_errors([2.3 * NS], ring), -50 * PS)


# lock time

def lock_run(hold_cycles=60):
    edges = np.arange(1, 150 + hold_cycles) * 4 * NS
    errors = 3 * PS + 50 * PS * np.exp(-edges / (100 * NS))
    return edges, errors


def test_lock_time_of_an_exponential():
    edges, errors = lock_run()
    expected = edges[np.argmax(edges >= 100 * NS * np.log(50 / 1))]
    found = measure.lock_time(edges, errors, tolerance=1 * PS, hold=100 * NS, final=3 * PS)
    assert found == pytest.approx(expected)
    assert measure.lock_time(edges, errors, 1 * PS, 100 * NS) == pytest.approx(expected)


def test_lock_time_needs_a_whole_hold():
    edges, errors = lock_run()
    errors[120] += 5 * PS
    found = measure.lock_time(edges, errors, 1 * PS, 100 * NS, final=3 * PS)
    assert found == pytest.approx(edges[121])
    errors[-10] += 5 * PS
    found = measure.lock_time(edges, errors, 1 * PS, 100 * NS, final=3 * PS)
    assert found == pytest.approx(edges[121])
    with pytest.raises(ValueError, match="short of"):
        measure.lock_time(edges[:120], errors[:120], 1 * PS, 100 * NS, final=3 * PS)


def test_lock_time_of_a_run_that_never_locks():
    edges = np.arange(1, 200) * 4 * NS
    errors = 40 * PS * np.sin(2 * np.pi * edges / (50 * NS))
    with pytest.raises(ValueError, match="never"):
        measure.lock_time(edges, errors, 1 * PS, 100 * NS, final=0.0)
    with pytest.raises(ValueError):
        measure.lock_time(edges, errors, 1 * PS, 100 * NS)


# static phase error

def test_static_phase_error_is_the_mean_of_the_last_ten():
    errors = np.concatenate((np.full(5, 90 * PS), np.arange(1, 11) * PS))
    assert measure.static_phase_error(errors) == pytest.approx(5.5 * PS)
    assert measure.static_phase_error(-errors) == pytest.approx(-5.5 * PS)
    assert measure.static_phase_error(errors, cycles=2) == pytest.approx(9.5 * PS)


def test_static_phase_error_needs_ten_cycles():
    with pytest.raises(ValueError):
        measure.static_phase_error(np.ones(9) * PS)
    with pytest.raises(ValueError):
        measure.static_phase_error(np.ones(20) * PS, cycles=0)


# settling

def test_settling_of_an_exponential():
    edges = np.arange(0, 300) * 4 * NS
    errors = 3 * PS + 50 * PS * np.exp(-edges / (110 * NS))
    fit = measure.settling(edges, errors)
    assert fit.kind == "exponential"
    assert fit.time_constant == pytest.approx(110 * NS, rel=1e-3)
    assert fit.settle_time == pytest.approx(110 * NS * np.log(50), rel=1e-3)
    assert fit.final == pytest.approx(3 * PS, rel=1e-3)
    assert fit.amplitude == pytest.approx(50 * PS, rel=1e-3)


def test_settling_from_a_start_time():
    edges = np.arange(0, 300) * 4 * NS
    errors = -2 * PS - 50 * PS * np.exp(-edges / (110 * NS))
    errors[:10] = 80 * PS
    fit = measure.settling(edges, errors, start=40 * NS)
    assert fit.time_constant == pytest.approx(110 * NS, rel=1e-3)
    assert fit.final == pytest.approx(-2 * PS, rel=1e-3)
    assert fit.settle_time == pytest.approx(110 * NS * np.log(50), rel=1e-3)


def test_settling_of_a_decaying_oscillation():
    edges = np.arange(0, 250) * 4 * NS
    tail = np.exp(-edges / (150 * NS)) * (40 * PS * np.cos(2 * np.pi * 8e6 * edges)
                                          + 30 * PS * np.sin(2 * np.pi * 8e6 * edges))
    fit = measure.settling(edges, 1 * PS + tail)
    assert fit.kind == "oscillation"
    assert fit.time_constant == pytest.approx(150 * NS, rel=1e-3)
    assert fit.frequency == pytest.approx(8e6, rel=1e-3)
    assert fit.amplitude == pytest.approx(50 * PS, rel=1e-3)
    assert fit.settle_time == pytest.approx(150 * NS * np.log(50), rel=1e-3)


def test_settling_refuses_a_tail_shorter_than_its_time_constant():
    edges = np.arange(0, 20) * 4 * NS
    errors = 50 * PS * np.exp(-edges / (500 * NS))
    with pytest.raises(ValueError):
        measure.settling(edges, errors)
    with pytest.raises(ValueError):
        measure.settling(edges, np.full(edges.size, 3 * PS))


# reference spur

@pytest.mark.parametrize("levels", [(-40.0, -55.0), (-55.0, -40.0), (-60.0, -60.0)])
def test_sidebands_of_unequal_tones(levels):
    times = uneven_grid(41 * NS, 2.5 * PS)
    lower, upper = measure.sideband_levels(times, tones(times, levels), CARRIER, REFERENCE)
    assert lower == pytest.approx(levels[0], abs=0.2)
    assert upper == pytest.approx(levels[1], abs=0.2)
    spur = measure.reference_spur_dbc(times, tones(times, levels), CARRIER, REFERENCE)
    assert spur == pytest.approx(max(levels), abs=0.2)


def test_spur_of_an_amplitude_modulated_differential_pair():
    times = uneven_grid(45 * NS, 2.5 * PS)
    depth = 0.02
    envelope = 1 + depth * np.cos(2 * np.pi * REFERENCE * times)
    positive = 0.35 + 0.5 * envelope * np.sin(2 * np.pi * CARRIER * times)
    negative = 0.35 - 0.5 * envelope * np.sin(2 * np.pi * CARRIER * times)
    spur = measure.reference_spur_dbc(times, positive - negative, CARRIER, REFERENCE)
    assert spur == pytest.approx(20 * np.log10(depth / 2), abs=0.1)


def test_spur_of_a_phase_modulated_tone():
    times = uneven_grid(40 * NS, 2.5 * PS)
    index = 0.05
    wave = np.cos(2 * np.pi * CARRIER * times + index * np.sin(2 * np.pi * REFERENCE * times))
    spur = measure.reference_spur_dbc(times, wave, CARRIER, REFERENCE)
    assert spur == pytest.approx(20 * np.log10(jv(1, index) / jv(0, index)), abs=0.1)


def test_spur_finds_a_carrier_off_its_nominal_frequency():
    times = uneven_grid(40 * NS, 2.5 * PS)
    wave = np.cos(2 * np.pi * 3.75e9 * times) + 0.01 * np.cos(2 * np.pi * 4e9 * times)
    assert measure.reference_spur_dbc(times, wave, 3.8e9, REFERENCE) == pytest.approx(-40, abs=0.2)


def test_spur_refuses_a_short_or_coarse_record():
    times = uneven_grid(30 * NS, 2.5 * PS)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(times, tones(times, (-40, -40)), CARRIER, REFERENCE)
    times = np.linspace(0, 50 * NS, 500)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(times, tones(times, (-40, -40)), CARRIER, REFERENCE)
    times = uneven_grid(41 * NS, 2.5 * PS)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(times, np.zeros(times.size), CARRIER, REFERENCE)


# supply power

def pulse():
    times = np.array([0, 1, 1.001, 2, 2.001, 4]) * NS
    current = np.array([0, 0, -10, -10, 0, 0]) * 1e-3
    return times, current


def test_supply_power_of_a_known_current():
    times = uneven_grid(8 * NS, 5 * PS)
    current = -(8e-3 + 2e-3 * np.sin(2 * np.pi * REFERENCE * times))
    assert measure.supply_power(times, 0.7, current) == pytest.approx(5.6e-3, rel=1e-4)
    voltage = np.full(times.size, 0.7)
    assert measure.supply_power(times, voltage, current, sign=1) == pytest.approx(-5.6e-3, rel=1e-4)


def test_supply_power_over_a_window():
    times, current = pulse()
    assert measure.supply_power(times, 0.7, current) == pytest.approx(0.7e-2 * 1 / 4, rel=1e-9)
    assert measure.supply_power(times, 0.7, current, 0.5 * NS, 3.5 * NS) == pytest.approx(
        0.7e-2 * 1 / 3, rel=1e-9)
    assert measure.supply_power(times, 0.7, current, 1.5 * NS, 1.9 * NS) == pytest.approx(7e-3)


def test_supply_power_refuses_a_bad_window_or_sign():
    times, current = pulse()
    with pytest.raises(ValueError):
        measure.supply_power(times, 0.7, current, 3 * NS, 2 * NS)
    with pytest.raises(ValueError):
        measure.supply_power(times, 0.7, current, 0, 5 * NS)
    with pytest.raises(ValueError):
        measure.supply_power(times, 0.7, current, sign=2)


# garbled inputs

CALLS = {
    "crossings": lambda times, values: measure.crossings(times, values, 0.0, "rise"),
    "phase_errors reference": lambda times, values: measure.phase_errors(times, values),
    "phase_errors signal": lambda times, values: measure.phase_errors(values, times),
    "lock_time": lambda times, values: measure.lock_time(times, values, 0.1, 1.0),
    "settling": lambda times, values: measure.settling(times, values),
    "reference_spur_dbc": lambda times, values: measure.reference_spur_dbc(
        times, values, CARRIER, REFERENCE),
    "supply_power": lambda times, values: measure.supply_power(times, values, values),
    "supply_power current": lambda times, values: measure.supply_power(times, 0.7, values),
}

GOOD = np.arange(12.0)
GARBLED = {
    "missing": (None, None),
    "empty": (np.array([]), np.array([])),
    "nan": (GOOD, np.where(GOOD == 5, np.nan, GOOD)),
    "nan time": (np.where(GOOD == 5, np.nan, GOOD), GOOD),
    "infinite": (GOOD, np.where(GOOD == 5, np.inf, GOOD)),
    "lengths differ": (GOOD, GOOD[:-1]),
    "time backwards": (GOOD[::-1].copy(), GOOD),
    "time repeats": (np.sort(np.append(GOOD[:-1], 4.0)), GOOD),
    "two-dimensional": (GOOD.reshape(3, 4), GOOD.reshape(3, 4)),
    "text": (["a"] * 12, GOOD),
}


# Reference and signal edges may differ in number
PAIRS = [(call, case) for call in CALLS for case in GARBLED
         if not (case == "lengths differ" and call.startswith("phase_errors"))]


@pytest.mark.parametrize("call, case", PAIRS)
def test_garbled_input_raises(call, case):
    times, values = GARBLED[case]
    with pytest.raises(ValueError):
        CALLS[call](times, values)


@pytest.mark.parametrize("case", ["missing", "empty", "nan", "infinite"])
def test_static_phase_error_refuses_garbled_errors(case):
    with pytest.raises(ValueError):
        measure.static_phase_error(GARBLED[case][1])
