#!/usr/bin/env python3
"""Bias bench: trim currents, references, supply rejection, compliance and start-up"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyarin import bench, spice  # noqa: E402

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
    folder = spice.stage("bias", ["bias"])
    log(f"bias: running in {folder}")
    found = spice.run((HERE / "bias.sp").read_text(), folder, "bias")

    # Trim currents, plain and boosted
    figures = {}
    currents = np.array([found[f"itotal{code}"] for code in range(8)])
    boosted = np.array([found[f"itotal{code + 8}"] for code in range(8)])
    nominal = 0.5 * (currents[0] + currents[-1])
    steps = np.diff(currents) / nominal * 100
    for code, (current, boost) in enumerate(zip(currents, boosted)):
        log(f"code {code}: itotal {current * 1e6:6.2f} uA, boosted {boost * 1e6:6.2f} uA, ratio {boost / current:.3f}")
        figures[f"itotal{code}_ua"] = f"{current * 1e6:.3f}"
    for code, boost in enumerate(boosted):
        figures[f"itotal{code}_boost_ua"] = f"{boost * 1e6:.3f}"
    figures["itotal_nominal_ua"] = f"{nominal * 1e6:.3f}"
    figures["itrim_low_ratio"] = f"{currents[0] / nominal:.3f}"
    figures["itrim_high_ratio"] = f"{currents[-1] / nominal:.3f}"
    figures["itrim_step_min_pct"] = f"{steps.min():.2f}"
    figures["itrim_step_max_pct"] = f"{steps.max():.2f}"
    figures["boost_ratio_min"] = f"{(boosted / currents).min():.4f}"
    figures["boost_ratio_max"] = f"{(boosted / currents).max():.4f}"
    figures["ireg_ua"] = f"{found['ireg'] * 1e6:.3f}"
    figures["icmp_ua"] = f"{found['icmp'] * 1e6:.3f}"

    # References and their supply shift
    figures["vlo_v"] = f"{found['vlo']:.5f}"
    figures["vhi_v"] = f"{found['vhi']:.5f}"
    figures["reference_centre_v"] = f"{0.5 * (found['vlo'] + found['vhi']):.5f}"
    figures["reference_span_mv"] = f"{(found['vhi'] - found['vlo']) * 1e3:.3f}"
    shift = max(abs(found["vlo_high"] - found["vlo_low"]), abs(found["vhi_high"] - found["vhi_low"]))
    figures["reference_supply_shift_mv"] = f"{shift * 1e3:.4f}"
    figures["power_mw"] = f"{-found['supply'] * 0.70 * 1e3:.4f}"
    figures["enable_current_na"] = f"{-found['enable_current'] * 1e9:.3f}"
    figures["enable_current_off_na"] = f"{-found['enable_current_off'] * 1e9:.3f}"
    figures["supply_off_ua"] = f"{-found['supply_off'] / 16 * 1e6:.4f}"

    # Output current over the consumer's voltage range, at code 7 boosted
    voltage, current = table(folder / "bias_comply.txt")
    inside = (voltage >= COMPLIANCE[0]) & (voltage <= COMPLIANCE[1])
    middle = np.interp(0.5 * sum(COMPLIANCE), voltage, current)
    figures["itotal_compliance_pct"] = f"{100 * (current[inside].max() - current[inside].min()) / abs(middle):.2f}"

    # Start-up from the enable edge
    time, current = table(folder / "bias_start.txt")
    final = current[-1]
    outside = np.flatnonzero(np.abs(current - final) > SETTLED * abs(final))
    figures["start_ns"] = f"{(time[outside[-1] + 1] - ENABLE_AT) * 1e9:.2f}"

    return figures


if __name__ == "__main__":
    bench.run(main, __doc__, errors=(KeyError,))
