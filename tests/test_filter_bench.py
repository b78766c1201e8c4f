"""Filter bench: zero, pole and margin from an impedance table"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import filter as filter_bench  # noqa: E402


def table(path, resistance, c1, c2):
    frequency = np.geomspace(1e6, 100e6, 401)
    s = 2j * math.pi * frequency
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    np.savetxt(path, np.column_stack([frequency, impedance.real, impedance.imag]))
    return frequency


def expected_margin(frequency, resistance, c1, c2):
    zero = 1 / (2 * math.pi * resistance * c1)
    pole = 1 / (2 * math.pi * resistance * c1 * c2 / (c1 + c2))
    lead = np.degrees(np.arctan(frequency / zero) - np.arctan(frequency / pole))
    return zero, pole, lead - 360 * frequency * filter_bench.SAMPLING_DELAY


@pytest.mark.parametrize("c2", [72e-12 / 30, 72e-12 / 10])
def test_ideal_network(tmp_path, c2):
    print(f"filter: ideal R1 C1 C2 network with C2 = {c2 * 1e12:.2f} pF")
    path = tmp_path / "impedance.txt"
    table(path, 1.5e3, 72e-12, c2)
    found = filter_bench.impedance(path)
    window = np.geomspace(*filter_bench.CROSSOVER_WINDOW, 200)
    zero, pole, margin = expected_margin(window, 1.5e3, 72e-12, c2)
    assert found["zero_mhz"] == pytest.approx(zero / 1e6, rel=0.01)
    assert found["pole_mhz"] == pytest.approx(pole / 1e6, rel=0.01)
    assert found["window_margin_deg"] == pytest.approx(margin.min(), abs=0.1)


def test_decade_c2_loses_the_margin(tmp_path):
    print("filter: C2 = C1/10 leaves under 50 degrees at 12 MHz, C1/30 over 50")
    for c2, above in ((72e-12 / 30, True), (72e-12 / 10, False)):
        path = tmp_path / "impedance.txt"
        table(path, 1.5e3, 72e-12, c2)
        assert (filter_bench.impedance(path)["window_margin_deg"] >= 50) == above
