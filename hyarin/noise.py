"""Noise sources for the jitter estimate"""

import argparse
import os
import re
import resource
from pathlib import Path

import numpy as np

from hyarin import measure, oscillator, spice

BLOCKS = ["ring", "regulator", "bias", "sampler", "pump", "refbuf"]
BAND = (1e5, 1e8)
SWEEP = (1e5, 1e10)
POINTS_PER_DECADE = 10
REFERENCE_HZ = 250e6

KICKS = 40
KICK_SPACING = 5
KICK_CHARGE = 2e-15
KICK_WIDTH = 2e-12
KICK_SETTLE = 2
KICK_START = 3e-9
KICK_STEP = 1e-12
CYCLE_POINTS = 24
RING_NODES = 6
HOLD_RESISTANCE = 1.0
LOCK_SPAN = 0.01
RING_CAPACITANCE = 1e-12

SAMPLER_ISS = 40e-6
PULSE_WIDTH = 250e-12
PUMP_IPFD = 4e-6
PUMP_ON = 56e-12
REFBUF_EDGE = 30e-12
REFBUF_PATH = ["rb", "ref_clk", "gb", "g", "ref_s"]
REFBUF_INTERNAL = ["rb", "gb", "g"]


class NoiseError(RuntimeError):
    pass


# Plain computation

def isf_from_kicks(crossings, kicks, charge, settle=KICK_SETTLE, drift=3):
    """Phase response per unit charge from the rising crossings of one kicked transient.

    crossings are the output's rising crossing times and kicks the kick centres, all in s, with at
    least two crossings between kicks. One time offset for each stretch between kicks and a common
    period, with a slow drift of polynomial degree drift, are fitted to the crossings, leaving out
    the first settle cycles after each kick. Returns the kicks' positions in the cycle (0 to 1, from
    the last rising crossing), the ISF in rad/C (positive where a charge brings later crossings
    earlier) and the mean period in s.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if crossings.ndim != 1 or kicks.ndim != 1 or not kicks.size or crossings.size < 4:
        raise NoiseError("need a list of crossings and at least one kick")
    if not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise NoiseError("the crossings must be finite and rising")
    if charge == 0 or not np.isfinite(charge):
        raise NoiseError("the kick charge must be finite and not zero")
    period = float(np.median(np.diff(crossings)))

    # Give each crossing its stretch, and leave out the settling cycles
    stretch = np.searchsorted(kicks, crossings)
    last_kick = np.concatenate([[-np.inf], kicks])[stretch]
    keep = crossings > last_kick + (settle - 0.5) * period
    counts = np.bincount(stretch[keep], minlength=kicks.size + 1)
    if np.any(counts < 2):
        raise NoiseError(f"stretches {np.flatnonzero(counts < 2).tolist()} hold fewer than two settled crossings")

    # Fit t = offset[stretch] + p(index), p a polynomial without constant term
    scale = float(crossings.size)
    index = np.arange(crossings.size) / scale
    matrix = np.zeros((int(keep.sum()), kicks.size + 1 + drift))
    matrix[np.arange(matrix.shape[0]), stretch[keep]] = 1.0
    for power in range(1, drift + 1):
        matrix[:, kicks.size + power] = index[keep] ** power
    solution, *_ = np.linalg.lstsq(matrix, crossings[keep], rcond=None)
    offsets, slope = solution[:kicks.size + 1], solution[kicks.size + 1:]

    # Read the local period at each kick
    before = np.searchsorted(crossings, kicks) - 1
    if np.any(before < 0):
        raise NoiseError("a kick comes before the first crossing")
    at = index[before]
    local = sum(power * slope[power - 1] * at ** (power - 1) for power in range(1, drift + 1)) / scale
    shifts = -2 * np.pi * np.diff(offsets) / local
    positions = ((kicks - crossings[before]) / local) % 1.0
    return positions, shifts / charge, float(np.mean(local))


def periodic(positions, values, grid):
    """Linear interpolation of a function of the cycle position, wrapped at 0 and 1."""
    positions = np.asarray(positions, dtype=float) % 1.0
    order = np.argsort(positions)
    positions, values = positions[order], np.asarray(values, dtype=float)[order]
    wrapped = np.concatenate([positions[-1:] - 1.0, positions, positions[:1] + 1.0])
    extended = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.asarray(grid) % 1.0, wrapped, extended)


def split_white(frequency, psd):
    """White level (the spectrum's minimum) and the 1/f excess over it."""
    psd = np.asarray(psd, dtype=float)
    white = psd.min(axis=-1)
    return white, psd - white[..., None]


def cycle_mean(positions, values):
    """Mean over one cycle of values known at positions, by the periodic trapezoid rule."""
    positions = np.asarray(positions, dtype=float) % 1.0
    order = np.argsort(positions)
    gaps = np.diff(np.concatenate([positions[order], positions[order][:1] + 1.0]))
    weights = np.empty_like(gaps)
    weights[order] = 0.5 * (gaps + np.roll(gaps, 1))
    values = np.asarray(values, dtype=float)
    return np.tensordot(weights, values, axes=(0, 0))


def phase_noise(frequency, isf_positions, isf, positions, white, flicker, nodes=RING_NODES):
    """Ring phase noise S_phi(f) in rad^2/Hz from the ISF and the node's noise through the cycle.

    isf (rad/C) is known at isf_positions; white (A^2/Hz, one a position) and flicker (A^2/Hz,
    positions by frequencies) are the one-sided noise current into the node at positions. The
    noise is interpolated onto the ISF's positions. The white part is cyclostationary and adds as
    the mean of isf^2 * white, the flicker part moves slowly and adds as the square of the mean of
    isf * sqrt(flicker). The nodes are alike but for their place in the cycle, so their sum is
    nodes times one node.
    """
    frequency = np.asarray(frequency, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    isf = np.asarray(isf, dtype=float)
    if flicker.shape != (white.size, frequency.size):
        raise NoiseError(f"flicker has shape {flicker.shape}, not {(white.size, frequency.size)}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    white_at = periodic(positions, white, isf_positions)
    flicker_at = np.stack([periodic(positions, column, isf_positions) for column in flicker.T], axis=1)
    white_part = cycle_mean(isf_positions, isf ** 2 * white_at)
    flicker_part = cycle_mean(isf_positions, isf[:, None] * np.sqrt(flicker_at)) ** 2
    return nodes * (white_part + flicker_part) / (2 * np.pi * frequency) ** 2


def gated(psd, duty):
    """Mean spectrum of a noise current switched on for a fraction duty of every period.

    The white part is sampled afresh in each pulse and scales with duty, the 1/f part moves slowly
    and scales with duty squared.
    """
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty} is outside 0 to 1")
    white, flicker = split_white(None, psd)
    return duty * white + duty ** 2 * flicker


def band_grid():
    decades = np.log10(BAND[1] / BAND[0])
    return np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), int(round(decades * POINTS_PER_DECADE)) + 1)


def on_band(frequency, psd):
    """A spectrum interpolated, in log-log, onto the 100 kHz to 100 MHz grid."""
    grid = band_grid()
    if frequency[0] > grid[0] * 1.001 or frequency[-1] < grid[-1] * 0.999:
        raise NoiseError("the noise sweep does not cover 100 kHz to 100 MHz")
    return grid, np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, 1e-300))))


# Simulation

def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {spice.OSDI}\n")
    (folder / "header.spice").write_text(spice.header())
    (folder / "cells.spice").write_text(spice.cells(BLOCKS))
    return folder


def codes(names, values, vdd):
    lines = []
    for name, value in zip(names, values):
        lines.append(f"v{name} {name}_drive 0 {vdd if value else 0}")
        lines.append(f"r{name} {name}_drive {name} 200")
    return lines


def noise_lines(output, source, name):
    """Control lines of a .noise sweep written to name.txt (V/rtHz)."""
    return [f"noise v({output}) {source} dec {POINTS_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g}",
            "setplot noise1",
            "set wr_singlescale",
            f"wrdata {name}.txt onoise_spectrum"]


def read_spectrum(folder, name):
    """Frequency and one-sided PSD (squared units) from a wrdata noise table."""
    path = Path(folder) / f"{name}.txt"
    try:
        values = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] < 2:
        raise NoiseError(f"{path} holds no spectrum")
    return values[:, 0], values[:, 1] ** 2


def deck(title, body, control):
    return "\n".join([f"* {title}", ".include header.spice", ".include cells.spice", "", *body, "",
                      ".control", *control, ".endc", ".end", ""])


def lock(folder, band, vctrl):
    """Frequency, vreg, ring current and their slopes around vctrl, with the regulator in place."""
    levels = [vctrl - LOCK_SPAN, vctrl, vctrl + LOCK_SPAN]
    points = oscillator.run_band(folder, band, levels, name="noise_lock")
    low, middle, high = points
    return {"frequency": middle["frequency"], "vreg": middle["vreg"], "ring_current": middle["ring_current"],
            "kvco": (high["frequency"] - low["frequency"]) / (high["vctrl"] - low["vctrl"]),
            "kvco_vreg": (high["frequency"] - low["frequency"]) / (high["vreg"] - low["vreg"]),
            "conductance": (high["ring_current"] - low["ring_current"]) / (high["vreg"] - low["vreg"])}


def ring_body(band, vreg, vdd):
    return ["vdd vdd 0 {vdd}",
            f"vreg vreg 0 {vreg:.6g}",
            *codes([f"band{index}" for index in range(4)], oscillator.bits(band, 4), vdd),
            "xring vdd vreg 0 band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 ring"]


def ring(folder, band, point):
    """ISF of node p1 from charge kicks, device noise at p1 through the cycle, and S_phi."""
    vdd = spice.corner_value("vdd")
    period = 1.0 / point["frequency"]

    # Kick p1 once every KICK_SPACING cycles, a 1/KICKS cycle later each time
    kicks = KICK_START + np.arange(1, KICKS + 1) * (KICK_SPACING + 1.0 / KICKS) * period
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    pulses = ["0 0"]
    for kick in kicks:
        pulses.append(f"{kick - KICK_WIDTH / 2:.9g} 0 {kick:.9g} {peak:.6g} {kick + KICK_WIDTH / 2:.9g} 0")
    body = ring_body(band, point["vreg"], vdd)
    body += ["", *oscillator.core_loads(False, vdd), "",
             f"ikick 0 p1 pwl({' '.join(pulses)})", "",
             ".ic v(p1)=0",
             ".options method=trap reltol=1e-4",
             f".tran {KICK_STEP:g} {stop:.6g}"]
    control = ["run", "set filetype=ascii",
               "write ring_kicks.raw v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)"]
    spice.run(deck("ring phase response to charge kicks on p1", body, control), folder, "ring_kicks")
    data = spice.read_raw(Path(folder) / "ring_kicks.raw")
    t = data["time"]
    crossings = measure.crossings(t, data["v(p3)"] - data["v(n3)"], 0.0, "rise")
    crossings = crossings[crossings > KICK_START]
    positions, isf, period = isf_from_kicks(crossings, kicks, KICK_CHARGE)

    # Take the node voltages at CYCLE_POINTS places of the last settled cycle before the first kick
    before = crossings[crossings < kicks[0] - period]
    if before.size < 2:
        raise NoiseError("no settled ring cycle before the first kick")
    begin = before[-2]
    phases = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    nodes = ["p1", "n1", "p2", "n2", "p3", "n3"]
    spectra = []
    for index, phase in enumerate(phases):
        moment = begin + phase * period
        levels = {node: float(np.interp(moment, t, data[f"v({node})"])) for node in nodes}

        # Hold every ring node through a noiseless 1 Ohm, so the node's noise current flows in it
        body = ring_body(band, point["vreg"], vdd)
        for node, level in levels.items():
            body += [f"vhold_{node} hold_{node} 0 dc {level:.6g} ac {int(node == 'p1')}",
                     f"rhold_{node} hold_{node} {node} {HOLD_RESISTANCE:g} noisy=0"]
        name = f"ring_noise{index}"
        spice.run(deck(f"ring noise at {phase:.3f} of the cycle", body, ["op", *noise_lines("p1", "vhold_p1", name)]),
                  folder, name)
        frequency, psd = read_spectrum(folder, name)
        spectra.append(psd / HOLD_RESISTANCE ** 2)
    spectra = np.array(spectra)
    white, flicker = split_white(frequency, spectra)
    grid = band_grid()
    flicker_on_grid = np.array([np.interp(np.log(grid), np.log(frequency), row) for row in flicker])
    sphi = phase_noise(grid, positions, isf, phases, white, flicker_on_grid)
    return {"frequency": grid, "psd": sphi, "carrier_hz": 1.0 / period,
            "isf_position": positions, "isf": isf, "cycle_position": phases,
            "white": white, "flicker_1mhz": np.array([np.interp(np.log(1e6), np.log(frequency), row)
                                                      for row in flicker])}


def regulator(folder, vctrl, point):
    """Noise on vreg with vctrl held, the ring taken as its incremental resistance and 1 pF."""
    vdd = spice.corner_value("vdd")
    resistance = 1.0 / point["conductance"]
    source = point["vreg"] - point["ring_current"] * resistance
    body = ["vdd vdd 0 {vdd}",
            f"vctrl vctrl 0 dc {vctrl:.6g} ac 1",
            f"ven en 0 {vdd}",
            *codes(["t0", "t1", "t2"], oscillator.bits(oscillator.ITRIM, 3), vdd),
            "xbias vdd 0 en t0 t1 t2 0 0 0 vdd itotal ireg icmp irest vlo vhi bias",
            "nitotal itotal itotal 0 0 nmos_lvt nfin=2 l=20n",
            "nicmp icmp icmp 0 0 nmos_lvt nfin=2 l=20n",
            "nirest irest irest 0 0 nmos_lvt nfin=4 l=80n",
            "xregulator vdd 0 vctrl vreg en ireg regulator",
            f"rring vreg ring_source {resistance:.6g} noisy=0",
            f"vring ring_source 0 {source:.6g}",
            f"cring vreg 0 {RING_CAPACITANCE:g}",
            "cw_vreg vreg 0 {cwire}",
            "cw_ireg ireg 0 {cwire}"]
    spice.run(deck("regulator noise on vreg", body, ["op", *noise_lines("vreg", "vctrl", "regulator_noise")]),
              folder, "regulator_noise")
    frequency, psd = on_band(*read_spectrum(folder, "regulator_noise"))
    return {"frequency": frequency, "psd": psd, "kvco_vreg": point["kvco_vreg"]}


def sampler(folder, vctrl, point, iss=SAMPLER_ISS, pulse=PULSE_WIDTH):
    """Sampling pump's output noise current into vctrl, on during the pulse, averaged over a period."""
    vdd = spice.corner_value("vdd")
    middle = point["vreg"] / 2
    body = ["vdd vdd 0 {vdd}",
            f"vin_p in_p 0 {middle:.6g}",
            f"vin_n in_n 0 {middle:.6g}",
            f"vref_s ref_s 0 {vdd}",
            "vref_sb ref_sb 0 0",
            f"vpulse pulse 0 {vdd}",
            "vhold hold 0 0",
            f"iiss iss 0 {iss:g}",
            f"vvctrl hold_vctrl 0 dc {vctrl:.6g} ac 1",
            f"rvctrl hold_vctrl vctrl {HOLD_RESISTANCE:g} noisy=0",
            "xsampler vdd 0 in_p in_n ref_s ref_sb pulse iss hold vctrl sampler",
            "cw_iss iss 0 {cwire}",
            ".options rshunt=1e10"]
    spice.run(deck("sampling pump noise into vctrl", body, ["op", *noise_lines("vctrl", "vvctrl", "sampler_noise")]),
              folder, "sampler_noise")
    frequency, psd = read_spectrum(folder, "sampler_noise")
    duty = pulse * REFERENCE_HZ
    grid, on = on_band(frequency, psd / HOLD_RESISTANCE ** 2)
    _, mean = on_band(frequency, gated(psd / HOLD_RESISTANCE ** 2, duty))
    return {"frequency": grid, "psd": mean, "psd_on": on, "duty": duty}


def pump(folder, vctrl, divide, ipfd=PUMP_IPFD, on_time=PUMP_ON):
    """PFD pump's output noise current with up and dn both on, averaged over a period."""
    vdd = spice.corner_value("vdd")
    body = ["vdd vdd 0 {vdd}",
            *codes(["up", "dn"], [1, 1], vdd),
            *codes([f"n{index}" for index in range(5)], oscillator.bits(divide, 5), vdd),
            *codes(["force_up", "force_dn", "hold"], [0, 0, 0], vdd),
            f"iipfd ipfd 0 {ipfd:g}",
            f"vvctrl hold_vctrl 0 dc {vctrl:.6g} ac 1",
            f"rvctrl hold_vctrl vctrl {HOLD_RESISTANCE:g} noisy=0",
            f"vc1 c1 0 {vctrl:.6g}",
            "xpump vdd 0 up dn ipfd n0 n1 n2 n3 n4 irest 0 force_up force_dn hold vctrl c1 pump",
            "cw_ipfd ipfd 0 {cwire}",
            ".options rshunt=1e10"]
    spice.run(deck("PFD pump noise into vctrl", body, ["op", *noise_lines("vctrl", "vvctrl", "pump_noise")]),
              folder, "pump_noise")
    frequency, psd = read_spectrum(folder, "pump_noise")
    duty = on_time * REFERENCE_HZ
    grid, on = on_band(frequency, psd / HOLD_RESISTANCE ** 2)
    _, mean = on_band(frequency, gated(psd / HOLD_RESISTANCE ** 2, duty))
    return {"frequency": grid, "psd": mean, "psd_on": on, "duty": duty}


def probe_copy(cells, name, nodes):
    """A copy of a subcircuit named NAME_probe with internal nodes brought out as extra ports."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", cells, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise NoiseError(f"no {name} subcircuit in the netlist")
    lines = found.group(0).splitlines()
    if lines[1].lstrip().startswith("+"):
        raise NoiseError(f"the {name} port list runs over one line")
    return "\n".join([lines[0].replace(name, f"{name}_probe", 1) + " " + " ".join(nodes), *lines[1:-1],
                      ".ends"]) + "\n"


def refbuf_body(vdd, middle):
    return ["vdd vdd 0 {vdd}",
            f"ven en 0 {vdd}",
            f"xrefbuf vdd 0 en ref ref_clk ref_s ref_sb ref_d pulse {' '.join(REFBUF_INTERNAL)} refbuf_probe",
            f"vin_p in_p 0 {middle:.6g}",
            f"vin_n in_n 0 {middle:.6g}",
            "vhold hold 0 0",
            f"iiss iss 0 {SAMPLER_ISS:g}",
            "vvctrl vctrl 0 0.35",
            "xsampler vdd 0 in_p in_n ref_s ref_sb pulse iss hold vctrl sampler",
            "cref_clk ref_clk 0 2f",
            "cref_d ref_d 0 1f",
            ".options rshunt=1e10"]


def refbuf(folder, point):
    """Timing noise of the sampling edge from each node of the ref_s path at its own crossing.

    Each node's noise current comes from .noise with the path held at the moment that node
    crosses vdd/2. From the start of its swing to the crossing (vdd/2 over its slope) the
    current's white part adds a charge that is new at every edge, and its 1/f part a slowly
    moving one. Either charge over the current that slews the node is a time error.
    """
    vdd = spice.corner_value("vdd")
    middle = point["vreg"] / 2
    folder = Path(folder)
    (folder / "refbuf_probe.spice").write_text(probe_copy((folder / "cells.spice").read_text(), "refbuf",
                                                          REFBUF_INTERNAL))

    # Run one rising reference edge
    edge = f"vsource source 0 pwl(0 0 0.5n 0 {0.5e-9 + REFBUF_EDGE:.6g} {vdd})"
    body = [".include refbuf_probe.spice", *refbuf_body(vdd, middle), edge, "rsource source ref 200",
            ".tran 0.5p 1.5n"]
    saved = " ".join(f"v({node})" for node in ["ref", *REFBUF_PATH])
    spice.run(deck("refbuf sampling edge", body, ["run", "set filetype=ascii", f"write refbuf_edge.raw {saved}"]),
              folder, "refbuf_edge")
    data = spice.read_raw(folder / "refbuf_edge.raw")
    t = data["time"]

    stages = {}
    psd = 0.0
    grid = band_grid()
    for node in REFBUF_PATH:
        level = data[f"v({node})"]
        edges = np.sort(np.concatenate([measure.crossings(t, level, vdd / 2, "rise"),
                                        measure.crossings(t, level, vdd / 2, "fall")]))
        edges = edges[edges > 0.45e-9]
        if not edges.size:
            raise NoiseError(f"{node} does not cross vdd/2 after the reference edge")
        moment = edges[0]
        index = int(np.searchsorted(t, moment))
        slope = abs(float((level[index] - level[index - 1]) / (t[index] - t[index - 1])))

        # Hold the path at that moment and read the node's current and noise
        body = [".include refbuf_probe.spice", *refbuf_body(vdd, middle)]
        for held in ["ref", *REFBUF_PATH]:
            value = float(np.interp(moment, t, data[f"v({held})"]))
            body += [f"vhold_{held} hold_{held} 0 dc {value:.6g} ac {int(held == node)}",
                     f"rhold_{held} hold_{held} {held} {HOLD_RESISTANCE:g} noisy=0"]
        name = f"refbuf_{node}"
        control = ["op", f"let current = (v(hold_{node}) - v({node})) / {HOLD_RESISTANCE:g}", "print current",
                   *noise_lines(node, f"vhold_{node}", name)]
        found = spice.run(deck(f"refbuf noise at the crossing of {node}", body, control), folder, name)
        frequency, spectrum = read_spectrum(folder, name)
        current = abs(found["current"])
        if current <= 0:
            raise NoiseError(f"no current slews {node} at its crossing")
        white, flicker = split_white(frequency, spectrum / HOLD_RESISTANCE ** 2)
        window = 0.5 * vdd / slope
        variance = white * window / (2 * current ** 2)
        flicker_on_grid = np.interp(np.log(grid), np.log(frequency), flicker)
        psd = psd + 2 * variance / REFERENCE_HZ + flicker_on_grid * (window / current) ** 2
        stages[node] = {"slope": slope, "current": current, "rms": float(np.sqrt(variance))}
    return {"frequency": grid, "psd": psd, "rms": float(np.sqrt(sum(s["rms"] ** 2 for s in stages.values()))),
            "slope": stages["ref_s"]["slope"], "stages": stages}


def sources(folder, band, vctrl, divide=16, report=None):
    """Noise sources at one band and vctrl (the lock point), measured at the run's corner.

    Each entry holds numpy arrays over "frequency" (Hz, 100 kHz to 100 MHz, ten points a decade)
    and a one-sided "psd":

    ring       S_phi of the free-running ring in rad^2/Hz at its own (output) frequency, from the
               ISF of charge kicks and .noise at CYCLE_POINTS bias points of one cycle;
               "carrier_hz" is that frequency.
    regulator  noise voltage on vreg in V^2/Hz with vctrl held; "kvco_vreg" is the gain from vreg
               to frequency in Hz/V at this point.
    sampler    sampling pump's noise current into vctrl in A^2/Hz, averaged over a reference
               period ("psd_on" while on, "duty" the on fraction).
    pump       PFD pump's noise current into vctrl in A^2/Hz, the same way.
    refbuf     timing noise of the sampling edge in s^2/Hz (the white part of each edge spread
               over 0 to 125 MHz, the 1/f part as it is); "rms" is the white part of one edge in s.

    The filter resistor's noise is not here, because the model adds 4kT R1 itself. report, if
    given, is called with a line of progress after each step.
    """
    report = report or (lambda line: None)
    folder = prepare(folder)
    point = lock(folder, band, vctrl)
    report(f"lock: {point['frequency'] / 1e9:.4f} GHz, vreg {point['vreg']:.4f} V")
    found = {}
    for name, measured in (("ring", lambda: ring(folder, band, point)),
                           ("regulator", lambda: regulator(folder, vctrl, point)),
                           ("sampler", lambda: sampler(folder, vctrl, point)),
                           ("pump", lambda: pump(folder, vctrl, divide)),
                           ("refbuf", lambda: refbuf(folder, point))):
        found[name] = measured()
        report(f"{name} done")
    found["ring"]["kvco"] = point["kvco"]
    return found


def at(entry, frequency):
    return float(np.exp(np.interp(np.log(frequency), np.log(entry["frequency"]), np.log(entry["psd"]))))


def average(entry):
    return float(np.sqrt(np.trapezoid(entry["psd"], entry["frequency"]) / (BAND[1] - BAND[0])))


def main():
    parser = argparse.ArgumentParser(description="Print the jitter estimate's noise sources at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--folder", default=str(spice.ROOT / "build/noise"))
    args = parser.parse_args()
    if not os.environ.get("SIGNOFF_HEADER"):
        os.environ["HYARIN_CORNER"] = args.corner

    # Find the 4 GHz lock point unless it is given
    if args.band is None or args.vctrl is None:
        print("noise: finding the 4 GHz lock point", flush=True)
        os.environ.setdefault("SIGNOFF_DIR", str(Path(args.folder).parent))
        point = oscillator.lock_point(4e9, folder=oscillator.stage(Path(args.folder).name + "_lock"))
        args.band, args.vctrl = point["band"], point["vctrl"]
    print(f"noise: band {args.band}, vctrl {args.vctrl:.4f} V", flush=True)

    found = sources(args.folder, args.band, args.vctrl, report=lambda line: print(f"noise: {line}", flush=True))
    ring_entry = found["ring"]
    print(f"ring at {ring_entry['carrier_hz'] / 1e9:.4f} GHz, Kvco {ring_entry['kvco'] / 1e9:.2f} GHz/V, "
          f"from vreg {found['regulator']['kvco_vreg'] / 1e9:.2f} GHz/V")
    print(f"{'source':<10} {'at 1 MHz':>14} {'at 10 MHz':>14}  unit")
    rows = [("ring", "dBc/Hz", lambda value: 10 * np.log10(value / 2)),
            ("regulator", "nV/rtHz", lambda value: np.sqrt(value) * 1e9),
            ("sampler", "pA/rtHz", lambda value: np.sqrt(value) * 1e12),
            ("pump", "pA/rtHz", lambda value: np.sqrt(value) * 1e12),
            ("refbuf", "fs/rtHz", lambda value: np.sqrt(value) * 1e15)]
    for name, unit, scale in rows:
        print(f"{name:<10} {scale(at(found[name], 1e6)):>14.4g} {scale(at(found[name], 10e6)):>14.4g}  {unit}")
    print(f"regulator averaged over 100 kHz to 100 MHz: {average(found['regulator']) * 1e9:.3f} nV/rtHz")
    print(f"refbuf: {found['refbuf']['rms'] * 1e15:.1f} fs rms an edge (white part)")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"noise: ngspice CPU {used.ru_utime + used.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
