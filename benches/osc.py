#!/usr/bin/env python3
"""Oscillator bench: band range and overlap"""

import argparse
import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyarin import loopdeck, measure, oscillator, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LEVELS = 4
WORKERS = 2
LOAD_STEP_BAND = 8
BOTTOM_LEVELS = [0.10, 0.125, 0.15, 0.175, 0.20]
TARGET_HZ = 4e9


def log(message):
    print(message, file=sys.stderr, flush=True)


def levels():
    low, high = oscillator.CONTROL_RANGE
    return [round(value, 6) for value in np.linspace(low, high, LEVELS)]


def ends():
    return [round(value, 6) for value in oscillator.CONTROL_RANGE]


def top_level():
    return round(spice.corner_value("vdd") - oscillator.REACH, 6)


def band_ranges(curves):
    ranges = {}
    for band, points in curves.items():
        running = [point["frequency"] for point in points if point is not None]
        if not running:
            raise oscillator.OscillatorError(f"band {band} runs at no level of the control range")
        ranges[band] = (min(running), max(running))
    return ranges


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


def print_ranges(curves):
    ranges = band_ranges(curves)
    print(f"f_low_ghz = {min(low for low, _ in ranges.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high for _, high in ranges.values()) / 1e9:.4f}")
    print(f"band_overlap_pct = {min(overlaps(ranges)):.2f}")


def write_curves(folder, curves, name="tuning.csv"):
    path = Path(folder) / name
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "vreg_v", "frequency_hz", "ring_current_a", "slope_v_per_s"])
        for band, points in curves.items():
            for point in points:
                if point is None:
                    continue
                writer.writerow([band, f"{point['vctrl']:.4f}", f"{point['vreg']:.5f}",
                                 f"{point['frequency']:.6e}", f"{point['ring_current']:.6e}",
                                 f"{point['slope']:.6e}"])
    return path


def sweep_band(folder, band):
    """The band's curve after a start at the top of the reach, and the lowest vctrl it starts from."""

    # Start at the top, then step through the control range
    top = top_level()
    points = oscillator.run_band(folder, band, [top, *levels()], strict=False)
    started_top, curve = points[0], points[1:]

    # Start from rest at the bottom, moving up until the ring runs
    lowest = None
    for level in BOTTOM_LEVELS:
        found = oscillator.starts(folder, band, level)
        if found is not None:
            lowest = (level, found["frequency"], found["vreg"])
            break

    text = ", ".join(f"{p['vctrl']:.2f} V {p['frequency'] / 1e9:.3f} GHz" if p else "no run" for p in curve)
    top_text = f"{started_top['frequency'] / 1e9:.2f} GHz" if started_top else "does not start"
    bottom_text = (f"starts at {lowest[0]:.3f} V ({lowest[1] / 1e6:.1f} MHz, vreg {lowest[2]:.3f} V)" if lowest
                   else f"does not start at or below {BOTTOM_LEVELS[-1]:.3f} V")
    log(f"band {band}: {text}; top {top:.3f} V {top_text}; bottom {bottom_text}")
    return curve, started_top, lowest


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


def core_check():
    """Lock point against the whole core's open run (the loop bench's preset run) at that point."""
    point = oscillator.lock_point(TARGET_HZ)
    log(f"lock point: band {point['band']}, vctrl {point['vctrl']:.4f} V, Kvco {point['kvco'] / 1e9:.2f} GHz/V, "
        f"from vreg {point['kvco_vreg'] / 1e9:.2f} GHz/V")
    folder = spice.stage("osc_core", spice.BLOCKS)

    # Hold the loop and let the ring run from the preset
    start, period = 3e-9, loopdeck.PERIOD
    stop = start + 2.5 * period
    edges = list(start + period * np.arange(4))
    spice.run(loopdeck.deck(band=point["band"], vlock=point["vctrl"], step=5e-12, edges=edges, hold=True,
                            stop=stop, release=start + 160e-12, raw="open.raw"), folder, "open")
    data = spice.read_raw(folder / "open.raw")
    rising = measure.crossings(data["time"], data["v(xcore.p3)"] - data["v(xcore.n3)"], 0.0, "rise")
    rising = rising[rising > start]
    if rising.size < 10:
        raise oscillator.OscillatorError("the core's ring made fewer than 10 cycles in the open run")
    frequency = (rising.size - 1) / (rising[-1] - rising[0])
    log(f"core open run: {frequency / 1e9:.5f} GHz at vctrl {point['vctrl']:.4f} V")
    print(f"lock_band = {point['band']}")
    print(f"lock_vctrl_v = {point['vctrl']:.4f}")
    print(f"kvco_ghz_per_v = {point['kvco'] / 1e9:.2f}")
    print(f"kvco_vreg_ghz_per_v = {point['kvco_vreg'] / 1e9:.2f}")
    print(f"core_frequency_ghz = {frequency / 1e9:.5f}")
    print(f"lock_point_error_pct = {100.0 * (TARGET_HZ / frequency - 1):.3f}")


def band_check():
    """Both ends of the control range at every band, which bound the tuning curves."""
    folder = oscillator.stage("osc")
    log(f"osc: running in {folder}")

    # Start each end from rest in a deck of its own, and run a slow one again with a longer window.
    # A level reached by a step from another reads up to 16 % off, because vreg and the bank
    # plates are still settling when its window opens.
    jobs = [(band, level) for band in range(oscillator.BANDS) for level in ends()]

    def run(job):
        band, level = job
        found = oscillator.run_band(folder, band, [level], name=f"band{band}_{round(level * 1000)}", strict=False)[0]
        text = f"{found['frequency'] / 1e9:.4f} GHz" if found else "no run"
        log(f"band {band}, vctrl {level:.2f} V: {text}")
        return found

    # Share the ends between the workers
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(zip(jobs, pool.map(run, jobs)))
    curves = {band: [found[band, level] for level in ends()] for band in range(oscillator.BANDS)}
    log(f"band ends written to {write_curves(folder, curves, 'ends.csv')}")

    print_ranges(curves)
    print(f"run_failures = {sum(point is None for curve in curves.values() for point in curve)}")


def starts_check():
    """Starts at the top of the reach and from rest at the bottom, the four-level curves and the load step."""
    with_sampler = oscillator.sampler_available()
    folder = oscillator.stage("osc_starts")
    log(f"osc: running in {folder}")

    # Run every band over the control range and at both ends of the reach
    bands = list(range(oscillator.BANDS))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(bands, pool.map(lambda band: sweep_band(folder, band), bands)))
    curves = {band: result[0] for band, result in results.items()}
    log(f"curves written to {write_curves(folder, curves)}")

    # Count the levels at which a band did not run
    failures = sum(point is None for curve in curves.values() for point in curve)
    failures += sum(result[1] is None for result in results.values())
    lowest = [result[2][0] if result[2] else top_level() for result in results.values()]

    print_ranges(curves)
    print(f"start_vctrl_max_v = {max(lowest):.3f}")
    print(f"run_failures = {failures}")

    # Attach the sampler and toggle its switches
    if with_sampler:
        print(f"load_step_pct = {load_step(folder):.4f}")
    else:
        log("the netlist has no sampler: no load_step_pct")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--core", action="store_true",
                        help="compare the 4 GHz lock point with the whole core's open run instead")
    parser.add_argument("--starts", action="store_true",
                        help="start every band at the top of the reach and from rest at the bottom, run the "
                             "four-level curves and the sampler load step instead (outside the sign-off)")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["HYARIN_CORNER"] = args.corner

    if args.core:
        core_check()
        return
    if args.starts:
        starts_check()
    else:
        band_check()

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"osc: ngspice CPU {used.ru_utime + used.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, oscillator.OscillatorError, KeyError) as error:
        log(f"osc: {error}")
        sys.exit(1)
