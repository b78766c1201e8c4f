"""Block measurement runs"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import characterise, spice  # noqa: E402

VDD = 0.7
RING_HZ = 4e9
STEP = 1e-12
START = 3e-9
ERRORS = np.array([-60.0, -20.0, -7.0, -2.0, 3.0, 9.0, 25.0, 70.0]) * 1e-12
SLOPE = 2e-5
PULSE_WIDTH = 30e-12


def sampler_run(errors, stop_after=None):
    """Ring at 4 GHz, ref_s falling each period at a set error, and a charge of SLOPE times the
    error into vctrl 200 ps after each sample."""
    ring_period = 1 / RING_HZ
    crossings = START + np.arange(len(errors)) * characterise.PERIOD
    samples = crossings - errors
    stop = stop_after(samples[-1]) if stop_after else samples[-1] + 3e-9
    t = np.arange(0.0, stop, STEP)
    differential = 0.2 * np.sin(2 * np.pi * (t - crossings[0]) / ring_period)
    ref_s = np.full(t.size, VDD)
    current = np.zeros(t.size)
    for sample, error in zip(samples, errors):
        ref_s = np.where((t >= sample) & (t < sample + characterise.PERIOD / 2), 0.0, ref_s)
        edge = np.abs(t - sample) < 5e-12
        ref_s = np.where(edge, VDD * (0.5 - (t - sample) / 10e-12), ref_s)
        centre = sample + 200e-12
        shape = np.exp(-0.5 * ((t - centre) / PULSE_WIDTH) ** 2) / (PULSE_WIDTH * np.sqrt(2 * np.pi))
        current += SLOPE * error * shape
    return {"time": t, "v(ref_s)": ref_s, "v(p3)": 0.5 * differential, "v(n3)": -0.5 * differential,
            "v(release)": np.zeros(t.size), "i(vctrl)": current}


def charges_of(monkeypatch, data):
    monkeypatch.setattr(characterise.spice, "read_raw", lambda path: data)
    return characterise.sample_charges(".", "sampler", VDD)


def test_charges_and_errors_of_known_samples(monkeypatch):
    print("charge and phase error of eight samples placed at known errors")
    errors, charges, _, _ = charges_of(monkeypatch, sampler_run(ERRORS))

    # The first two samples are dropped as settling
    assert errors.size == ERRORS.size - 2
    assert errors == pytest.approx(ERRORS[2:], abs=0.05e-12)
    assert charges == pytest.approx(SLOPE * ERRORS[2:], rel=1e-4, abs=1e-21)
    assert np.all(np.sign(charges) == np.sign(ERRORS[2:]))


def test_the_early_stop_keeps_the_last_sample(monkeypatch):
    print("a run ending at sampler_end keeps its last sample, one ending sooner does not")
    errors, charges, _, _ = charges_of(monkeypatch, sampler_run(ERRORS, characterise.sampler_end))
    assert errors.size == ERRORS.size - 2
    assert errors[-1] == pytest.approx(ERRORS[-1], abs=0.05e-12)
    assert charges[-1] == pytest.approx(SLOPE * ERRORS[-1], rel=1e-4)

    short = sampler_run(ERRORS, lambda last: last + characterise.SAMPLE_WINDOW[1] - 0.1e-9)
    errors, _, _, _ = charges_of(monkeypatch, short)
    assert errors.size == ERRORS.size - 3


def test_a_run_without_the_pump_current_fails(monkeypatch):
    print("a raw file without i(vctrl) and a missing raw file both fail")
    data = sampler_run(ERRORS)
    del data["i(vctrl)"]
    with pytest.raises(KeyError):
        charges_of(monkeypatch, data)
    monkeypatch.undo()
    with pytest.raises(spice.SimulationError):
        characterise.sample_charges(Path(__file__).parent / "cases", "no_such_run", VDD)


def test_bias_is_read_inside_its_run():
    print("bias deck reads its currents before the run ends")
    netlist = (Path(__file__).resolve().parent.parent / "circuits/bias.sp").read_text()
    netlist += "\n" + (Path(__file__).resolve().parent.parent / "circuits/handover.sp").read_text()
    _, deck = characterise.bias_deck(netlist)
    stop = float(deck.split("tran 10p ")[1].split()[0])
    reads = {float(line.split("at=")[1]) for line in deck.splitlines() if line.startswith("meas tran")}
    assert reads == {characterise.BIAS_SETTLED}
    assert characterise.BIAS_SETTLED < stop


def test_tuning_runs_at_its_step():
    print("tuning deck steps at TUNING_STEP, at least 50 steps a cycle up to 4.5 GHz")
    deck = characterise.tuning_deck(10, characterise.LEVELS, VDD, "band10.raw")
    steps = [line.split()[1] for line in deck.splitlines() if line.startswith(".tran")]
    assert [float(step) for step in steps] == [characterise.TUNING_STEP]
    assert characterise.TUNING_STEP * 4.5e9 * 50 <= 1
