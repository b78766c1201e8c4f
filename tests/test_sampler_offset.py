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
.subckt ring vdd vreg vss p1 n1
Nring p1 n1 vss vss nmos_lvt l=20n nfin=4 ; not in the sampling path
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
    assert set(found) == {"Nin_n", "Ns_n", "Nwide", "Nlong"}
    assert "; wide" in text and "{5f*cscale}" in text
    assert shifts(sampler_offset.with_mismatch(CELLS, 1, 0.025)) == found
    assert shifts(sampler_offset.with_mismatch(CELLS, 2, 0.025)) != found


def test_mismatch_does_not_depend_on_block_order_or_selection():
    blocks = CELLS.split(".ends\n")
    swapped = blocks[1] + ".ends\n" + blocks[0] + ".ends\n" + blocks[2]
    found = shifts(sampler_offset.with_mismatch(CELLS, 3, 0.025))
    assert shifts(sampler_offset.with_mismatch(swapped, 3, 0.025)) == found
    alone = shifts(sampler_offset.with_mismatch(CELLS, 3, 0.025, ["sampler"]))
    assert set(alone) == {"Nwide", "Nlong"}
    assert alone == {name: found[name] for name in ("Nwide", "Nlong")}


def test_mismatch_of_chosen_devices_keeps_their_draws():
    found = shifts(sampler_offset.with_mismatch(CELLS, 4, 0.025))
    one = shifts(sampler_offset.with_mismatch(CELLS, 4, 0.025, ["sampler"], ["nlong"]))
    assert one == {"Nlong": found["Nlong"]}
    two = shifts(sampler_offset.with_mismatch(CELLS, 4, 0.025, sampler_offset.BLOCKS, ["Nwide", "Ns_n"]))
    assert two == {"Nwide": found["Nwide"], "Ns_n": found["Ns_n"]}


def test_mismatch_refuses_an_unknown_or_unselected_device():
    with pytest.raises(ValueError):
        sampler_offset.with_mismatch(CELLS, 4, 0.025, ["sampler"], ["Nmissing"])
    with pytest.raises(ValueError):
        sampler_offset.with_mismatch(CELLS, 4, 0.025, ["sampler"], ["Nin_n"])
    with pytest.raises(ValueError):
        sampler_offset.with_mismatch(CELLS, 4, 0.025, ["sampler"], ["Nring"])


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


def test_next_error_from_one_point_and_a_slope():
    zero, slope = sampler_offset.next_error([(4.0, 0.1)], 0.02)
    assert zero == pytest.approx(-1.0)
    assert slope == pytest.approx(0.02)


def test_next_error_takes_the_slope_of_the_last_two_points_in_either_order():
    line = [(error, 0.05 * (error + 7.0)) for error in (0.0, -5.0)]
    for points in (line, line[::-1]):
        zero, slope = sampler_offset.next_error(points, 0.01)
        assert zero == pytest.approx(-7.0)
        assert slope == pytest.approx(0.05)


def test_next_error_keeps_the_slope_when_the_points_fall_and_limits_the_step():
    zero, slope = sampler_offset.next_error([(0.0, 0.2), (-5.0, 0.3)], 0.02)
    assert slope == pytest.approx(0.02)
    assert zero == pytest.approx(-20.0)
    zero, slope = sampler_offset.next_error([(0.0, 0.2), (-5.0, 0.5)], 0.02)
    assert zero == pytest.approx(-25.0)


def test_next_error_interpolates_a_bracket_in_either_order():
    points = [(-10.0, -0.1), (30.0, 0.9), (10.0, 0.3)]
    for order in (points, points[::-1]):
        zero, slope = sampler_offset.next_error(order, 0.5)
        assert zero == pytest.approx(-5.0)
        assert slope == pytest.approx(0.02)


def test_next_error_refuses_a_garbled_slope():
    with pytest.raises(ValueError):
        sampler_offset.next_error([(0.0, 0.1)], -0.02)
    with pytest.raises(ValueError):
        sampler_offset.next_error([(0.0, 0.1)], float("nan"))


def test_instances_follow_the_ports():
    text = sampler_offset.instances(CELLS, ["refbuf", "sampler"])
    assert text.splitlines() == ["Xrefbuf vdd vss en ref ref_clk ref_s ref_sb ref_d pulse refbuf",
                                 "Xsampler vdd vss in_p in_n ref_s ref_sb pulse iss hold vctrl sampler"]


def test_instances_refuse_an_unknown_port_or_block():
    with pytest.raises(sampler_offset.spice.SimulationError):
        sampler_offset.instances(CELLS, ["ring"])
    with pytest.raises(sampler_offset.spice.SimulationError):
        sampler_offset.instances(CELLS, ["pump"])


def test_cycle_charges_known_ramp():
    # ref_s falls at 1 ns and 5 ns, the ring crosses 3 ps later each time, 0.2 fC a cycle
    time = np.linspace(0, 7.2e-9, 7201)
    phase = time % 4e-9
    ref_s = 0.7 * np.clip((abs(phase - 2e-9) - 1e-9) / 10e-12 + 0.5, 0, 1)
    diff = np.sin(2 * np.pi * 4e9 * (time - 1.003e-9))
    charge = 0.2e-15 * np.floor((time + 2.5e-9) / 4e-9)
    raw = {"time": time, "v(ref_s)": ref_s, "diff": diff, "i(charge)": charge}
    errors, charges = sampler_offset.cycle_charges(raw, 0.7)
    assert errors == pytest.approx([3.0, 3.0], abs=0.05)
    assert charges == pytest.approx([0.2, 0.2])


def test_nominal_mode_arguments():
    assert not sampler_offset.arguments([]).nominal
    args = sampler_offset.arguments(["--nominal", "--corner", "ss_hot"])
    assert args.nominal and args.corner == "ss_hot"
    with pytest.raises(SystemExit):
        sampler_offset.arguments(["--nominal", "--mismatch", "pump"])
    with pytest.raises(SystemExit):
        sampler_offset.arguments(["--nominal", "--devices", "Noff"])


def test_find_zero_returns_the_start_that_lands_on_the_zero(monkeypatch):
    # the error trails the start by 3 ps, and the charge is zero at an error of 1 ps
    starts = []

    def simulate(folder, name, cells, start_ps, delay_ps, settings, block_text):
        starts.append(start_ps)
        error = start_ps - 3.0
        return np.array([error]), np.array([0.02 * (error - 1.0)]), 40.0, 1.0

    monkeypatch.setattr(sampler_offset, "simulate", simulate)
    found = sampler_offset.find_zero(None, "line", "", 0.0, 50.0, 0.015, 0.3, "")
    assert found.error == pytest.approx(1.0, abs=0.3)
    assert found.start == pytest.approx(4.0, abs=1e-6)
    assert found.cpu == len(starts)

    starts.clear()
    again = sampler_offset.find_zero(None, "line", "", found.start, 40.0, found.slope, 0.3, "")
    assert len(starts) == 1
    assert again.error == pytest.approx(1.0)
