#!/usr/bin/env python3
"""Filter testbench: switch on-resistance, standby leakage and drift, charge injection, impedance."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LSB = 48e-3 / 64
STANDBY = 100e-6
LOCK_WINDOW = (0.30, 0.40)
CROSSOVER_WINDOW = (5e6, 12e6)   # the bandwidth rows' window
SAMPLING_DELAY = 0.5 / 250e6     # the sample is held for half a reference period


def with_params(deck, **params):
    lines = "".join(f".param {key}={value}\n" for key, value in params.items())
    return deck.replace("\n.control\n", f"\n{lines}.control\n", 1)


def impedance(path):
    """Zero, pole and phase lead of the filter, and the margin that it leaves over the crossover window.

    The phase lead is the impedance's phase above -90 degrees. Less the sampling delay, it is the phase
    margin of a type-II loop whose crossover falls at that frequency, before the regulator's pole.
    """
    table = np.loadtxt(path)
    frequency = table[:, 0]
    lead = np.degrees(np.angle(table[:, 1] + 1j * table[:, 2])) + 90
    margin = lead - 360 * frequency * SAMPLING_DELAY
    window = np.geomspace(*CROSSOVER_WINDOW, 50)

    # Zero and pole from the peak lead, which lies at their geometric mean
    peak = np.argmax(lead)
    ratio = (1 + np.sin(np.radians(lead[peak]))) / (1 - np.sin(np.radians(lead[peak])))
    return {"zero_mhz": frequency[peak] / np.sqrt(ratio) / 1e6, "pole_mhz": frequency[peak] * np.sqrt(ratio) / 1e6,
            "lead_peak_deg": float(lead[peak]), "window_margin_deg": float(np.interp(window, frequency, margin).min())}


def main():
    folder = spice.stage("filter", ["filter"])
    deck = (HERE / "filter.sp").read_text()
    r1 = 1.5e3 * spice.corner_value("rscale")
    c1 = 72e-12 * spice.corner_value("cscale")
    vdd = spice.corner_value("vdd")
    figures = {}

    # run with vctrl fallen to vss, as standby leaves it
    print("standby with vctrl at vss", flush=True)
    found = spice.run(with_params(deck, vctrlstandby=0), folder, "low")
    sweep = np.loadtxt(folder / "ron.txt")
    level, ron = sweep[:, 0], 1e-3 / sweep[:, 1] - r1
    for point in (0.15, 0.25, 0.30, 0.35, 0.45, 0.55):
        figures[f"ron_ohm_{point:.2f}".replace(".", "p")] = float(np.interp(point, level, ron))
    window = (level >= LOCK_WINDOW[0] - 1e-6) & (level <= LOCK_WINDOW[1] + 1e-6)
    figures["ron_pct_r1_lock_window"] = float(ron[window].max() / r1 * 100)
    figures["ron_pct_r1_full_range"] = float(ron.max() / r1 * 100)
    figures["leak_na"] = abs(found["leak_current"]) * 1e9
    figures["drift_lsb"] = abs(found["c1_end"] - found["c1_start"]) / LSB
    figures["drift_expected_lsb"] = abs(found["leak_current"]) * STANDBY / c1 / LSB
    figures["inject_open_lsb"] = (found["c1_open"] - found["c1_before"]) / LSB
    figures["inject_cycle_lsb"] = (found["c1_closed"] - found["c1_before"]) / LSB
    figures["isolate_cin_ff"] = abs(found["isolate_charge"]) / vdd * 1e15
    figures.update(impedance(folder / "impedance.txt"))

    # run again with vctrl pulled to vdd, the case that standby must avoid
    print("standby with vctrl at vdd", flush=True)
    found = spice.run(with_params(deck, vctrlstandby=vdd), folder, "high")
    figures["leak_na_vctrl_high"] = abs(found["leak_current"]) * 1e9
    figures["drift_lsb_vctrl_high"] = abs(found["c1_end"] - found["c1_start"]) / LSB
    figures["ngspice_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return figures


if __name__ == "__main__":
    bench.run(main, __doc__)
