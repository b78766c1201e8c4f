"""Oscillator bench figures"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402
from hyarin import oscillator  # noqa: E402


def point(vctrl, frequency):
    return {"vctrl": vctrl, "frequency": frequency, "vreg": 1.25 * vctrl, "ring_current": 1e-3, "slope": 1e10}


def test_ranges_and_overlap_of_three_bands():
    print("ranges: three bands, overlaps 50 % and 25 % of the lower band's centre")
    curves = {0: [point(0.2, 1e9), None, point(0.5, 3e9)],
              1: [point(0.2, 2e9), point(0.5, 6e9)],
              2: [point(0.5, 7e9), point(0.2, 5e9)]}
    ranges = osc.band_ranges(curves)
    assert ranges == {0: (1e9, 3e9), 1: (2e9, 6e9), 2: (5e9, 7e9)}
    assert osc.overlaps(ranges) == pytest.approx([50.0, 25.0])


def test_band_that_never_runs_raises():
    print("ranges: a band without a single run")
    with pytest.raises(oscillator.OscillatorError, match="band 3"):
        osc.band_ranges({3: [None, None]})


def fake_bands(monkeypatch, folder, missing=()):
    """Stand in for the band runs: (1 + band + 10 vctrl) GHz, no run at the (band, vctrl) pairs in missing."""
    asked = {}

    def run_band(folder, band, levels, name=None, extra="", strict=True):
        asked.setdefault(band, []).append(list(levels))
        assert not strict
        return [None if (band, level) in missing else point(level, (1 + band + 10 * level) * 1e9) for level in levels]

    monkeypatch.setattr(oscillator, "stage", lambda name, blocks=None: folder)
    monkeypatch.setattr(oscillator, "run_band", run_band)
    return asked


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_band_check_runs_only_the_ends(monkeypatch, tmp_path, capsys):
    print("band check: both ends of the control range at every band, each in a run of its own")
    asked = fake_bands(monkeypatch, tmp_path)
    osc.band_check()
    assert {band: sorted(runs) for band, runs in asked.items()} == {band: [[0.2], [0.5]] for band in range(16)}
    assert printed(capsys) == {"f_low_ghz": "3.0000", "f_high_ghz": "21.0000", "band_overlap_pct": "10.81",
                               "run_failures": "0"}
    assert len((tmp_path / "ends.csv").read_text().splitlines()) == 1 + 2 * oscillator.BANDS


def test_band_check_counts_levels_that_do_not_run(monkeypatch, tmp_path, capsys):
    print("band check: band 5 does not run at 0.2 V")
    fake_bands(monkeypatch, tmp_path, missing={(5, 0.2)})
    osc.band_check()
    assert printed(capsys)["run_failures"] == "1"
    assert len((tmp_path / "ends.csv").read_text().splitlines()) == 2 * oscillator.BANDS
