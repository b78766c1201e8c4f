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


def ring_edges(ratio, offset, stop=1.3e-6):
    """Ring crossings at ratio times the reference, offset from the reference grid."""
    return np.arange(int(stop * ratio * REFERENCE)) / (ratio * REFERENCE) + offset


def test_cycle_counts_hold_with_the_error_near_zero():
    edges = np.arange(1, 200) * 4 * NS
    ring = ring_edges(16, 0.0, 0.8e-6)
    ring = ring + 1 * PS * np.sin(np.arange(ring.size))
    errors = measure.phase_errors(edges, ring)
    assert np.any(errors > 0) and np.any(errors < 0)
    counts = measure.cycle_counts(edges, ring)
    assert counts.size == edges.size - 1
    assert np.all(counts == 16)


def test_lock_needs_exactly_n_periods_in_each_reference_period():
    edges = np.arange(1, 150) * 4 * NS
    ring = ring_edges(17, 3 * PS)
    errors = measure.phase_errors(edges, ring)
    counts = measure.cycle_counts(edges, ring)
    assert np.all(counts == 17)
    np.testing.assert_allclose(errors, 3 * PS, atol=1e-3 * PS)

    # The error alone passes a loop at 17 times the reference
    assert measure.lock_time(edges, errors, 10 * PS, 100 * NS) == pytest.approx(edges[0])
    with pytest.raises(ValueError, match="16 periods"):
        measure.lock_time(edges, errors, 10 * PS, 100 * NS, counts=counts, expected=16)
    found = measure.lock_time(edges, errors, 10 * PS, 100 * NS, counts=counts, expected=17)
    assert found == pytest.approx(edges[0])


def test_lock_starts_after_a_slipped_cycle():
    edges = np.arange(1, 150) * 4 * NS
    ring = ring_edges(16, 2 * PS)
    ring[16 * 10 + 5:] += 1 / (16 * REFERENCE)
    errors = measure.phase_errors(edges, ring)
    counts = measure.cycle_counts(edges, ring)
    assert sorted(set(counts.tolist())) == [15, 16]
    np.testing.assert_allclose(errors, 2 * PS, atol=1e-3 * PS)
    found = measure.lock_time(edges, errors, 10 * PS, 100 * NS, counts=counts, expected=16)
    assert found == pytest.approx(edges[np.argmax(counts == 15) + 1])


def test_lock_refuses_counts_that_do_not_fit():
    edges, errors = lock_run()
    with pytest.raises(ValueError):
        measure.lock_time(edges, errors, 1 * PS, 100 * NS, counts=np.full(edges.size, 16), expected=16)
    with pytest.raises(ValueError):
        measure.lock_time(edges, errors, 1 * PS, 100 * NS, counts=np.full(edges.size - 1, 16))
    with pytest.raises(ValueError):
        measure.cycle_counts([4 * NS], ring_edges(16, 0.0))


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

def trapezoid(times, edge, deviation, modulated=("rise", "fall"), carrier=CARRIER, tones=((1.0, REFERENCE),)):
    """Differential square wave of 0.7 V whose edges move by deviation times a sum of sines.

    tones holds (weight, frequency) pairs.
    """
    shift = deviation * sum(weight * np.sin(2 * np.pi * tone * times + 0.7) for weight, tone in tones)
    cycles = carrier * times
    # Rises fall in the half cycle around whole cycles, falls in the other half
    first = np.mod(cycles + 0.25, 1.0) < 0.5
    if "rise" not in modulated:
        shift = np.where(first, 0.0, shift)
    if "fall" not in modulated:
        shift = np.where(first, shift, 0.0)
    phase = np.mod(cycles - carrier * shift + 0.25, 1.0)
    ramp = edge * carrier
    level = np.clip((phase - 0.25) / ramp + 0.5, 0, 1) - np.clip((phase - 0.75) / ramp + 0.5, 0, 1)
    return 0.7 * (2 * level - 1)


def sideband(deviation, carrier=CARRIER):
    index = 2 * np.pi * carrier * deviation
    return 20 * np.log10(jv(1, index) / jv(0, index))


@pytest.mark.parametrize("edge", [3 * PS, 10 * PS])
def test_spur_of_a_trapezoidal_square_wave(edge):
    times = uneven_grid(45 * NS, 0.4 * PS)
    deviation = 0.4 * PS
    spur = measure.reference_spur_dbc(times, trapezoid(times, edge, deviation), CARRIER, REFERENCE)
    assert sideband(deviation) == pytest.approx(-46.0, abs=0.05)
    assert spur == pytest.approx(sideband(deviation), abs=0.1)


def test_spur_of_a_strong_sideband():
    times = uneven_grid(45 * NS, 0.5 * PS)
    deviation = 4 * PS
    spur = measure.reference_spur_dbc(times, trapezoid(times, 5 * PS, deviation), CARRIER, REFERENCE)
    assert spur == pytest.approx(sideband(deviation), abs=0.1)
    assert spur == pytest.approx(-26.0, abs=0.1)


def test_spur_of_a_square_wave_whose_rising_edges_alone_move():
    times = uneven_grid(45 * NS, 0.5 * PS)
    deviation = 2 * PS
    spur = measure.reference_spur_dbc(times, trapezoid(times, 5 * PS, deviation, ("rise",)),
                                      CARRIER, REFERENCE)
    assert spur == pytest.approx(sideband(deviation / 2), abs=0.1)


def test_spur_ignores_an_off_bin_tone():
    times = uneven_grid(45 * NS, 0.5 * PS)
    wave = trapezoid(times, 5 * PS, 0.02 * PS, tones=((150.0, 96.3e6), (1.0, REFERENCE)))
    spur = measure.reference_spur_dbc(times, wave, CARRIER, REFERENCE)
    assert sideband(3 * PS) > -30
    assert spur == pytest.approx(sideband(0.02 * PS), abs=0.5)


def test_spur_of_a_carrier_off_its_nominal_frequency():
    times = uneven_grid(45 * NS, 0.5 * PS)
    deviation = 0.2 * PS
    wave = trapezoid(times, 5 * PS, deviation, carrier=4.013e9)
    spur = measure.reference_spur_dbc(times, wave, CARRIER, REFERENCE)
    assert spur == pytest.approx(sideband(deviation, 4.013e9), abs=0.1)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(times, trapezoid(times, 5 * PS, deviation, carrier=3.75e9), 4.2e9,
                                   REFERENCE)


def test_spur_ignores_amplitude_modulation():
    times = uneven_grid(45 * NS, 2.5 * PS)
    envelope = 1 + 0.02 * np.cos(2 * np.pi * REFERENCE * times)
    positive = 0.35 + 0.5 * envelope * np.sin(2 * np.pi * CARRIER * times)
    negative = 0.35 - 0.5 * envelope * np.sin(2 * np.pi * CARRIER * times)
    assert measure.reference_spur_dbc(times, positive - negative, CARRIER, REFERENCE) < -100


def test_spur_of_a_phase_modulated_tone():
    times = uneven_grid(40 * NS, 2.5 * PS)
    index = 0.05
    wave = np.cos(2 * np.pi * CARRIER * times + index * np.sin(2 * np.pi * REFERENCE * times))
    spur = measure.reference_spur_dbc(times, wave, CARRIER, REFERENCE)
    assert spur == pytest.approx(20 * np.log10(jv(1, index) / jv(0, index)), abs=0.1)


def test_spur_refuses_a_short_or_broken_record():
    times = uneven_grid(30 * NS, 1 * PS)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(times, trapezoid(times, 5 * PS, 1 * PS), CARRIER, REFERENCE)
    times = uneven_grid(45 * NS, 1 * PS)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(times, np.zeros(times.size), CARRIER, REFERENCE)
    wave = trapezoid(times, 5 * PS, 1 * PS)
    wave[(times > 30 * NS) & (times < 31 * NS)] = -0.7
    with pytest.raises(ValueError, match="misses an edge"):
        measure.reference_spur_dbc(times, wave, CARRIER, REFERENCE)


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


def test_tail_extrapolation_of_an_exponential():
    print("tail: drift times the time constant is what an exponential has left, to the line's bias")
    tau = 80e-9
    times = np.arange(10) * 4e-9 + 200e-9
    errors = 2e-12 + 5e-12 * np.exp(-times / tau)
    tail = measure.tail_extrapolation(times, errors, tau)
    left = 5e-12 * np.exp(-times[-1] / tau)
    assert abs(tail.final - 2e-12) < 0.3 * left
    assert tail.left == pytest.approx(-left, rel=0.3)
    assert tail.read == pytest.approx(np.mean(errors))


def test_tail_extrapolation_of_a_flat_error():
    print("tail: a flat error has nothing left")
    times = np.arange(10) * 4e-9
    tail = measure.tail_extrapolation(times, np.full(10, -3e-12), 60e-9)
    assert tail.final == pytest.approx(-3e-12) and tail.left == pytest.approx(0, abs=1e-18)
    with pytest.raises(ValueError):
        measure.tail_extrapolation(times, np.zeros(10), 0.0)
