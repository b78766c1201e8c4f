#!/usr/bin/env python3
"""Capacitor DAC testbench: code voltages, DNL, INL, settling and loads."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
VMID = 0.34
SPAN = 48e-3
START = 15e-9
STEP = 20e-9
CODES = 64


def settle(time, value, edge, end, band):
    """Time from edge until value stays within band of its level at end."""
    final = np.interp(end, time, value)
    inside = (time > edge) & (time <= end)
    outside = np.nonzero(inside & (np.abs(value - final) > band))[0]
    return (time[outside[-1]] - edge) if len(outside) else 0.0


def main():
    folder = spice.stage("cdac", ["cdac", "comparator"])
    vdd = spice.corner_value("vdd")

    # step through every code
    print("stepping through 64 codes", flush=True)
    found = spice.run((HERE / "cdac.sp").read_text(), folder, "cdac")
    wave = spice.read_raw(folder / "dac.raw")
    time, vdac = wave["time"], wave["v(vdac)"]
    ends = START + STEP * (np.arange(CODES) + 1) - 0.1e-9
    level = np.interp(ends, time, vdac)
    lsb = (level[-1] - level[0]) / (CODES - 1)
    ideal = SPAN / CODES
    dnl = np.diff(level) / lsb - 1
    inl = (level - level[0]) / lsb - np.arange(CODES)

    figures = {}
    for code in (0, 1, 31, 32, 63):
        figures[f"vdac_mv_code{code}"] = level[code] * 1e3
    figures["offset_mv"] = (level[0] - (VMID - SPAN / 2)) * 1e3
    figures["lsb_mv"] = lsb * 1e3
    figures["gain_error_pct"] = (lsb / ideal - 1) * 100
    figures["dnl_lsb_max"] = float(np.abs(dnl).max())
    figures["inl_lsb_max"] = float(np.abs(inl).max())

    # settle to half an LSB after the worst steps
    band = lsb / 2
    for name, code in (("settle_ns_31to32", 32), ("settle_ns_0to1", 1)):
        edge = START + STEP * code
        figures[name] = settle(time, vdac, edge, edge + STEP - 0.1e-9, band) * 1e9
    edge = START + STEP * CODES
    figures["settle_ns_63to0"] = settle(time, vdac, edge, time[-1], band) * 1e9

    # reference and input loads
    quiet = time < 9e-9
    figures["ref_dc_na"] = float(max(np.abs(wave["i(vhi)"][quiet]).max(), np.abs(wave["i(vlo)"][quiet]).max())) * 1e9
    figures["cin_d5_ff"] = abs(found["d5_charge"]) / vdd * 1e15
    figures["cin_d0_ff"] = abs(found["d0_charge"]) / vdd * 1e15
    figures["cin_rst_ff"] = abs(found["rst_charge"]) / vdd * 1e15
    return figures


if __name__ == "__main__":
    bench.run(main, __doc__)
