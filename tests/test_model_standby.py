"""Known-answer tests of the model's standby path"""

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from hyarin import model
from model_cases import synthetic

CASES = Path(__file__).resolve().parent / "cases"


def parked_loop(data=None, isolate=1):
    """A loop locked at N = 16, then one period with the logic's standby outputs."""
    b = model.Blocks(data or synthetic())
    loop = model.Loop(b, seed=1)
    controls = loop.preset(b.choosable(16)[0], 16, 4)
    for _ in range(20):
        loop.cycle(controls)
    parked = dict(controls, en_bias=0, en_reg=0, en_ref=0, en_out=0, div_rst=1, pfd_rst=1, hold=1,
                  isolate=isolate, dac_rst=1, dac=0)
    loop.cycle(parked)
    return b, loop, parked


def test_follower_holds_vctrl_at_c1_with_its_offset():
    print("isolated: vctrl is c1 plus the follower's offset, whatever it was")
    data = synthetic()
    data["follower"]["offset"] = 4e-3
    b, loop, parked = parked_loop(data)
    assert loop.state[0] - loop.state[1] == pytest.approx(4e-3, abs=1e-12)

    # A charge put on vctrl while isolated is taken by the follower
    loop.state[0] += 20e-3
    loop.cycle(parked)
    assert loop.state[0] - loop.state[1] == pytest.approx(4e-3, abs=1e-12)


def test_reconnection_shares_the_offset():
    print("reconnected: C2 at c1 + 4 mV shares its charge into C1")
    data = synthetic()
    data["follower"]["offset"] = 4e-3
    data["filter"]["c1_leakage"] = 0.0
    b, loop, parked = parked_loop(data)
    c1 = loop.state[1]
    connected = dict(parked, isolate=0)
    for _ in range(40):
        loop.cycle(connected)
    shared = 4e-3 * b.c2 / (b.c1 + b.c2)
    assert loop.state[1] - c1 == pytest.approx(shared, rel=1e-3)
    assert loop.state[0] == pytest.approx(loop.state[1], abs=1e-9)


def test_c1_drift_over_a_standby_against_a_hand_value():
    print("100 us at 5.5 pA on 72 pF: c1 moves 7.64 uV, vctrl with it")
    data = synthetic()
    data["filter"]["c1_leakage"] = 5.5e-12
    b, loop, _ = parked_loop(data)
    c1, offset = loop.state[1], loop.state[0] - loop.state[1]
    loop.idle(100e-6)
    assert (loop.state[1] - c1) * 1e6 == pytest.approx(7.6389, abs=1e-3)
    assert loop.state[0] - loop.state[1] == pytest.approx(offset, abs=1e-12)

    # The other sign moves it down by as much
    data["filter"]["c1_leakage"] = -5.5e-12
    b, loop, _ = parked_loop(data)
    c1 = loop.state[1]
    loop.idle(100e-6)
    assert (loop.state[1] - c1) * 1e6 == pytest.approx(-7.6389, abs=1e-3)


def test_idle_matches_single_periods():
    print("one exact step of 300 periods against 300 periods of the parked loop")
    data = synthetic()
    data["filter"]["c1_leakage"] = 50e-12
    b, stepped, parked = parked_loop(data)
    _, jumped, _ = parked_loop(data)
    jumped.handover = stepped.handover = 40e-12
    for _ in range(300):
        stepped.cycle(parked)
    jumped.idle(300 * b.period)
    assert np.allclose(jumped.state[:3], stepped.state[:3], rtol=0, atol=1e-12)
    assert jumped.handover == pytest.approx(stepped.handover, rel=1e-9, abs=1e-22)
    assert jumped.pe_large == stepped.pe_large
    assert jumped.phase == stepped.phase


def test_follower_leakage_in_lock_charges_both_capacitors():
    print("1 nA into vctrl with C1 connected for 1 us: the charge rises 13.4 uV, vctrl 1.45 uV above c1")
    data = synthetic()
    data["follower"]["leakage_vctrl"] = 1e-9
    b, loop, parked = parked_loop(data, isolate=0)
    charge = b.c1 * loop.state[1] + b.c2 * loop.state[0]
    loop.idle(1e-6)
    rise = (b.c1 * loop.state[1] + b.c2 * loop.state[0] - charge) / (b.c1 + b.c2)
    assert rise * 1e6 == pytest.approx(13.4409, abs=1e-4)
    assert (loop.state[0] - loop.state[1]) * 1e6 == pytest.approx(1e-9 * b.r1 * b.c1 / (b.c1 + b.c2) * 1e6, rel=1e-3)

    # No leakage, no rise
    data["follower"]["leakage_vctrl"] = 0.0
    b, loop, parked = parked_loop(data, isolate=0)
    charge = b.c1 * loop.state[1] + b.c2 * loop.state[0]
    loop.idle(1e-6)
    assert abs(b.c1 * loop.state[1] + b.c2 * loop.state[0] - charge) < 1e-22


def test_idle_refuses_a_running_loop():
    print("idle with the ring running, or a negative time")
    b = model.Blocks(synthetic())
    loop = model.Loop(b, seed=1)
    with pytest.raises(model.ParameterError):
        loop.idle(1e-6)
    controls = loop.preset(b.choosable(16)[0], 16, 4)
    loop.cycle(controls)
    with pytest.raises(model.ParameterError):
        loop.idle(1e-6)
    _, parked, _ = parked_loop()
    with pytest.raises(model.ParameterError):
        parked.idle(-1e-9)


def test_force_currents_come_from_the_fine_and_coarse_weights():
    print("one period of fine and of coarse force onto c1")
    data = synthetic()
    data["filter"]["c1_leakage"] = 0.0
    data["force"].update(up_fine=2e-6, up_coarse=100e-6, dn_fine=3e-6, dn_coarse=90e-6)
    for key, change, expected in (("up", {"force_up": 1}, 2e-6), ("up", {"force_up": 1, "coarse": 1}, 100e-6),
                                  ("dn", {"force_dn": 1}, -3e-6), ("dn", {"force_dn": 1, "coarse": 1}, -90e-6)):
        b, loop, parked = parked_loop(data)
        awake = dict(parked, en_bias=1, **change)
        c1 = loop.state[1]
        loop.cycle(awake)
        assert (loop.state[1] - c1) == pytest.approx(expected * b.period / b.c1, rel=1e-9), key


def test_band_search_presets_in_the_middle_window():
    print("the preset's window moves the choosable bands, another window does not")
    data = synthetic()
    base = model.Blocks(data).choosable(16)
    moved = copy.deepcopy(data)
    moved["dac"]["windows"][0] = [0.2, 0.248]
    assert model.Blocks(moved).choosable(16) == base
    moved["dac"]["windows"][model.WINDOW_MID] = [0.4, 0.448]
    assert model.Blocks(moved).choosable(16) != base


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_committed_cases_load_without_a_follower(corner):
    print(f"{corner}: the committed blocks predate the standby path and load with vctrl held at c1")
    data = json.loads((CASES / f"blocks_{corner}.json").read_text())
    assert "follower" not in data
    b = model.Blocks(data)
    assert not b.follower_measured
    assert b.follower_offset == 0.0 and b.follower_leakage == 0.0


def test_blocks_with_the_standby_path_need_a_follower():
    print("eight windows or split force weights without a follower, and a garbled follower")
    data = synthetic()
    assert model.Blocks(data).follower_measured
    del data["follower"]
    with pytest.raises(model.ParameterError, match="follower"):
        model.Blocks(data)

    # One span in every window, but fine and coarse force apart
    data["dac"]["windows"] = [[0.326, 0.374]] * 8
    with pytest.raises(model.ParameterError, match="follower"):
        model.Blocks(data)

    for garbled in ({"offset": "x", "leakage_vctrl": 0.0}, {"offset": 0.2, "leakage_vctrl": 0.0},
                    {"offset": 1e-3}, {"offset": 1e-3, "leakage_vctrl": math.nan}, "follower"):
        data = synthetic()
        data["follower"] = garbled
        with pytest.raises(model.ParameterError):
            model.Blocks(data)
