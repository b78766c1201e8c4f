#!/usr/bin/env python3
"""Sampling path offset over threshold mismatch, three sigma as phase."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from hyarin import spice  # noqa: E402
import sampler  # noqa: E402

BLOCKS = ["refbuf", "sampler", "pfd", "pump", "handover"]
SEEDS = range(1, 21)
WORKERS = 2
ITOTAL = 15e-6
REFERENCE_PERIOD = 4e-9

# Every run is one reference cycle at a constant phase error from the operating point, because
# a cycle costs about 6 s of CPU and a sweep would carry the handover's 40 ns memory of earlier
# errors into the zero. The zero is found by the secant method.
SINGLE = {"step_ps": 0.0, "cycles": 1}
SLOPE_GUESS = 0.015
NOMINAL_TOLERANCE_PS = 0.3
SEED_TOLERANCE_PS = 3.0
TRIES = 12
SEARCH_STEP_PS = 20.0
MAX_STEP_PS = 3
RETRY_STEP_PS = 1.5
FIRST_SAMPLE = 0.448e-9
WINDOW_AFTER = 1.5e-9

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# nets of the testbench, by the port names that the blocks use
NETS = {"vdd", "vss", "en", "ref", "ref_clk", "ref_s", "ref_sb", "ref_d", "pulse", "in_p", "in_n",
        "iss", "hold", "vctrl", "div", "up", "dn", "rst", "ipfd", "n0", "n1", "n2", "n3", "n4",
        "force_up", "force_dn", "c1", "itotal", "pe_large", "irest", "coarse"}

DECK = """* sampling path offset
.include header.spice
.include {cells}
.param slip={slip} start={start}p
.param fring={{4g*(1+slip)}} amp=0.225 sharp=1.165
.param phase={{6.283185307*(1-fring*(0.448n+start))}}

* ring stand-in, as in the sampler testbench
Bp ringp vss v=0.225+amp*tanh(sharp*sin(6.283185307*fring*time+phase))/tanh(sharp)
Bn ringn vss v=0.225-amp*tanh(sharp*sin(6.283185307*fring*time+phase))/tanh(sharp)
Rp ringp in_p 200
Rn ringn in_n 200

* reference and a divider output retimed from the same ring crossing
Vref refsrc vss pulse(0 {{vdd}} 0.4n 30p 30p 1.97n 4n)
Rref refsrc ref 200
Vdiv div vss pwl({div})

* supplies, controls and the loop current
Vdd vdd vss {{vdd}}
Vss vss 0 0
Ven en vss {{vdd}}
Vhold hold vss 0
Vrst rst vss pwl(0 {{vdd}} 0.2n {{vdd}} 0.22n 0)
Vforce_up force_up vss 0
Vforce_dn force_dn vss 0
Vcoarse coarse vss 0
Vn0 n0 vss 0
Vn1 n1 vss 0
Vn2 n2 vss 0
Vn3 n3 vss 0
Vn4 n4 vss {{vdd}}
Iitotal vdd itotal {itotal}
* restore path idle: both force switches stay open, and irest is left to the pump's own diode
Vctrl vctrl vss 0.35
Vc1 c1 vss 0.35

{instances}
Cclk ref_clk vss 2f
Cpe pe_large vss 1f
Cw_iss iss vss {{cwire}}
Cw_ipfd ipfd vss {{cwire}}
Cw_up up vss {{cwire}}
Cw_dn dn vss {{cwire}}
Cw_ref_d ref_d vss {{cwire}}
Cw_div div vss {{cwire}}

.options method=trap
.tran 1p {stop}n 0 {max_step}p
.control
run
let charge = integ(i(vctrl))
let diff = v(in_p) - v(in_n)
set filetype=ascii
write {raw} charge diff v(ref_s) v(ref_d)
rusage all
.endc
.end
"""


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


def with_mismatch(cells, seed, sigma_fin, blocks=BLOCKS, devices=None):
    """The cell netlist with a delvtrand on every transistor of the given blocks.

    Each block draws from its own generator, seeded by the seed and the block's place in BLOCKS,
    so a device gets the same shift whichever blocks are mismatched and in whatever order the
    netlist lists them (signoff writes them in the bench's cell order). Given devices (instance
    names, any case), only those of the given blocks are shifted, each by its usual draw.
    """
    chosen = None if devices is None else {name.lower() for name in devices}
    shifted = set()
    lines, block, rng = [], None, None
    for line in cells.splitlines():
        words = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            block = words[1].lower()
            if block in BLOCKS:
                rng = np.random.default_rng([seed, BLOCKS.index(block)])
        elif lowered.startswith(".ends"):
            block = None
        elif words and words[0][0] in "NnMm" and block in BLOCKS:
            device, _, comment = line.partition(";")
            nfin = number(re.search(r"\bnfin=(\S+)", device, re.IGNORECASE).group(1))
            length = number(re.search(r"\bl=(\S+)", device, re.IGNORECASE).group(1))
            shift = rng.normal(0.0, sigma_fin / np.sqrt(nfin * length / 20e-9))
            if block in blocks and (chosen is None or words[0].lower() in chosen):
                line = f"{device.rstrip()} delvtrand={shift:.6g}" + (f" ;{comment}" if comment else "")
                shifted.add(words[0].lower())
        lines.append(line)
    if chosen is not None and chosen - shifted:
        raise ValueError(f"no such transistor in {' '.join(blocks)}: {' '.join(sorted(chosen - shifted))}")
    return "\n".join(lines) + "\n"


def instances(cells, blocks=BLOCKS):
    """One instance line a block, its ports wired to the testbench nets of the same name."""
    ports = {}
    for line in cells.splitlines():
        words = line.split()
        if line.lower().startswith(".subckt"):
            ports[words[1].lower()] = words[2:]
    lines = []
    for block in blocks:
        if block not in ports:
            raise spice.SimulationError(f"no subcircuit {block} in the netlist")
        unknown = [port for port in ports[block] if port.lower() not in NETS]
        if unknown:
            raise spice.SimulationError(f"{block} has ports the testbench does not drive: {' '.join(unknown)}")
        lines.append(f"X{block} {' '.join(ports[block])} {block}")
    return "\n".join(lines)


def divider_edges(start_ps, step_ps, cycles, delay_ps):
    """PWL points of div: a rising edge delay_ps after each ring crossing that the sampler takes."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        crossing = FIRST_SAMPLE + start_ps * 1e-12 + cycle * REFERENCE_PERIOD / (1 + step_ps * 1e-12 / REFERENCE_PERIOD)
        edge = crossing + delay_ps * 1e-12
        points += [(edge, 0.0), (edge + 20e-12, 1.0), (edge + 2e-9, 1.0), (edge + 2.02e-9, 0.0)]
    return " ".join(f"{t:.6g} {'{vdd}' if level else 0}" for t, level in points)


def sweep_deck(cells_name, raw_name, centre_ps, delay_ps, sweep, block_text, max_step_ps=MAX_STEP_PS):
    """The deck for one sweep whose cycles step through centre_ps."""
    step, cycles = sweep["step_ps"], sweep["cycles"]
    start = centre_ps + step * (cycles - 1) / 2
    stop = FIRST_SAMPLE + (cycles - 1) * REFERENCE_PERIOD + WINDOW_AFTER + 0.1e-9
    return DECK.format(cells=cells_name, slip=f"{step * 1e-12 / REFERENCE_PERIOD:.6g}", start=f"{start:.3f}",
                       div=divider_edges(start, step, cycles, delay_ps), itotal=ITOTAL, instances=block_text,
                       stop=f"{stop * 1e9:.3f}", raw=raw_name, max_step=max_step_ps)


def cycle_charges(raw, vdd):
    """Phase error (ps) and charge into vctrl (fC) of every complete reference cycle, the first included."""
    time = raw["time"]
    samples = sampler.crossings(time, raw["v(ref_s)"], vdd / 2, rising=False)
    ring = sampler.crossings(time, raw["diff"], 0.0, rising=True)
    errors, charges = [], []
    for sample in samples:
        if sample + WINDOW_AFTER > time[-1] + 1e-13:
            break
        nearest = ring[np.argmin(abs(ring - sample))]
        window = np.interp([sample - 0.25 * REFERENCE_PERIOD, sample + WINDOW_AFTER],
                           time, raw["i(charge)"])
        errors.append((nearest - sample) * 1e12)
        charges.append((window[1] - window[0]) * 1e15)
    return np.array(errors), np.array(charges)


def cpu_seconds(folder, name):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", (folder / f"{name}.log").read_text())
    if not match:
        raise spice.SimulationError(f"{name}: ngspice printed no analysis time")
    return float(match.group(1))


def simulate(folder, name, cells, centre_ps, delay_ps, settings, block_text):
    """Phase errors and charges of one run, the delay from the fall of ref_s to the rise of ref_d, and CPU time."""
    (folder / f"{name}.spice").write_text(cells)

    # run again with a finer step if the tanh stand-in stalls the step control
    try:
        spice.run(sweep_deck(f"{name}.spice", f"{name}.raw", centre_ps, delay_ps, settings, block_text), folder, name)
    except spice.SimulationError as error:
        log = folder / f"{name}.log"
        text = log.read_text() if log.exists() else str(error)
        if "timestep too small" not in text.lower():
            raise
        print(f"{name}: timestep too small, running again at {RETRY_STEP_PS} ps", flush=True)
        spice.run(sweep_deck(f"{name}.spice", f"{name}.raw", centre_ps, delay_ps, settings, block_text,
                             RETRY_STEP_PS), folder, name)
    raw = spice.read_raw(folder / f"{name}.raw")
    vdd = spice.corner_value("vdd")
    errors, charges = cycle_charges(raw, vdd)
    if errors.size != settings["cycles"]:
        raise spice.SimulationError(f"{name}: {errors.size} cycles measured, {settings['cycles']} expected")
    falls = sampler.crossings(raw["time"], raw["v(ref_s)"], vdd / 2, rising=False)
    rises = sampler.crossings(raw["time"], raw["v(ref_d)"], vdd / 2, rising=True)
    delays = [rises[rises > fall][0] - fall for fall in falls if np.any(rises > fall)]
    if not delays:
        raise spice.SimulationError(f"{name}: ref_d never rises after ref_s falls")
    return errors, charges, float(np.median(delays)) * 1e12, cpu_seconds(folder, name)


def next_error(points, slope):
    """Phase error (ps) where the charge should be zero, from the (error, charge) points so far.

    Points of both signs bracket the zero, and the closest of each sign are interpolated.
    Otherwise the two latest points give the slope once they are apart and rise, else the given
    slope is used, and the step from the latest point is limited to SEARCH_STEP_PS. Returns the
    estimate and the slope used.
    """
    below = [point for point in points if point[1] < 0]
    above = [point for point in points if point[1] > 0]
    if below and above:
        low = max(below, key=lambda point: point[1])
        high = min(above, key=lambda point: point[1])
        if high[0] > low[0]:
            slope = (high[1] - low[1]) / (high[0] - low[0])
            return low[0] - low[1] / slope, slope
    if len(points) >= 2:
        (first, first_charge), (second, second_charge) = points[-2:]
        if abs(second - first) > 0.05 and (second_charge - first_charge) / (second - first) > 0:
            slope = (second_charge - first_charge) / (second - first)
    if not slope > 0:
        raise ValueError("the slope must be positive")
    error, charge = points[-1]
    step = float(np.clip(-charge / slope, -SEARCH_STEP_PS, SEARCH_STEP_PS))
    return error + step, slope


class Zero(NamedTuple):
    """The zero-charge phase error (ps), local slope (fC/ps), ref_d delay (ps) and CPU time (s) of
    one netlist, and the stand-in start (ps) for a run at that error."""
    error: float
    slope: float
    delay: float
    cpu: float
    start: float


def find_zero(folder, name, cells, start_ps, delay_ps, slope, tolerance_ps, block_text):
    """Search the zero of one netlist from a stand-in start (ps) and a slope (fC/ps)."""
    points, cpu = [], 0.0
    for attempt in range(TRIES):
        errors, charges, delay, used = simulate(folder, name, cells, start_ps, delay_ps, SINGLE, block_text)
        cpu += used
        points.append((errors[0], charges[0]))
        zero, slope = next_error(points, slope)
        start_ps += zero - errors[0]
        if abs(zero - errors[0]) <= tolerance_ps:
            return Zero(zero, slope, delay, cpu, start_ps)
    tried = ", ".join(f"{error:+.1f} ps {charge:+.4f} fC" for error, charge in points)
    raise spice.SimulationError(f"{name}: zero not within {tolerance_ps} ps of a run after {TRIES} runs ({tried})")


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold (ignored under signoff)")
    parser.add_argument("--nominal", action="store_true",
                        help="stop after the zero and ref_d delay without mismatch")
    parser.add_argument("--mismatch", nargs="+", default=BLOCKS, choices=BLOCKS,
                        help="blocks whose transistors get a threshold shift (all five unless given)")
    parser.add_argument("--devices", nargs="+",
                        help="only these transistors of the mismatched blocks get their shift, for a share")
    parser.add_argument("--workers", type=int, default=WORKERS, help="seeds run side by side")
    args = parser.parse_args(argv)
    if args.nominal and (args.devices or sorted(args.mismatch) != sorted(BLOCKS)):
        parser.error("--nominal runs without mismatch and takes no --mismatch or --devices")
    return args


def report(nominal, cpu, started):
    print(f"nominal_offset_ps = {nominal.error:.3f}")
    print(f"slope_fc_per_ps = {nominal.slope:.5f}")
    print(f"ref_d_after_ref_s_ps = {nominal.delay:.2f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


def main():
    args = arguments()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["HYARIN_CORNER"] = args.corner
    started = time.monotonic()
    partial = sorted(args.mismatch) != sorted(BLOCKS)
    suffix = ("_" + "_".join(args.mismatch) if partial else "") + ("_" + "_".join(args.devices) if args.devices else "")
    folder = spice.stage("sampler_zero" if args.nominal else "sampler_offset" + suffix, BLOCKS)
    cells = (folder / "cells.spice").read_text()
    block_text = instances(cells)
    sigma_fin = spice.corner_value("sigma_vt_fin")

    # refuse a device name that no mismatched block holds before any run
    try:
        with_mismatch(cells, SEEDS[0], sigma_fin, args.mismatch, args.devices)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    if args.nominal:
        print(f"itotal {ITOTAL * 1e6:.0f} uA, no mismatch", flush=True)
    else:
        devices = f", devices {' '.join(args.devices)}" if args.devices else ""
        print(f"sigma_vt_fin {sigma_fin * 1e3:.1f} mV, itotal {ITOTAL * 1e6:.0f} uA, "
              f"mismatch in {' '.join(args.mismatch)}{devices}", flush=True)

    # find the zero of the nominal path, then again with div retimed by the ref_d delay there
    try:
        print("running nominal", flush=True)
        first = find_zero(folder, "nominal", cells, 0.0, 50.0, SLOPE_GUESS, NOMINAL_TOLERANCE_PS, block_text)
        print(f"nominal zero {first.error:+.2f} ps, slope {first.slope:.4f} fC/ps, ref_d {first.delay:.1f} ps "
              f"after ref_s", flush=True)
        nominal = find_zero(folder, "nominal", cells, first.start, first.delay, first.slope, NOMINAL_TOLERANCE_PS,
                            block_text)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    cpu = first.cpu + nominal.cpu
    print(f"nominal zero {nominal.error:+.3f} ps with div retimed {first.delay:.1f} ps", flush=True)

    # report the nominal figures alone
    if args.nominal:
        report(nominal, cpu, started)
        return 0

    # repeat with each seed's mismatch, starting where the nominal path has its zero
    def one(seed):
        netlist = with_mismatch(cells, seed, sigma_fin, args.mismatch, args.devices)
        found = find_zero(folder, f"seed{seed}", netlist, nominal.start, nominal.delay, nominal.slope,
                          SEED_TOLERANCE_PS, block_text)
        print(f"seed {seed}: zero {found.error:+.2f} ps, offset {found.error - nominal.error:+.2f} ps", flush=True)
        return found

    try:
        with ThreadPoolExecutor(args.workers) as pool:
            done = list(pool.map(one, SEEDS))
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    offsets = np.array([found.error for found in done]) - nominal.error
    cpu += sum(found.cpu for found in done)

    print(f"offset_ps = {three_sigma(offsets):.3f}")
    print(f"offset_mean_ps = {np.mean(offsets):.3f}")
    report(nominal, cpu, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
