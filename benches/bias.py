#!/usr/bin/env python3
"""Bias bench: trim currents, references, supply rejection, compliance and start-up"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyarin import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
ENABLE_AT = 2.015e-9
SETTLED = 0.01
COMPLIANCE = (0.2, 0.45)


def log(message):
    print(message, file=sys.stderr, flush=True)


def table(path):
    lines = Path(path).read_text().splitlines()
    values = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    if values.ndim != 2 or values.shape[0] < 2:
        raise spice.SimulationError(f"{path} holds no data")
    return values[:, 0], values[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    if args.corner:
        os.environ["HYARIN_CORNER"] = args.corner
    folder = spice.stage("bias", ["bias"])
    log(f"bias: running in {folder}")
    found = spice.run((HERE / "bias.sp").read_text(), folder, "bias")

    # Trim currents
    currents = [found[f"itotal{code}"] for code in range(8)]
    steps = np.diff(currents) / currents[4] * 100
    for code, current in enumerate(currents):
        print(f"itotal{code}_ua = {current * 1e6:.3f}")
    print(f"itrim_step_min_pct = {steps.min():.2f}")
    print(f"itrim_step_max_pct = {steps.max():.2f}")
    print(f"ireg_ua = {found['ireg'] * 1e6:.3f}")
    print(f"icmp_ua = {found['icmp'] * 1e6:.3f}")

    # References and their supply shift
    print(f"vlo_v = {found['vlo']:.5f}")
    print(f"vhi_v = {found['vhi']:.5f}")
    print(f"reference_centre_v = {0.5 * (found['vlo'] + found['vhi']):.5f}")
    print(f"reference_span_mv = {(found['vhi'] - found['vlo']) * 1e3:.3f}")
    shift = max(abs(found["vlo_high"] - found["vlo_low"]), abs(found["vhi_high"] - found["vhi_low"]))
    print(f"reference_supply_shift_mv = {shift * 1e3:.4f}")
    print(f"power_mw = {-found['supply'] * 0.70 * 1e3:.4f}")

    # Output current over the consumer's voltage range
    voltage, current = table(folder / "bias_comply.txt")
    inside = (voltage >= COMPLIANCE[0]) & (voltage <= COMPLIANCE[1])
    middle = np.interp(0.5 * sum(COMPLIANCE), voltage, current)
    print(f"itotal_compliance_pct = {100 * (current[inside].max() - current[inside].min()) / abs(middle):.2f}")

    # Start-up from the enable edge
    time, current = table(folder / "bias_start.txt")
    final = current[-1]
    outside = np.flatnonzero(np.abs(current - final) > SETTLED * abs(final))
    print(f"start_ns = {(time[outside[-1] + 1] - ENABLE_AT) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError) as error:
        log(f"bias: {error}")
        sys.exit(1)
