"""Corner headers and crossings"""

import pytest

from hyarin import spice


def lines(name):
    return spice.corner_header(name).splitlines()


def params(name):
    found = {}
    for line in lines(name):
        if line.startswith(".param "):
            key, value = line.removeprefix(".param ").split("=")
            found[key] = float(value)
    return found


def temperature(name):
    [line] = [line for line in lines(name) if line.startswith(".temp ")]
    return float(line.split()[1])


def models(name):
    [line] = [line for line in lines(name) if line.startswith(".include ")]
    return line.rsplit("/", 1)[1]


# headers of the crossings

def test_ss_cold_has_slow_models_cold_and_low_supply():
    assert models("ss_cold") == "7nm_SS.pm"
    assert temperature("ss_cold") == -40
    assert params("ss_cold") == {"vdd": 0.665, "rscale": 1.2, "cscale": 1.2, "cwire": 0.15e-15,
                                 "sigma_vt_fin": 0.025}


def test_ff_hot_has_fast_models_hot_and_low_supply():
    assert models("ff_hot") == "7nm_FF.pm"
    assert temperature("ff_hot") == 125
    assert params("ff_hot")["vdd"] == 0.665
    assert params("ff_hot")["rscale"] == 0.8
    assert params("ff_hot")["cscale"] == 0.8


@pytest.mark.parametrize("name, rscale, cscale", [("tt_rlow", 0.8, 1.2), ("tt_rhigh", 1.2, 0.8)])
def test_passive_crossings_move_r_and_c_apart(name, rscale, cscale):
    assert models(name) == "7nm_TT.pm"
    assert temperature(name) == 25
    assert params(name)["vdd"] == 0.70
    assert params(name)["rscale"] == rscale
    assert params(name)["cscale"] == cscale


def test_header_names_the_crossing():
    assert lines("ss_cold")[0] == "* ss_cold"


# the sign-off corners stay as locked

def test_crossing_leaves_its_sign_off_corner_alone():
    spice.corner_header("ss_cold")
    assert temperature("ss_hot") == 125
    assert spice.corner("ss_hot")["temp"] == 125
    assert sorted(spice.corners()) == ["ff_cold", "ss_hot", "tt"]


# corner values as the benches read them

def test_corner_value_follows_the_crossing(monkeypatch):
    for key in ("HEADER", "VDD", "TEMP", "RSCALE", "CSCALE"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    monkeypatch.setenv("HYARIN_CORNER", "ff_hot")
    assert spice.corner_value("temp") == 125
    assert spice.corner_value("vdd") == 0.665
    assert spice.corner_value("rscale") == 0.8
    assert spice.header() == spice.corner_header("ff_hot")
    monkeypatch.setenv("HYARIN_CORNER", "tt_rhigh")
    assert spice.corner_value("rscale") == 1.2
    assert spice.corner_value("cscale") == 0.8


def test_signoff_values_win_over_the_named_corner(monkeypatch):
    monkeypatch.setenv("HYARIN_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert spice.corner_value("temp") == 27


# refusals

def test_unknown_corner_is_refused(monkeypatch):
    with pytest.raises(spice.SimulationError, match="no corner named"):
        spice.corner_header("ss_warm")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("HYARIN_CORNER", "ss_warm")
    with pytest.raises(spice.SimulationError, match="no corner named"):
        spice.corner_value("vdd")


def test_unknown_override_is_refused():
    with pytest.raises(spice.SimulationError, match="no parameter"):
        spice.corner_header("tt", lscale=1.1)
