#!/usr/bin/env python3
"""Sampler charge per reference cycle against phase error."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
LOAD_DECK = Path(__file__).with_name("sampler_load.sp")
ISS_FULL = 30e-6
ISS_NOMINAL = 15e-6
FRACTIONS = (1.0, 0.5, 0.25, 1.5)
REFERENCE_PERIOD = 4e-9


def deck(**params):
    """The bench deck with some of its .param values replaced."""
    text = DECK.read_text()
    for key, value in params.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text, count=1)
        if count != 1:
            raise SystemExit(f"no parameter {key} in {DECK}")
    return text


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def charge_curve(raw, vdd):
    """Phase error (s) and charge into vctrl (C) for every reference cycle after the first."""
    time = raw["time"]
    samples = crossings(time, raw["v(ref_s)"], vdd / 2, rising=False)
    ring = crossings(time, raw["diff"], 0.0, rising=True)
    errors, charges = [], []
    for sample in samples[1:]:
        if sample + 0.75 * REFERENCE_PERIOD > time[-1]:
            break
        nearest = ring[np.argmin(abs(ring - sample))]
        window = np.interp([sample - 0.25 * REFERENCE_PERIOD, sample + 0.75 * REFERENCE_PERIOD],
                           time, raw["i(charge)"])
        errors.append(nearest - sample)
        charges.append(window[1] - window[0])
    order = np.argsort(errors)
    return np.array(errors)[order], np.array(charges)[order]


def slope_and_width(raw, vdd):
    """Differential slope of the ring stand-in at its rising crossings (V/s) and the mean pulse width (s)."""
    time, diff = raw["time"], raw["diff"]
    ring = crossings(time, diff, 0.0, rising=True)
    ring = ring[(ring > time[0] + 1e-9) & (ring < time[-1] - 1e-9)]
    if ring.size < 4:
        raise SystemExit("too few ring crossings to measure the slope")
    step = 2e-12
    slope = np.mean((np.interp(ring + step, time, diff) - np.interp(ring - step, time, diff)) / (2 * step))
    starts = crossings(time, raw["v(pulse)"], vdd / 2, rising=True)
    ends = crossings(time, raw["v(pulse)"], vdd / 2, rising=False)
    widths = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if len(widths) < 2:
        raise SystemExit("too few pulses to measure Tp")
    return slope, float(np.mean(widths))


def figures(errors, charges):
    """Gain at zero error, offset, linear range and charge at +-60 ps of one curve."""
    ps, fc = errors * 1e12, charges * 1e15
    if np.count_nonzero(abs(ps) <= 12) < 4 or not (fc.min() < 0 < fc.max()):
        raise SystemExit("charge curve does not cover zero error")
    gain = np.polyfit(ps[abs(ps) <= 12], fc[abs(ps) <= 12], 1)[0]

    # zero crossing nearest zero error
    sign = np.nonzero(np.diff(np.sign(fc)) != 0)[0]
    index = sign[np.argmin(abs(ps[sign]))]
    offset = ps[index] - fc[index] * (ps[index + 1] - ps[index]) / (fc[index + 1] - fc[index])

    # widest span about the offset within 10 % of the straight line
    near = abs(ps - offset) <= 12
    slope = np.polyfit(ps[near], fc[near], 1)[0]
    line = slope * (ps - offset)
    bad = (abs(fc - line) > 0.1 * abs(line)) & (abs(ps - offset) > 8)
    ranges = []
    for side in (ps > offset, ps < offset):
        ranges.append(min(abs(ps[bad & side] - offset)) if np.any(bad & side) else max(abs(ps[side] - offset)))
    return {"gain": gain, "offset": offset, "range": min(ranges),
            "plus60": np.interp(60, ps, fc), "minus60": np.interp(-60, ps, fc)}


def simulate(folder, name, iss, vctrl):
    print(f"running {name}: iss {iss * 1e6:.1f} uA, vctrl {vctrl} V", flush=True)
    spice.run(deck(iss_bench=iss, vctrl_bench=vctrl), folder, name)
    raw = spice.read_raw(folder / "sampler.raw")
    vdd = spice.corner_value("vdd")
    return charge_curve(raw, vdd), slope_and_width(raw, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when signoff gives no header")
    parser.add_argument("--nominal-only", action="store_true",
                        help="run only the curve at the nominal iss and print its figures")
    args = parser.parse_args()
    if args.corner:
        os.environ["HYARIN_CORNER"] = args.corner
    folder = spice.stage("sampler" + ("_nominal" if args.nominal_only else ""), ["refbuf", "sampler"])

    # run the nominal curve alone when asked
    if args.nominal_only:
        try:
            curve, (slope, width) = simulate(folder, "nominal", ISS_NOMINAL, 0.35)
        except spice.SimulationError as error:
            print(error, file=sys.stderr)
            return 1
        result = figures(*curve)
        print(f"gain_fc_per_ps_iss{round(ISS_NOMINAL * 1e6)} = {result['gain']:.5f}")
        print(f"linear_range_ps_nominal = {result['range']:.1f}")
        print(f"mean_offset_ps_nominal = {result['offset']:.2f}")
        print(f"slope_mv_per_ps = {slope * 1e-9:.3f}")
        print(f"pulse_width_ps = {width * 1e12:.1f}")
        print(f"k_per_v = {result['gain'] * 1e-3 / (ISS_NOMINAL * slope * width):.4f}")
        return 0

    # sweep phase error at each iss
    curves, results, shapes = {}, {}, {}
    for fraction in FRACTIONS:
        label = f"iss{round(fraction * ISS_FULL * 1e6)}"
        try:
            curves[label], shapes[label] = simulate(folder, label, fraction * ISS_FULL, 0.35)
        except spice.SimulationError as error:
            print(error, file=sys.stderr)
            return 1
        results[label] = figures(*curves[label])

    # check the pump's compliance at the ends of the control range
    for vctrl in (0.2, 0.5):
        label = f"vctrl{round(vctrl * 100)}"
        try:
            curves[label], shapes[label] = simulate(folder, label, ISS_NOMINAL, vctrl)
        except spice.SimulationError as error:
            print(error, file=sys.stderr)
            return 1
        results[label] = figures(*curves[label])

    # measure the load on in_p with the switches tracking and holding
    loads = {}
    for state, level in (("track", "{vdd}"), ("hold", "0")):
        print(f"running load, {state}", flush=True)
        text = re.sub(r"ref_s_level=\S+", f"ref_s_level={level}", LOAD_DECK.read_text())
        try:
            loads[state] = spice.run(text, folder, f"load_{state}")["load_ff"]
        except (spice.SimulationError, KeyError) as error:
            print(f"load run failed: {error}", file=sys.stderr)
            return 1

    # write the curves
    with open(folder / "charge_curve.csv", "w") as out:
        out.write("case,phase_error_ps,charge_fc\n")
        for label, (errors, charges) in curves.items():
            for error, charge in zip(errors, charges):
                out.write(f"{label},{error * 1e12:.3f},{charge * 1e15:.5f}\n")

    # report
    full, half, quarter, top = (results[f"iss{round(fraction * ISS_FULL * 1e6)}"] for fraction in FRACTIONS)
    nominal = f"iss{round(ISS_NOMINAL * 1e6)}"
    slope, width = shapes[nominal]
    compliance = max(abs(results[label]["gain"] / results[nominal]["gain"] - 1) for label in ("vctrl20", "vctrl50"))
    shift = max(abs(results[label]["offset"] - results[nominal]["offset"]) for label in ("vctrl20", "vctrl50"))
    k = results[nominal]["gain"] * 1e-15 / 1e-12 / (ISS_NOMINAL * slope * width)
    print(f"gain_fc_per_ps_iss{round(ISS_FULL * 1.5e6)} = {top['gain']:.5f}")
    print(f"gain_fc_per_ps_iss{round(ISS_FULL * 1e6)} = {full['gain']:.5f}")
    print(f"gain_fc_per_ps_iss{round(ISS_FULL * 0.5e6)} = {half['gain']:.5f}")
    print(f"gain_fc_per_ps_iss{round(ISS_FULL * 0.25e6)} = {quarter['gain']:.5f}")
    print(f"gain_ratio_half = {half['gain'] / full['gain']:.4f}")
    print(f"gain_ratio_quarter = {quarter['gain'] / full['gain']:.4f}")
    print(f"gain_ratio_top = {top['gain'] / full['gain']:.4f}")
    print(f"linear_range_ps = {full['range']:.1f}")
    print(f"linear_range_ps_nominal = {half['range']:.1f}")
    print(f"mean_offset_ps = {full['offset']:.2f}")
    print(f"mean_offset_ps_nominal = {half['offset']:.2f}")
    print(f"mean_offset_ps_quarter = {quarter['offset']:.2f}")
    print(f"charge_fc_plus60 = {full['plus60']:.4f}")
    print(f"charge_fc_minus60 = {full['minus60']:.4f}")
    print(f"gain_change_vctrl_pct = {compliance * 100:.2f}")
    print(f"offset_shift_vctrl_ps = {shift:.2f}")
    print(f"slope_mv_per_ps = {slope * 1e-9:.3f}")
    print(f"pulse_width_ps = {width * 1e12:.1f}")
    print(f"k_per_v = {k:.4f}")
    print(f"s_tp_v = {slope * width:.4f}")
    print(f"load_track_ff = {loads['track']:.3f}")
    print(f"load_hold_ff = {loads['hold']:.3f}")
    print(f"load_step_ff = {loads['track'] - loads['hold']:.3f}")
    print(f"wrote {folder / 'charge_curve.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
