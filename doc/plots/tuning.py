#!/usr/bin/env python3
"""Tuning curves at tt"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
os.environ["HYARIN_CORNER"] = "tt"

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hyarin import oscillator  # noqa: E402

LEVELS = 5
OUTPUT = ROOT / "doc/tuning_tt.png"


def main():
    low, high = oscillator.CONTROL_RANGE
    levels = [round(value, 6) for value in np.linspace(low, high, LEVELS)]

    # Run every band at tt
    def report(band, points):
        print(f"band {band} done", flush=True)

    curves = oscillator.tuning_curves(levels, name="plot_tuning", report=report)

    # Draw one curve a band
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(curves)))
    for colour, (band, points) in zip(colours, curves.items()):
        axes.plot([p["vctrl"] for p in points], [p["frequency"] / 1e9 for p in points], color=colour,
                  linewidth=1, label=str(band) if band in (0, 15) else None)
    axes.axhspan(3.5, 4.5, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning curves, tt, bands 0 to 15")
    axes.legend(title="band", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
