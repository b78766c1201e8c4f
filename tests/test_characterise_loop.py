"""Handover laws of the loop bench's block measurements"""

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import characterise, model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

TABLE = """function automatic logic [2:0] itrim_lookup(input logic [3:0] band, input logic [4:0] ndiv);
  case ({band, ndiv})
    {4'd0, 5'd16}: itrim_lookup = 3'd1;
    {4'd9, 5'd15}: itrim_lookup = 3'd6;
    {4'd9, 5'd16}: itrim_lookup = 3'd2;
    {4'd15, 5'd16}: itrim_lookup = 3'd7;
  endcase
endfunction
"""


def test_codes_for_each_loop_code():
    print("handover codes for loop codes 0 to 7")
    expected = {0: (0, 4), 1: (0, 4), 2: (0, 4), 3: (0, 4), 4: (4,), 5: (4, 7), 6: (4, 7), 7: (4, 7)}
    for code, codes in expected.items():
        assert characterise.handover_codes(code) == codes
    assert characterise.handover_codes() == characterise.HANDOVER_CODES
    with pytest.raises(ValueError):
        characterise.handover_codes(8)
    with pytest.raises(ValueError):
        characterise.handover_codes(-1)


def test_loop_code_from_the_table(tmp_path):
    print("itrim code of the loop's band at N = 16")
    path = tmp_path / "itrim_table.svh"
    path.write_text(TABLE)
    assert characterise.loop_code(9, path=path) == 2
    assert characterise.loop_code(9, 15, path=path) == 6
    assert characterise.loop_code(0, path=path) == 1
    assert characterise.loop_code(15, path=path) == 7
    assert characterise.loop_code(3, path=path) is None
    path.write_text(TABLE.replace("3'd2;", "3'dx;"))
    assert characterise.loop_code(9, path=path) is None
    assert characterise.loop_code(9, path=tmp_path / "missing.svh") is None


def with_figures(data):
    """Each law given a time constant at each error and pe_large thresholds of its own."""
    for index, law in enumerate(data["handover"]["laws"]):
        law["time_constant"] = [(36 - 4 * step - index) * 1e-9 for step in range(len(law["share"]))]
        law["pe_large_rise"] = (2 + 30 * index) * 1e-12
        law["pe_large_fall"] = (1 + 30 * index) * 1e-12
    return data


@pytest.mark.parametrize("figures", [False, True])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_subset_gives_the_same_share_at_the_loop_current(corner, figures):
    print(f"{corner}: share, time constant and pe_large threshold at each code's itotal from the codes' "
          f"laws against every law, {'with' if figures else 'without'} the laws' own figures")
    data = json.loads((CASES / f"blocks_{corner}.json").read_text())
    if figures:
        with_figures(data)
    itotal = data["bias"]["itotal"]
    laws = data["handover"]["laws"]
    assert len(laws) == len(characterise.HANDOVER_CODES)
    full = model.Blocks(data)
    errors = np.linspace(0.0, 70e-12, 29)
    for code in range(8):
        kept = copy.deepcopy(data)
        wanted = [itotal[value] for value in characterise.handover_codes(code)]
        kept["handover"]["laws"] = [law for law in laws if law["itotal"] in wanted]
        assert len(kept["handover"]["laws"]) == len(wanted)
        subset = model.Blocks(kept)
        for error in errors:
            assert subset.share(error, itotal[code]) == pytest.approx(full.share(error, itotal[code]), abs=1e-12)
            assert subset.handover_time_constant(error, itotal[code]) == pytest.approx(
                full.handover_time_constant(error, itotal[code]), rel=1e-12)
        for high in (False, True):
            assert subset.pe_large_threshold(itotal[code], high) == pytest.approx(
                full.pe_large_threshold(itotal[code], high), abs=1e-18)
        assert subset.midpoint == full.midpoint
        assert subset.handover_tau == full.handover_tau


def test_a_missing_neighbour_changes_the_share():
    print("tt: code 2 without the law at code 0 gives another share")
    data = json.loads((CASES / "blocks_tt.json").read_text())
    itotal = data["bias"]["itotal"]
    full = model.Blocks(data)
    kept = copy.deepcopy(data)
    kept["handover"]["laws"] = [law for law in data["handover"]["laws"] if law["itotal"] != itotal[0]]
    subset = model.Blocks(kept)
    moved = [abs(subset.share(error, itotal[2]) - full.share(error, itotal[2])) for error in (0.0, 15e-12, 30e-12)]
    assert max(moved) > 1e-3
