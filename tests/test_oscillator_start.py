"""Oscillator start from rest"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import oscillator, spice  # noqa: E402

VREG = 0.14
BEGIN = oscillator.START + oscillator.SETTLE

UNMET = ("\nError: measure  ring_edges  when(WHEN) : out of interval\n"
         " .meas tran ring_edges when v(p3)=v(n3) rise=5 td=5e-09 failed!\n")


def ring(frequency, stop, decay=None, step=100e-12):
    """A start-from-rest run: p3/n3 swinging 2 vreg from 1 ns on, with an optional decay time."""
    t = np.arange(0.0, stop, step)
    envelope = np.where(t > 1e-9, 1.0, 0.0)
    if decay:
        envelope = envelope * np.exp(-np.clip(t - 1e-9, 0.0, None) / decay)
    differential = 2 * VREG * envelope * np.sin(2 * np.pi * frequency * (t - 1e-9))
    return {"time": t, "v(p3)": 0.5 * differential + VREG, "v(n3)": -0.5 * differential + VREG,
            "v(vreg)": np.full(t.size, VREG), "v(vctrl)": np.full(t.size, 0.1), "i(vring)": np.full(t.size, 1e-6)}


def fake_run(monkeypatch, data, log=""):
    """Stand in for ngspice: starts() reads data, and the log holds what ngspice printed."""
    decks = []

    def run(text, folder, name="run", timeout=3600):
        decks.append(text)
        (Path(folder) / f"{name}.log").write_text(log)
        spice.check(log, name)
        return {}

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_raw", lambda path: data)
    monkeypatch.setattr(spice, "corner_value", lambda key, default=None: 0.7)
    return decks


def test_deck_ends_at_the_fifth_crossing_in_the_window():
    print("start deck: autostop at the fifth rising crossing after 5 ns")
    text = oscillator.deck(3, [0.1], 0.7, "start.raw", window=oscillator.BOTTOM_WINDOW,
                           step=oscillator.BOTTOM_STEP, sampler=False, stop_after=oscillator.BOTTOM_EDGES)
    assert oscillator.BOTTOM_EDGES == 5
    assert ".meas tran ring_edges when v(p3)=v(n3) rise=5 td=5e-09" in text
    assert ".options method=trap rshunt=1e10 autostop" in text
    assert ".tran 1e-10 5.05e-07" in text
    plain = oscillator.deck(3, [0.1], 0.7, "band.raw", sampler=False)
    assert "ring_edges" not in plain and "autostop" not in plain


def test_start_reads_the_frequency_up_to_the_stop(monkeypatch, tmp_path):
    print("start: 43 MHz ring stopped after its fifth crossing")
    frequency = 43e6
    fifth = 1e-9 + 5 / frequency
    decks = fake_run(monkeypatch, ring(frequency, fifth + 0.3e-9))
    found = oscillator.starts(tmp_path, 0, 0.1)
    assert "autostop" in decks[0]
    assert found["frequency"] == pytest.approx(frequency, rel=2e-3)
    assert found["cycles"] >= oscillator.MINIMUM_CYCLES


def test_start_refuses_a_ring_that_dies_away(monkeypatch, tmp_path):
    print("start: ring that decays with 20 ns")
    fake_run(monkeypatch, ring(43e6, 130e-9, decay=20e-9))
    assert oscillator.starts(tmp_path, 0, 0.1) is None


def test_start_without_enough_cycles_is_none(monkeypatch, tmp_path):
    print("start: 5 MHz ring, two crossings in the window, measure unmet")
    fake_run(monkeypatch, ring(5e6, 505e-9), UNMET)
    assert oscillator.starts(tmp_path, 0, 0.1) is None


def test_other_failures_still_raise(monkeypatch, tmp_path):
    print("start: an unmet measure with a stopped run raises")
    fake_run(monkeypatch, ring(43e6, 200e-9), UNMET + "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
    with pytest.raises(spice.SimulationError, match="(?i)timestep too small"):
        oscillator.starts(tmp_path, 0, 0.1)
    fake_run(monkeypatch, ring(43e6, 200e-9), "Error: measure  other  when(WHEN) : out of interval\n")
    with pytest.raises(spice.SimulationError):
        oscillator.starts(tmp_path, 0, 0.1)


def test_slow_rerun_uses_its_own_step(monkeypatch, tmp_path):
    print("band run: a level without three cycles is run again from rest at 5 ps")
    fast = ring(2e9, 30e-9, step=2e-12)
    slow = ring(0.6e9, 15e-9, step=5e-12)
    decks = []

    def run(text, folder, name="run", timeout=3600):
        decks.append(text)
        return {}

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_raw", lambda path: slow if "_slow" in Path(path).name else fast)
    monkeypatch.setattr(spice, "corner_value", lambda key, default=None: 0.7)
    monkeypatch.setattr(oscillator, "sampler_available", lambda: False)
    first = oscillator.run_band(tmp_path, 0, [0.2])
    assert first[0]["frequency"] == pytest.approx(2e9, rel=1e-3)
    assert len(decks) == 1

    # Give the first run a ring too slow for its 3 ns window
    fast = ring(0.6e9, 30e-9, step=2e-12)
    fast["v(p3)"], fast["v(n3)"] = np.full(fast["time"].size, VREG), np.full(fast["time"].size, VREG)
    decks.clear()
    again = oscillator.run_band(tmp_path, 0, [0.2])
    assert len(decks) == 2
    assert ".tran 2e-12 " in decks[0] and ".tran 5e-12 1.5e-08" in decks[1]
    assert again[0]["frequency"] == pytest.approx(0.6e9, rel=1e-3)
