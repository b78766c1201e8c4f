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
OFFSETS_PS = [0, 15, 30, 45, 60, 100]
PERIOD = 4e-9
AVERAGE = 8 * PERIOD


def mean(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    return np.trapezoid(wave[window], time[window]) / (time[window][-1] - time[window][0])


def settling(time, vint):
    """Time constant of vint, sampled once a reference cycle just before the edge."""
    samples = np.arange(1e-9 + 2 * PERIOD, time[-1], PERIOD) - 0.1e-9
    values = np.interp(samples, time, vint)

    def model(t, final, step, tau):
        return final - step * np.exp(-t / tau)

    start = (values[-1], values[-1] - values[0], 40e-9)
    (final, step, tau), _ = curve_fit(model, samples, values, p0=start, maxfev=2000)
    return tau


def main():
    vdd = spice.corner_value("vdd")
    folder = spice.stage("handover", ["pfd", "pump", "handover"])
    rows = []
    figures = {}

    # run each static offset to steady state
    for offset_ps in OFFSETS_PS:
        print(f"running offset {offset_ps} ps", flush=True)
        text = BENCH.read_text().replace(".param offset=0", f".param offset={offset_ps}p")
        spice.run(text, folder, f"offset_{offset_ps}")
        wave = bench.read_table(folder / "handover.txt")
        time = wave["time"]
        stop = time[-1]
        iss = mean(time, wave["i(viss)"], stop - AVERAGE, stop)
        ipfd = mean(time, wave["i(vipfd)"], stop - AVERAGE, stop)
        vint = mean(time, wave["v(xhand.vint)"], stop - AVERAGE, stop)
        flag = mean(time, wave["v(pe_large)"], stop - AVERAGE, stop)
        power = -mean(time, wave["i(vddh)"], stop - AVERAGE, stop) * vdd
        rows.append((offset_ps, ipfd / (iss + ipfd), iss, ipfd, vint, flag))
        if offset_ps == 30:
            figures["tau_ns"] = settling(time, wave["v(xhand.vint)"]) * 1e9
        if offset_ps == 0:
            figures["power_uw"] = power * 1e6
            figures["total_ua"] = (iss + ipfd) * 1e6
            figures["vint_v_0ps"] = vint

    # write the law
    with open(folder / "handover_law.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_ps", "share_ipfd", "iss_ua", "ipfd_ua", "vint_v", "pe_large_v"])
        for offset_ps, share, iss, ipfd, vint, flag in rows:
            writer.writerow([offset_ps, f"{share:.4f}", f"{iss * 1e6:.3f}", f"{ipfd * 1e6:.3f}",
                             f"{vint:.4f}", f"{flag:.3f}"])
    for offset_ps, share, iss, ipfd, vint, flag in rows:
        print(f"offset {offset_ps:4d} ps: share {share:.3f}, iss {iss * 1e6:5.2f} uA, "
              f"ipfd {ipfd * 1e6:5.2f} uA, vint {vint:.3f} V, pe_large {flag:.2f} V")
        figures[f"share_{offset_ps}ps"] = share

    # find where pe_large switches
    offsets = np.array([row[0] for row in rows], dtype=float)
    flags = np.array([row[5] for row in rows])
    above = np.where(flags > vdd / 2)[0]
    if not len(above) or above[0] == 0:
        raise spice.SimulationError("pe_large does not switch inside the sweep")
    high = above[0]
    figures["pe_large_switch_ps"] = float(np.interp(vdd / 2, flags[high - 1:high + 1], offsets[high - 1:high + 1]))

    return figures


if __name__ == "__main__":
    bench.run(main, __doc__, spec=".4g", errors=(RuntimeError,))
