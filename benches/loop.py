#!/usr/bin/env python3
"""Closed-loop lock bench"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyarin import loopdeck, measure, spice  # noqa: E402

TARGET_HZ = 4e9
DIVIDE = 16
PERIOD = loopdeck.PERIOD
START = 3e-9            # first reference edge, once the ring has started
INITIAL_ERROR = 100e-12  # ring crossing after the sampling instant at the first edge
LOCK_TOLERANCE = 10e-12  # the relock row's window: error within 10 ps of its settled value
LOCK_HOLD = 100e-9
RELEASE = 160e-12        # divider and PFD released after the first reference edge, as the logic does
STEP = 50e-12            # reference made late by this much once lock has held
STEP_AT = 300e-9         # after the first edge; lock must hold 100 ns before it
SETTLE_TIME = 180e-9     # run after the step
TAIL_CYCLES = 10
PRESET_TRIMS = 2         # open runs that move the preset onto the loaded ring's frequency
PRESET_ERROR = 0.002     # largest frequency error left at the preset


def log(message):
    print(message, file=sys.stderr, flush=True)


def edge_times(shift, step_at=None, stop=None):
    edges = START + shift + PERIOD * np.arange(int((stop or 1e-6) / PERIOD) + 2)
    if step_at is not None:
        edges = np.where(edges >= step_at, edges + STEP, edges)
    return list(edges)


def waveforms(folder, name):
    data = spice.read_raw(folder / f"{name}.raw")
    return data["time"], data


def sample_errors(t, data, vdd):
    samples = measure.crossings(t, data["v(xcore.ref_s)"], vdd / 2, "fall")
    ring = measure.crossings(t, data["v(xcore.p3)"] - data["v(xcore.n3)"], 0.0, "rise")
    samples = samples[(samples > ring[0]) & (samples < ring[-1])]
    return samples, measure.phase_errors(samples, ring)


def usage(folder, name):
    text = (folder / f"{name}.log").read_text()
    found = {key: float(value) for key, value in
             re.findall(r"^(Transient timepoints|Transient iterations|Transient analysis time)\s*=\s*([0-9.eE+-]+)",
                        text, re.MULTILINE)}
    if len(found) != 3:
        raise spice.SimulationError(f"{folder / name}.log has no run statistics")
    return found


def lock_point(args, behavioural):
    """Band and control voltage that give TARGET_HZ at this corner."""
    if "ring" in behavioural:
        values = loopdeck.BEHAVIOUR
        return values["beh_band0"], values["beh_v0"] / values["beh_greg"], values["beh_kv"] * values["beh_greg"]
    if args.band is not None and args.vlock is not None:
        return args.band, args.vlock, args.kvco
    from hyarin import oscillator
    point = oscillator.lock_point(TARGET_HZ)
    return point["band"], point["vctrl"], point["kvco"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--behavioural", default="", help="blocks to run as behavioural models, comma-separated")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vlock", type=float)
    parser.add_argument("--kvco", type=float, default=12e9)
    parser.add_argument("--plot", help="write the lock transient PNG here")
    parser.add_argument("--name", default="loop")
    args = parser.parse_args()
    if args.corner:
        os.environ["HYARIN_CORNER"] = args.corner
    behavioural = [name for name in args.behavioural.split(",") if name]
    if args.behavioural == "all":
        behavioural = list(spice.BLOCKS)
    vdd = spice.corner_value("vdd")

    # Find the lock point
    band, vlock, kvco = lock_point(args, behavioural)
    log(f"lock point: band {band}, vctrl {vlock:.4f} V, {kvco / 1e9:.2f} GHz/V")
    folder = spice.stage(args.name, [name for name in spice.BLOCKS if name not in behavioural])
    common = dict(behavioural=behavioural, band=band, divide=DIVIDE, vlock=vlock, step=5e-12)

    # Trim the preset to the ring's loaded frequency, then find its phase there
    stop = START + 2.5 * PERIOD
    for attempt in range(PRESET_TRIMS + 1):
        common["vlock"] = vlock
        spice.run(loopdeck.deck(edges=edge_times(0.0, stop=stop), hold=True, stop=stop, release=START + RELEASE,
                                raw="open.raw", **common), folder, "open")
        t, data = waveforms(folder, "open")
        ring = measure.crossings(t, data["v(xcore.p3)"] - data["v(xcore.n3)"], 0.0, "rise")
        ring = ring[ring > START]
        frequency = (ring.size - 1) / (ring[-1] - ring[0])
        log(f"open run {attempt}: vctrl {vlock:.4f} V gives {frequency / 1e9:.4f} GHz")
        if attempt < PRESET_TRIMS:
            vlock += (TARGET_HZ - frequency) / kvco
    if abs(frequency / TARGET_HZ - 1) > PRESET_ERROR:
        raise spice.SimulationError(f"the preset gives {frequency / 1e9:.4f} GHz, not {TARGET_HZ / 1e9:g} GHz")
    samples, errors = sample_errors(t, data, vdd)
    shift = errors[0] - INITIAL_ERROR
    log(f"open run: error {errors[0] * 1e12:.1f} ps at the first edge; reference moved by {shift * 1e12:.1f} ps")

    # Offset between the PFD's zero and the sampler's
    divided = measure.crossings(t, data["v(xcore.div)"], vdd / 2, "rise")
    references = measure.crossings(t, data["v(xcore.ref_d)"], vdd / 2, "rise")
    if not divided.size or not references.size:
        raise spice.SimulationError("open run: no divider or reference edge")
    pfd_error = -measure.phase_errors(divided[:1], references)[0]
    offset = pfd_error - errors[np.argmin(np.abs(samples - divided[0]))]
    log(f"open run: the PFD sees {offset * 1e12:.1f} ps more than the sampler")

    # Run the closed loop through lock, the step and its settling
    stop = START + STEP_AT + SETTLE_TIME
    step_at = START + shift + STEP_AT
    log(f"closed run: {stop * 1e9:.0f} ns, step at {step_at * 1e9:.1f} ns")
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(loopdeck.deck(edges=edge_times(shift, step_at, stop), stop=stop, release=START + shift + RELEASE,
                            raw="loop.raw",
                            **common),
              folder, "loop", timeout=4 * 3600)
    statistics = usage(folder, "loop")
    t, data = waveforms(folder, "loop")
    samples, errors = sample_errors(t, data, vdd)
    log(f"closed run: {statistics['Transient analysis time']:.0f} s, "
        f"{statistics['Transient timepoints']:.0f} points, first error {errors[0] * 1e12:.1f} ps")

    # Lock before the step
    before = samples < step_at
    if np.count_nonzero(before) < TAIL_CYCLES:
        raise SystemExit("too few reference cycles before the step")
    settled = measure.static_phase_error(errors[before], TAIL_CYCLES)
    lock_at = measure.lock_time(samples[before], errors[before], LOCK_TOLERANCE, LOCK_HOLD, final=settled)
    lock_ns = (lock_at - samples[0]) * 1e9

    # Settling after the step
    after = samples >= step_at
    fit = measure.settling(samples[after] - step_at, errors[after])
    tail = samples[-TAIL_CYCLES:]
    window = (tail[0] - 0.5 * PERIOD, tail[-1] + 0.5 * PERIOD)

    # Figures from the last ten reference cycles
    static = measure.static_phase_error(errors, TAIL_CYCLES)
    inside = (t >= window[0] - PERIOD) & (t <= window[1])
    output = data["v(clk_p)"][inside] - data["v(clk_n)"][inside]
    spur = measure.reference_spur_dbc(t[inside], output, TARGET_HZ, loopdeck.REFERENCE_HZ, TAIL_CYCLES)
    power = measure.supply_power(t, vdd, data["i(vdd)"], window[0], window[1])

    np.savetxt(folder / "phase_error.csv", np.column_stack([samples, errors]), delimiter=",",
               header="sample_s,error_s", comments="")
    print(f"lock_ns = {lock_ns:.2f}")
    print(f"pfd_offset_ps = {offset * 1e12:.2f}")
    print(f"static_phase_error_ps = {abs(static) * 1e12:.3f}")
    print(f"signed_phase_error_ps = {static * 1e12:.3f}")
    print(f"locked_error_ps = {settled * 1e12:.3f}")
    print(f"step_settle_ns = {fit.settle_time * 1e9:.2f}")
    print(f"step_time_constant_ns = {fit.time_constant * 1e9:.2f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"sim_cpu_s = {statistics['Transient analysis time']:.1f}")
    print(f"sim_points = {statistics['Transient timepoints']:.0f}")
    print(f"sim_time_ns = {stop * 1e9:.1f}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began:.1f}")

    if args.plot:
        plot(args.plot, t, data, samples, errors, step_at, lock_at)


def plot(path, t, data, samples, errors, step_at, lock_at):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    top.plot(samples * 1e9, errors * 1e12, ".-", markersize=3, linewidth=0.8)
    top.axvline(lock_at * 1e9, color="green", linewidth=0.8, label="locked")
    top.axvline(step_at * 1e9, color="red", linewidth=0.8, label="50 ps step")
    top.set_ylabel("phase error at sampler (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    every = max(1, len(t) // 20000)
    bottom.plot(t[::every] * 1e9, data["v(xcore.vctrl)"][::every] * 1e3, linewidth=0.6, label="vctrl")
    bottom.plot(t[::every] * 1e9, data["v(xcore.c1)"][::every] * 1e3, linewidth=0.8, label="c1")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    log(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
