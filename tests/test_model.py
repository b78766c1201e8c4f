"""Known-answer tests of the loop model"""

import copy
import math

import numpy as np
import pytest
from scipy import signal

from hyarin import model
from model_cases import synthetic

PICO = 1e-12


def blocks(**changes):
    return model.Blocks(synthetic(**changes))


# Second-order type-II loop
def type_two(zeta, natural):
    """Open loop wn^2 (1 + 2 zeta s/wn) / s^2 built from the filter with C2 = 0 and no delay."""
    r1, c1, kvco, carrier = 2e3, 50e-12, 20e9, 4e9
    gain = natural ** 2 * c1 * model.PERIOD * carrier / kvco
    r1 = 2 * zeta / natural / c1
    return model.open_loop(gain, kvco, carrier, r1, c1, 0.0)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.2])
def test_type_two_bandwidth_and_margin(zeta):
    print(f"type-II loop, zeta {zeta}")
    natural = 2 * math.pi * 5e6
    transfer = type_two(zeta, natural)
    spread = 1 + 2 * zeta ** 2
    expected_bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    x = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    expected_margin = math.degrees(math.atan(2 * zeta * math.sqrt(x)))
    assert model.bandwidth(transfer) == pytest.approx(expected_bandwidth, rel=2e-3)
    assert model.phase_margin(transfer) == pytest.approx(expected_margin, abs=0.1)
    assert model.crossover(transfer) == pytest.approx(natural * math.sqrt(x) / (2 * math.pi), rel=2e-3)


def test_delay_costs_its_phase():
    print("sampling delay")
    natural = 2 * math.pi * 5e6
    plain = type_two(0.707, natural)
    crossover = model.crossover(plain)
    delayed = model.open_loop(*_arguments(0.707, natural), delay=2e-9)
    lost = model.phase_margin(plain) - model.phase_margin(delayed)
    assert lost == pytest.approx(360 * crossover * 2e-9, rel=1e-3)


def _arguments(zeta, natural):
    c1, kvco, carrier = 50e-12, 20e9, 4e9
    gain = natural ** 2 * c1 * model.PERIOD * carrier / kvco
    return gain, kvco, carrier, 2 * zeta / natural / c1, c1, 0.0


# Jitter integral
def test_flat_phase_noise():
    print("flat phase noise")
    f = np.geomspace(1e4, 1e9, 500)
    level = 1e-12
    expected = math.sqrt(level * (100e6 - 100e3)) / (2 * math.pi * 4e9)
    assert model.integrate_jitter(f, np.full_like(f, level), 4e9) == pytest.approx(expected, rel=1e-3)


def test_one_over_f_squared_phase_noise():
    print("1/f^2 phase noise")
    f = np.geomspace(1e4, 1e9, 500)
    area = 1e-2
    expected = math.sqrt(area * (1 / 100e3 - 1 / 100e6)) / (2 * math.pi * 4e9)
    assert model.integrate_jitter(f, area / f ** 2, 4e9) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("case", ["nan", "negative", "short", "unequal"])
def test_garbled_spectrum_fails(case):
    print(f"garbled spectrum: {case}")
    f = np.geomspace(1e4, 1e9, 50)
    s = np.full_like(f, 1e-12)
    if case == "nan":
        s[3] = np.nan
    elif case == "negative":
        s[3] = -1e-12
    elif case == "short":
        f, s = f[:20], s[:20]
    else:
        s = s[:-1]
    with pytest.raises(model.ParameterError):
        model.integrate_jitter(f, s, 4e9)


def test_resistor_noise_far_outside_the_loop():
    print("resistor noise share")
    b = blocks()
    band = b.choosable(16)[0]
    total, shares, (f, spectra) = model.jitter(b, band, 16, 4, {}, 25.0)
    assert set(shares) == {"resistor"}
    assert total == pytest.approx(shares["resistor"])

    # At 100 MHz the loop no longer acts, so R1's noise reaches the ring through C1/(C1 + C2 + sR1C1C2)
    kvco = b.kvco(band, b.lock_voltage(band, 4e9))
    w = 2 * math.pi * f[-1]
    divider = abs(b.c1 / (b.c1 + b.c2 + 1j * w * b.r1 * b.c1 * b.c2))
    regulator = 1 / abs(1 + 1j * f[-1] / b.regulator_pole)
    expected = 4 * model.BOLTZMANN * 298.15 * b.r1 * (divider * regulator * 2 * math.pi * kvco / w) ** 2
    assert spectra["resistor"][-1] == pytest.approx(expected, rel=0.1)

    # Double the absolute temperature
    hot, _, _ = model.jitter(b, band, 16, 4, {}, 2 * 298.15 - 273.15)
    assert hot == pytest.approx(math.sqrt(2) * total, rel=1e-6)


# Time-domain loop against the linear loop
def in_nanoseconds(numerator, denominator):
    """Rescale s to 1/ns, because the coefficients in 1/s span 1e-30 to 1 and mislead the solver."""
    scale = lambda poly: np.array([c * 1e9 ** (len(poly) - 1 - i) for i, c in enumerate(poly)])
    numerator, denominator = scale(numerator), scale(denominator)
    return numerator / denominator[0], denominator / denominator[0]


def test_loop_follows_linear_model_on_a_small_step():
    print("small phase step against the linear loop")
    b = blocks()
    band, divide, code, step = b.choosable(16)[0], 16, 4, 5e-12
    times, errors = model.step_trajectory(b, band, divide, code, step=step)

    # Linear loop with the half-period delay as a second-order Pade term
    gain, point = model.detector_gain(b, band, divide, code)
    k = gain / b.period * point["kvco"] / (divide * b.reference_hz)
    wp = 2 * math.pi * b.regulator_pole
    tau = b.period / 2
    numerator = np.polymul(np.polymul([k * b.r1 * b.c1, k], [wp]), [tau ** 2 / 12, -tau / 2, 1])
    denominator = np.polymul(np.polymul([b.r1 * b.c1 * b.c2, b.c1 + b.c2, 0, 0], [1, wp]),
                             [tau ** 2 / 12, tau / 2, 1])
    grid = np.linspace(0, times[-1], 4001)
    closed = signal.lti(*in_nanoseconds(denominator, np.polyadd(denominator, numerator)))
    _, response = signal.step(closed, T=grid / 1e-9)
    linear = -step * np.interp(times, grid, response)
    assert errors[0] == pytest.approx(-step, rel=1e-3)
    assert np.max(np.abs(errors - linear)) < 0.12 * step
    assert model.model_error_pct(times, errors, times, linear, step) < 15


# Model error measure
def exponential(tau, step=50e-12, count=38):
    times = np.arange(count) * model.PERIOD
    return times, -step * np.exp(-times / tau)


def test_model_error_identical_is_zero():
    print("identical trajectories")
    times, errors = exponential(30e-9)
    assert model.model_error_pct(times, errors, times, errors, 50e-12) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", ["model slower", "spice faster"])
def test_model_error_of_ten_percent_time_constant(order):
    print(f"10 % time constant error, {order}")
    spice_times, spice_errors = exponential(30e-9)
    model_times, model_errors = exponential(33e-9) if order == "model slower" else exponential(30e-9)
    if order == "spice faster":
        spice_times, spice_errors = exponential(30e-9 / 1.1)
    assert model.model_error_pct(model_times, model_errors, spice_times, spice_errors, 50e-12) == \
        pytest.approx(10, abs=0.3)


def test_model_error_reads_a_trajectory_offset():
    print("trajectory offset")
    times, errors = exponential(30e-9)
    shifted = errors + 0.3 * 50e-12 * (times < 20e-9)
    assert model.model_error_pct(times, shifted, times, errors, 50e-12) >= 29.9


@pytest.mark.parametrize("case", ["nan", "unequal", "zero step", "short"])
def test_model_error_garbled_input_fails(case):
    print(f"garbled trajectory: {case}")
    times, errors = exponential(30e-9)
    step = 50e-12
    if case == "nan":
        errors = errors.copy()
        errors[4] = np.nan
    elif case == "unequal":
        errors = errors[:-1]
    elif case == "zero step":
        step = 0.0
    else:
        times, errors = times[:3], errors[:3]
    with pytest.raises(model.ParameterError):
        model.model_error_pct(times, errors, times, errors, step)


# Block parameters
def test_round_trip(tmp_path):
    print("save and load")
    b = blocks()
    path = tmp_path / "blocks.json"
    b.save(path)
    again = model.Blocks.load(path, "tt")
    assert again.sampler_offset == pytest.approx(b.sampler_offset)
    assert again.frequency(5, 0.35) == pytest.approx(b.frequency(5, 0.35))


def test_handover_law_follows_the_loop_current():
    print("handover laws at two currents")
    data = synthetic()
    low = [0.4, 0.5, 0.7, 0.9, 1.0]
    high = [0.0, 0.1, 0.3, 0.6, 0.8]
    data["handover"] = dict(data["handover"], phase_error=[0.0, 15e-12, 30e-12, 45e-12, 60e-12], share=high,
                            laws=[{"itotal": 10e-6, "share": low}, {"itotal": 20e-6, "share": high}])
    b = model.Blocks(data)
    assert b.share(30e-12, 10e-6) == pytest.approx(0.7)
    assert b.share(30e-12, 20e-6) == pytest.approx(0.3)
    assert b.share(30e-12, 15e-6) == pytest.approx(0.5)
    assert b.share(-30e-12, 15e-6) == pytest.approx(0.5)
    assert b.share(30e-12, 40e-6) == pytest.approx(0.3)
    assert b.share(30e-12, 5e-6) == pytest.approx(0.7)
    assert b.share(30e-12) == pytest.approx(0.3)

    print("laws given at falling current")
    data["handover"]["laws"] = data["handover"]["laws"][::-1]
    with pytest.raises(model.ParameterError):
        model.Blocks(data)


def two_laws(data, low=None, high=None):
    """Laws at 7.5 and 22.5 uA (codes 0 and 7 of the synthetic bias), each with its own extra figures."""
    errors = [0.0, 15e-12, 30e-12, 45e-12, 60e-12]
    data["handover"] = dict(data["handover"], phase_error=errors, share=[0.0, 0.1, 0.3, 0.6, 0.8],
                            laws=[dict({"itotal": 7.5e-6, "share": [0.4, 0.5, 0.7, 0.9, 1.0]}, **(low or {})),
                                  dict({"itotal": 22.5e-6, "share": [0.0, 0.1, 0.3, 0.6, 0.8]}, **(high or {}))])
    return data


def test_handover_time_constant_and_threshold_follow_the_loop_current():
    print("time constant and pe_large threshold of each law, interpolated in itotal")
    low = {"time_constant": [40e-9, 40e-9, 30e-9, 24e-9, 20e-9], "pe_large_rise": 5e-12, "pe_large_fall": 3e-12}
    high = {"time_constant": [36e-9, 36e-9, 26e-9, 20e-9, 16e-9], "pe_large_rise": 41e-12, "pe_large_fall": 39e-12}
    b = model.Blocks(two_laws(synthetic(), low, high))
    assert b.handover_time_constant(0.0, 7.5e-6) == pytest.approx(40e-9)
    assert b.handover_time_constant(-30e-12, 22.5e-6) == pytest.approx(26e-9)
    assert b.handover_time_constant(22.5e-12, 15e-6) == pytest.approx(0.5 * (35e-9 + 31e-9))
    assert b.handover_time_constant(1e-9, 30e-6) == pytest.approx(16e-9)
    assert b.pe_large_threshold(7.5e-6) == pytest.approx(5e-12)
    assert b.pe_large_threshold(15e-6) == pytest.approx(23e-12)
    assert b.pe_large_threshold(15e-6, high=True) == pytest.approx(21e-12)
    assert b.pe_large_threshold(1e-6, high=True) == pytest.approx(3e-12)


def test_laws_without_their_figures_take_the_file_time_constant_and_their_midpoints():
    print("laws measured before time constants and thresholds were kept")
    b = model.Blocks(two_laws(synthetic()))
    assert b.handover_time_constant(30e-12, 7.5e-6) == pytest.approx(30e-9)
    assert b.pe_large_threshold(7.5e-6) == pytest.approx(15e-12)
    assert b.pe_large_threshold(22.5e-6, high=True) == pytest.approx(40e-12)
    assert b.pe_large_threshold(15e-6) == pytest.approx(27.5e-12)


def test_pe_large_trips_at_the_loop_codes_threshold():
    print("pe_large at 20 ps of error, high at code 0 and low at code 7")
    b = model.Blocks(two_laws(synthetic(), {"pe_large_rise": 5e-12, "pe_large_fall": 5e-12},
                              {"pe_large_rise": 41e-12, "pe_large_fall": 41e-12}))
    for itrim, expected in ((0, 1), (7, 0)):
        loop = model.Loop(b, seed=1)
        controls = loop.preset(b.choosable(16)[0], 16, itrim, 20e-12)
        assert loop.cycle(controls).pe_large == expected


def test_pe_large_keeps_its_state_between_rise_and_fall():
    print("pe_large between its fall and rise thresholds holds its last state")
    b = model.Blocks(two_laws(synthetic(), {"pe_large_rise": 30e-12, "pe_large_fall": 20e-12},
                              {"pe_large_rise": 30e-12, "pe_large_fall": 20e-12}))
    for start in (0, 1):
        loop = model.Loop(b, seed=1)
        controls = loop.preset(b.choosable(16)[0], 16, 4, 23e-12)
        loop.pe_large = start
        assert [loop.cycle(controls).pe_large for _ in range(3)] == [start] * 3


def garble(case):
    data = synthetic()
    if case == "missing section":
        del data["handover"]
    elif case == "missing value":
        del data["regulator"]["pole_hz"]
    elif case == "nan":
        data["filter"]["c1"] = float("nan")
    elif case == "negative resistor":
        data["filter"]["r1"] = -1.5e3
    elif case == "falling tuning":
        data["tuning"]["frequency"][4] = data["tuning"]["frequency"][4][::-1]
    elif case == "reversed sampler":
        data["sampler"]["charge"] = [-value for value in data["sampler"]["charge"]]
    elif case == "share above one":
        data["handover"]["share"][-1] = 1.2
    elif case == "unknown corner":
        data["corner"] = "typical"
    elif case == "short pump":
        data["pump"]["up"]["16"] = data["pump"]["up"]["16"][:-1]
    elif case == "short time constant":
        two_laws(data, {"time_constant": [30e-9] * 4})
    elif case == "negative time constant":
        two_laws(data, {"time_constant": [30e-9, 30e-9, -1e-9, 30e-9, 30e-9]})
    elif case == "negative threshold":
        two_laws(data, {"pe_large_rise": -1e-12, "pe_large_fall": -1e-12})
    return data


@pytest.mark.parametrize("case", ["missing section", "missing value", "nan", "negative resistor",
                                  "falling tuning", "reversed sampler", "share above one", "unknown corner",
                                  "short pump", "short time constant", "negative time constant",
                                  "negative threshold"])
def test_garbled_parameters_fail(case):
    print(f"garbled parameters: {case}")
    with pytest.raises(model.ParameterError):
        model.Blocks(garble(case))


def test_wrong_corner_fails(tmp_path):
    print("wrong corner")
    path = tmp_path / "blocks.json"
    blocks().save(path)
    with pytest.raises(model.ParameterError):
        model.Blocks.load(path, "ss_hot")


def test_missing_file_fails(tmp_path):
    print("missing file")
    with pytest.raises(model.ParameterError):
        model.Blocks.load(tmp_path / "none.json")


# Loop interface
def test_cycle_observations():
    print("one locked period")
    b = blocks()
    loop = model.Loop(b, seed=1)
    controls = loop.preset(b.choosable(16)[0], 16, 4, 3e-12)
    observation = loop.cycle(controls)
    assert len(observation.div_edges) == 1
    assert 0 <= observation.div_edges[0] < model.PERIOD
    assert observation.phase_error == pytest.approx(3e-12, abs=0.1e-12)
    assert observation.pe_large == 0
    assert observation.frequency == pytest.approx(16 * model.REFERENCE_HZ, rel=1e-4)


def test_divider_in_reset_gives_no_edges():
    print("divider in reset")
    b = blocks()
    loop = model.Loop(b, seed=1)
    controls = loop.preset(b.choosable(16)[0], 16, 4)
    controls["div_rst"] = 1
    observation = loop.cycle(controls)
    assert observation.div_edges == ()
    assert math.isnan(observation.phase_error)


def test_release_gives_first_edge_n_minus_one_cycles_later():
    print("divider release")
    b = blocks()
    loop = model.Loop(b, seed=1)
    band = b.choosable(16)[0]
    controls = loop.preset(band, 16, 4)
    loop.cycle(dict(controls, div_rst=1, pfd_rst=1))
    released = dict(controls, hold=1)
    edges = []
    for index in range(3):
        edges += [index * model.PERIOD + edge for edge in loop.cycle(released).div_edges]
    period = 1 / (16 * model.REFERENCE_HZ)
    first_crossing = math.ceil(model.RELEASE_DELAY / period) * period
    assert edges[0] == pytest.approx(first_crossing + 15 * period + b.divider_delay, abs=5e-12)
    assert edges[1] - edges[0] == pytest.approx(16 * period, rel=1e-3)


def test_missing_control_fails():
    print("missing control")
    b = blocks()
    loop = model.Loop(b, seed=1)
    controls = loop.preset(b.choosable(16)[0], 16, 4)
    del controls["isolate"]
    with pytest.raises(model.ParameterError):
        loop.cycle(controls)


def test_comparator_decides_on_c1():
    print("comparator")
    data = synthetic()
    data["comparator"]["noise"] = 0.0
    b = model.Blocks(data)
    loop = model.Loop(b, seed=1)
    controls = dict(loop.preset(b.choosable(16)[0], 16, 4), window=model.WINDOW_MID)
    c1 = loop.state[1]
    code = int((c1 - 0.326) / 0.048 * 64)
    assert loop.cycle(dict(controls, cmp_clk=1, dac=max(code - 2, 0))).cmp == 1
    assert loop.cycle(dict(controls, cmp_clk=1, dac=min(code + 2, 63))).cmp == 0

    # Another window moves the comparison by its own span
    low = dict(controls, window=model.WINDOW_MID - 1)
    assert loop.cycle(dict(low, cmp_clk=1, dac=min(code + 2, 63))).cmp == 1


def test_itrim_choice_does_not_depend_on_corner_order():
    print("itrim over corners in both orders")
    slow = model.Blocks(synthetic(corner="ss_hot", kvco=14e9))
    fast = model.Blocks(synthetic(corner="ff_cold", kvco=28e9))
    band = 5
    first, widths_first = model.choose_itrim([slow, fast], band, 16)
    second, widths_second = model.choose_itrim([fast, slow], band, 16)
    assert first == second
    assert sorted(widths_first) == pytest.approx(sorted(widths_second))
    assert min(widths_first) < max(widths_first)


def test_boost_raises_bandwidth():
    print("boost")
    b = blocks()
    band = b.choosable(16)[0]
    plain = model.bandwidth(model.model_open_loop(b, band, 16, 4)[0])
    boosted = model.bandwidth(model.model_open_loop(b, band, 16, 4, boost=1)[0])
    assert 1.4 * plain < boosted < 2.5 * plain


def test_copy_is_independent():
    data = synthetic()
    kept = copy.deepcopy(data)
    model.Blocks(data)
    assert data == kept


# Slow pole and the start from another loop's state
def test_slow_pole_is_a_root_of_the_linear_loop():
    print("slow pole: root of the characteristic polynomial, near the filter's zero")
    b = blocks()
    band, divide, code = b.choosable(16)[0], 16, 4
    time_constant, angular = model.slow_pole(b, band, divide, code)
    gain, point = model.detector_gain(b, band, divide, code)
    s = complex(-1 / time_constant, angular)
    total = b.c1 + b.c2
    impedance = (1 + s * b.r1 * b.c1) / (s * total * (1 + s * b.r1 * b.c1 * b.c2 / total))
    regulator = 1 / (1 + s / (2 * math.pi * b.regulator_pole))
    loop_gain = gain / b.period * impedance * regulator * point["kvco"] / (divide * b.reference_hz) / s
    assert abs(1 + loop_gain) < 1e-6 * abs(loop_gain)
    assert 0.3 * b.r1 * b.c1 < time_constant < 3 * b.r1 * b.c1


def test_step_from_a_settled_state_matches_the_step_from_lock():
    print("a start from the model's own settled errors gives its own step trajectory")
    b = blocks()
    band, divide, code = b.choosable(16)[0], 16, 4
    loop = model.Loop(b, seed=1)
    controls = loop.preset(band, divide, code, b.sampler_offset)
    history = [loop.cycle(controls).phase_error for _ in range(100)]
    c1_offset = loop.state[1] - loop.state[0]
    times, errors = model.step_trajectory(b, band, divide, code)
    start_times, start_errors = model.step_from_state(b, band, divide, code, history, c1_offset)
    settled = history[-1]
    assert np.array_equal(times, start_times)
    assert np.max(np.abs((start_errors - settled) - errors)) < 0.05 * 50e-12


def test_step_from_state_carries_the_c1_offset():
    print("c1 above vctrl at the step pulls the error after it")
    b = blocks()
    band, divide, code = b.choosable(16)[0], 16, 4
    history = [b.sampler_offset] * 30
    _, flat = model.step_from_state(b, band, divide, code, history, 0.0)
    _, pulled = model.step_from_state(b, band, divide, code, history, 0.2e-3)
    assert np.max(np.abs(flat - pulled)) > 1e-12
    with pytest.raises(model.ParameterError):
        model.step_from_state(b, band, divide, code, [], 0.0)
