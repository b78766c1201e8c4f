"""Model bench: the relock figures over its wakes"""

import importlib.util
import sys
from pathlib import Path

import pytest

from hyarin import model
from model_cases import synthetic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def wake(relock, pin, error, phase=0.0, c1_lsb=None):
    return {"phase": phase, "c1_lsb": c1_lsb, "c1_from_code_lsb": 0.1, "release_ns": 167.0, "relock_ns": relock,
            "relock_pin_ns": pin, "relock_pin_error_ps": error, "error_at_release_ps": 40.0,
            "pe_large_ns": 0.0, "boost_ns": 196.0, "force_cycles": 0, "force_first": 0, "c1_error_mv": 0.0,
            "band_search": 0}


def sessions(values):
    """Sessions of the bench's plan whose wakes take values in turn."""
    found, index = {}, 0
    for divide in model.DIVIDES:
        plans = bench.wake_plans(divide)
        if not plans:
            found[divide] = {"scenario": "cold_start"}
            continue
        wakes = []
        for plan in plans:
            wakes.append(wake(*values[index % len(values)], phase=plan["phase"], c1_lsb=plan.get("c1_lsb")))
            index += 1
        found[divide] = {"scenario": "relock", "wakes": wakes}
    return found


def printed(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_plan_covers_a_ring_period_at_each_n():
    print("8 phases at N = 14 and 18, 16 at N = 16, and the long standby's wakes either side of the code")
    for divide, count in ((14, 8), (18, 8)):
        phases = [plan["phase"] for plan in bench.wake_plans(divide)]
        assert phases == pytest.approx([index / count for index in range(count)])
    plans = bench.wake_plans(16)
    assert [plan["phase"] for plan in plans[:16]] == pytest.approx([index / 16 for index in range(16)])
    shifted = [plan["c1_lsb"] for plan in plans[16:]]
    assert sorted(set(shifted)) == [-bench.LSB_WAKE, bench.LSB_WAKE] and len(shifted) == 2 * bench.LSB_WAKE_PHASES
    assert bench.wake_plans(15) == [] and bench.wake_plans(17) == []


@pytest.mark.parametrize("order", [1, -1])
def test_relock_prints_the_worst_wake_in_either_order(order, tmp_path, capsys):
    print(f"three kinds of wake, {'forward' if order > 0 else 'reversed'}: each figure's worst is its own wake's")
    values = [(203.0, 327.0, 6.79), (319.0, 375.0, 2.1), (175.0, 391.0, 8.37)][::order]
    figures = bench.Figures()
    bench.relock(model.Blocks(synthetic()), sessions(values), tmp_path, figures)
    found = printed(capsys)
    assert found["relock_ns"] == 319.0 and found["relock_best_ns"] == 175.0
    assert found["relock_pin_ns"] == 391.0 and found["relock_pin_best_ns"] == 327.0
    assert found["relock_pin_error_ps"] == 8.37 and found["relock_pin_error_best_ps"] == 2.1
    assert found["relock_wakes"] == 40
    assert found["relock_worst_wake"] == 1
    assert found["relock_pin_worst_wake"] == (2 if order > 0 else 0)
    assert found["relock_pin_error_worst_wake"] == (2 if order > 0 else 0)
    assert len((tmp_path / "wakes.csv").read_text().splitlines()) == 41


def test_a_wake_that_never_settles_fails_the_bench(tmp_path, capsys):
    print("one wake without a settle, one whose pin never rises, one session cut short")
    for broken in ({"relock_ns": None}, {"relock_pin_ns": None, "relock_pin_error_ps": None}):
        found = sessions([(203.0, 327.0, 6.79)])
        found[16]["wakes"][5].update(broken)
        with pytest.raises(RuntimeError):
            bench.relock(model.Blocks(synthetic()), found, tmp_path, bench.Figures())
    found = sessions([(203.0, 327.0, 6.79)])
    found[18]["wakes"] = found[18]["wakes"][:3]
    found[18]["failed"] = "wake 3 did not settle"
    with pytest.raises(RuntimeError, match="3 of 8"):
        bench.relock(model.Blocks(synthetic()), found, tmp_path, bench.Figures())


def test_a_band_search_after_a_wake_fails_the_bench(tmp_path):
    found = sessions([(203.0, 327.0, 6.79)])
    found[14]["wakes"][2]["band_search"] = 1
    with pytest.raises(RuntimeError, match="band search"):
        bench.relock(model.Blocks(synthetic()), found, tmp_path, bench.Figures())


def test_blocks_without_a_follower_fail_the_relock(tmp_path):
    data = synthetic()
    data["dac"]["windows"] = [[0.326, 0.374]] * 8
    data["force"].update(up_coarse=data["force"]["up_fine"], dn_coarse=data["force"]["dn_fine"])
    del data["follower"]
    blocks = model.Blocks(data)
    with pytest.raises(RuntimeError, match="follower"):
        bench.relock(blocks, sessions([(203.0, 327.0, 6.79)]), tmp_path, bench.Figures())
