#!/usr/bin/env python3
"""PFD bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402

BENCH = Path(__file__).with_suffix(".sp")
OFFSETS_PS = [-100, -60, -30, -15, -5, 0, 5, 15, 30, 60, 100]
PERIOD = 4e-9


# Keep this finder rather than measure.crossings, which refuses repeated times.
# wrdata prints nine digits, so the short steps ngspice takes at a breakpoint can share one time stamp.
def crossings(time, wave, level, rising):
    above = wave >= level
    index = np.where(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def pulse_after(time, wave, level, start):
    """Width and start of the first pulse of wave that rises after start."""
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    rises = rises[rises > start]
    if not len(rises):
        return 0.0, None
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise spice.SimulationError("pulse never ends")
    return falls[0] - rises[0], rises[0]


def charge(time, current, start, stop):
    window = (time >= start) & (time <= stop)
    return -np.trapezoid(current[window], time[window])


def simulate(folder, offset_ps):
    text = BENCH.read_text().replace(".param offset=0", f".param offset={offset_ps}p")
    spice.run(text, folder, f"offset_{offset_ps}")
    return bench.read_table(folder / "pfd.txt")


def main():
    vdd = spice.corner_value("vdd")
    folder = spice.stage("pfd", ["pfd", "pump", "handover"])
    half = vdd / 2

    # measure the third cycle at each offset
    start = 1e-9 + 2 * PERIOD - 0.2e-9
    widths = {}
    for offset_ps in OFFSETS_PS:
        print(f"running offset {offset_ps} ps", flush=True)
        wave = simulate(folder, offset_ps)
        time = wave["time"]
        up, up_rise = pulse_after(time, wave["v(up)"], half, start)
        dn, dn_rise = pulse_after(time, wave["v(dn)"], half, start)
        widths[offset_ps] = (up, dn)
        if offset_ps == 0:
            ref_edge = crossings(time, wave["v(ref_d)"], half, True)
            div_edge = crossings(time, wave["v(div)"], half, True)
            ref_edge = ref_edge[ref_edge > start][0]
            div_edge = div_edge[div_edge > start][0]
            reset, _ = pulse_after(time, wave["v(xpfd.reset)"], half, start)
            cycle = (time >= start - PERIOD) & (time < start)
            power = -np.trapezoid(wave["i(vddp)"][cycle], time[cycle]) / PERIOD * vdd
            figures = {
                "reset_width_ps": reset * 1e12,
                "up_width_ps": up * 1e12,
                "dn_width_ps": dn * 1e12,
                "delay_up_ps": (up_rise - ref_edge) * 1e12,
                "delay_dn_ps": (dn_rise - div_edge) * 1e12,
                "cin_ref_d_ff": charge(time, wave["i(vref)"], ref_edge - 0.1e-9, ref_edge + 0.3e-9) / vdd * 1e15,
                "cin_div_ff": charge(time, wave["i(vdiv)"], div_edge - 0.1e-9, div_edge + 0.3e-9) / vdd * 1e15,
                "cin_rst_ff": -charge(time, wave["i(vrst)"], 0.45e-9, 0.9e-9) / vdd * 1e15,
                "power_uw": power * 1e6,
            }

    # fit the mean of (up - dn) against offset
    offsets = np.array(OFFSETS_PS, dtype=float)
    net = np.array([widths[o][0] - widths[o][1] for o in OFFSETS_PS]) * 1e12
    slope, intercept = np.polyfit(offsets, net, 1)
    figures["gain_slope"] = slope
    figures["gain_offset_ps"] = intercept
    figures["gain_nonlinearity_ps"] = float(np.max(np.abs(net - (slope * offsets + intercept))))
    small = np.abs(offsets) <= 5
    figures["gain_slope_5ps"] = float(np.polyfit(offsets[small], net[small], 1)[0])

    for offset_ps in OFFSETS_PS:
        up, dn = widths[offset_ps]
        print(f"offset {offset_ps:5d} ps: up {up * 1e12:6.1f} ps, dn {dn * 1e12:6.1f} ps")
    return figures


if __name__ == "__main__":
    bench.run(main, __doc__, spec=".4g")
