"""Loop bench start: band plate charge and PFD offset"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

VDD = 0.7
RING_HZ = 4e9

RING = """.subckt ring vdd vreg vss band0 band1 band2 band3 p1 n1 p2 n2 p3 n3
Cf_p1 p1 vss {80f*cscale}
Cb_bp1_0 p1 bp1_0 {10f*cscale}
Cb_bn1_0 n1 bn1_0 {10f*cscale}
Ns_1_0 bp1_0 band0 bn1_0 vdd pmos_rvt l=20n nfin=4 ; switch
Rb_bp1_0 bp1_0 vdd {200k*rscale}
Cw_bp1_0 bp1_0 vss {cwire}
Cb_bp1_1 p1 bp1_1 {20f*cscale}
Cb_bn1_1 n1 bn1_1 {20f*cscale}
Ns_1_1 bp1_1 band1 bn1_1 vdd pmos_rvt l=20n nfin=8 ; switch
.ends
"""


def running_ring(stop=10e-9, points=20001):
    """Ring nodes swinging about 0.25 V, with p1 at 0.05 V and n1 at 0.45 V at the operating point."""
    t = np.linspace(0.0, stop, points)
    swing = 0.2 * np.sin(2 * np.pi * RING_HZ * t)
    data = {"v(xcore.p1)": 0.25 + swing, "v(xcore.n1)": 0.25 - swing,
            "v(xcore.p3)": 0.25 + swing, "v(xcore.n3)": 0.25 - swing}
    data["v(xcore.p1)"][0] = 0.05
    data["v(xcore.n1)"][0] = 0.45
    return t, data


def hint_values(text):
    assert text.startswith(".ic ")
    return {item.split("=")[0]: float(item.split("=")[1]) for item in text[4:].split()}


def test_plates_known_answer():
    print("band 1: switch 0 open, switch 1 conducting")
    t, data = running_ring()
    values = hint_values(loop.plate_hints(RING, 1, t, data, VDD, 1e-9))
    assert set(values) == {f"v(xcore.xring.{plate})" for plate in ("bp1_0", "bn1_0", "bp1_1", "bn1_1")}

    # Open switch: each plate offset by its own node, p1 rose by 0.2 V and n1 fell by 0.2 V
    assert values["v(xcore.xring.bp1_0)"] == pytest.approx(VDD - 0.2, abs=2e-3)
    assert values["v(xcore.xring.bn1_0)"] == pytest.approx(VDD + 0.2, abs=2e-3)

    # Conducting switch: the pair shares its charge
    assert values["v(xcore.xring.bp1_1)"] == pytest.approx(VDD, abs=2e-3)
    assert values["v(xcore.xring.bn1_1)"] == pytest.approx(VDD, abs=2e-3)


def test_plates_follow_the_band_bits():
    print("band 2: switch 0 conducting, switch 1 open")
    t, data = running_ring()
    values = hint_values(loop.plate_hints(RING, 2, t, data, VDD, 1e-9))
    assert values["v(xcore.xring.bp1_0)"] == pytest.approx(VDD, abs=2e-3)
    assert values["v(xcore.xring.bp1_1)"] == pytest.approx(VDD - 0.2, abs=2e-3)
    assert values["v(xcore.xring.bn1_1)"] == pytest.approx(VDD + 0.2, abs=2e-3)


def test_plates_missing_inputs_fail():
    print("no ring node, no ring, a stopped ring")
    t, data = running_ring()
    del data["v(xcore.n1)"]
    with pytest.raises(loop.BenchError):
        loop.plate_hints(RING, 1, t, data, VDD, 1e-9)
    t, data = running_ring()
    with pytest.raises(loop.BenchError):
        loop.plate_hints(RING.replace("ring", "oscillator"), 1, t, data, VDD, 1e-9)
    data["v(xcore.p3)"] = data["v(xcore.n3)"] = np.full(t.size, 0.25)
    with pytest.raises(loop.BenchError):
        loop.plate_hints(RING, 1, t, data, VDD, 1e-9)


def square(t, rises, width=1e-9, edge=10e-12):
    """0 to VDD pulses with linear edges, rising (crossing VDD / 2) at each time in rises."""
    level = np.zeros_like(t)
    for rise in rises:
        rising = np.clip((t - rise) / edge + 0.5, 0, 1)
        falling = np.clip((rise + width - t) / edge + 0.5, 0, 1)
        level = np.maximum(level, rising * falling)
    return VDD * level


@pytest.mark.parametrize("divided, expected", [(4.020e-9, 10e-12), (3.990e-9, -20e-12)])
def test_pfd_offset_known_answer(divided, expected):
    print(f"divider edge at {divided * 1e9:.3f} ns, reference at 4.005 ns, sampler sees 5 ps")
    t = np.linspace(0.0, 6e-9, 60001)
    data = {"v(xcore.div)": square(t, [divided]), "v(xcore.ref_d)": square(t, [0.005e-9, 4.005e-9])}
    samples = np.array([0.0, 4e-9, 8e-9])
    errors = np.array([1e-12, 5e-12, 9e-12])
    assert loop.pfd_offset(t, data, VDD, samples, errors) == pytest.approx(expected, abs=0.1e-12)


def test_pfd_offset_without_divider_edge():
    print("no divider edge")
    t = np.linspace(0.0, 6e-9, 6001)
    data = {"v(xcore.div)": np.zeros_like(t), "v(xcore.ref_d)": square(t, [4.005e-9])}
    assert loop.pfd_offset(t, data, VDD, np.array([4e-9]), np.array([5e-12])) is None
