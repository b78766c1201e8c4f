#!/usr/bin/env python3
"""PFD pump bench."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402

BENCH = Path(__file__).with_suffix(".sp")
NOMINAL_VCTRL = 0.35
TOLERANCE = 0.10
IPFD = 44e-6


def simulate(folder, name, **levels):
    text = BENCH.read_text()
    for key, value in levels.items():
        text, count = re.subn(rf"\b{key}=\d+", f"{key}={value}", text, count=1)
        if count != 1:
            raise spice.SimulationError(f"bench has no parameter {key}")
    spice.run(text, folder, name)
    return bench.read_table(folder / "pump.txt"), bench.read_table(folder / "pump_edge.txt")


def compliance(vctrl, current):
    """The vctrl range around the nominal point where the current stays within the tolerance."""
    nominal = np.interp(NOMINAL_VCTRL, vctrl, current)
    inside = np.abs(current / nominal - 1) <= TOLERANCE
    centre = int(np.argmin(np.abs(vctrl - NOMINAL_VCTRL)))
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(vctrl) - 1 and inside[high + 1]:
        high += 1
    return nominal, vctrl[low], vctrl[high]


def main():
    vdd = spice.corner_value("vdd")
    folder = spice.stage("pump", ["pump"])
    figures = {}
    worst_low, worst_high = 0.0, 1.0

    # sweep up and dn at each N
    for n in (14, 16, 18):
        bits = {f"b{index}": (n >> index) & 1 for index in range(5)}
        print(f"running N = {n}", flush=True)
        up, _ = simulate(folder, f"up_{n}", up_on=1, **bits)
        dn, _ = simulate(folder, f"dn_{n}", dn_on=1, **bits)
        vctrl = up["v(v-sweep)"] if "v(v-sweep)" in up else up["v-sweep"]
        up_nominal, up_low, up_high = compliance(vctrl, up["i(vctrl)"])
        dn_nominal, dn_low, dn_high = compliance(vctrl, -dn["i(vctrl)"])
        figures[f"up_ua_n{n}"] = up_nominal * 1e6
        figures[f"dn_ua_n{n}"] = dn_nominal * 1e6
        figures[f"gain_error_pct_n{n}"] = ((up_nominal + dn_nominal) / 2 / (IPFD * n / 16) - 1) * 100
        figures[f"mismatch_pct_n{n}"] = (up_nominal - dn_nominal) / ((up_nominal + dn_nominal) / 2) * 100
        figures[f"compliance_low_v_n{n}"] = max(up_low, dn_low)
        figures[f"compliance_high_v_n{n}"] = min(up_high, dn_high)
        worst_low = max(worst_low, up_low, dn_low)
        worst_high = min(worst_high, up_high, dn_high)
        for point in (0.1, 0.2, 0.35, 0.5, 0.6):
            print(f"  vctrl {point:.2f} V: up {np.interp(point, vctrl, up['i(vctrl)']) * 1e6:6.2f} uA, "
                  f"dn {-np.interp(point, vctrl, dn['i(vctrl)']) * 1e6:6.2f} uA")
    figures["compliance_low_v"] = worst_low
    figures["compliance_high_v"] = worst_high
    figures["mismatch_pct"] = max(abs(figures[f"mismatch_pct_n{n}"]) for n in (14, 16, 18))

    # check idle, hold and the restore currents at N = 16
    print("running idle, hold and force", flush=True)
    idle, edge = simulate(folder, "idle")
    held, _ = simulate(folder, "hold", up_on=1, dn_on=0, hold_on=1)
    held_dn, _ = simulate(folder, "hold_dn", dn_on=1, hold_on=1)
    force_up, _ = simulate(folder, "force_up", hold_on=1, force_up_on=1)
    force_dn, _ = simulate(folder, "force_dn", hold_on=1, force_dn_on=1)
    vctrl = idle["v(v-sweep)"] if "v(v-sweep)" in idle else idle["v-sweep"]

    def at_nominal(wave, name):
        return float(np.interp(NOMINAL_VCTRL, vctrl, wave[name]))

    figures["idle_leak_na"] = at_nominal(idle, "i(vctrl)") * 1e9
    figures["hold_leak_na"] = max(abs(at_nominal(held, "i(vctrl)")), abs(at_nominal(held_dn, "i(vctrl)"))) * 1e9
    figures["force_up_ua"] = at_nominal(force_up, "i(vc1)") * 1e6
    figures["force_dn_ua"] = -at_nominal(force_dn, "i(vc1)") * 1e6
    figures["power_idle_uw"] = -at_nominal(idle, "i(vdd)") * vdd * 1e6

    # take the input charge of one up and dn edge
    time = edge["time"]
    window = (time > 0.15e-9) & (time < 0.8e-9)
    figures["cin_up_ff"] = -np.trapezoid(edge["i(vup)"][window], time[window]) / vdd * 1e15
    figures["cin_dn_ff"] = -np.trapezoid(edge["i(vdn)"][window], time[window]) / vdd * 1e15

    return figures


if __name__ == "__main__":
    bench.run(main, __doc__, spec=".4g")
