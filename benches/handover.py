#!/usr/bin/env python3
"""Handover bench: steady share of the steered current against static phase error."""

import csv
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402

BENCH = Path(__file__).with_suffix(".sp")
PERIOD = 4e-9
FIRST_EDGE = 1e-9
NOMINAL = 15e-6
# Run order: the first points bracket the law, so each later start is interpolated
OFFSETS_PS = [30, 0, 60, 15, 45, 100, 20, 40]
ENDS = {7.5e-6: [15, 60], 45e-6: [15, 60]}
REPORTED_PS = [0, 15, 30, 45, 60]
FIT_CYCLES = 16
START_GUESS = 0.3


def cycle_means(time, wave):
    """Mean of wave over each whole reference cycle from the first edge."""
    count = int(np.floor((time[-1] - FIRST_EDGE) / PERIOD + 1e-6))
    means = []
    for index in range(count):
        start = FIRST_EDGE + index * PERIOD
        window = (time >= start) & (time <= start + PERIOD)
        means.append(np.trapezoid(wave[window], time[window]) / (time[window][-1] - time[window][0]))
    return np.array(means)


def settle(values, cycles_used=FIT_CYCLES):
    """Final value and time constant (in cycles) of the last cycles, fitted as an exponential."""
    tail = values[-cycles_used:]
    cycles = np.arange(len(tail), dtype=float)

    def model(k, final, step, tau):
        return final - step * np.exp(-k / tau)

    try:
        (final, step, tau), _ = curve_fit(model, cycles, tail, p0=(tail[-1], tail[-1] - tail[0], 10.0),
                                          maxfev=4000)
    except RuntimeError:
        return tail[-1], np.nan
    # Take the fit only when it extrapolates a little; a bad fit falls back on the last cycle
    if not np.isfinite(final) or tau <= 0 or abs(final - tail[-1]) > 0.05:
        return tail[-1], np.nan
    return final, tau


def simulate(folder, offset_ps, current, vint_start, vref_start):
    text = BENCH.read_text()
    for old, new in ((".param offset=0", f".param offset={offset_ps}p"),
                     (".param itot=15u", f".param itot={current * 1e6:g}u"),
                     (".param vint_start=0 vref_start=0",
                      f".param vint_start={vint_start:.4f} vref_start={vref_start:.4f}")):
        if old not in text:
            raise spice.SimulationError(f"handover bench has no line {old!r}")
        text = text.replace(old, new)
    name = f"offset_{offset_ps}ps_{current * 1e6:g}ua"
    # Retry with a 2 ps step: at ff_cold with ref and div together ngspice can stop at the PFD's
    # reset with "timestep too small", and the shorter step gets through
    try:
        spice.run(text, folder, name)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"  {error}; rerunning with a 2 ps step", flush=True)
        if "tran 4p 80n" not in text:
            raise
        spice.run(text.replace("tran 4p 80n", "tran 2p 80n"), folder, name)
    wave = bench.read_table(folder / "handover.txt")
    time = wave["time"]
    iss = cycle_means(time, wave["i(viss)"])
    ipfd = cycle_means(time, wave["i(vipfd)"])
    share, tau = settle(ipfd / (iss + ipfd))
    vint = cycle_means(time, wave["v(xhand.vint)"])
    return dict(share=share, total=iss[-1] + ipfd[-1], vint=vint[-1],
                tau_cycles=settle(vint, len(vint))[1],
                vref=cycle_means(time, wave["v(xhand.vref)"])[-1],
                flag=cycle_means(time, wave["v(pe_large)"])[-1],
                supply=-cycle_means(time, wave["i(vddh)"])[-1])


def start_levels(done, offset_ps):
    """Integrator levels to start from, interpolated from the runs made so far."""
    if not done:
        return START_GUESS, START_GUESS
    vref = np.mean([row["vref"] for row in done.values()])
    offsets = sorted(done)
    levels = [done[offset]["vint"] for offset in offsets]
    if len(offsets) == 1:
        return vref * max(offset_ps, 5) / max(offsets[0], 5), vref
    return float(np.interp(offset_ps, offsets, levels)), vref


def crossing(offsets, shares, level):
    """Offset at which the share first rises through level, or nan."""
    for index in range(1, len(offsets)):
        low, high = shares[index - 1], shares[index]
        if low < level <= high:
            return float(np.interp(level, [low, high], [offsets[index - 1], offsets[index]]))
    return float("nan")


def main():
    vdd = spice.corner_value("vdd")
    folder = spice.stage("handover", ["pfd", "handover"])
    figures = {}

    # run each static offset at the nominal itotal
    done = {}
    for offset_ps in OFFSETS_PS:
        vint_start, vref_start = start_levels(done, offset_ps)
        print(f"running offset {offset_ps} ps at {NOMINAL * 1e6:g} uA", flush=True)
        done[offset_ps] = simulate(folder, offset_ps, NOMINAL, vint_start, vref_start)
        row = done[offset_ps]
        print(f"  share {row['share']:.3f}, vint {row['vint']:.3f} V, vref {row['vref']:.3f} V, "
              f"pe_large {row['flag']:.2f} V", flush=True)
    offsets = sorted(done)
    shares = [done[offset]["share"] for offset in offsets]

    # write the law
    with open(folder / "handover_law.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_ps", "share_ipfd", "vint_v", "vref_v", "pe_large_v"])
        for offset in offsets:
            row = done[offset]
            writer.writerow([offset, f"{row['share']:.4f}", f"{row['vint']:.4f}", f"{row['vref']:.4f}",
                             f"{row['flag']:.3f}"])
    print(f"law written to {folder / 'handover_law.csv'}", flush=True)

    for offset in REPORTED_PS:
        figures[f"share_{offset}ps"] = done[offset]["share"]
    figures["share20_ps"] = crossing(offsets, shares, 0.2)
    figures["midpoint_ps"] = crossing(offsets, shares, 0.5)
    figures["share80_ps"] = crossing(offsets, shares, 0.8)
    flags = [done[offset]["flag"] for offset in offsets]
    figures["pe_large_switch_ps"] = crossing(offsets, flags, vdd / 2)
    # The first run starts from a guess, so its vint settles visibly and gives the time constant
    if np.isfinite(done[30]["tau_cycles"]):
        figures["tau_ns"] = done[30]["tau_cycles"] * PERIOD * 1e9
    else:
        print("vint moved too little in the first run to fit its time constant", flush=True)
    figures["total_ua"] = done[0]["total"] * 1e6
    figures["power_uw"] = done[0]["supply"] * vdd * 1e6
    figures["vref_v"] = done[30]["vref"]

    # check the law at both ends of the itotal range
    for current, points in ENDS.items():
        label = f"{current * 1e6:g}ua".replace(".", "p")
        for offset_ps in points:
            print(f"running offset {offset_ps} ps at {current * 1e6:g} uA", flush=True)
            row = simulate(folder, offset_ps, current, done[offset_ps]["vint"], done[offset_ps]["vref"])
            print(f"  share {row['share']:.3f}, total {row['total'] * 1e6:.2f} uA", flush=True)
            figures[f"share_{offset_ps}ps_{label}"] = row["share"]
        figures[f"total_{label}"] = row["total"] * 1e6

    missing = [name for name, value in figures.items() if not np.isfinite(value)]
    if missing:
        print(f"no value for {', '.join(missing)}", flush=True)
    return figures, not missing


if __name__ == "__main__":
    bench.run(main, __doc__, spec=".4g", errors=(RuntimeError,))
