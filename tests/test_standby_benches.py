"""Bias window and follower bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias as bias_bench  # noqa: E402
import follower as follower_bench  # noqa: E402

from hyarin import spice  # noqa: E402

# Eight windows of 48 mV from 0.20 V, 26 mV apart below window 4 and 33 mV above it
LOWS = np.array([0.200, 0.226, 0.252, 0.278, 0.304, 0.337, 0.370, 0.403])
SPAN = 0.048


def test_window_figures_of_known_windows():
    print("range, steps, overlap and span spread of eight known windows")
    highs = LOWS + SPAN
    highs[2] += 0.48e-3
    found = bias_bench.window_figures(LOWS, highs)
    assert float(found["window_low_v"]) == pytest.approx(0.200)
    assert float(found["window_high_v"]) == pytest.approx(0.451)
    assert float(found["window_step_min_mv"]) == pytest.approx(26.0)
    assert float(found["window_step_max_mv"]) == pytest.approx(33.0)
    assert float(found["window_overlap_min_mv"]) == pytest.approx(15.0)
    assert float(found["window_span_spread_pct"]) == pytest.approx(1.0, abs=1e-6)
    assert found["window_covers"] == "1"


def test_windows_that_miss_the_range_or_gap_do_not_cover():
    print("a top window short of 0.44 V, and a gap between two windows, both fail to cover")
    short = bias_bench.window_figures(LOWS - 0.02, LOWS - 0.02 + SPAN)
    assert short["window_covers"] == "0"
    lows = LOWS.copy()
    lows[5:] += 0.02
    gap = bias_bench.window_figures(lows, lows + SPAN)
    assert float(gap["window_overlap_min_mv"]) == pytest.approx(-5.0)
    assert gap["window_covers"] == "0"


def test_windows_in_the_wrong_order_or_swapped_fail():
    print("windows given highest first, and a window with vlo and vhi swapped, both fail")
    with pytest.raises(ValueError):
        bias_bench.window_figures(LOWS[::-1], LOWS[::-1] + SPAN)
    highs = LOWS + SPAN
    lows = LOWS.copy()
    lows[3], highs[3] = highs[3], lows[3]
    with pytest.raises(ValueError):
        bias_bench.window_figures(lows, highs)
    with pytest.raises(ValueError):
        bias_bench.window_figures(LOWS[:7], LOWS[:7] + SPAN)


def test_settled_after_a_known_exponential():
    print("a 26 mV step with a 4 ns time constant settles to 0.37 mV after ln(26/0.37) time constants")
    time = np.arange(0, 60e-9, 10e-12)
    edge, tau = 20e-9, 4e-9
    wave = np.where(time < edge, 0.3, 0.326 - 0.026 * np.exp(-(time - edge) / tau))
    found = bias_bench.settled(time, wave, edge, 59e-9, 0.37e-3)
    assert found == pytest.approx(tau * np.log(0.026 / 0.37e-3), abs=20e-12)
    falling = 0.6 - wave
    assert bias_bench.settled(time, falling, edge, 59e-9, 0.37e-3) == pytest.approx(found, abs=20e-12)
    with pytest.raises(ValueError):
        bias_bench.settled(time, wave, 70e-9, 80e-9, 0.37e-3)


def test_follower_settle_time_of_a_known_approach():
    print("vctrl approaching 0.34 V with a 10 ns time constant from 0 and from 0.46 V")
    time = np.arange(0, 400e-9, 20e-12)
    edge, tau = 1e-9, 10e-9
    for start in (0.0, 0.46):
        wave = np.where(time < edge, start, 0.34 + (start - 0.34) * np.exp(-(time - edge) / tau))
        found = follower_bench.settle_time(time, wave, edge, 0.2e-3)
        assert found == pytest.approx(tau * np.log(abs(start - 0.34) / 0.2e-3), abs=40e-12)


def test_follower_excursion_past_a_known_approach():
    print("a 1 mV approach that overshoots c1 by 0.15 mV reads 0.15 mV, from above and from below")
    time = np.arange(0, 2e-6, 1e-9)
    edge, tau = 1.015e-9, 50e-9
    after = np.clip(time - edge, 0, None)
    approach = np.exp(-after / tau) - 0.15 * np.sin(np.pi * np.clip((after - 500e-9) / 400e-9, 0, 1))
    above = 0.34 + 1e-3 * approach
    assert follower_bench.excursion(time, above, edge) == pytest.approx(0.15e-3, rel=0.05)
    below = 0.34 - 1e-3 * approach
    assert follower_bench.excursion(time, below, edge) == pytest.approx(0.15e-3, rel=0.05)
    print("a clean approach has none, and a dip before the edge does not count")
    clean = 0.34 + 1e-3 * np.exp(-after / tau)
    assert follower_bench.excursion(time, clean, edge) == pytest.approx(0.0, abs=1e-9)
    dipped = clean - 5e-3 * (time < 0.5e-9)
    assert follower_bench.excursion(time, dipped, edge) == pytest.approx(0.0, abs=1e-9)


def test_follower_excursion_of_a_bad_wave_fails():
    print("a run that ends before the edge, a ragged wave and a NaN all fail")
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        follower_bench.excursion(time, np.zeros(101), 2e-6)
    with pytest.raises(ValueError):
        follower_bench.excursion(time, np.zeros(100), 1e-9)
    with pytest.raises(ValueError):
        follower_bench.excursion(time, np.full(101, np.nan), 1e-9)


def test_follower_drift_of_a_known_ramp():
    print("a 2 uV/us ramp over 100 us drifts 200 uV, its worst change signed, either way")
    time = np.linspace(0, 101e-6, 1011)
    ramp = 2.0 * np.clip(time - 1e-6, 0, None)
    change, worst = follower_bench.drift(time, ramp, 1e-6)
    assert change == pytest.approx(200e-6, rel=1e-3) and worst == pytest.approx(200e-6, rel=1e-3)
    change, worst = follower_bench.drift(time, -ramp, 1e-6)
    assert change == pytest.approx(-200e-6, rel=1e-3) and worst == pytest.approx(-200e-6, rel=1e-3)
    print("a bump that returns keeps its peak as the worst change")
    bump = 50e-6 * np.sin(np.pi * np.clip((time - 1e-6) / 100e-6, 0, 1))
    change, worst = follower_bench.drift(time, bump, 1e-6)
    assert change == pytest.approx(0.0, abs=1e-9) and worst == pytest.approx(50e-6, rel=1e-3)


def test_follower_drift_of_a_bad_wave_fails():
    print("a hold that starts after the run, a ragged wave and a NaN all fail")
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        follower_bench.drift(time, np.zeros(11), 2e-6)
    with pytest.raises(ValueError):
        follower_bench.drift(time, np.zeros(10), 0.0)
    with pytest.raises(ValueError):
        follower_bench.drift(time, np.full(11, np.nan), 0.0)


def test_follower_bench_without_its_source_fails():
    print("a bench without Vc1 cannot float c1")
    with pytest.raises(spice.SimulationError):
        follower_bench.floating_c1("* bench\n.ic v(vctrl)={start}\n", 0.34)
    text = follower_bench.floating_c1("Vc1 c1 0 {level}\n.ic v(vctrl)={start}\n", 0.34)
    assert "Vc1" not in text and "v(c1)=0.34" in text


def test_follower_settle_time_fails_when_still_moving():
    print("a ramp that never settles and a run that ends before the edge both fail")
    time = np.arange(0, 100e-9, 20e-12)
    with pytest.raises(ValueError):
        follower_bench.settle_time(time, 1e6 * time, 1e-9, 0.2e-3)
    with pytest.raises(ValueError):
        follower_bench.settle_time(time, np.zeros(time.size), 200e-9, 0.2e-3)


def test_three_sigma_of_known_offsets():
    print("three sigma of offsets drawn with a 1 mV sigma, and of a single value")
    values = np.random.default_rng(5).normal(0.0, 1e-3, 4000)
    assert follower_bench.three_sigma(values) == pytest.approx(3e-3, rel=0.05)
    with pytest.raises(ValueError):
        follower_bench.three_sigma([1e-3])
    with pytest.raises(ValueError):
        follower_bench.three_sigma([1e-3, float("nan")])


CELL = """.subckt follower vdd vss en c1 vctrl
Nin d1 c1 tail vss nmos_slvt l=320n nfin=16 ; pair
Nload d1 d1 vdd vdd pmos_lvt l=20n nfin=4
R1 d1 vss 1k
.ends follower
"""


def test_mismatch_draws_each_device_from_its_own_sigma():
    print("delvtrand on each transistor with sigma_vt_fin / sqrt(nfin l / 20 nm), the cell renamed")
    spread = {"Nin": [], "Nload": []}
    for seed in range(1, 401):
        text = follower_bench.mismatched(CELL, seed, 0.025)
        assert f".subckt follower_seed{seed} " in text
        for line in text.splitlines():
            if line.startswith("N"):
                name = line.split()[0]
                spread[name].append(float(line.split("delvtrand=")[1]))
            assert "delvtrand" not in line or line.startswith("N")
    assert np.std(spread["Nin"]) == pytest.approx(0.025 / np.sqrt(16 * 16), rel=0.12)
    assert np.std(spread["Nload"]) == pytest.approx(0.025 / np.sqrt(4), rel=0.12)
    assert follower_bench.mismatched(CELL, 3, 0.025) == follower_bench.mismatched(CELL, 3, 0.025)


def test_mismatch_of_a_missing_cell_fails():
    print("cells without a follower, and a device without its length, both fail")
    with pytest.raises(spice.SimulationError):
        follower_bench.mismatched(CELL.replace("follower", "buffer"), 1, 0.025)
    with pytest.raises(spice.SimulationError):
        follower_bench.mismatched(CELL.replace("l=20n ", ""), 1, 0.025)
