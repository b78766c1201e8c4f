"""Ring oscillator tuning with its regulator and bias"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hyarin import measure, spice

BLOCKS = ["ring", "regulator", "bias"]
BANDS = 16
CONTROL_RANGE = (0.20, 0.50)
INPUT_LOAD = 0.35e-15
SAMPLER_LOAD = 6.4e-15
REACH = 0.10
ITRIM = 4
SOURCE_RESISTANCE = 10.0
LOGIC_RESISTANCE = 200.0
START = 3e-9
SETTLE = 2e-9
WINDOW = 3e-9
STEP = 2e-12
MINIMUM_CYCLES = 3
LOCK_PROBES = 6
SLOW_WINDOW = 10e-9
SLOW_STEP = 5e-12
BOTTOM_WINDOW = 500e-9
BOTTOM_STEP = 100e-12
BOTTOM_EDGES = MINIMUM_CYCLES + 2

# ngspice reports a WHEN measure that never triggers as an error, which is the answer when the ring
# does not start
UNMET_EDGES = re.compile(r"^Error: measure\s+ring_edges\s+when\(WHEN\) : out of interval\s*$|"
                         r"^\s*\.meas tran ring_edges .* failed!\s*$", re.IGNORECASE | re.MULTILINE)


class OscillatorError(RuntimeError):
    pass


def control_middle():
    return 0.5 * (CONTROL_RANGE[0] + CONTROL_RANGE[1])


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def schedule(levels, window=WINDOW):
    """Start and end of each control level's measuring window, and the stop time."""
    windows = []
    begin = START
    for _ in levels:
        windows.append((begin + SETTLE, begin + SETTLE + window))
        begin += SETTLE + window
    return windows, begin


def dummy_loads():
    """The core's dummy capacitors on the ring nodes, as circuits/hyarin.sp places them."""
    lines = []
    for line in (spice.ROOT / "circuits/hyarin.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("cdummy_") and fields[2].lower() == "vss":
            lines.append(" ".join([fields[0], fields[1], "0", *fields[3:]]))
    if not lines:
        raise OscillatorError("circuits/hyarin.sp places no dummy load on the ring")
    return lines


def core_loads(sampler, vdd):
    """Ring node loads as in the core: sampler, divider and output buffer inputs, dummies and wires."""
    if sampler:
        lines = ["* sampler on p3 and n3, held with ref_s high and its pump stopped",
                 f"vref_s ref_s_drive 0 {vdd}",
                 f"rref_s ref_s_drive ref_s {LOGIC_RESISTANCE}",
                 "vref_sb ref_sb 0 0",
                 "vpulse pulse 0 0",
                 f"vhold hold 0 {vdd}",
                 "iiss iss 0 40u",
                 "xsampler vdd 0 p3 n3 ref_s ref_sb pulse iss hold vctrl sampler",
                 "cw_iss iss 0 {cwire}",
                 "cw_ref_s ref_s 0 {cwire}"]
    else:
        lines = ["* sampler's load on p3 and n3"]
        lines += [f"csampler_{node} {node} 0 {{{SAMPLER_LOAD:.6g}*cscale}}" for node in ("p3", "n3")]
    lines += ["", "* divider on p3 and n3, output buffer on p2 and n2"]
    lines += [f"cinput_{node} {node} 0 {INPUT_LOAD:.6g}" for node in ("p3", "n3", "p2", "n2")]
    lines += ["", "* dummies"] + dummy_loads()
    lines += ["", "* ring node wires"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in ("p1", "n1", "p2", "n2", "p3", "n3")]
    return lines


def deck(band, levels, vdd, raw, extra="", window=WINDOW, step=STEP, sampler=None, stop_after=None):
    """Ring, regulator and bias at one band with the core's ring loads, vctrl stepped through levels.

    With stop_after the run ends at that rising crossing of p3/n3 after the first window opens.
    """
    if not 0 <= band < BANDS:
        raise OscillatorError(f"band {band} is outside 0 to {BANDS - 1}")
    if not levels:
        raise OscillatorError("no control levels")
    windows, stop = schedule(levels, window)

    # Hold each level through its settling time and its window
    points = [f"0 {levels[0]:.6g}"]
    begin = START
    for index, level in enumerate(levels):
        if index:
            points.append(f"{begin:.6g} {levels[index - 1]:.6g} {begin + 20e-12:.6g} {level:.6g}")
        begin += SETTLE + window

    lines = [f"* ring at band {band}",
             ".include header.spice",
             ".include cells.spice",
             "",
             "* supply, control and codes",
             "vdd vdd 0 {vdd}",
             f"vctrl_src vctrl_drive 0 pwl({' '.join(points)})",
             f"rctrl vctrl_drive vctrl {SOURCE_RESISTANCE}",
             "ven en_drive 0 {vdd}",
             f"ren en_drive en {LOGIC_RESISTANCE}"]
    for name, value in [*(("band%d" % index, bit) for index, bit in enumerate(bits(band, 4))),
                        *(("t%d" % index, bit) for index, bit in enumerate(bits(ITRIM, 3)))]:
        lines.append(f"v{name} {name}_drive 0 {vdd if value else 0}")
        lines.append(f"r{name} {name}_drive {name} {LOGIC_RESISTANCE}")
    lines += ["",
              "* blocks",
              "xbias vdd 0 en t0 t1 t2 0 0 0 vdd itotal ireg icmp irest vlo vhi bias",
              "xregulator vdd 0 vctrl vreg en ireg regulator",
              "vring vreg vreg_ring 0",
              "xring vdd vreg_ring 0 band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 ring",
              "",
              "* consumer loads",
              "nitotal itotal itotal 0 0 nmos_lvt nfin=2 l=20n",
              "nicmp icmp icmp 0 0 nmos_lvt nfin=2 l=20n",
              "nirest irest irest 0 0 nmos_lvt nfin=4 l=80n"]
    if sampler is None:
        sampler = sampler_available()
    lines += ["", *core_loads(sampler, vdd)]
    lines += ["", "* wire load"]
    for node in ("vctrl", "vreg", "itotal", "ireg", "icmp", "vlo", "vhi"):
        lines.append(f"cw_{node} {node} 0 {{cwire}}")
    if extra:
        lines += ["", extra]

    # End the run at a given crossing
    options = "method=trap rshunt=1e10"
    if stop_after:
        lines += ["", "* end the run once the ring has made its cycles",
                  f".meas tran ring_edges when v(p3)=v(n3) rise={stop_after} td={windows[0][0]:.6g}"]
        options += " autostop"

    # Kick the ring from p1 low so that both halves start in antiphase. The sampler's open
    # switches leave its hold and dummy capacitors floating at dc, so every node gets 10 GOhm.
    lines += ["",
              ".ic v(p1)=0",
              f".options {options}",
              f".tran {step:.6g} {stop:.6g}",
              ".control",
              "run",
              "set filetype=ascii",
              f"write {raw} v(p3) v(n3) v(vreg) v(vctrl) i(vring) i(vdd)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def vector(data, *names):
    for name in names:
        if name in data:
            return data[name]
    raise OscillatorError(f"none of {', '.join(names)} in the raw file")


def mean_between(t, y, begin, end):
    """Time average of y from begin to end, with the ends interpolated."""
    inside = (t > begin) & (t < end)
    times = np.concatenate([[begin], t[inside], [end]])
    values = np.concatenate([[np.interp(begin, t, y)], y[inside], [np.interp(end, t, y)]])
    return float(np.trapezoid(values, times) / (end - begin))


def analyse(data, levels, window=WINDOW):
    """Frequency, vreg, ring current and crossing slope in each level's window.

    A level with too few cycles in its window gives None.
    """
    t = vector(data, "time")
    differential = vector(data, "v(p3)") - vector(data, "v(n3)")
    vreg = vector(data, "v(vreg)")
    ring_current = vector(data, "i(vring)", "vring#branch")
    windows, _ = schedule(levels, window)
    edges = measure.crossings(t, differential, 0.0, "rise")
    results = []
    for level, (begin, end) in zip(levels, windows):
        inside = edges[(edges >= begin) & (edges <= end)]
        if inside.size < MINIMUM_CYCLES + 1:
            results.append(None)
            continue
        period = (inside[-1] - inside[0]) / (inside.size - 1)

        # Slope of the differential signal at each crossing
        index = np.searchsorted(t, inside) - 1
        slopes = (differential[index + 1] - differential[index]) / (t[index + 1] - t[index])
        results.append({
            "vctrl": float(level),
            "frequency": float(1.0 / period),
            "vreg": mean_between(t, vreg, inside[0], inside[-1]),
            "ring_current": mean_between(t, ring_current, inside[0], inside[-1]),
            "slope": float(np.mean(slopes)),
            "cycles": int(inside.size - 1),
        })
    return results


def run_band(folder, band, levels, name=None, extra="", strict=True):
    """Measure one band at the given control levels in a staged folder.

    A level at which the ring does not run raises, or gives None when strict is False.
    """
    levels = [float(level) for level in levels]
    name = name or f"band{band}"
    vdd = spice.corner_value("vdd")
    spice.run(deck(band, levels, vdd, f"{name}.raw", extra), folder, name)
    results = analyse(spice.read_raw(Path(folder) / f"{name}.raw"), levels)

    # Run slow levels again from rest with a longer window
    slow = [level for level, result in zip(levels, results) if result is None]
    if slow:
        spice.run(deck(band, slow, vdd, f"{name}_slow.raw", extra, SLOW_WINDOW, SLOW_STEP), folder, f"{name}_slow")
        again = iter(analyse(spice.read_raw(Path(folder) / f"{name}_slow.raw"), slow, SLOW_WINDOW))
        results = [result if result is not None else next(again) for result in results]
    for level, result in zip(levels, results):
        if result is None and strict:
            raise OscillatorError(f"band {band}, vctrl {level:.3f} V: fewer than {MINIMUM_CYCLES} cycles "
                                  f"in {SLOW_WINDOW * 1e9:g} ns, the ring did not run")
    return results


def starts(folder, band, vctrl, name=None):
    """Frequency of the ring started from rest at a low vctrl, or None where it does not run.

    The window is long and the step coarse, because near the bottom of the control range the
    ring runs at some 10 MHz. It runs if it makes MINIMUM_CYCLES cycles whose last one still
    swings over half of the full differential swing (2 vreg). The run ends at the
    BOTTOM_EDGES-th rising crossing in the window, so the swing is read on the cycle before it.
    """
    name = name or f"start{band}_{round(vctrl * 1000)}"
    vdd = spice.corner_value("vdd")
    text = deck(band, [vctrl], vdd, f"{name}.raw", window=BOTTOM_WINDOW, step=BOTTOM_STEP, stop_after=BOTTOM_EDGES)
    run_to_edges(text, folder, name)
    data = spice.read_raw(Path(folder) / f"{name}.raw")
    result = analyse(data, [vctrl], BOTTOM_WINDOW)[0]
    if result is None:
        return None

    # Check that the swing has not decayed
    t = vector(data, "time")
    differential = vector(data, "v(p3)") - vector(data, "v(n3)")
    last = t >= t[-1] - 1.0 / result["frequency"]
    if np.ptp(differential[last]) < result["vreg"]:
        return None
    return result


def run_to_edges(text, folder, name):
    """Run a deck that ends at a ring crossing; a crossing that never comes is no failure."""
    try:
        spice.run(text, folder, name)
    except spice.SimulationError:
        log = (Path(folder) / f"{name}.log").read_text()
        if not UNMET_EDGES.search(log):
            raise
        spice.check(UNMET_EDGES.sub("", log), Path(folder) / name)


def stage(name, blocks=None):
    """A run folder with the oscillator's blocks, and the sampler where the netlist has it."""
    if blocks is None:
        blocks = BLOCKS + (["sampler"] if sampler_available() else [])
    return spice.stage(name, blocks)


def frequencies(band, levels, name="ring", folder=None):
    """Frequencies in Hz of the ring at one band for a list of vctrl values."""
    folder = folder or stage(name)
    return [point["frequency"] for point in run_band(folder, band, levels)]


def tuning_curves(levels, bands=range(BANDS), name="tuning", workers=2, folder=None, report=None, strict=True):
    """Every band's curve, the bands split into groups that run side by side."""
    folder = folder or stage(name)
    bands = list(bands)
    groups = [bands[index::workers] for index in range(workers)] if workers > 1 else [bands]
    groups = [group for group in groups if group]

    def run_group(group):
        found = {}
        for band in group:
            found[band] = run_band(folder, band, levels, strict=strict)
            if report:
                report(band, found[band])
        return found

    curves = {}
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        for found in pool.map(run_group, groups):
            curves.update(found)
    return {band: curves[band] for band in sorted(curves)}


def crossing(points, target_hz):
    """vctrl at which a measured curve reaches target_hz, and the slope there."""
    vctrl = np.array([point["vctrl"] for point in points])
    frequency = np.array([point["frequency"] for point in points])
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(frequency) <= 0):
        raise OscillatorError("the tuning curve does not rise with vctrl")
    if not frequency[0] <= target_hz <= frequency[-1]:
        return None
    index = min(int(np.searchsorted(frequency, target_hz)), frequency.size - 1)
    index = max(index, 1)
    slope = (frequency[index] - frequency[index - 1]) / (vctrl[index] - vctrl[index - 1])
    return float(vctrl[index - 1] + (target_hz - frequency[index - 1]) / slope), float(slope)


def lock_point(target_hz, name="lock", folder=None, span=0.02):
    """Band and vctrl whose curve reaches target_hz nearest mid-range, and the Kvco there.

    Kvco is returned in Hz/V from vctrl (kvco) and from vreg (kvco_vreg).
    """
    folder = folder or stage(name)
    middle = control_middle()
    low, high = CONTROL_RANGE

    # Bisect the bands on their frequency at mid-range
    at_middle = {}

    def middle_frequency(band):
        if band not in at_middle:
            at_middle[band] = run_band(folder, band, [middle], name=f"lock_band{band}")[0]["frequency"]
        return at_middle[band]

    lower, upper = 0, BANDS - 1
    if middle_frequency(lower) >= target_hz:
        candidates = [lower]
    elif middle_frequency(upper) <= target_hz:
        candidates = [upper]
    else:
        while upper - lower > 1:
            probe = (lower + upper) // 2
            if middle_frequency(probe) <= target_hz:
                lower = probe
            else:
                upper = probe
        candidates = [lower, upper]

    # Find where each candidate reaches the target
    found = []
    for band in candidates:
        guess = middle
        points = []
        for _ in range(LOCK_PROBES):
            levels = sorted({round(min(max(guess + offset, low), high), 6) for offset in (-span, 0.0, span)})
            points = run_band(folder, band, levels, name=f"lock_curve{band}")
            reached = crossing(points, target_hz)
            if reached and abs(reached[0] - guess) <= span:
                break
            slope = (points[-1]["frequency"] - points[0]["frequency"]) / (levels[-1] - levels[0])
            step = (target_hz - points[len(points) // 2]["frequency"]) / slope
            next_guess = min(max(guess + step, low), high)
            if next_guess == guess:
                reached = None
                break
            guess = next_guess
        if reached is None:
            continue
        vctrl, kvco = reached
        vreg = np.interp(vctrl, [p["vctrl"] for p in points], [p["vreg"] for p in points])
        vreg_slope = (points[-1]["vreg"] - points[0]["vreg"]) / (points[-1]["vctrl"] - points[0]["vctrl"])
        conductance = (points[-1]["ring_current"] - points[0]["ring_current"]) / (points[-1]["vreg"] - points[0]["vreg"])
        found.append({"band": band, "vctrl": vctrl, "kvco": kvco, "kvco_vreg": kvco / vreg_slope,
                      "vreg": float(vreg), "ring_conductance": float(conductance),
                      "ring_current": float(np.interp(vctrl, [p["vctrl"] for p in points],
                                                       [p["ring_current"] for p in points])),
                      "slope": float(np.interp(vctrl, [p["vctrl"] for p in points],
                                               [p["slope"] for p in points]))})
    if not found:
        raise OscillatorError(f"no band reaches {target_hz / 1e9:g} GHz inside vctrl {low:g} to {high:g} V")
    return min(found, key=lambda point: abs(point["vctrl"] - middle))


def sampler_available():
    """Whether the sampler subcircuit is in this run's netlist."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return ".subckt sampler" in Path(given).read_text().lower()
    return (spice.ROOT / "circuits/sampler.sp").exists()
