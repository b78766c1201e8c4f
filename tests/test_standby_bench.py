"""Known answers for the standby bench's measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

from hyarin import measure, spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import standby  # noqa: E402

NS = 1e-9
US = 1e-6
LSB = 0.75e-3


def ramp(start, stop, slope, offset, points=2001):
    times = np.linspace(start, stop, points)
    return times, offset + slope * (times - start)


# value_at, first_edge

def test_value_at_interpolates_a_ramp():
    times, values = ramp(0, 10 * NS, 1e6, 0.3)
    assert measure.value_at(times, values, 2.5 * NS) == pytest.approx(0.3 + 2.5e-3, abs=1e-12)


def test_value_at_outside_the_record_fails():
    times, values = ramp(0, 10 * NS, 1e6, 0.3)
    with pytest.raises(ValueError, match="outside"):
        measure.value_at(times, values, 11 * NS)


def test_first_edge_takes_the_right_edge_after_the_time():
    times = np.linspace(0, 40 * NS, 4001)
    clock = (np.sin(2 * np.pi * times / (10 * NS)) > 0).astype(float)
    rise = measure.first_edge(times, clock, 0.5, "rise", 12 * NS)
    fall = measure.first_edge(times, clock, 0.5, "fall", 12 * NS)
    assert rise == pytest.approx(20 * NS, abs=0.02 * NS)
    assert fall == pytest.approx(15 * NS, abs=0.02 * NS)
    with pytest.raises(ValueError, match="no rise"):
        measure.first_edge(times, clock, 0.5, "rise", 39 * NS)


# drift

def test_drift_of_a_known_leak():
    # 36 pA into 72 pF for 100 us is 50 uV
    times, values = ramp(0, 110 * US, 36e-12 / 72e-12, 0.34)
    change, rate = measure.drift(times, values, 5 * US, 105 * US)
    assert change == pytest.approx(50e-6, rel=1e-6)
    assert rate == pytest.approx(0.5, rel=1e-6)


def test_drift_keeps_the_sign_of_a_falling_level():
    times, values = ramp(0, 110 * US, -1.0, 0.34)
    change, _ = measure.drift(times, values, 5 * US, 105 * US)
    assert change == pytest.approx(-100e-6, rel=1e-6)


def test_drift_window_backwards_fails():
    times, values = ramp(0, 110 * US, 1.0, 0.34)
    with pytest.raises(ValueError, match="no length"):
        measure.drift(times, values, 105 * US, 5 * US)


# step at reconnection

def test_reconnection_step_reads_a_settled_step():
    times = np.linspace(0, 100 * NS, 10001)
    edge = 40 * NS
    level = 0.34 - 0.4e-3 * (1 - np.exp(-np.clip(times - edge, 0, None) / (2 * NS)))
    step = measure.reconnection_step(times, level, edge, before=1 * NS, after=20 * NS)
    assert step == pytest.approx(-0.4e-3, rel=1e-3)


def test_reconnection_step_of_a_rise_is_positive():
    times = np.linspace(0, 100 * NS, 10001)
    level = np.where(times > 40 * NS, 0.3412, 0.3400)
    assert measure.reconnection_step(times, level, 40 * NS) == pytest.approx(1.2e-3, rel=1e-9)


# LSB

def test_lsb_is_the_span_over_its_steps():
    assert measure.dac_lsb(0.3129, 0.3129 + 63 * LSB) == pytest.approx(LSB, rel=1e-9)
    assert measure.dac_lsb(0.3129, 0.3129 + 63 * LSB) != pytest.approx(2 * LSB, rel=0.1)


def test_lsb_of_swapped_ends_fails():
    with pytest.raises(ValueError, match="not above"):
        measure.dac_lsb(0.36, 0.31)


def test_lsb_of_a_garbled_level_fails():
    with pytest.raises(ValueError, match="not a number"):
        measure.dac_lsb("0.31 V", 0.36)


# worst over decks

def test_worst_restore_error_in_both_orders():
    assert measure.worst_restore_error({"high_to_low": 0.3, "low_to_high": -0.8}) == ("low_to_high", 0.8)
    assert measure.worst_restore_error({"low_to_high": -0.8, "high_to_low": 0.3}) == ("low_to_high", 0.8)
    assert measure.worst_restore_error({"high_to_low": 0.9, "low_to_high": -0.2}) == ("high_to_low", 0.9)
    assert measure.worst_restore_error({"low_to_high": -0.2, "high_to_low": 0.9}) == ("high_to_low", 0.9)


def test_worst_restore_error_without_a_deck_fails():
    with pytest.raises(ValueError, match="no restore error"):
        measure.worst_restore_error({})
    with pytest.raises(ValueError, match="not finite"):
        measure.worst_restore_error({"high_to_low": float("nan"), "low_to_high": 0.2})


# window and code

def test_window_holds_the_lock_voltage_with_the_most_margin():
    ends = {window: (0.21 + 0.03 * window, 0.21 + 0.03 * window + 63 * LSB) for window in range(8)}
    window, code = standby.choose_window(ends, 0.355)
    assert window == 4
    assert code == int((0.355 - ends[4][0]) // LSB)


def test_window_for_a_lock_voltage_outside_every_span_fails():
    ends = {window: (0.21 + 0.03 * window, 0.21 + 0.03 * window + 63 * LSB) for window in range(8)}
    with pytest.raises(standby.BenchError, match="no DAC window"):
        standby.choose_window(ends, 0.6)


# netlist and logs

def test_core_ports_read_across_continuation_lines():
    text = ".subckt hyarin vdd vss ref\n+ coarse w0\n+ w1 w2\nR1 a b 1\n.ends\n"
    assert standby.subckt_ports(text, "hyarin") == ["vdd", "vss", "ref", "coarse", "w0", "w1", "w2"]
    with pytest.raises(standby.BenchError, match="no subcircuit"):
        standby.subckt_ports(text, "bias")


def test_a_log_that_stopped_short_fails():
    text = "doAnalyses: TRAN:  Timestep too small; time = 1.1e-06\nNo. of Data Rows : 742\n"
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        standby.check_log(text, 0, "standby")
    with pytest.raises(spice.SimulationError, match="exit status 1"):
        standby.check_log("No. of Data Rows : 12\n", 1, "standby")
    standby.check_log("No. of Data Rows : 12\n", 0, "standby")


def test_an_operating_point_log_without_the_current_fails(tmp_path):
    path = tmp_path / "op0.txt"
    path.write_text("i(vprobe) = -3.5e-11\nv(xcore.vctrl) = 3.2e-01\n")
    assert standby.read_op(path) == (pytest.approx(-3.5e-11), pytest.approx(0.32))
    path.write_text("i(vprobe) = garbled\n")
    with pytest.raises(standby.BenchError, match="no current"):
        standby.read_op(path)
    with pytest.raises(standby.BenchError, match="no current"):
        standby.read_op(tmp_path / "missing.txt")


def test_a_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "standby.raw"
    header = ("Title: standby\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 4\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(xcore.c1)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + np.arange(6, dtype="<f8").tobytes())
    with pytest.raises(spice.SimulationError, match="truncated"):
        spice.read_raw(path)


# votes read from the logic's monitors

def logic_wave(times, done_at, above, code):
    wave = {"time": times, "v(vote_done_logic)": np.zeros_like(times),
            "v(vote_above_logic)": np.full_like(times, float(above)),
            "v(vote_unanimous_logic)": np.ones_like(times)}
    for bit in range(6):
        wave[f"v(d{bit}_logic)"] = np.full_like(times, float((code >> bit) & 1))
    for when in done_at:
        wave["v(vote_done_logic)"][(times >= when) & (times < when + 4 * NS)] = 1.0
    return wave


def test_votes_are_read_with_their_code_and_direction():
    times = np.linspace(0, 200 * NS, 20001)
    wave = logic_wave(times, [50 * NS, 150 * NS], above=1, code=33)
    found = standby.votes(wave, 0, 200 * NS)
    assert [vote["code"] for vote in found] == [33, 33]
    assert [vote["above"] for vote in found] == [1, 1]
    assert found[0]["time"] == pytest.approx(50 * NS, abs=0.02 * NS)
    assert len(standby.votes(wave, 100 * NS, 200 * NS)) == 1


def test_a_missing_logic_monitor_fails():
    times = np.linspace(0, 200 * NS, 201)
    wave = logic_wave(times, [50 * NS], above=0, code=12)
    del wave["v(vote_above_logic)"]
    with pytest.raises(standby.BenchError, match="vote_above"):
        standby.votes(wave, 0, 200 * NS)


# preset between two codes

def test_preset_lies_in_the_widest_gap_between_the_vote_levels():
    lower = [0.3400, 0.3360, 0.3345, 0.3340, 0.3338, 0.3337, 0.3337, 0.3337, 0.3337]
    upper = [0.3407, 0.3367, 0.3352, 0.3347, 0.3345, 0.3344, 0.3344, 0.3344, 0.3344]
    c1, clearance = standby.preset_between(lower, upper)
    assert lower[4] < c1 < upper[4]
    assert c1 == pytest.approx((0.3340 + 0.3344) / 2, abs=1e-9)
    assert clearance == pytest.approx(0.0002, abs=1e-9)


def test_preset_between_codes_out_of_order_fails():
    levels = [0.334] * 9
    with pytest.raises(standby.BenchError, match="not above"):
        standby.preset_between(levels, [0.333] * 9)
    with pytest.raises(standby.BenchError, match="needs 9 reads"):
        standby.preset_between(levels[:5], [0.335] * 9)


# solver settings tried in turn

def test_a_deck_that_stops_short_runs_again_with_the_next_setting(monkeypatch, tmp_path):
    tried = []

    def fake_run(deck, folder, name):
        tried.append(deck)
        if len(tried) == 1:
            raise standby.RunFailed("standby.sp: ngspice failed (Timestep too small)", cpu=12.0)
        return 30.0

    monkeypatch.setattr(standby, "run_deck", fake_run)
    cpu, setting = standby.run_settings(lambda options: options, tmp_path, "standby")
    assert (cpu, setting) == (42.0, 1)
    assert tried == standby.SETTINGS[:2]


def test_a_deck_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    def fake_run(deck, folder, name):
        raise standby.RunFailed("standby.sp: ngspice failed (unknown subckt)", cpu=1.0)

    monkeypatch.setattr(standby, "run_deck", fake_run)
    with pytest.raises(standby.RunFailed, match="unknown subckt"):
        standby.run_settings(lambda options: options, tmp_path, "standby")


def test_every_setting_stopping_short_fails(monkeypatch, tmp_path):
    def fake_run(deck, folder, name):
        raise standby.RunFailed("standby.sp: ngspice failed (Timestep too small)", cpu=1.0)

    monkeypatch.setattr(standby, "run_deck", fake_run)
    with pytest.raises(standby.RunFailed, match="Timestep too small"):
        standby.run_settings(lambda options: options, tmp_path, "standby")


# where the step is held short

def test_short_steps_cover_the_votes_the_entry_and_the_wake_only():
    timeline = standby.Timeline(power=True)
    edge = lambda cycle: standby.FIRST_EDGE + cycle * standby.PERIOD  # noqa: E731
    assert timeline.voting(edge(standby.FIRST_VOTE))
    assert timeline.voting(edge(standby.FIRST_VOTE + standby.TRACK_PERIOD + 4))
    assert not timeline.voting(edge(standby.FIRST_VOTE + 20))
    assert timeline.voting(timeline.pin_rise + 1e-6)
    assert not timeline.voting(timeline.pin_rise + 20e-6)
    assert not timeline.voting(timeline.pin_fall)
    assert timeline.voting(timeline.pin_fall + standby.WAKE_FIRST_VOTE * standby.PERIOD)
    quiet = standby.Timeline(power=False)
    assert not quiet.voting(quiet.pin_rise + 1e-6)
