#!/usr/bin/env python3
"""Closed-loop lock bench"""

import argparse
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyarin import loopdeck, measure, spice  # noqa: E402
from hyarin.oscillator import bits  # noqa: E402

DIVIDE = 16              # 4 GHz, the sign-off point
DIVIDES = range(14, 19)
PERIOD = loopdeck.PERIOD
START = 3e-9             # first reference edge, once the ring has started
INITIAL_ERROR = 100e-12  # ring crossing after the sampling instant at the first edge
LOCK_TOLERANCE = 10e-12  # the relock row's window: error within 10 ps of its settled value
LOCK_HOLD = 100e-9
LOCK_LIMIT = 500e-9      # latest lock that the run waits for
RELEASE = 160e-12        # divider and PFD released after the first reference edge, as the logic does
RELEASE_RAMP = 20e-12
STEP = 50e-12            # reference made late by this much once lock has held
CHECK = 5 * PERIOD       # the run stops this often to look for lock and settling
SETTLE_MIN = 150e-9      # run after the step, the model comparison's window
SETTLE_MAX = 220e-9
SETTLE_THRESHOLD = 1e-12
TAIL_CYCLES = 10
TAIL_LEFT = 2e-12        # slow tail still to settle where a side of the step is read
HOLD_MAX = 180e-9        # longest lock before the step
FILTER_R1 = 1.5e3        # the slow tail's time constant without a model, scaled by the corner
FILTER_C1 = 72e-12
PRESET_TRIMS = 3         # open runs before the last, the first setting the plates and the rest the preset
PRESET_ERROR = 0.002     # largest frequency error left at the preset
MAX_STEP = 5e-12
FAST_STEP = 2.5e-12      # on the FF models, where 5 ps steps can stop the run at a divider or PFD edge
RELTOL = 1e-3
KVCO_GUESS = 20e9        # only moves the preset when the lock point comes without a Kvco
ITRIM_TABLE = spice.ROOT / "rtl/itrim_table.svh"
ITRIM_DEFAULT = 4
RUN_TIMEOUT = 2400
SETTLING_BLOCKS = ("ring", "divider")  # behavioural in the settling run of the two-run form
# Keep the FF step in the settling run. At ff_cold a settling run at 4 ps held 6.89 ps of static
# error after the step against 1.68 ps at 2.5 ps, as the whole core did (7.02 against 2.26 ps).
SETTLING_STEP = FAST_STEP
CHECK_CYCLES = 10        # reference cycles of the transistor run
CHECK_ERROR = 25e-12     # the transistor run starts with the ring this much later than its settled error
CHECK_TRIMS = 1          # with the plate run, whose trim starts from the settling run's c1
SETTLING_TRIMS = 1       # the fitted ring starts within 0.1 % of its target
SETTLING_CHECK = PERIOD  # the settling run looks for lock and settling every period, to end sooner
# Raise the operating point's iteration limit in both runs of the two-run form. At ff_cold the core with
# a behavioural ring found no operating point at the default 100 for one of two presets 57 uV apart.
TWO_RUN_OPTIONS = ".option itl1=1000"
STATISTICS = ("Transient timepoints", "Transient iterations", "Transient analysis time")


def log(message):
    print(message, file=sys.stderr, flush=True)


class BenchError(RuntimeError):
    pass


def edge_times(shift, stop):
    return list(START + shift + PERIOD * np.arange(int(stop / PERIOD) + 2))


def sample_errors(t, data, vdd):
    """Sampling instants, the phase error at each and the ring periods between them."""
    samples = measure.crossings(t, data["v(xcore.ref_s)"], vdd / 2, "fall")
    ring = measure.crossings(t, data["v(xcore.p3)"] - data["v(xcore.n3)"], 0.0, "rise")
    if ring.size < 2:
        raise BenchError("the ring does not run")
    samples = samples[(samples > ring[0]) & (samples < ring[-1])]
    if samples.size < 2:
        raise BenchError("fewer than two sampling instants inside the ring's run")
    return samples, measure.phase_errors(samples, ring), measure.cycle_counts(samples, ring)


def statistics(text, source):
    found = {key: float(value) for key, value in
             re.findall(r"^(" + "|".join(STATISTICS) + r")\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)}
    if len(found) != len(STATISTICS):
        raise spice.SimulationError(f"{source}: ngspice printed no run statistics")
    return found


def itrim_code(band, divide):
    """The itrim table's code for a band and N, and whether the table comes from measured blocks."""
    text = ITRIM_TABLE.read_text()
    entries = {(int(found[0]), int(found[1])): int(found[2]) for found in
               re.findall(r"\{\s*4'd(\d+)\s*,\s*5'd(\d+)\s*\}\s*:\s*\w+\s*=\s*3'd([0-7])\s*;", text)}
    if (band, divide) not in entries:
        raise BenchError(f"{ITRIM_TABLE} has no entry for band {band} and N = {divide}")
    return entries[band, divide], not re.search(r"measured blocks:\s*none", text)


def lock_point(band, vlock, behavioural, target, name="loop", kvco=None):
    """Band, control voltage and Kvco that give the target frequency at this corner."""
    if band is not None and vlock is not None:
        return band, vlock, kvco or KVCO_GUESS
    if "ring" in behavioural:
        values = loopdeck.BEHAVIOUR
        return values["beh_band0"], values["beh_v0"] / values["beh_greg"], values["beh_kv"] * values["beh_greg"]
    from hyarin import oscillator
    point = oscillator.lock_point(target, name=f"{name}_lock")
    return point["band"], point["vctrl"], point.get("kvco", KVCO_GUESS)


class ClosedRun:
    """A closed-loop run in an ngspice session, advanced from one checkpoint to the next."""

    def __init__(self, folder, name, text, step, stop, vdd, timeout=RUN_TIMEOUT):
        self.folder, self.name, self.step, self.stop, self.vdd = Path(folder), name, step, stop, vdd
        spice.clear(self.folder, [f"{name}.raw", f"{name}_part.raw"])
        (self.folder / f"{name}.sp").write_text(text)
        self.session = spice.Session(self.folder, name, timeout=timeout)
        self.session.send(f"source {name}.sp\n{loopdeck.saves()}")
        self.started = False
        self.statistics = None

    def advance(self, until):
        """Run on to the first time point after until."""
        if self.started:
            self.session.send(f"delete all\nstop when time > {until:.9g}\nresume")
        else:
            self.session.send(f"stop when time > {until:.9g}\ntran {self.step:.6g} {self.stop:.6g}")
            self.started = True

    def measure(self):
        self.session.send(f"set filetype=binary\nwrite {self.name}_part.raw v(xcore.ref_s) v(xcore.p3) v(xcore.n3)")
        data = spice.read_raw(self.folder / f"{self.name}_part.raw")
        return sample_errors(data["time"], data, self.vdd)

    def apply_step(self):
        self.session.send("alter vstep dc=1")

    def finish(self):
        """Write every saved vector and end the session; returns the run statistics."""
        try:
            self.session.send(f"set filetype=binary\nwrite {self.name}.raw")
            text = self.session.send("rusage totiter traniter tranpoints trantime")
        finally:
            self.session.close()
        self.statistics = statistics(text, self.folder / self.name)
        return self.statistics

    def close(self):
        self.session.close()


def target_hz(divide):
    if divide not in DIVIDES:
        raise BenchError(f"N = {divide} is outside {DIVIDES[0]} to {DIVIDES[-1]}")
    return divide * loopdeck.REFERENCE_HZ


def certified_lock(samples, errors, counts, divide=DIVIDE):
    """Lock time if the run already shows the hold, else None."""
    if samples.size <= TAIL_CYCLES:
        return None
    final = measure.static_phase_error(errors, TAIL_CYCLES)
    try:
        return measure.lock_time(samples, errors, LOCK_TOLERANCE, LOCK_HOLD, final=final, counts=counts,
                                 expected=divide)
    except ValueError:
        return None


def divider_subcircuit(text):
    found = re.search(r"^\.subckt\s+divider\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError("the netlist has no divider")
    return found


def divider_hints(folder, common):
    """Initial conditions for the divider's dynamic nodes, from an operating point with 1 GOhm aids.

    At ff_cold the divider's TSPC nodes, with the restored clock at mid-rail, reach their
    neighbours only through devices deep in subthreshold, and the core's operating point
    fails. An operating point with every such node tied to vss by 1 GOhm gives values that
    the closed deck then holds with .ic, only while it finds its own operating point.
    """
    folder = Path(folder)
    cells = (folder / "cells.spice").read_text()
    found = divider_subcircuit(cells)

    # List the divider's internal nodes
    ports = set(found.group(1).lower().split())
    nodes = []
    for line in found.group(2).splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0][0] in "Nn":
            nodes += [node.lower() for node in fields[1:4] if node.lower() not in ports and node.lower() not in nodes]

    # Find the aided operating point in a copy of the netlist
    aids = "".join(f"Raid_{node} {node} vss 1g\n" for node in nodes)
    (folder / "cells_aided.spice").write_text(cells[:found.end(2)] + aids + cells[found.end(2):])
    text = loopdeck.deck(hold=True, stop=10e-9, control=False, **common)
    text = text.replace(".include cells.spice", ".include cells_aided.spice")
    text = text.replace("\n.end\n", "\n.control\nop\nprint all > divider_op.txt\n.endc\n.end\n")
    spice.clear(folder, ["divider_op.txt"])
    spice.run(text, folder, "divider_op")
    values = dict(re.findall(r"^xcore\.xdivider\.(\S+)\s*=\s*([-+0-9.eE]+)",
                             (folder / "divider_op.txt").read_text(), re.MULTILINE))
    missing = [node for node in nodes if node not in values]
    if missing:
        raise BenchError(f"the aided operating point gives no voltage for divider nodes {missing}")
    return ".ic " + " ".join(f"v(xcore.xdivider.{node})={float(values[node]):.6g}" for node in nodes)


def drop_subcircuits(text, names):
    """The netlist without the named subcircuits."""
    for name in names:
        text, count = re.subn(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", "", text,
                              flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if count != 1:
            raise BenchError(f"the netlist holds {count} subcircuits {name}, not one")
    return text


def ring_subcircuit(text):
    found = re.search(r"^\.subckt\s+ring\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError("the netlist has no ring")
    return found


def plate_hints(cells, band, t, data, vdd, begin):
    """Initial conditions that start the band capacitors' plates at their running average.

    Each plate rests at vdd through 200 kOhm (up to 23 ns with its capacitor), but the operating
    point charges it against the kicked ring, not against the mean of its swing. Started there,
    the ring at ss_hot slows by 0.4 % over some 50 ns, after the preset's open runs have ended.
    """
    found = ring_subcircuit(cells)
    ports = found.group(1).lower().split()
    switched = {f"band{index}": bit for index, bit in enumerate(bits(band, 4))}

    # Map each plate to its ring node and each switch to its plate pair
    plates, pairs = {}, []
    for line in found.group(2).splitlines():
        fields = [field.lower() for field in line.split(";")[0].split()]
        if len(fields) >= 3 and fields[0][0] == "c":
            ends = fields[1:3]
            inside = [node for node in ends if node not in ports]
            outside = [node for node in ends if node in ports and node not in ("vdd", "vss", "vreg")]
            if len(inside) == 1 and len(outside) == 1:
                plates[inside[0]] = outside[0]
        elif len(fields) >= 5 and fields[0][0] == "n" and fields[2] in switched:
            pairs.append((fields[1], fields[3], switched[fields[2]]))
    if not plates:
        raise BenchError("the ring has no band capacitor plates")

    # Find each ring node's mean over whole cycles and its operating point
    ring = measure.crossings(t, data["v(xcore.p3)"] - data["v(xcore.n3)"], 0.0, "rise")
    ring = ring[ring > begin]
    if ring.size < 3:
        raise BenchError("the ring does not run, so its plates get no starting charge")
    inside = (t >= ring[0]) & (t <= ring[-1])
    offset = {}
    for node in set(plates.values()):
        vector = f"v(xcore.{node})"
        if vector not in data:
            raise BenchError(f"the open run saved no {vector}")
        mean = np.trapezoid(data[vector][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        offset[node] = mean - data[vector][0]

    # Give each plate vdd less its node's offset, shared across a conducting switch
    values = {plate: vdd - offset[node] for plate, node in plates.items()}
    for first, second, bit in pairs:
        if bit == 0 and first in values and second in values:
            values[first] = values[second] = (values[first] + values[second]) / 2
    return ".ic " + " ".join(f"v(xcore.xring.{plate})={value:.6g}" for plate, value in sorted(values.items()))


def divider_timing(t, data, vdd, release, divide):
    """The divider's lag behind the ring crossing that makes each div edge after release, and the ring
    cycles from release to the first edge, less N (as the divider bench gives them)."""
    ring = measure.crossings(t, data["v(xcore.p3)"] - data["v(xcore.n3)"], 0.0, "rise")
    divided = measure.crossings(t, data["v(xcore.div)"], vdd / 2, "rise")
    if not ring.size:
        raise BenchError("the ring does not run")
    divided = divided[(divided > release) & (divided > ring[0])]
    if not divided.size:
        raise BenchError("no divider edge follows a ring crossing after release")
    index = np.searchsorted(ring, divided) - 1
    return float(np.mean(divided - ring[index])), int(index[0] - np.searchsorted(ring, release)) - divide


def max_step():
    return FAST_STEP if re.search(r"^\.include\s+\S*7nm_FF\.pm", spice.header(), re.MULTILINE) else MAX_STEP


def prepare(name, band=None, vlock=None, itrim=None, behavioural=(), divide=DIVIDE, params=None, kvco=None,
            trims=PRESET_TRIMS, step=None, divider=None, error=INITIAL_ERROR, extra="", trim_with_plates=False):
    """Lock point, itrim and the preset of c1 and of the reference's phase, from short open runs.

    With a behavioural divider and the divider bench's figures (delay, release_cycles_less_n), the
    model's beh_ddiv and beh_icount are moved after the first open run so that its div edges lag
    the ring and follow the release as the transistor divider's do. With trim_with_plates the open
    run that sets the plates also trims the preset, for a preset that is already near lock.
    """
    vdd = spice.corner_value("vdd")
    target = target_hz(divide)
    params = dict(params or {})
    band, vlock, kvco = lock_point(band, vlock, behavioural, target, name, kvco)
    log(f"lock point: band {band}, vctrl {vlock:.4f} V, {kvco / 1e9:.2f} GHz/V")
    if itrim is None:
        try:
            itrim, measured = itrim_code(band, divide)
        except (OSError, BenchError) as error:
            log(f"no itrim table ({error}), code {ITRIM_DEFAULT}")
            itrim = ITRIM_DEFAULT
        else:
            log(f"itrim {itrim} from the table for band {band}, N = {divide}"
                + ("" if measured else " (placeholder table, every entry 4)"))
    folder = spice.stage(name, [block for block in spice.BLOCKS if block not in behavioural])

    # Take the behavioural blocks out of a netlist that signoff gave whole
    if behavioural and os.environ.get("SIGNOFF_NETLIST"):
        cells = folder / "cells.spice"
        cells.write_text(drop_subcircuits(cells.read_text(), behavioural))
    common = dict(behavioural=behavioural, band=band, divide=divide, itrim=itrim, step=step or max_step(),
                  params=params, extra=extra)

    # Hold the divider's dynamic nodes while the operating point is found
    if "divider" not in behavioural:
        common["extra"] = "\n".join(filter(None, [extra, divider_hints(folder, dict(common, vlock=vlock))]))
        log("divider: dynamic nodes held at an aided operating point for the start")

    # Trim the preset to the ring's loaded frequency, then find its phase there
    stop = START + 2.5 * PERIOD
    lag = first = None
    for attempt in range(trims + 1):
        spice.run(loopdeck.deck(edges=edge_times(0.0, stop), hold=True, stop=stop, release=START + RELEASE,
                                raw="open.raw", vlock=vlock, **common), folder, "open")
        data = spice.read_raw(folder / "open.raw")
        t = data["time"]
        ring = measure.crossings(t, data["v(xcore.p3)"] - data["v(xcore.n3)"], 0.0, "rise")
        ring = ring[ring > START]
        if ring.size < 3:
            raise BenchError(f"open run {attempt}: the ring does not run")
        frequency = (ring.size - 1) / (ring[-1] - ring[0])
        log(f"open run {attempt}: vctrl {vlock:.4f} V gives {frequency / 1e9:.4f} GHz")
        if attempt == 0:
            first_frequency = frequency

        # Fit the behavioural divider's lag and first edge to the divider bench
        if "divider" in behavioural:
            lag, first = divider_timing(t, data, vdd, START + RELEASE + RELEASE_RAMP / 2, divide)
            log(f"open run {attempt}: behavioural divider lags the ring by {lag * 1e12:.1f} ps, first edge "
                f"N{first:+d} ring cycles after release")
            if attempt == 0 and divider is not None:
                params["beh_ddiv"] = params.get("beh_ddiv", loopdeck.BEHAVIOUR["beh_ddiv"]) + divider["delay"] - lag
                params["beh_icount"] = (params.get("beh_icount", loopdeck.BEHAVIOUR["beh_icount"])
                                        + first - divider["release_cycles_less_n"])
                common["params"] = params

        # Start the band plates charged as in a running ring
        plates = attempt == 0 and "ring" not in behavioural
        if plates:
            hints = plate_hints((folder / "cells.spice").read_text(), band, t, data, vdd, START)
            common["extra"] = "\n".join(filter(None, [common.get("extra", ""), hints]))
            log("ring: band capacitor plates start at their running charge")
        # Stop trimming once the preset is within a tenth of its tolerance
        if attempt > 0 and not plates and abs(frequency / target - 1) <= PRESET_ERROR / 10:
            break
        if attempt < trims and (trim_with_plates or not plates):
            vlock += (target - frequency) / kvco
    if abs(frequency / target - 1) > PRESET_ERROR:
        raise BenchError(f"the preset gives {frequency / 1e9:.4f} GHz, not {target / 1e9:g} GHz")
    samples, errors, _ = sample_errors(t, data, vdd)
    shift = errors[0] - error
    log(f"open run: error {errors[0] * 1e12:.1f} ps at the first edge; reference moved by {shift * 1e12:.1f} ps")

    return dict(folder=folder, vdd=vdd, band=band, vlock=vlock, itrim=itrim, shift=shift, divide=divide,
                common=dict(common, vlock=vlock), divider_lag=lag, divider_start=first, first_frequency=first_frequency,
                frequency=frequency)


def pfd_offset(t, data, vdd, samples, errors):
    """What the PFD sees at the first divider edge less what the sampler sees there, or None."""
    divided = measure.crossings(t, data["v(xcore.div)"], vdd / 2, "rise")
    references = measure.crossings(t, data["v(xcore.ref_d)"], vdd / 2, "rise")
    if not divided.size or not references.size:
        return None
    pfd_error = -measure.phase_errors(divided[:1], references)[0]
    return pfd_error - errors[np.argmin(np.abs(samples - divided[0]))]


def closed_deck(setup, stop, reltol=RELTOL, step=None):
    shift = setup["shift"]
    return loopdeck.deck(edges=edge_times(shift, stop), stop=stop, release=START + shift + RELEASE,
                         phase_step=STEP, control=False, reltol=reltol,
                         **dict(setup["common"], step=step or setup["common"]["step"]))


def checkpoints(setup, first, every=CHECK):
    """Checkpoints from first on, each 3/4 of a period after a reference edge.

    Both reference copies are low there, so the step can be switched in without a glitch.
    """
    origin = START + setup["shift"] + 0.75 * PERIOD
    index = int(np.ceil((first - origin) / PERIOD))
    while True:
        yield origin + index * PERIOD
        index += int(round(every / PERIOD))


def tail_fit(samples, errors, time_constant):
    """The last ten instants' reading, with the slow tail still to settle after them."""
    return measure.tail_extrapolation(samples[-TAIL_CYCLES:], errors[-TAIL_CYCLES:], time_constant)


def tail_settled(samples, errors, time_constant):
    """Whether a side has settled: its last ten instants lie past the error's last turn, the drift
    there is slowing as a decaying tail's does, and the tail left after them is at most TAIL_LEFT.
    A turn or an inflection reads as little drift, so the drift alone is not enough."""
    if errors.size < 2 * TAIL_CYCLES:
        return False
    turns = np.flatnonzero(np.diff(np.sign(np.diff(errors))) != 0)
    if turns.size and turns[-1] + 1 > errors.size - TAIL_CYCLES:
        return False
    window = samples[-TAIL_CYCLES:] - samples[-1]
    curvature, slope, _ = np.polyfit(window, errors[-TAIL_CYCLES:], 2)
    if curvature * slope > 0:
        return False
    try:
        return abs(tail_fit(samples, errors, time_constant).left) <= TAIL_LEFT
    except ValueError:
        return False


def pe_large_duty(t, data, vdd, begin, end):
    """Share of the time from begin to end with pe_large high, in %."""
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no time points in the window")
    high = (data["v(pe_large)"][inside] > vdd / 2).astype(float)
    return 100 * np.trapezoid(high, t[inside]) / (t[inside][-1] - t[inside][0])


def run(band=None, vlock=None, itrim=None, corner=None, name="loop", behavioural=(), plot=None, divide=DIVIDE,
        params=None, kvco=None, step=None, divider=None, extra="", every=CHECK, trims=PRESET_TRIMS, tail=None,
        hold_max=HOLD_MAX, settle_max=SETTLE_MAX, early=True):
    """Run the closed transistor loop through lock and a 50 ps reference step.

    tail is the time constant of the loop's slowest pole, from the model, or else R1 C1. Each side
    of the step is read over its last ten instants, and its settled value adds the drift there
    times that time constant.

    Returns the printed figures, the sampling instants after the step (seconds from the
    step) with the phase error at each, the figures that could not be made, the settled
    state (c1, vctrl and signed phase error over the last ten cycles) and the state at the step.
    """
    if corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["HYARIN_CORNER"] = corner
    figures, failed = {}, {}
    if tail is None:
        tail = FILTER_R1 * spice.corner_value("rscale") * FILTER_C1 * spice.corner_value("cscale")
        log(f"closed run: no model, so the slow tail is taken at R1 C1, {tail * 1e9:.1f} ns")
    figures["tail_time_constant_ns"] = tail * 1e9
    setup = prepare(name, band, vlock, itrim, behavioural, divide, params=params, kvco=kvco, step=step,
                    divider=divider, extra=extra, trims=trims)
    figures.update(band=setup["band"], itrim=setup["itrim"], vlock_mv=setup["vlock"] * 1e3, divide=divide)

    # Run to lock, step the reference, run until the step has settled
    stop = START + setup["shift"] + LOCK_LIMIT + hold_max + settle_max + 4 * CHECK
    step = setup["common"]["step"]
    # Scale the time-out with a run longer than the bench's own
    longest = LOCK_LIMIT + HOLD_MAX + SETTLE_MAX
    closed = ClosedRun(setup["folder"], name, closed_deck(setup, stop), step, stop, setup["vdd"],
                       RUN_TIMEOUT * MAX_STEP / step * max(1.0, (hold_max + settle_max + LOCK_LIMIT) / longest))
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    step_at = first_lock = None
    try:
        for check in checkpoints(setup, START + LOCK_HOLD + TAIL_CYCLES * PERIOD, every):
            closed.advance(check)
            samples, errors, counts = closed.measure()
            if step_at is None:
                # Certify the lock against the error's present value at every stop, so that a loop
                # that drifts away after a first lock is not stepped until it holds again
                lock_at = certified_lock(samples, errors, counts, divide)
                if lock_at is not None and first_lock is None:
                    first_lock = lock_at
                if lock_at is not None and ((early and tail_settled(samples, errors, tail))
                                            or check >= first_lock + hold_max):
                    closed.apply_step()
                    step_at = check + 0.25 * PERIOD
                    log(f"closed run: lock at {(lock_at - samples[0]) * 1e9:.1f} ns held to "
                        f"{check * 1e9:.1f} ns, reference stepped at {step_at * 1e9:.1f} ns")
                elif check > samples[0] + LOCK_LIMIT + LOCK_HOLD + (0 if first_lock is None else hold_max):
                    log(f"closed run: no lock held by {check * 1e9:.1f} ns, run ends")
                    break
                elif first_lock is not None:
                    state = "tail settling" if lock_at is not None else "lock lost, waiting for it to hold again"
                    log(f"closed run: {check * 1e9:.1f} ns, locked, error {errors[-1] * 1e12:.1f} ps, {state}")
                else:
                    log(f"closed run: {check * 1e9:.1f} ns, error {errors[-1] * 1e12:.1f} ps, not held yet")
            elif check >= step_at + SETTLE_MIN:
                after = samples >= step_at
                settled = early and tail_settled(samples[after], errors[after], tail)
                log(f"closed run: {check * 1e9:.1f} ns, step {'settled' if settled else 'settling'}")
                if settled or check >= step_at + settle_max:
                    break
        run_statistics = closed.finish()
    except BaseException:
        closed.close()
        raise
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    data = spice.read_raw(setup["folder"] / f"{name}.raw")
    t = data["time"]
    samples, errors, counts = sample_errors(t, data, setup["vdd"])
    log(f"closed run: {run_statistics['Transient analysis time']:.0f} s, "
        f"{run_statistics['Transient timepoints']:.0f} points to {t[-1] * 1e9:.1f} ns")

    # Compare the PFD with the sampler at the first divider edge
    offset = pfd_offset(t, data, setup["vdd"], samples, errors)
    if offset is None:
        failed["pfd_offset_ps"] = "no divider or reference edge in the closed run"
    else:
        figures["pfd_offset_ps"] = offset * 1e12
        log(f"closed run: the PFD sees {offset * 1e12:.1f} ps more than the sampler at the first divider edge")

    # Lock before the step
    before = samples < step_at if step_at is not None else np.ones(samples.size, dtype=bool)
    lock_at = None
    try:
        settled = measure.static_phase_error(errors[before], TAIL_CYCLES)
        figures["locked_error_ps"] = settled * 1e12
        lock_at = measure.lock_time(samples[before], errors[before], LOCK_TOLERANCE, LOCK_HOLD, final=settled,
                                    counts=counts[:np.count_nonzero(before) - 1], expected=divide)
        figures["lock_ns"] = (lock_at - samples[0]) * 1e9
    except ValueError as error:
        failed["lock_ns"] = str(error)

    # Settling after the step
    times = errors_after = np.array([])
    if step_at is None:
        failed["step_settle_ns"] = failed["step_time_constant_ns"] = "no step, because no lock was held"
    else:
        after = samples >= step_at
        times, errors_after = samples[after] - step_at, errors[after]
        try:
            fit = measure.settling(times, errors_after, threshold=SETTLE_THRESHOLD)
            figures["step_settle_ns"] = fit.settle_time * 1e9
            figures["step_time_constant_ns"] = fit.time_constant * 1e9
        except ValueError as error:
            failed["step_settle_ns"] = failed["step_time_constant_ns"] = str(error)

    # Figures from the last ten reference cycles
    last = samples[-TAIL_CYCLES:]
    window = (last[0] - 0.5 * PERIOD, last[-1] + 0.5 * PERIOD)
    try:
        static = measure.static_phase_error(errors, TAIL_CYCLES)
        figures["signed_phase_error_ps"] = static * 1e12
        wrong = counts[-TAIL_CYCLES + 1:] != divide
        if np.any(wrong):
            raise ValueError(f"{np.count_nonzero(wrong)} of the last reference periods do not hold {divide} "
                             "ring periods")
    except ValueError as error:
        failed["static_phase_error_ps"] = str(error)

    # Settled error on each side of the step, from the drift at each reading
    if step_at is None:
        failed["static_phase_error_ps"] = "no step, because no lock was held"
    elif "static_phase_error_ps" not in failed:
        try:
            finals = []
            for side, keep in (("before", before), ("after", samples >= step_at)):
                fit = tail_fit(samples[keep], errors[keep], tail)
                figures[f"static_{side}_ps"] = fit.final * 1e12
                figures[f"read_{side}_ps"] = fit.read * 1e12
                figures[f"tail_{side}_left_ps"] = fit.left * 1e12
                figures[f"drift_{side}_ps_per_ns"] = fit.slope * 1e3
                figures[f"read_{side}_at_ns"] = (fit.end - samples[0]) * 1e9
                log(f"closed run: {side} the step, {fit.read * 1e12:+.2f} ps over the ten cycles to "
                    f"{figures[f'read_{side}_at_ns']:.0f} ns, drifting {fit.slope * 1e3:+.4f} ps/ns, so "
                    f"{fit.final * 1e12:+.2f} ps settled with {fit.left * 1e12:+.2f} ps of tail left")
                finals.append(fit.final)
            figures["static_phase_error_ps"] = max(abs(value) for value in finals) * 1e12
        except ValueError as error:
            failed["static_phase_error_ps"] = str(error)

    # pe_large over the hold and the last ten cycles
    try:
        if step_at is None or lock_at is None:
            raise ValueError("no hold, because no lock was held")
        figures["pe_large_hold_duty_pct"] = pe_large_duty(t, data, setup["vdd"], lock_at, step_at)
        figures["pe_large_tail_duty_pct"] = pe_large_duty(t, data, setup["vdd"], *window)
    except ValueError as error:
        failed["pe_large_hold_duty_pct"] = str(error)
    inside = (t >= window[0] - PERIOD) & (t <= window[1])
    try:
        output = data["v(clk_p)"][inside] - data["v(clk_n)"][inside]
        figures["ref_spur_dbc"] = measure.reference_spur_dbc(t[inside], output, target_hz(divide), loopdeck.REFERENCE_HZ,
                                                             TAIL_CYCLES)
    except ValueError as error:
        failed["ref_spur_dbc"] = str(error)
    try:
        figures["power_mw"] = measure.supply_power(t, setup["vdd"], data["i(vdd)"], *window) * 1e3
    except ValueError as error:
        failed["power_mw"] = str(error)
    at_step = None
    if step_at is not None:
        across = data["v(xcore.c1)"] - data["v(xcore.vctrl)"]
        at_step = {"history": errors[before], "c1_offset": mean_between(t, across, step_at - PERIOD, step_at)}
    settled = {"c1": mean_between(t, data["v(xcore.c1)"], *window),
               "vctrl": mean_between(t, data["v(xcore.vctrl)"], *window),
               "error": figures.get("signed_phase_error_ps", np.nan) * 1e-12,
               "divider_lag": setup["divider_lag"], "divider_start": setup["divider_start"],
               "params": setup["common"]["params"]}
    figures["sim_cpu_s"] = run_statistics["Transient analysis time"]
    figures["sim_points"] = run_statistics["Transient timepoints"]
    figures["sim_time_ns"] = t[-1] * 1e9
    figures["ngspice_cpu_s"] = cpu

    np.savetxt(setup["folder"] / "phase_error.csv", np.column_stack([samples, errors]), delimiter=",",
               header="sample_s,error_s", comments="")
    (setup["folder"] / "events.json").write_text(json.dumps({"raw": f"{name}.raw", "step_at": step_at,
                                                             "lock_at": lock_at}))
    if plot:
        draw(plot, t, data, samples, errors, step_at, lock_at)
    return {"figures": figures, "times": times, "errors": errors_after, "failed": failed, "settled": settled,
            "at_step": at_step}


def mean_between(t, y, begin, end):
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 2:
        return float("nan")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def two_run_form():
    """Whether the loop bench takes the two-run form here.

    The FF models need the 2.5 ps step, which puts the whole transistor run at ff_cold over the 30
    minutes of CPU that a corner may take (2,422 s in the sign-off run of commit ac9e951).
    """
    return max_step() == FAST_STEP


def made_by(figure, form):
    """The run that makes a figure in the given form (1 the whole transistor run, 2 the two-run form)."""
    if figure == "loop_form":
        return "the form that ran"
    if form == 1:
        return "whole transistor run (schematic)"
    if figure.startswith("transistor_"):
        return "transistor run (schematic, ten reference cycles from lock)"
    return "settling run (ring and divider behavioural, fitted at this corner; the other blocks schematic)"


def check_figures(samples, errors, counts, divide, settled_error):
    """Count and correction figures of a run started in lock with a known extra phase error.

    The correction is the move of a straight line fitted to the errors over the run. Its sign is
    right (1) when it opposes the start's departure from the settled error, and wrong (-1) otherwise.
    """
    samples, errors, counts = np.asarray(samples, float), np.asarray(errors, float), np.asarray(counts)
    if samples.size < CHECK_CYCLES + 1 or counts.size != samples.size - 1:
        raise BenchError(f"the transistor run gave {samples.size} sampling instants, not {CHECK_CYCLES + 1}")
    if not np.all(np.isfinite(errors)) or not np.all(np.diff(samples) > 0):
        raise BenchError("the transistor run's phase errors are not a time series")
    samples, errors, counts = samples[:CHECK_CYCLES + 1], errors[:CHECK_CYCLES + 1], counts[:CHECK_CYCLES]
    departure = errors[0] - settled_error
    slope, _ = np.polyfit(samples - samples[0], errors, 1)
    move = slope * (samples[-1] - samples[0])
    return {"transistor_count_errors": int(np.count_nonzero(counts != divide)),
            "transistor_correction_sign": 1 if move * departure < 0 else -1,
            "transistor_error_start_ps": errors[0] * 1e12,
            "transistor_error_end_ps": errors[-1] * 1e12,
            "transistor_error_move_ps": move * 1e12}


def transistor_check(band, vlock, itrim, settled_error, name="loop_transistors", divide=DIVIDE, kvco=None):
    """Ten reference cycles of the whole core on transistors, started in lock with CHECK_ERROR more error."""
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    setup = prepare(name, band, vlock, itrim, divide=divide, kvco=kvco, trims=CHECK_TRIMS,
                    error=settled_error + CHECK_ERROR, extra=TWO_RUN_OPTIONS, trim_with_plates=True)
    prepared = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Run ten cycles from the settled phase
    shift = setup["shift"]
    stop = START + shift + (CHECK_CYCLES + 0.5) * PERIOD
    text = loopdeck.deck(edges=edge_times(shift, stop), stop=stop, release=START + shift + RELEASE,
                         raw=f"{name}.raw", **setup["common"])
    spice.clear(setup["folder"], [f"{name}.raw"])
    spice.run(text, setup["folder"], name, timeout=RUN_TIMEOUT)
    run_statistics = statistics((setup["folder"] / f"{name}.log").read_text(), setup["folder"] / name)
    data = spice.read_raw(setup["folder"] / f"{name}.raw")
    t = data["time"]
    samples, errors, counts = sample_errors(t, data, setup["vdd"])
    figures = check_figures(samples, errors, counts, divide, settled_error)
    vctrl = data["v(xcore.vctrl)"]
    figures.update({
        "transistor_settled_error_ps": settled_error * 1e12,
        "transistor_preset_frequency_error_pct": (setup["first_frequency"] / target_hz(divide) - 1) * 100,
        "transistor_vlock_mv": setup["vlock"] * 1e3,
        "transistor_vctrl_move_mv": (mean_between(t, vctrl, samples[-2], samples[-1]) - setup["vlock"]) * 1e3,
        "transistor_sim_cpu_s": run_statistics["Transient analysis time"],
        "transistor_sim_points": run_statistics["Transient timepoints"],
        "transistor_sim_time_ns": t[-1] * 1e9,
        "transistor_prepare_cpu_s": prepared - began,
        "transistor_ngspice_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began,
    })
    log(f"transistor run: {figures['transistor_count_errors']} of {CHECK_CYCLES} reference periods off N = "
        f"{divide}; error {figures['transistor_error_start_ps']:.1f} ps to {figures['transistor_error_end_ps']:.1f} ps "
        f"against {settled_error * 1e12:.1f} ps settled, vctrl moved {figures['transistor_vctrl_move_mv']:+.2f} mV")
    return figures


def two_runs(point, divider, itrim=None, name="loop", divide=DIVIDE, tail=None):
    """The settling run with a behavioural ring and divider, then ten cycles on transistors.

    point is the ring bench's lock point at this corner, and divider the divider bench's figures
    (delay, release_cycles_less_n); both fit the behavioural blocks. Returns run()'s result with
    the transistor run's figures added.
    """
    params = loopdeck.fitted_behaviour(point, target_hz(divide), divider["delay"])
    log("settling run: behavioural " + ", ".join(SETTLING_BLOCKS) + "; " +
        ", ".join(f"{key} {value:.4g}" for key, value in params.items()))
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = run(point["band"], point["vctrl"], itrim, name=f"{name}_settling", behavioural=SETTLING_BLOCKS,
                 divide=divide, params=params, kvco=point.get("kvco"), step=SETTLING_STEP,
                 divider=divider, extra=TWO_RUN_OPTIONS, every=SETTLING_CHECK, trims=SETTLING_TRIMS, tail=tail)
    result["figures"]["settling_ngspice_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    settled = result["settled"]
    result["figures"]["settling_divider_lag_ps"] = settled["divider_lag"] * 1e12
    result["figures"]["settling_divider_start_less_n"] = settled["divider_start"]
    if not np.isfinite(settled["error"]) or not np.isfinite(settled["c1"]):
        result["failed"]["transistor_count_errors"] = "the settling run did not settle"
        return result
    result["figures"].update(transistor_check(point["band"], settled["c1"], result["figures"]["itrim"],
                                              settled["error"], f"{name}_transistors", divide, point.get("kvco")))
    return result


def two_run_bench(name, itrim=None, divide=DIVIDE):
    """The two-run form from this corner's ring and divider benches."""
    from hyarin import characterise, oscillator

    point = oscillator.lock_point(target_hz(divide), name=f"{name}_lock")
    log(f"ring bench: band {point['band']}, vctrl {point['vctrl']:.4f} V, vreg {point['vreg']:.4f} V")
    folder = spice.stage(f"{name}_divider")
    divider = characterise.divider(folder, (folder / "cells.spice").read_text(), point["band"], point["vctrl"],
                                   target_hz(divide), divide)
    return two_runs(point, divider, itrim, name, divide)


def convergence(name="convergence", behavioural=()):
    """Settled phase error at the bench's tolerances and at half reltol and half the step."""
    setup = prepare(name, behavioural=behavioural)
    stop = START + setup["shift"] + LOCK_LIMIT + LOCK_HOLD + 4 * CHECK
    step = setup["common"]["step"]
    runs = {"normal": ClosedRun(setup["folder"], f"{name}_normal", closed_deck(setup, stop), step, stop,
                                setup["vdd"], 2 * RUN_TIMEOUT),
            "tight": ClosedRun(setup["folder"], f"{name}_tight", closed_deck(setup, stop, RELTOL / 2, step / 2),
                               step / 2, stop, setup["vdd"], 2 * RUN_TIMEOUT)}
    figures = {}
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            for check in checkpoints(setup, START + LOCK_HOLD + TAIL_CYCLES * PERIOD):
                list(pool.map(lambda closed: closed.advance(check), runs.values()))
                measured = dict(zip(runs, pool.map(lambda closed: closed.measure(), runs.values())))
                locks = {key: certified_lock(*value) for key, value in measured.items()}
                log(f"convergence: {check * 1e9:.1f} ns, "
                    + ", ".join(f"{key} {'held' if lock is not None else 'not held'}" for key, lock in locks.items()))
                if all(lock is not None for lock in locks.values()):
                    break
                if check > START + LOCK_LIMIT + LOCK_HOLD:
                    raise BenchError(f"no lock held by {check * 1e9:.1f} ns in both runs")
            done = dict(zip(runs, pool.map(lambda closed: closed.finish(), runs.values())))
    finally:
        for closed in runs.values():
            closed.close()

    # Compare the same ten sampling instants
    settled = {}
    for key, (samples, errors, _) in measured.items():
        settled[key] = measure.static_phase_error(errors, TAIL_CYCLES)
        figures[f"settled_error_{key}_ps"] = settled[key] * 1e12
        figures[f"sim_cpu_{key}_s"] = done[key]["Transient analysis time"]
        figures[f"sim_points_{key}"] = done[key]["Transient timepoints"]
    figures["sim_time_ns"] = check * 1e9
    figures["settled_error_move_ps"] = abs(settled["tight"] - settled["normal"]) * 1e12
    return figures


def draw(path, t, data, samples, errors, step_at, lock_at):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    top.plot(samples * 1e9, errors * 1e12, ".-", markersize=3, linewidth=0.8)
    if lock_at is not None:
        top.axvline(lock_at * 1e9, color="green", linewidth=0.8, label="locked")
    if step_at is not None:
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


def redraw(folder, path):
    """Draw the lock transient of an earlier run from its folder."""
    folder = Path(folder)
    events = json.loads((folder / "events.json").read_text())
    data = spice.read_raw(folder / events["raw"])
    samples, errors, _ = sample_errors(data["time"], data, spice.corner_value("vdd"))
    draw(path, data["time"], data, samples, errors, events["step_at"], events["lock_at"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--behavioural", default="", help="blocks to run as behavioural models, comma-separated")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vlock", type=float)
    parser.add_argument("--itrim", type=int)
    parser.add_argument("--plot", help="write the lock transient PNG here")
    parser.add_argument("--name", default="loop")
    parser.add_argument("--divide", type=int, default=DIVIDE, help=f"N, {DIVIDES[0]} to {DIVIDES[-1]}")
    parser.add_argument("--redraw", help="draw --plot from the run folder given here, without simulating")
    parser.add_argument("--hold", type=float, help="hold lock this many ns before the step, whether or not the tail "
                                                   "has settled, and run as long after it (a check of the reading)")
    parser.add_argument("--convergence", action="store_true",
                        help="compare the settled phase error with a run at half reltol and half the step")
    parser.add_argument("--two-run", action="store_true",
                        help="run the two-run form: a settling run with the ring and divider behavioural, "
                             "then ten cycles on transistors")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["HYARIN_CORNER"] = args.corner

    # Draw an earlier run
    if args.redraw:
        if not args.plot:
            raise BenchError("--redraw needs --plot")
        redraw(args.redraw, args.plot)
        return

    # Compare tolerances
    behavioural = list(spice.BLOCKS) if args.behavioural == "all" else \
        [block for block in args.behavioural.split(",") if block]
    if args.convergence:
        figures = convergence(args.name if args.name != "loop" else "convergence", behavioural)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        sys.exit(0 if figures["settled_error_move_ps"] < 0.5 else 1)

    # Run the bench and print every figure that it made
    if args.two_run:
        result, form = two_run_bench(args.name, args.itrim, args.divide), 2
    else:
        lengths = {} if args.hold is None else {"hold_max": args.hold * 1e-9, "settle_max": args.hold * 1e-9,
                                                 "early": False}
        result = run(args.band, args.vlock, args.itrim, name=args.name, behavioural=behavioural, plot=args.plot,
                     divide=args.divide, **lengths)
        form = 1
    print(f"loop_form = {form}")
    for key, value in result["figures"].items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
        log(f"{key}: {made_by(key, form)}")
    for key, reason in result["failed"].items():
        log(f"{key} not made: {reason}")
    sys.exit(1 if result["failed"] else 0)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BenchError, ValueError, OSError) as error:
        log(f"loop bench failed: {error}")
        sys.exit(1)
