#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import math
import os
import re
import resource
import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyarin import characterise, model, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl/itrim_table.svh"
STANDBY_NS = 100e3
STEP = 50e-12

# Wakes after 100 us of standby at evenly spread ring phases, by N, and the wakes after a long
# standby, with c1 LSB_WAKE either way of the stored code's level at LSB_WAKE_PHASES phases (N = 16).
# The logic forces c1 only where a majority places it beyond the next code's level, so c1 is put
# half an LSB beyond it.
WAKE_PHASES = {14: 8, 16: 16, 18: 8}
LSB_WAKE = 1.5
LSB_WAKE_PHASES = 4


def log(message):
    print(message, file=sys.stderr, flush=True)


def read_table(path=TABLE):
    """itrim by (band, N) from the generated include."""
    text = Path(path).read_text()
    entries = {(int(band), int(divide)): int(code) for band, divide, code in
               re.findall(r"\{4'd(\d+),\s*5'd(\d+)\}:\s*itrim_lookup\s*=\s*3'd(\d+);", text)}
    if len(entries) != model.BANDS * len(model.DIVIDES):
        raise ValueError(f"{path} holds {len(entries)} itrim entries, not {model.BANDS * len(model.DIVIDES)}")
    return entries


class Figures:
    """Figures printed as they come, and the parts that failed."""

    def __init__(self):
        self.failed = []

    def put(self, name, value, spec=".3f"):
        print(f"{name} = {value:{spec}}", flush=True)

    def part(self, name, action):
        try:
            return action()
        except Exception as error:
            self.failed.append(name)
            log(f"{name} failed: {error}")
            traceback.print_exc(file=sys.stderr)
            return None


def loop_dynamics(blocks, table, figures):
    """Bandwidth, phase margin and gain ratio over every band and N that can be chosen here."""
    rows, missing = [], []
    for divide in model.DIVIDES:
        bands = blocks.choosable(divide)
        if not bands:
            missing.append(divide)
            log(f"  N {divide}: no band can be chosen at {blocks.corner}")
        for band in bands:
            code = table[band, divide]
            found = model.dynamics(blocks, band, divide, code)
            ratio = model.gain_ratio(blocks, band, divide)
            rows.append((band, divide, code, found, ratio))
            log(f"  band {band:2d} N {divide} itrim {code}: {found['bandwidth'] / 1e6:6.2f} MHz, "
                f"margin {found['phase_margin']:5.1f} deg (at {found['worst_error'] / 1e-12:+.0f} ps"
                f"{', boosted' if found['worst_boost'] else ''}), Kvco {found['kvco'] / 1e9:.1f} GHz/V, "
                f"gain ratio {ratio:.3f}")
    widths = [row[3]["bandwidth"] for row in rows]
    margins = [row[3]["phase_margin"] for row in rows]
    ratios = [row[4] for row in rows]
    figures.put("bandwidth_min_mhz", min(widths) / 1e6)
    figures.put("bandwidth_max_mhz", max(widths) / 1e6)
    figures.put("phase_margin_deg", min(margins), ".2f")
    figures.put("gain_ratio_min", min(ratios), ".4f")
    figures.put("gain_ratio_max", max(ratios), ".4f")
    figures.put("cases", len(rows), "d")
    if missing:
        raise ValueError(f"no band can be chosen for N = {', '.join(map(str, missing))} at {blocks.corner}")
    return rows


def noise_sources(found):
    """The noise module's sources as (kind, frequency, psd) for the model."""
    # Sampling folds the edge's whole timing noise into 0 to fref/2, where it is white
    refbuf = found["refbuf"]
    folded = np.full(len(refbuf["frequency"]), 2 * refbuf["rms"] ** 2 / model.REFERENCE_HZ)
    return {
        "ring": ("phase", found["ring"]["frequency"], found["ring"]["psd"]),
        "regulator": ("vreg", found["regulator"]["frequency"], found["regulator"]["psd"]),
        "sampler": ("current", found["sampler"]["frequency"], found["sampler"]["psd"]),
        "pump": ("current", found["pump"]["frequency"], found["pump"]["psd"]),
        "refbuf": ("time", refbuf["frequency"], folded),
    }


def searched_band(blocks, divide):
    """The band that band search keeps for N: the one whose lock point is nearest mid-range."""
    middle = 0.5 * sum(blocks.control_range)
    target = divide * blocks.reference_hz
    bands = blocks.choosable(divide)
    if not bands:
        raise ValueError(f"no band can be chosen for N = {divide} at {blocks.corner}")
    return min(bands, key=lambda band: abs(blocks.lock_voltage(band, target) - middle))


def jitter(blocks, table, folder, figures):
    """Integrated jitter at 4 GHz from the noise sources at the band that band search keeps."""
    from hyarin import noise

    divide = model.MEASURED_DIVIDE
    band = searched_band(blocks, divide)
    vctrl = blocks.lock_voltage(band, divide * blocks.reference_hz)
    log(f"  noise sources at band {band}, vctrl {vctrl:.4f} V, itrim {table[band, divide]}")
    found = noise.sources(folder / "noise", band, vctrl, divide)
    total, shares, _ = model.jitter(blocks, band, divide, table[band, divide], noise_sources(found),
                                    spice.corner_value("temp"))
    for name, value in sorted(shares.items()):
        figures.put(f"jitter_{name}_ps", value * 1e12, ".4f")
    figures.put("jitter_ps", total * 1e12, ".4f")
    return found


def wake_plans(divide):
    """The wakes of one logic session at N, in the order they run."""
    count = WAKE_PHASES.get(divide, 0)
    plans = [{"phase": index / count} for index in range(count)]
    if divide == model.MEASURED_DIVIDE:
        plans += [{"phase": index / LSB_WAKE_PHASES, "c1_lsb": sign * LSB_WAKE}
                  for sign in (1, -1) for index in range(LSB_WAKE_PHASES)]
    return plans


def wake_name(wake):
    text = f"N {wake['ndiv']} phase {wake['phase']:.4f}"
    if wake.get("c1_lsb") is not None:
        text += f", c1 {wake['c1_lsb']:+.2f} LSB from the code"
    return text


def logic_runs(path, folder):
    """One session of the RTL around the model at each N: its cold start, then its wakes.

    Returns each N's result and the CPU seconds of the sessions, which run in child processes.
    """
    from hyarin import cosim

    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = cosim.build(folder / "logic")
    found = {}
    for divide in model.DIVIDES:
        plans = wake_plans(divide)
        scenario = "relock" if plans else "cold_start"
        log(f"  logic session at N = {divide}: cold start" + (f", then {len(plans)} wakes" if plans else ""))
        found[divide] = cosim.run(path, scenario, folder / f"logic_{divide}", seed=1, ndiv=divide,
                                  standby_ns=STANDBY_NS, wakes=plans or None, runner=runner)
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ended.ru_utime - began.ru_utime) + (ended.ru_stime - began.ru_stime)
    return found, cpu


def cold_start(sessions, figures):
    worst = None
    for divide, found in sorted(sessions.items()):
        value = found.get("cold_start_ns")
        log(f"  cold start at N = {divide}: {value} ns, cal_done {found.get('cal_done')}, "
            f"cal_fail {found.get('cal_fail')}, lock {found.get('lock')}")
        if value is None or not math.isfinite(float(value)) or found.get("cal_fail"):
            raise RuntimeError(f"cold start at N = {divide} did not settle: {found}")
        worst = max(worst or 0.0, float(value))
    figures.put("cold_start_ns", worst, ".1f")


RELOCK_FIGURES = (("relock_ns", "relock_best_ns", "relock_worst_wake", ".1f"),
                  ("relock_pin_ns", "relock_pin_best_ns", "relock_pin_worst_wake", ".1f"),
                  ("relock_pin_error_ps", "relock_pin_error_best_ps", "relock_pin_error_worst_wake", ".2f"))
WAKE_COLUMNS = ("ndiv", "phase", "c1_lsb", "c1_from_code_lsb", "release_ns", "relock_ns", "relock_pin_ns",
                "relock_pin_error_ps", "error_at_release_ps", "pe_large_ns", "boost_ns", "force_cycles",
                "force_first", "c1_error_mv", "band_search")


def relock(blocks, sessions, folder, figures):
    """The worst and best relock, lock pin and error at the pin over every wake of every session."""
    from hyarin import cosim

    if not blocks.follower_measured:
        raise RuntimeError("the blocks carry no follower, so the standby path's hold of vctrl is not measured")
    wakes, failed = [], []
    for divide, found in sorted(sessions.items()):
        if found.get("scenario") != "relock":
            continue
        wakes += [dict(wake, ndiv=divide) for wake in found.get("wakes", [])]
        if found.get("failed"):
            failed.append(f"N = {divide}: {found['failed']}")
        if len(found.get("wakes", [])) != len(wake_plans(divide)):
            failed.append(f"N = {divide}: {len(found.get('wakes', []))} of {len(wake_plans(divide))} wakes ran")

    # Log every wake and write them all to the run folder
    def text(value, spec=".1f"):
        return "none" if value is None else f"{value:{spec}}"

    rows = [",".join(WAKE_COLUMNS)]
    for index, wake in enumerate(wakes):
        rows.append(",".join("" if wake.get(key) is None else f"{wake[key]:g}" for key in WAKE_COLUMNS))
        log(f"  wake {index:2d}, {wake_name(wake)}, c1 {wake['c1_from_code_lsb']:+.2f} LSB: released at "
            f"{text(wake['release_ns'])} ns with {text(wake['error_at_release_ps'])} ps, settled at "
            f"{text(wake['relock_ns'])} ns, pin at {text(wake['relock_pin_ns'])} ns with "
            f"{text(wake['relock_pin_error_ps'], '.2f')} ps, pe_large until {text(wake['pe_large_ns'])} ns "
            f"after the release, {wake['force_cycles']} force cycles")
    (folder / "wakes.csv").write_text("\n".join(rows) + "\n")
    figures.put("relock_wakes", len(wakes), "d")

    # Print the worst and the best of each figure
    for key, best, worst_wake, spec in RELOCK_FIGURES:
        found = cosim.spread(wakes, key)
        figures.put(key, found["worst"], spec)
        figures.put(best, found["best"], spec)
        figures.put(worst_wake, found["worst_index"], "d")
        log(f"  {key}: worst {found['worst']:{spec}} ({wake_name(wakes[found['worst_index']])}), best "
            f"{found['best']:{spec}} ({wake_name(wakes[found['best_index']])}), over {found['count']} wakes")
    searched = [index for index, wake in enumerate(wakes) if wake["band_search"]]
    if searched:
        failed.append(f"band search ran after wakes {searched}")
    if failed:
        raise RuntimeError("; ".join(failed))


def compare_loop(blocks, band, vlock, code, figures, ring_point=None, divider=None):
    """The loop bench's closed loop after a 50 ps step, against the model started from its state at the step.

    On the FF models the loop runs in the two-run form, whose settling run gives the step.
    """
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    time_constant, angular = model.slow_pole(blocks, band, model.MEASURED_DIVIDE, code)
    tail = time_constant
    log(f"  the model's slowest closed-loop pole: time constant {time_constant * 1e9:.1f} ns, "
        f"{angular / (2 * math.pi) / 1e6:.2f} MHz")
    if loop.two_run_form():
        log("loop: two-run form, a settling run with the ring and divider behavioural and ten cycles on transistors")
        result = loop.two_runs(ring_point, divider, itrim=code, tail=tail)
        form = 2
    else:
        result = loop.run(band=band, vlock=vlock, itrim=code, tail=tail)
        form = 1
    figures.put("loop_form", form, "d")
    log(f"  loop_form: {loop.made_by('loop_form', form)}")
    for name, value in result["figures"].items():
        if isinstance(value, (int, float)):
            figures.put(name, value, ".4g")
            log(f"  {name}: {loop.made_by(name, form)}")
    if result.get("at_step") is None:
        raise RuntimeError("the loop run held no lock, so no step was made")
    state = result["at_step"]
    model_times, model_errors = model.step_from_state(blocks, band, model.MEASURED_DIVIDE, code, state["history"],
                                                      state["c1_offset"], step=STEP)
    log(f"  the model starts from the run's state at the step: error {state['history'][-1] * 1e12:.2f} ps, "
        f"c1 {state['c1_offset'] * 1e3:+.3f} mV from vctrl")
    error = model.model_error_pct(model_times, model_errors, result["times"], result["errors"], STEP)
    figures.put("model_error_pct", error, ".2f")
    log(f"  model_error_pct: the model against the {loop.made_by('step_settle_ns', form)}, from its state at the step")
    np.savetxt(spice.run_dir("model") / "model_step.csv", np.column_stack([model_times, model_errors]), delimiter=",",
               header="time_after_step_s,error_s", comments="")
    if result.get("failed"):
        raise RuntimeError("the loop run left figures out: " +
                           "; ".join(f"{name}: {why}" for name, why in result["failed"].items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold (ignored under signoff)")
    parser.add_argument("--loop", action="store_true", help="compare with the loop bench's transistor deck")
    parser.add_argument("--save", help="also write the measured blocks to this JSON file")
    parser.add_argument("--name", default="model")
    arguments = parser.parse_args()
    if arguments.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["HYARIN_CORNER"] = arguments.corner
    figures = Figures()
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Measure the blocks at this corner
    if arguments.loop:
        from hyarin import oscillator
        point = figures.part("lock point", lambda: oscillator.lock_point(model.MEASURED_DIVIDE * model.REFERENCE_HZ))
        if point is None:
            sys.exit(1)
        ring_point = point
        data = figures.part("blocks", lambda: characterise.characterise(arguments.name, band=point["band"],
                                                                        vlock=point["vctrl"]))
    else:
        data = figures.part("blocks", lambda: characterise.characterise(arguments.name))
    blocks = figures.part("parameters", lambda: model.Blocks(data)) if data else None
    if blocks is None:
        log("the blocks could not be measured, so no model figure can be computed")
        sys.exit(1)
    folder = spice.run_dir(arguments.name)
    path = folder / f"blocks_{blocks.corner}.json"
    blocks.save(path)
    if arguments.save:
        blocks.save(arguments.save)
    figures.put("characterise_cpu_s", sum(data["cpu_s"].values()), ".1f")
    table = figures.part("itrim table", read_table)

    # Loop comparison only
    if arguments.loop:
        point = data["lock_point"]
        if table is not None:
            figures.part("loop comparison", lambda: compare_loop(blocks, point["band"], point["vctrl"],
                                                                 table[point["band"], model.MEASURED_DIVIDE], figures,
                                                                 ring_point, data["divider"]))
    else:
        if table is not None:
            figures.part("dynamics", lambda: loop_dynamics(blocks, table, figures))
            figures.part("jitter", lambda: jitter(blocks, table, folder, figures))
        found = figures.part("logic sessions", lambda: logic_runs(path, folder))
        if found is not None:
            sessions, cpu = found
            figures.put("cosim_cpu_s", cpu, ".1f")
            figures.part("cold start", lambda: cold_start(sessions, figures))
            figures.part("relock", lambda: relock(blocks, sessions, folder, figures))

    figures.put("ngspice_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began, ".1f")
    if figures.failed:
        log(f"failed parts: {', '.join(figures.failed)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
