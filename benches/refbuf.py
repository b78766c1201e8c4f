#!/usr/bin/env python3
"""Reference buffer delays, pulse width and power."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
FIGURES = ["ref_clk_ps", "ref_s_fall_ps", "ref_s_rise_ps", "ref_sb_ps", "ref_d_ps",
           "ref_d_after_ref_s_ps", "pulse_ps", "pulse_width_ps", "power_uw"]


def standby_deck():
    """The deck with en low, measuring only the supply current."""
    text = re.sub(r"en_level=\S+", "en_level=0", DECK.read_text())
    kept = [line for line in text.splitlines() if not line.startswith(".meas") or "i_buf" in line or "power_uw" in line]
    return "\n".join(kept) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when signoff gives no header")
    args = parser.parse_args()
    if args.corner:
        os.environ["HYARIN_CORNER"] = args.corner
    folder = spice.stage("refbuf", ["refbuf", "sampler"])

    # run enabled, then disabled
    try:
        print("running with en high", flush=True)
        enabled = spice.run(DECK.read_text(), folder, "enabled")
        print("running with en low", flush=True)
        disabled = spice.run(standby_deck(), folder, "disabled")
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    missing = [name for name in FIGURES if name not in enabled]
    if missing or "power_uw" not in disabled:
        print(f"missing measures: {missing}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {enabled[name]:.2f}")
    print(f"standby_power_uw = {disabled['power_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
