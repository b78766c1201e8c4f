#!/usr/bin/env python3
"""divider testbench driver"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
FREQUENCIES = [3.5e9, 4.0e9, 4.5e9, 5.5e9]
RATIOS = [14, 16, 18]


def crossings(time, wave, level, rising=True):
    """Interpolated times where wave crosses level in one direction."""
    above = wave > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def simulate(folder, freq, ratio, vring):
    bits = {f"b{k}": (ratio >> k) & 1 for k in range(5)}
    # Start from zero (uic) because the operating point of the dynamic logic does not always
    # converge, then let the coupling capacitors settle for 3 ns before rst is released half a
    # ring period ahead of a ring crossing.
    release = (round(3e-9 * freq) + 0.65) / freq
    stop = release + (3 * ratio + 3) / freq + 0.3e-9
    params = dict(freq=freq, vring=vring, trel=release, tstop=stop, **bits)
    deck = DECK.read_text().replace(
        ".options method=trap rshunt=1e10",
        ".options method=trap rshunt=1e10\n" + "".join(f".param {k}={v}\n" for k, v in params.items()))
    name = f"div_{freq / 1e9:.1f}g_n{ratio}_{vring * 1000:.0f}mv"
    spice.run(deck, folder, name)
    raw = spice.read_raw(folder / "divider.raw")
    return raw, release


def measure(raw, release, freq, vdd):
    time = raw["time"]
    edges = crossings(time, raw["v(in_p)"] - raw["v(in_n)"], 0.0)
    rises = crossings(time, raw["v(div)"], vdd / 2)
    early = rises[rises < release]
    rises = rises[rises > release]
    if len(rises) < 3:
        return None
    counts = [int(np.sum((edges > a) & (edges <= b))) for a, b in zip(rises, rises[1:])]
    before = edges[edges < rises[-1]][-1]
    delay = rises[-1] - before
    first = int(np.sum((edges > release) & (edges <= rises[0])))
    return dict(counts=counts, delay=delay, first=first, early=len(early),
                start=rises[-3], stop=rises[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="tt, ss_hot or ff_cold (ignored under signoff)")
    parser.add_argument("--vring", type=float, default=0.45, help="ring swing in V")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["HYARIN_CORNER"] = args.corner
    vdd = spice.corner_value("vdd")
    folder = spice.stage("divider", ["divider"])

    # sweep frequency and ratio
    ok = 1
    delays = []
    power = None
    releases = set()
    for freq in FREQUENCIES:
        for ratio in RATIOS:
            raw, release = simulate(folder, freq, ratio, args.vring)
            found = measure(raw, release, freq, vdd)
            if found is None:
                print(f"f = {freq / 1e9:.1f} GHz, N = {ratio}: fewer than three div edges", flush=True)
                ok = 0
                continue
            right = all(count == ratio for count in found["counts"]) and found["early"] == 0
            ok &= right
            delays.append(found["delay"])
            releases.add(found["first"])
            print(f"f = {freq / 1e9:.1f} GHz, N = {ratio}: counts {found['counts']}, "
                  f"delay {found['delay'] * 1e12:.1f} ps, first edge after {found['first']} cycles",
                  flush=True)
            if freq == 4.0e9 and ratio == 16:
                time = raw["time"]
                window = (time >= found["start"]) & (time <= found["stop"])
                charge = np.trapezoid(-raw["i(vvdd)"][window], time[window])
                power = charge * vdd / (found["stop"] - found["start"])

    print(f"div_ok = {int(ok)}")
    if delays:
        print(f"delay_ps = {np.mean(delays) * 1e12:.2f}")
        print(f"delay_spread_ps = {(max(delays) - min(delays)) * 1e12:.2f}")
    if len(releases) == 1:
        print(f"release_cycles = {releases.pop()}")
    else:
        print(f"release_cycles = -1")
    if power is not None:
        print(f"power_mw = {power * 1e3:.4f}")
    return 0 if ok and power is not None else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(2)
