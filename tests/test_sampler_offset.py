"""Known answers for the sampler offset statistic and mismatch netlist"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler  # noqa: E402
import sampler_offset  # noqa: E402

CELLS = """.subckt refbuf vdd vss en ref ref_clk ref_s ref_sb ref_d pulse
Nin_n rb ref vss vss nmos_lvt l=20n nfin=2 ; input
Ns_n ref_s g vss vss nmos_lvt l=20n nfin=6 ; driver
.ends
.subckt sampler vdd vss in_p in_n ref_s ref_sb pulse iss hold vctrl
Nwide a b vss vss nmos_lvt l=20n nfin=16 ; wide
Nlong c d vss vss nmos_slvt l=80n nfin=1 ; long
Chp hp vss {5f*cscale}
.ends
"""


def test_three_sigma_known_answer():
    values = [1.0, -1.0, 1.0, -1.0]
    assert sampler_offset.three_sigma(values) == pytest.approx(3 * np.sqrt(4 / 3))
    assert sampler_offset.three_sigma([2.0, 4.0, 6.0]) == pytest.approx(6.0)


def test_three_sigma_rejects_garbled_input():
    with pytest.raises(ValueError):
        sampler_offset.three_sigma([1.0])
    with pytest.raises(ValueError):
        sampler_offset.three_sigma([1.0, float("nan"), 2.0])


def test_numbers():
    assert sampler_offset.number("20n") == pytest.approx(20e-9)
    assert sampler_offset.number("1.6u") == pytest.approx(1.6e-6)
    assert sampler_offset.number("4") == 4
    with pytest.raises(ValueError):
        sampler_offset.number("x4")


def shifts(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("N") and "delvtrand=" in line:
            found[line.split()[0]] = float(line.split("delvtrand=")[1].split()[0])
    return found


def test_mismatch_marks_the_right_devices():
    text = sampler_offset.with_mismatch(CELLS, 1, 0.025)
    found = shifts(text)
    assert set(found) == {"Ns_n", "Nwide", "Nlong"}
    assert "; wide" in text and "{5f*cscale}" in text
    assert shifts(sampler_offset.with_mismatch(CELLS, 1, 0.025)) == found
    assert shifts(sampler_offset.with_mismatch(CELLS, 2, 0.025)) != found


def test_mismatch_sigma_scales_with_area():
    wide = [shifts(sampler_offset.with_mismatch(CELLS, seed, 0.025))["Nwide"] for seed in range(1, 401)]
    long = [shifts(sampler_offset.with_mismatch(CELLS, seed, 0.025))["Nlong"] for seed in range(1, 401)]
    assert np.std(wide) == pytest.approx(0.025 / 4, rel=0.15)
    assert np.std(long) == pytest.approx(0.025 / 2, rel=0.15)


def test_charge_figures_known_line():
    errors = np.arange(-70, 71, 5.0) * 1e-12
    charges = 0.04e-15 * (errors * 1e12 - 3.0)
    result = sampler.figures(errors, charges)
    assert result["gain"] == pytest.approx(0.04)
    assert result["offset"] == pytest.approx(3.0)
    assert result["plus60"] == pytest.approx(0.04 * 57)
    assert result["minus60"] == pytest.approx(-0.04 * 63)


def test_charge_figures_without_zero_fails():
    errors = np.arange(-70, 71, 5.0) * 1e-12
    with pytest.raises(SystemExit):
        sampler.figures(errors, np.full(errors.size, 0.1e-15))
