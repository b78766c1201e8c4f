"""Settled handover laws of the block measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import characterise, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = characterise.PERIOD
VDD = 0.7


def netlist():
    return "\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in ("pfd", "handover"))


def cycle_map(start, settled, tau, cycles, share=lambda level: 2 * level - 0.6):
    """Levels at each edge and shares over each period of an integrator that settles exactly."""
    decay = math.exp(-PERIOD / tau)
    levels = settled + (start - settled) * decay ** np.arange(cycles + 1)
    return {"vint": levels, "share": share(levels[:-1]), "flag": levels > 0.45}


# Fixed point of the cycle map

def test_fixed_point_of_two_bracketing_runs():
    print("settled level, share and time constant from two runs either side of it")
    runs = [cycle_map(0.395, 0.4, 30e-9, 3), cycle_map(0.405, 0.4, 30e-9, 3)]
    level, share, tau = characterise.fixed_point(runs)
    assert level == pytest.approx(0.4, abs=1e-9)
    assert share == pytest.approx(0.2, abs=1e-9)
    assert tau == pytest.approx(30e-9, rel=1e-6)


def test_fixed_point_from_runs_on_one_side():
    print("a settled level outside the presets is reached along the map's line")
    runs = [cycle_map(0.30, 0.42, 20e-9, 2), cycle_map(0.35, 0.42, 20e-9, 2)]
    level, share, tau = characterise.fixed_point(runs)
    assert level == pytest.approx(0.42, abs=1e-9)
    assert share == pytest.approx(0.24, abs=1e-9)
    assert tau == pytest.approx(20e-9, rel=1e-6)


def test_fixed_point_clips_the_share():
    print("a share past 1 at the settled level is taken as 1")
    runs = [cycle_map(0.5, 0.9, 20e-9, 2), cycle_map(0.6, 0.9, 20e-9, 2)]
    assert characterise.fixed_point(runs)[1] == 1.0


def test_a_map_that_does_not_settle_fails():
    print("levels that run away give no fixed point")
    runs = [{"vint": np.array([0.4, 0.41, 0.42]), "share": np.array([0.2, 0.2])},
            {"vint": np.array([0.5, 0.52, 0.54]), "share": np.array([0.4, 0.4])}]
    with pytest.raises(spice.SimulationError):
        characterise.fixed_point(runs)


# Threshold in phase error

def test_threshold_between_errors():
    print("pe_large's trip level placed between settled levels")
    errors, levels = [0, 15, 30, 45, 60], [0.40, 0.41, 0.49, 0.53, 0.56]
    assert characterise.threshold(errors, levels, 0.45) == pytest.approx(22.5)
    assert characterise.threshold([30, 0, 15], [0.49, 0.40, 0.41], 0.45) == pytest.approx(22.5)


def test_threshold_below_every_level_is_zero():
    print("a trip level under the settled level at zero error gives 0")
    assert characterise.threshold([0, 15, 30], [0.37, 0.38, 0.45], 0.35) == 0.0


def test_threshold_beyond_the_last_error_is_extended():
    print("a trip level above every settled level is reached on the last two points' line")
    assert characterise.threshold([0, 30, 45, 60], [0.4, 0.45, 0.50, 0.55], 0.58) == pytest.approx(69.0)


# Long runs

def test_approach_time_constant_of_an_exponential():
    print("time constant of a long run's last approach")
    levels = 0.49 - 0.2 * np.exp(-np.arange(101) * PERIOD / 36e-9)
    assert characterise.approach_time_constant(levels) == pytest.approx(36e-9, rel=1e-3)


def test_approach_time_constant_of_a_flat_run_is_nan():
    print("a run that starts at its final level gives no time constant")
    assert math.isnan(characterise.approach_time_constant(np.full(101, 0.4)))


# Decks

def test_deck_places_every_copy_with_its_offset_and_preset():
    print("copies side by side, div late by each offset, integrators preset where asked")
    copies = [(7e-6, 0.0, 0.35), (7e-6, 15e-12, None), (16e-6, 15e-12, 0.45)]
    deck = characterise.handover_deck(netlist(), copies, 3)
    lines = deck.splitlines()
    assert sum(line.startswith("xhandover_") for line in lines) == 3
    assert sum(line.startswith("xpfd_") for line in lines) == 3
    assert sum(line.startswith("vdiv") for line in lines) == 2
    assert "rdiv_1 div1_src div_1 200" in lines and "rdiv_2 div1_src div_2 200" in lines
    presets = [line for line in lines if line.startswith(".ic")]
    assert presets == [".ic v(xhandover_0.vint)=0.35000 v(xhandover_2.vint)=0.45000"]
    assert "iitotal_2 vdd itotal_2 1.6e-05" in lines
    saved = next(line for line in lines if line.startswith("save")).split()[1:]
    assert len(saved) == 12 and "v(xhandover_1.vint)" in saved and "v(pe_large_2)" in saved
    stop = float(next(line for line in lines if line.startswith("tran")).split()[2])
    assert stop == pytest.approx(characterise.HANDOVER_START + 3 * PERIOD)


def test_deck_grid_covers_every_pulse():
    print("2 ps breakpoints through each rising edge until the PFD resets and through each falling edge")
    copies = [(7e-6, 0.0, 0.35), (7e-6, 60e-12, 0.5)]
    lines = characterise.handover_deck(netlist(), copies, 2, fine=2e-12).splitlines()
    start = lines.index("vgrid grid 0 pwl(0 0")
    end = lines.index("+ )", start)
    times = np.array([float(value) for line in lines[start + 1:end] for value in line[2:].split()[::2]])
    early, late, falling = characterise.HANDOVER_WINDOW
    for index, edge in enumerate(characterise.HANDOVER_START + PERIOD / 2 * np.arange(4)):
        rising = index % 2 == 0
        inside = times[(times > edge - PERIOD / 4) & (times < edge + PERIOD / 4)]
        assert inside[0] == pytest.approx(edge + early)
        assert inside[-1] == pytest.approx(edge + 60e-12 + (late if rising else falling))
        assert np.diff(inside) == pytest.approx(2e-12)
    assert "vgrid" not in characterise.handover_deck(netlist(), copies, 2)


def test_trip_deck_forces_each_integrator():
    print("trip deck ties every integrator to the swept source and sweeps both ways")
    deck = characterise.handover_trip_deck(netlist(), [7e-6, 16e-6])
    lines = deck.splitlines()
    assert "vforce_0 xhandover_0.vint sweep 0" in lines and "vforce_1 xhandover_1.vint sweep 0" in lines
    sweeps = [line for line in lines if line.startswith("dc vsweep")]
    assert len(sweeps) == 2 and sweeps[1].split()[2:4] == sweeps[0].split()[2:4][::-1]


def trip_data(levels, direction):
    sweep = np.arange(0.1, 0.75, 0.5e-3)
    if direction == "down":
        sweep = sweep[::-1]
    data = {"v(sweep)": sweep}
    for index, level in enumerate(levels):
        data[f"v(pe_large_{index})"] = VDD / (1 + np.exp(-(sweep - level) / 2e-3))
    return data


def test_trips_read_in_both_directions(monkeypatch):
    print("trip levels of two currents read from the up and down sweeps")
    monkeypatch.setattr(characterise, "simulate", lambda deck, folder, name: {})
    monkeypatch.setattr(characterise.spice, "read_raw",
                        lambda path: trip_data([0.353, 0.489], "up" if "up" in Path(path).name else "down"))
    trips = characterise.handover_trips(".", netlist(), [7e-6, 16e-6], VDD)
    assert [rise for rise, _ in trips] == pytest.approx([0.353, 0.489], abs=1e-4)
    assert [fall for _, fall in trips] == pytest.approx([0.353, 0.489], abs=1e-4)


def test_a_flag_that_never_switches_fails(monkeypatch):
    print("a flag that stays low over the sweep is refused")
    monkeypatch.setattr(characterise, "simulate", lambda deck, folder, name: {})
    monkeypatch.setattr(characterise.spice, "read_raw",
                        lambda path: trip_data([0.9], "up" if "up" in Path(path).name else "down"))
    with pytest.raises(spice.SimulationError):
        characterise.handover_trips(".", netlist(), [7e-6], VDD)
