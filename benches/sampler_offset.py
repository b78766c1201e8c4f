#!/usr/bin/env python3
"""Sampler offset over threshold mismatch, three sigma as phase."""

import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from hyarin import spice  # noqa: E402
import sampler  # noqa: E402

DECK = HERE / "sampler.sp"
SEEDS = range(1, 21)
ISS = 44e-6

# refbuf devices that set the timing of ref_s against ref_sb
REFBUF_DEVICES = {"ng_n", "ng_p", "ns_n", "ns_p", "nsb_n", "nsb_p"}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    """A SPICE number such as 20n or 1.6u."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def three_sigma(values):
    """Three times the sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite values")
    return 3.0 * values.std(ddof=1)


def with_mismatch(cells, seed, sigma_fin):
    """The cell netlist with a delvtrand on each transistor of the sampler and the ref_s drivers."""
    rng = np.random.default_rng(seed)
    lines, block = [], None
    for line in cells.splitlines():
        words = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            block = words[1].lower()
        elif lowered.startswith(".ends"):
            block = None
        elif words and words[0][0] in "NnMm" and (
                block == "sampler" or (block == "refbuf" and words[0].lower() in REFBUF_DEVICES)):
            device, _, comment = line.partition(";")
            nfin = number(re.search(r"\bnfin=(\S+)", device, re.IGNORECASE).group(1))
            length = number(re.search(r"\bl=(\S+)", device, re.IGNORECASE).group(1))
            shift = rng.normal(0.0, sigma_fin / np.sqrt(nfin * length / 20e-9))
            line = f"{device.rstrip()} delvtrand={shift:.6g}" + (f" ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def crossing(folder, cells, name, start, deck):
    """Phase error (ps) at which the charge per cycle is zero, from a short sweep about start."""
    (folder / "cells.spice").write_text(cells)
    spice.run(deck, folder, name)
    errors, charges = sampler.charge_curve(spice.read_raw(folder / "sampler.raw"), spice.corner_value("vdd"))
    slope, intercept = np.polyfit(errors * 1e12, charges * 1e15, 1)
    if slope <= 0:
        raise spice.SimulationError(f"{name}: charge does not rise with phase error")
    zero = -intercept / slope
    if not errors.min() * 1e12 < zero < errors.max() * 1e12:
        raise spice.SimulationError(f"{name}: zero charge at {zero:.1f} ps is outside the sweep")
    return zero


def sweep_deck(start):
    """The charge deck set for nine cycles stepping the phase error down by 4 ps from start."""
    text = DECK.read_text()
    for key, value in {"iss_bench": ISS, "vctrl_bench": 0.35, "slip": 1e-3,
                       "start": f"{start:.2f}p", "cycles": 10}.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text, count=1)
        if count != 1:
            raise SystemExit(f"no parameter {key} in {DECK}")
    return text


def main():
    folder = spice.stage("sampler_offset", ["refbuf", "sampler"])
    cells = (folder / "cells.spice").read_text()
    sigma_fin = spice.corner_value("sigma_vt_fin")
    print(f"sigma_vt_fin {sigma_fin * 1e3:.1f} mV", flush=True)

    # find the zero of the nominal curve
    try:
        print("running nominal", flush=True)
        coarse = crossing(folder, cells, "nominal", 30.0, sweep_deck(30.0))
        nominal = crossing(folder, cells, "nominal", coarse + 18.0, sweep_deck(coarse + 18.0))
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"nominal zero at {nominal:.2f} ps", flush=True)

    # repeat with each seed's mismatch
    offsets = []
    for seed in SEEDS:
        try:
            zero = crossing(folder, with_mismatch(cells, seed, sigma_fin), f"seed{seed}",
                            nominal + 18.0, sweep_deck(nominal + 18.0))
        except spice.SimulationError as error:
            print(error, file=sys.stderr)
            return 1
        offsets.append(zero - nominal)
        print(f"seed {seed}: offset {offsets[-1]:+.2f} ps", flush=True)

    print(f"offset_ps = {three_sigma(offsets):.3f}")
    print(f"offset_mean_ps = {np.mean(offsets):.3f}")
    print(f"nominal_offset_ps = {nominal:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
