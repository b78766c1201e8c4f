"""ngspice runs and raw files"""

import subprocess

import numpy as np
import pytest

from hyarin import spice

RC_DECK = """* rc step
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 5n
set filetype={kind}
write {raw} v(out)
.endc
.end
"""


def raw_file(path, columns, binary=True):
    """An ngspice raw file with the given real columns, the first being time."""
    names = list(columns)
    points = len(columns[names[0]])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    if binary:
        body = b"Binary:\n" + table.astype("<f8").tobytes()
    else:
        rows = [f"{index}\t" + "\n\t".join(f"{value:.17g}" for value in row) for index, row in enumerate(table)]
        body = ("Values:\n" + "\n".join(rows) + "\n").encode()
    path.write_bytes(("\n".join(head) + "\n").encode() + body)
    return path


def columns():
    times = np.linspace(0, 1e-9, 11)
    return {"time": times, "v(out)": np.sin(times * 1e9), "i(vdd)": -1e-3 * np.ones(11)}


# reading

@pytest.mark.parametrize("binary", [True, False])
def test_read_raw_gives_the_columns(tmp_path, binary):
    path = raw_file(tmp_path / "run.raw", columns(), binary)
    data = spice.read_raw(path)
    assert sorted(data) == ["i(vdd)", "time", "v(out)"]
    for name, values in columns().items():
        np.testing.assert_allclose(data[name], values, rtol=1e-15)


@pytest.mark.parametrize("binary", [True, False])
def test_read_raw_refuses_a_truncated_file(tmp_path, binary):
    whole = raw_file(tmp_path / "whole.raw", columns(), binary).read_bytes()
    cut = tmp_path / "cut.raw"
    for size in (len(whole) - 8, len(whole) - 40, whole.index(b"alues:" if not binary else b"inary:") + 20):
        cut.write_bytes(whole[:size])
        with pytest.raises(spice.SimulationError, match="truncated|garbled"):
            spice.read_raw(cut)


def test_read_raw_refuses_garbled_files(tmp_path):
    path = tmp_path / "bad.raw"
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)
    path.write_text("not a raw file\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)
    whole = raw_file(tmp_path / "whole.raw", columns()).read_bytes()
    path.write_bytes(whole.replace(b"No. Points: 11", b"No. Points: 12"))
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)
    path.write_bytes(whole + b"\x00" * 24)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


# running

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_run_writes_a_raw_file_with_a_known_step(tmp_path, kind):
    spice.run(RC_DECK.format(kind=kind, raw="rc.raw"), tmp_path, "rc")
    data = spice.read_raw(tmp_path / "rc.raw")
    at = np.searchsorted(data["time"], 2.001e-9)
    assert data["v(out)"][at] == pytest.approx(1 - np.exp(-(data["time"][at] - 1.001e-9) / 1e-9), abs=2e-3)


def test_run_removes_the_old_raw_file_first(tmp_path, monkeypatch):
    stale = raw_file(tmp_path / "rc.raw", columns())
    idle = subprocess.CompletedProcess(args=[], returncode=0, stdout="", stderr="")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: idle)
    spice.run(RC_DECK.format(kind="binary", raw="rc.raw"), tmp_path, "rc")
    assert not stale.exists()


def test_a_failed_run_leaves_no_raw_file(tmp_path):
    stale = raw_file(tmp_path / "rc.raw", columns())
    broken = RC_DECK.format(kind="binary", raw="rc.raw").replace("C1 out 0 1p", "X1 out 0 nosuchcell")
    with pytest.raises(spice.SimulationError):
        spice.run(broken, tmp_path, "rc")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(stale)


def test_outputs_lists_the_written_files():
    deck = "write a.raw v(x)\n  wrdata b.txt v(y)\n* write c.raw\n"
    assert spice.outputs(deck) == ["a.raw", "b.txt"]


# sessions

def test_session_stops_alters_and_resumes(tmp_path):
    (tmp_path / "step.sp").write_text("* switched source\nVa a 0 0\nR1 a out 1k\nC1 out 0 1p\n.end\n")
    session = spice.Session(tmp_path, "step", timeout=60)
    try:
        session.send("source step.sp\nsave v(out)\nstop when time > 5n\ntran 10p 20n")
        session.send("set filetype=binary\nwrite first.raw")
        session.send("alter va dc=1\ndelete all\nresume\nwrite whole.raw")
    finally:
        session.close()
    first, whole = spice.read_raw(tmp_path / "first.raw"), spice.read_raw(tmp_path / "whole.raw")
    assert first["time"][-1] == pytest.approx(5e-9, abs=0.05e-9)
    assert whole["time"][-1] == pytest.approx(20e-9)
    assert np.max(np.abs(first["v(out)"])) < 1e-9
    assert whole["v(out)"][-1] == pytest.approx(1.0, abs=1e-3)
    assert "tran" in (tmp_path / "step.log").read_text()


def test_session_raises_on_a_failure(tmp_path):
    session = spice.Session(tmp_path, "broken", timeout=60)
    with pytest.raises(spice.SimulationError):
        session.send("source nosuchfile.sp\ntran 1p 1n")
