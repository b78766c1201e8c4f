"""Block measurements of the standby path: DAC windows, restore current and follower"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import characterise, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = "\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in ("bias", "handover", "pump", "follower"))
PAIRS = [[0.21 + 0.026 * window, 0.2575 + 0.026 * window] for window in range(8)]


def measures(pairs):
    found = {}
    for window, (vlo, vhi) in enumerate(pairs):
        found[f"vlo{window}"], found[f"vhi{window}"] = vlo, vhi
    return found


def test_windows_in_window_order():
    print("eight (vlo, vhi) pairs read back in window order")
    assert characterise.windows(measures(PAIRS)) == PAIRS
    shuffled = dict(reversed(list(measures(PAIRS).items())))
    assert characterise.windows(shuffled) == PAIRS


def test_a_missing_or_swapped_window_fails():
    print("a run without window 7, and a window with vlo above vhi, both fail")
    found = measures(PAIRS)
    del found["vhi7"]
    with pytest.raises(spice.SimulationError):
        characterise.windows(found)
    swapped = [list(pair) for pair in PAIRS]
    swapped[2] = swapped[2][::-1]
    with pytest.raises(spice.SimulationError):
        characterise.windows(measures(swapped))


def copies(deck, cell):
    """Each instance of cell in the deck as a mapping from port to net."""
    names = characterise.ports(NETLIST, cell)
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] == cell:
            found[words[0]] = dict(zip(names, words[1:-1]))
    return found


def test_bias_deck_gives_each_trim_copy_its_own_window():
    print("trim copy k selects window k, the boosted copy the preset window, and irest is read at the preset")
    cases, deck = characterise.bias_deck(NETLIST)
    found = copies(deck, "bias")
    assert len(found) == len(cases) == 9
    for index in range(9):
        window = index if index < 8 else characterise.PRESET_WINDOW
        nets = found[f"xbias{index}"]
        assert [nets[f"w{bit}"] != "0" for bit in range(3)] == [bool(window >> bit & 1) for bit in range(3)]
    assert f"meas tran irest find i(vie{characterise.PRESET_WINDOW})" in deck
    for window in range(8):
        assert f"meas tran vlo{window} find v(vlo{window})" in deck


def test_idle_window_bits_give_the_preset_window():
    print("a bias instance that names no window bits selects window 4 and no coarse weight")
    nets = {port: port for port in characterise.ports(NETLIST, "bias") if not port.startswith("w")}
    line = characterise.instance("bias", "bias", nets, NETLIST).split()[1:-1]
    tied = dict(zip(characterise.ports(NETLIST, "bias"), line))
    assert (tied["w0"], tied["w1"], tied["w2"]) == ("0", "0", "vdd")
    pump_nets = {port: port for port in characterise.ports(NETLIST, "pump") if port != "coarse"}
    line = characterise.instance("pump", "pump", pump_nets, NETLIST).split()[1:-1]
    assert dict(zip(characterise.ports(NETLIST, "pump"), line))["coarse"] == "0"


def test_pump_deck_sources_irest_into_the_pump():
    print("the pump deck pushes the measured irest into the pump's irest diode")
    deck = characterise.pump_deck(NETLIST, 13.5e-6, 0.35, 3.75e-6)
    sources = [line.split() for line in deck.splitlines() if line.lower().startswith("iirest")]
    assert sources == [["iirest", "0", "irest", "3.75e-06"]]
    assert copies(deck, "pump")["xpump"]["irest"] == "irest"


def test_follower_figures_of_known_values():
    print("offset and leakage read from the follower run, with their signs")
    found = characterise.follower_figures({"offset": -1.5e-4, "leakage": 2e-13})
    assert found == {"offset": -1.5e-4, "leakage_vctrl": 2e-13}
    found = characterise.follower_figures({"offset": 1.5e-4, "leakage": -2e-13})
    assert found == {"offset": 1.5e-4, "leakage_vctrl": -2e-13}


def test_follower_run_that_is_missing_or_not_following_fails():
    print("a run without the leakage, a non-finite offset and a follower 0.3 V off all fail")
    with pytest.raises(spice.SimulationError):
        characterise.follower_figures({"offset": 1e-4})
    with pytest.raises(spice.SimulationError):
        characterise.follower_figures({"offset": float("nan"), "leakage": 0.0})
    with pytest.raises(spice.SimulationError):
        characterise.follower_figures({"offset": 0.3, "leakage": 0.0})


def test_follower_deck_holds_the_off_copy_and_loads_the_on_copy():
    print("the on follower drives C2, the off one has vctrl held by the source whose current is read")
    deck = characterise.follower_deck(NETLIST, 0.3367)
    found = copies(deck, "follower")
    assert found["xfollower_on"]["en"] == "on" and found["xfollower_off"]["en"] == "off"
    assert "vhold vctrl_off 0 0.33670" in deck
    assert "let leakage = i(vhold)" in deck
    assert "let offset = v(vctrl_on) - 0.33670" in deck
