#!/usr/bin/env python3
"""Oscillator bench: band coverage, overlap and sampler load step"""

import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyarin import oscillator, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LEVELS = 4
WORKERS = 2
LOAD_STEP_BAND = 8


def log(message):
    print(message, file=sys.stderr, flush=True)


def levels():
    low, high = oscillator.CONTROL_RANGE
    return [round(value, 6) for value in np.linspace(low, high, LEVELS)]


def band_ranges(curves):
    return {band: (min(p["frequency"] for p in points), max(p["frequency"] for p in points))
            for band, points in curves.items()}


def overlaps(ranges):
    """Overlap of each adjacent pair of bands, in % of the lower band's centre."""
    found = []
    bands = sorted(ranges)
    for lower, upper in zip(bands, bands[1:]):
        low_a, high_a = ranges[lower]
        low_b, high_b = ranges[upper]
        shared = min(high_a, high_b) - max(low_a, low_b)
        found.append(100.0 * shared / (0.5 * (low_a + high_a)))
    return found


def write_curves(folder, curves):
    path = Path(folder) / "tuning.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "vreg_v", "frequency_hz", "ring_current_a", "slope_v_per_s"])
        for band, points in curves.items():
            for point in points:
                writer.writerow([band, f"{point['vctrl']:.4f}", f"{point['vreg']:.5f}",
                                 f"{point['frequency']:.6e}", f"{point['ring_current']:.6e}",
                                 f"{point['slope']:.6e}"])
    return path


def load_step(folder):
    """Frequency shift between ref_s held high and held low, in %."""
    template = (HERE / "osc.sp").read_text()
    middle = oscillator.control_middle()
    codes = " ".join(f"band{index}={bit}" for index, bit in enumerate(oscillator.bits(LOAD_STEP_BAND, 4)))

    def run(level):
        overrides = f".param {codes} vctrl_set={middle} ref_level={level}\n"
        deck = template.replace("\n.end", "\n" + overrides + ".end")
        name = f"load_ref{level}"
        frequency = spice.run(deck, folder, name)["frequency"]
        log(f"{name}: band {LOAD_STEP_BAND}, vctrl {middle} V, {frequency / 1e9:.5f} GHz")
        return frequency

    # Run both switch states side by side
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        high, low = pool.map(run, (1, 0))
    return 100.0 * abs(high - low) / low


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    if args.corner:
        os.environ["HYARIN_CORNER"] = args.corner

    with_sampler = oscillator.sampler_available()
    blocks = oscillator.BLOCKS + (["sampler"] if with_sampler else [])
    folder = spice.stage("osc", blocks)
    log(f"osc: running in {folder}")

    # Run every band over the control range
    def report(band, points):
        text = ", ".join(f"{p['vctrl']:.2f} V {p['frequency'] / 1e9:.3f} GHz" for p in points)
        log(f"band {band}: {text}")

    curves = oscillator.tuning_curves(levels(), workers=WORKERS, folder=folder, report=report)
    log(f"curves written to {write_curves(folder, curves)}")
    ranges = band_ranges(curves)
    print(f"f_low_ghz = {min(low for low, _ in ranges.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high for _, high in ranges.values()) / 1e9:.4f}")
    print(f"band_overlap_pct = {min(overlaps(ranges)):.2f}")

    # Attach the sampler and toggle its switches
    if with_sampler:
        print(f"load_step_pct = {load_step(folder):.4f}")
    else:
        log("circuits/sampler.sp is not there: no load_step_pct")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, oscillator.OscillatorError, KeyError) as error:
        log(f"osc: {error}")
        sys.exit(1)
