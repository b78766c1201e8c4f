"""Behavioural divider: first edge after release"""

import re
import subprocess

import pytest

from hyarin import spice

RING_HZ = 4e9
DELAY = 20e-12

DECK = """* behavioural divider released at {release:g} s
.param vdd=0.7 beh_n=16 beh_ddiv={delay:g} beh_icount=1
{divider}
Vp p 0 sin(0.35 0.3 4g 0 0 0)
Vn n 0 sin(0.35 0.3 4g 0 0 180)
Vr rst 0 pwl(0 0.7 {release:g} 0.7 {end:g} 0)
x1 vdd 0 vreg p n 0 0 0 0 0 rst div div_clk divider
Vdd vdd 0 0.7
.control
tran 1p 6n
meas tran first when v(div)=0.35 rise=1
.endc
.end
"""


def first_edge(folder, release):
    divider = (spice.ROOT / "benches/behavioural/divider.sp").read_text()
    path = folder / "divider.sp"
    path.write_text(DECK.format(release=release, end=release + 20e-12, delay=DELAY, divider=divider))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60)
    found = re.search(r"^first\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)
    assert found, done.stdout + done.stderr
    return float(found.group(1))


@pytest.mark.parametrize("release", [1.05e-9, 1.15e-9, 1.30e-9, 1.40e-9])
def test_first_edge_in_either_clock_half(tmp_path, release):
    print(f"release at {release * 1e9:.2f} ns, in the ring clock's "
          f"{'high' if (release * RING_HZ) % 1 < 0.5 else 'low'} half")
    period = 1 / RING_HZ
    next_crossing = (int(release / period) + 1) * period
    expected = next_crossing + 15 * period + DELAY
    assert first_edge(tmp_path, release) == pytest.approx(expected, abs=12e-12)
