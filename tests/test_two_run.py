"""Two-run form of the loop bench: fit, divider lag and the transistor run's figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from hyarin import loopdeck  # noqa: E402

VDD = 0.7
RING_HZ = 4e9
PERIOD = 4e-9


def lock_point(**changes):
    point = {"band": 3, "vctrl": 0.33, "kvco": 27e9, "kvco_vreg": 22e9, "vreg": 0.42,
             "ring_conductance": 0.02, "ring_current": 2.5e-3, "slope": 2 * math.pi * RING_HZ * 0.42 * 1.6}
    point.update(changes)
    return point


def test_fit_known_answer():
    print("fit: 1.6 sharpness from the crossing slope, ddiv less the model's own lag")
    params = loopdeck.fitted_behaviour(lock_point(), RING_HZ, 30e-12)
    assert params["beh_band0"] == 3
    assert params["beh_f0"] == pytest.approx(RING_HZ)
    assert params["beh_v0"] == pytest.approx(0.42)
    assert params["beh_kv"] == pytest.approx(22e9)
    assert params["beh_sharp"] == pytest.approx(1.6, rel=1e-6)
    assert params["beh_iring"] == pytest.approx(2.5e-3)
    assert params["beh_gring"] == pytest.approx(0.02)
    assert params["beh_ddiv"] == pytest.approx(30e-12 - loopdeck.DIVIDER_OUTPUT_LAG)


def test_fit_rejects_garbled_points():
    print("fit: falling tuning, falling crossing, no current, wild vreg and delay")
    for changes in ({"kvco_vreg": -22e9}, {"slope": -1e10}, {"ring_current": 0.0}, {"vreg": 4.2}):
        with pytest.raises(ValueError):
            loopdeck.fitted_behaviour(lock_point(**changes), RING_HZ, 30e-12)
    with pytest.raises(ValueError):
        loopdeck.fitted_behaviour(lock_point(), RING_HZ, 300e-12)


def divided_ring(lag, stop=12e-9, points=200001):
    """A 4 GHz ring and a divide-by-16 output that rises lag after every 16th crossing from 2 ns."""
    t = np.linspace(0.0, stop, points)
    swing = 0.2 * np.sin(2 * np.pi * RING_HZ * t)
    edges = 2e-9 + 16 / RING_HZ * np.arange(3) + lag
    level = np.zeros(t.size)
    for edge in edges:
        level += np.clip((t - edge) / 10e-12 + 0.5, 0, 1) - np.clip((t - edge - 2e-9) / 10e-12 + 0.5, 0, 1)
    return t, {"v(xcore.p3)": 0.25 + swing, "v(xcore.n3)": 0.25 - swing, "v(xcore.div)": VDD * level}


def test_divider_timing_known_answer():
    print("divider: 30 ps and 12 ps behind the crossing, first edge 4 ring cycles after release at 0.9 ns")
    for lag in (30e-12, 12e-12):
        t, data = divided_ring(lag)
        found_lag, first = loop.divider_timing(t, data, VDD, 0.9e-9, 16)
        assert found_lag == pytest.approx(lag, abs=0.3e-12)
        assert first == 4 - 16
    print("divider: release a cycle later")
    assert loop.divider_timing(t, data, VDD, 1.1e-9, 16)[1] == 3 - 16


def test_divider_timing_without_edges_fails():
    print("divider: a silent divider and a stopped ring")
    t, data = divided_ring(30e-12)
    with pytest.raises(loop.BenchError):
        loop.divider_timing(t, dict(data, **{"v(xcore.div)": np.zeros(t.size)}), VDD, 0.9e-9, 16)
    with pytest.raises(loop.BenchError):
        loop.divider_timing(t, dict(data, **{"v(xcore.p3)": np.full(t.size, 0.25),
                                             "v(xcore.n3)": np.full(t.size, 0.25)}), VDD, 0.9e-9, 16)


def settling_errors(start, settled, time_constant):
    samples = 3e-9 + PERIOD * np.arange(loop.CHECK_CYCLES + 1)
    return samples, settled + (start - settled) * np.exp(-(samples - samples[0]) / time_constant)


def test_check_known_answer():
    print("transistor run: 25 ps late, decaying towards -5 ps with 50 ns")
    samples, errors = settling_errors(20e-12, -5e-12, 50e-9)
    counts = np.full(loop.CHECK_CYCLES, 16)
    found = loop.check_figures(samples, errors, counts, 16, -5e-12)
    assert found["transistor_count_errors"] == 0
    assert found["transistor_correction_sign"] == 1
    assert found["transistor_error_start_ps"] == pytest.approx(20.0)
    assert found["transistor_error_end_ps"] == pytest.approx(-5 + 25 * math.exp(-40 / 50), abs=1e-6)
    assert found["transistor_error_move_ps"] == pytest.approx(-25 * (1 - math.exp(-40 / 50)), rel=0.02)

    print("transistor run: early start, so the error must rise")
    samples, errors = settling_errors(-30e-12, -5e-12, 50e-9)
    assert loop.check_figures(samples, errors, counts, 16, -5e-12)["transistor_correction_sign"] == 1


def test_check_wrong_correction_and_count():
    print("transistor run: an error that grows, and a period of 15 ring periods")
    samples, errors = settling_errors(20e-12, 45e-12, 50e-9)
    counts = np.full(loop.CHECK_CYCLES, 16)
    counts[4] = 15
    found = loop.check_figures(samples, errors, counts, 16, -5e-12)
    assert found["transistor_correction_sign"] == -1
    assert found["transistor_count_errors"] == 1
    assert loop.check_figures(samples, errors, counts, 15, -5e-12)["transistor_count_errors"] == loop.CHECK_CYCLES - 1


def test_check_garbled_input_fails():
    print("transistor run: too few samples, a NaN, samples out of order")
    samples, errors = settling_errors(20e-12, -5e-12, 50e-9)
    counts = np.full(loop.CHECK_CYCLES, 16)
    with pytest.raises(loop.BenchError):
        loop.check_figures(samples[:5], errors[:5], counts[:4], 16, 0.0)
    bad = errors.copy()
    bad[3] = np.nan
    with pytest.raises(loop.BenchError):
        loop.check_figures(samples, bad, counts, 16, 0.0)
    with pytest.raises(loop.BenchError):
        loop.check_figures(samples[::-1], errors, counts, 16, 0.0)


def test_each_figure_names_its_run():
    print("figure sources in both forms")
    assert "whole transistor" in loop.made_by("lock_ns", 1)
    assert "settling run" in loop.made_by("lock_ns", 2)
    assert "behavioural" in loop.made_by("static_phase_error_ps", 2)
    assert "transistor run" in loop.made_by("transistor_count_errors", 2)


NETLIST = """.subckt ring vdd vreg vss p3 n3
Nr1 p3 n3 vss vss nmos_lvt
.ends ring
.subckt ringbuffer a b
Rb a b 1k
.ends
.SUBCKT divider vdd vss in_p div
Nd1 div in_p vss vss nmos_lvt
.ENDS divider
"""


def test_drop_subcircuits_known_answer():
    print("netlist: drop ring and divider, keep ringbuffer")
    text = loop.drop_subcircuits(NETLIST, ["ring", "divider"])
    assert ".subckt ringbuffer a b" in text and "Rb a b 1k" in text
    assert "Nr1" not in text and "Nd1" not in text and "divider" not in text.lower()
    assert text.count(".ends") == 1


def test_drop_subcircuits_missing_fails():
    print("netlist: a block that is not there, and one that is there twice")
    with pytest.raises(loop.BenchError):
        loop.drop_subcircuits(NETLIST, ["sampler"])
    with pytest.raises(loop.BenchError):
        loop.drop_subcircuits(NETLIST + NETLIST, ["ring"])


# Reading of each side of the step
def test_settled_tail_is_past_its_turn_and_slowing():
    print("tail settled: past the last turn, drift slowing, little left")
    times = np.arange(40) * PERIOD
    decaying = 1e-12 + 20e-12 * np.exp(-times / 20e-9)
    assert loop.tail_settled(times, decaying, 20e-9)
    peaked = 8e-12 - 1e-12 * ((times - times[-3]) / 40e-9) ** 2
    assert not loop.tail_settled(times, peaked, 20e-9)
    falling = 8e-12 - 4e-12 * (times / times[-1]) ** 3
    assert not loop.tail_settled(times, falling, 20e-9)
    assert not loop.tail_settled(times[:15], decaying[:15], 20e-9)


def test_pe_large_duty_of_a_half_high_window():
    print("pe_large duty: high for half the window")
    t = np.linspace(0, 40e-9, 4001)
    data = {"v(pe_large)": np.where(t < 20e-9, VDD, 0.0)}
    assert loop.pe_large_duty(t, data, VDD, 0, 40e-9) == pytest.approx(50, abs=0.1)
    assert loop.pe_large_duty(t, data, VDD, 25e-9, 40e-9) == pytest.approx(0)
    with pytest.raises(ValueError):
        loop.pe_large_duty(t, data, VDD, 50e-9, 60e-9)
