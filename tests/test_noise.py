"""Known answers for the jitter estimate's noise arithmetic"""

import numpy as np
import pytest

from hyarin import noise

PERIOD = 250e-12
CHARGE = 2e-15
Q_MAX = 100e-15
BOLTZMANN_NOISE = 1.6e-23


def kicked_ring(isf, kicks=24, spacing=6, start=3e-9, junk=0.0, drift=0.0):
    """Rising crossings of an ideal ring whose phase jumps by isf(x) * CHARGE at each kick.

    Returns the crossings, the kick times and the kicks' true positions in the cycle. junk is
    added to the first crossing after each kick, as a settling ring would disturb it, and the
    period grows by drift (a fraction of itself) every cycle.
    """
    kick_times = start + 0.37 * PERIOD + np.arange(1, kicks + 1) * (spacing + 1.0 / kicks) * PERIOD
    shift = 0.0
    crossings, positions = [], []
    pending = list(kick_times)
    previous = None
    for index in range((kicks + 1) * (spacing + 2)):
        local = PERIOD * (1 + drift * index)
        time = start + index * PERIOD + drift * PERIOD * index * (index - 1) / 2 + shift
        disturbed = False
        while pending and pending[0] < time:
            kick = pending.pop(0)
            position = ((kick - previous) / local) % 1.0
            positions.append(position)
            shift -= isf(position) * CHARGE * local / (2 * np.pi)
            time = start + index * PERIOD + drift * PERIOD * index * (index - 1) / 2 + shift
            disturbed = True
        previous = time
        crossings.append(time + (junk * PERIOD if disturbed else 0.0))
    return np.array(crossings), kick_times, np.array(positions)


def ideal_isf(position):
    return (0.8 * np.cos(2 * np.pi * position) - 0.3 * np.sin(4 * np.pi * position) + 0.1) / Q_MAX


# ISF from kicks

def test_isf_from_kicks_recovers_a_known_isf():
    print("ISF: 24 kicks on an ideal ring with a known ISF")
    crossings, kicks, positions = kicked_ring(ideal_isf)
    found_positions, isf, period = noise.isf_from_kicks(crossings, kicks, CHARGE)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found_positions == pytest.approx(positions, abs=1e-9)
    assert isf == pytest.approx(ideal_isf(positions), rel=1e-6)


def test_isf_ignores_the_settling_crossing():
    print("ISF: the crossing after each kick is disturbed by 5 % of a period")
    crossings, kicks, positions = kicked_ring(ideal_isf, junk=0.05)
    _, isf, _ = noise.isf_from_kicks(crossings, kicks, CHARGE)
    assert isf == pytest.approx(ideal_isf(positions), rel=1e-6)


def test_isf_survives_a_drifting_period():
    print("ISF: the period grows by 0.5 % over the run")
    crossings, kicks, positions = kicked_ring(ideal_isf, drift=0.005 / 170)
    _, isf, _ = noise.isf_from_kicks(crossings, kicks, CHARGE)
    assert isf == pytest.approx(ideal_isf(positions), rel=2e-3, abs=2e-3 * np.abs(ideal_isf(positions)).max())


def test_isf_sign_follows_an_earlier_crossing():
    print("ISF: a charge that advances the ring gives a positive ISF")
    crossings, kicks, _ = kicked_ring(lambda position: 0.5 / Q_MAX)
    _, isf, _ = noise.isf_from_kicks(crossings, kicks, CHARGE)
    assert np.all(isf > 0)
    assert isf == pytest.approx(np.full(isf.size, 0.5 / Q_MAX), rel=1e-6)

    crossings, kicks, _ = kicked_ring(lambda position: -0.5 / Q_MAX)
    _, isf, _ = noise.isf_from_kicks(crossings, kicks, CHARGE)
    assert np.all(isf < 0)


def test_isf_scales_with_the_kick_charge():
    print("ISF: the same crossings read with twice the charge give half the ISF")
    crossings, kicks, positions = kicked_ring(ideal_isf)
    _, isf, _ = noise.isf_from_kicks(crossings, kicks, 2 * CHARGE)
    assert isf == pytest.approx(ideal_isf(positions) / 2, rel=1e-6)


def test_isf_rejects_garbled_input():
    print("ISF: garbled crossings and kicks raise")
    crossings, kicks, _ = kicked_ring(ideal_isf)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(crossings[::-1], kicks, CHARGE)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(crossings, [], CHARGE)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(crossings, np.concatenate([kicks, kicks[-1:] + PERIOD]), CHARGE)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(crossings, kicks, 0.0)
    broken = crossings.copy()
    broken[10] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(broken, kicks, CHARGE)


# Phase noise from the ISF and the node noise

def cycle(points=12):
    return np.arange(points) / points


def test_white_noise_gives_hajimiri_phase_noise():
    print("S_phi: white current noise against Gamma_rms^2 i^2 / (q_max^2 w^2), six nodes")
    frequency = np.array([1e5, 1e6, 1e7, 1e8])
    isf_positions = np.arange(24) / 24
    gamma, offset = 0.8, 0.1
    isf = (gamma * np.cos(2 * np.pi * isf_positions) + offset) / Q_MAX
    white = np.full(12, 4 * BOLTZMANN_NOISE)
    sphi = noise.phase_noise(frequency, isf_positions, isf, cycle(), white, np.zeros((12, frequency.size)))
    gamma_rms_squared = gamma ** 2 / 2 + offset ** 2
    expected = 6 * gamma_rms_squared * white[0] / (Q_MAX ** 2 * (2 * np.pi * frequency) ** 2)
    assert sphi == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_takes_the_isf_mean():
    print("S_phi: 1/f current noise upconverted by the ISF's mean only")
    frequency = np.array([1e5, 1e6, 1e7])
    isf_positions = np.arange(24) / 24
    offset = 0.1
    isf = (0.8 * np.cos(2 * np.pi * isf_positions) + offset) / Q_MAX
    corner = 1e-21 * 1e6
    flicker = np.tile(corner / frequency, (12, 1))
    sphi = noise.phase_noise(frequency, isf_positions, isf, cycle(), np.zeros(12), flicker)
    expected = 6 * (offset / Q_MAX) ** 2 * (corner / frequency) / (2 * np.pi * frequency) ** 2
    assert sphi == pytest.approx(expected, rel=1e-9)


def test_cyclostationary_noise_weights_the_isf_where_it_is_on():
    print("S_phi: white noise on only where the ISF is large against where it is small")
    frequency = np.array([1e6])
    positions = cycle()
    isf = np.cos(2 * np.pi * positions) / Q_MAX
    peak = np.where(np.abs(np.cos(2 * np.pi * positions)) > 0.9, 1e-22, 0.0)
    quiet = np.where(np.abs(np.cos(2 * np.pi * positions)) < 0.6, 1e-22, 0.0)
    flicker = np.zeros((12, 1))
    at_peak = noise.phase_noise(frequency, positions, isf, positions, peak, flicker)
    at_quiet = noise.phase_noise(frequency, positions, isf, positions, quiet, flicker)
    # Check cos^2 of 1 at the two peak points, and 0 or 0.25 at the six quiet ones
    assert at_peak[0] == pytest.approx(6 * (2 / 12) * 1e-22 / Q_MAX ** 2 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    assert at_quiet[0] == pytest.approx(6 * (4 * 0.25 / 12) * 1e-22 / Q_MAX ** 2 / (2 * np.pi * 1e6) ** 2,
                                        rel=1e-9)


def test_cycle_mean_weights_uneven_positions():
    print("cycle mean: a ramp known at uneven positions")
    positions = np.array([0.0, 0.1, 0.5, 0.6])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    # Check the trapezoid weights 0.25, 0.25, 0.25, 0.25 from the gaps 0.1, 0.4, 0.1, 0.4
    assert noise.cycle_mean(positions, values) == pytest.approx(2.0, rel=1e-12)
    assert noise.cycle_mean(positions[::-1], values[::-1]) == pytest.approx(2.0, rel=1e-12)
    # Check a lone value between two close neighbours, which weighs 0.1
    assert noise.cycle_mean([0.0, 0.1, 0.2], [0.0, 3.0, 0.0]) == pytest.approx(0.3, rel=1e-12)


def test_phase_noise_rejects_bad_input():
    print("S_phi: wrong shapes and negative densities raise")
    frequency = np.array([1e6, 1e7])
    isf_positions = np.arange(24) / 24
    isf = np.ones(24)
    with pytest.raises(noise.NoiseError):
        noise.phase_noise(frequency, isf_positions, isf, cycle(), np.ones(12), np.zeros((12, 3)))
    with pytest.raises(noise.NoiseError):
        noise.phase_noise(frequency, isf_positions, isf, cycle(), -np.ones(12), np.zeros((12, 2)))


# Switched sources and spectra

def test_gated_noise_scales_white_by_duty_and_flicker_by_its_square():
    print("gating: a pump on 1/16 of the time")
    white, flicker_at_low = 1e-24, 9e-24
    psd = np.array([white + flicker_at_low, white + flicker_at_low / 10, white, white * 1.01])
    mean = noise.gated(psd, 1 / 16)
    assert mean == pytest.approx([white / 16 + flicker_at_low / 256, white / 16 + flicker_at_low / 2560,
                                  white / 16, white / 16 + white * 0.01 / 256], rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.gated(psd, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.gated(psd, 1.5)


def test_band_interpolation_needs_the_whole_band():
    print("spectra: a sweep that stops short of 100 MHz raises")
    frequency = np.logspace(5, 10, 51)
    grid, psd = noise.on_band(frequency, 1e-18 * (1e6 / frequency))
    assert grid[0] == pytest.approx(1e5) and grid[-1] == pytest.approx(1e8)
    assert psd[grid.searchsorted(1e6)] == pytest.approx(1e-18, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.on_band(np.logspace(5, 7, 21), np.ones(21))
