#!/usr/bin/env python3
"""Reference buffer delays, pulse width and power."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
FIGURES = ["ref_clk_ps", "ref_s_fall_ps", "ref_s_rise_ps", "ref_sb_ps", "ref_d_ps",
           "ref_d_after_ref_s_ps", "pulse_ps", "pulse_width_ps", "power_uw"]


def standby_deck():
    """The deck with en low, measuring only the supply current."""
    text = re.sub(r"en_level=\S+", "en_level=0", DECK.read_text())
    kept = [line for line in text.splitlines() if not line.startswith(".meas") or "i_buf" in line or "power_uw" in line]
    return "\n".join(kept) + "\n"


def main():
    folder = spice.stage("refbuf", ["refbuf", "sampler"])

    # run enabled, then disabled
    print("running with en high", flush=True)
    enabled = spice.run(DECK.read_text(), folder, "enabled")
    print("running with en low", flush=True)
    disabled = spice.run(standby_deck(), folder, "disabled")
    missing = [name for name in FIGURES if name not in enabled]
    if missing or "power_uw" not in disabled:
        raise spice.SimulationError(f"missing measures: {missing}")

    figures = {name: f"{enabled[name]:.2f}" for name in FIGURES}
    figures["standby_power_uw"] = f"{disabled['power_uw']:.3f}"
    return figures


if __name__ == "__main__":
    bench.run(main, __doc__)
