"""Block measurements for the loop model"""

import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hyarin import measure, model, oscillator, spice

REFERENCE_HZ = model.REFERENCE_HZ
PERIOD = model.PERIOD
LEVELS = (0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
MEASURED_BANDS = (0, 5, 10, 15)
TUNING_WINDOW = 2e-9
TUNING_STEP = 2e-12
CONTROL_RANGE = oscillator.CONTROL_RANGE
NOMINAL_ITOTAL = 15e-6
LOCK_SHARE = 0.1
NODE_LOAD = 6.74e-15
RING_CAPACITANCE = 1e-12
SOURCE_RESISTANCE = 200.0
LOGIC = 1e3
EDGE = 30e-12
PICO = 1e-12
SAMPLER_TARGETS = (-80, -60, -45, -34, -26, -20, -15, -11, -8, -5, -2, 1, 4, 7, 10, 14, 19, 25, 33, 44,
                   58, 80)
HANDOVER_OFFSETS = (0, 15, 30, 45, 60)
HANDOVER_CODES = (0, 4, 7)
LOOP_DIVIDE = model.MEASURED_DIVIDE
ITRIM_TABLE = spice.ROOT / "rtl/itrim_table.svh"
HANDOVER_START = 0.5e-9
HANDOVER_ESTIMATE = 1
HANDOVER_CONFIRM = 1
HANDOVER_WIDE = (-0.1, 0.1)
HANDOVER_NARROW = 5e-3
HANDOVER_FINE = 2e-12
HANDOVER_WINDOW = (-20e-12, 150e-12, 40e-12)
HANDOVER_LONG = 400e-9
TRIP_SWEEP = (0.1, 0.75)
TRIP_STEP = 0.5e-3
BIAS_SETTLED = 20e-9
SAMPLE_WINDOW = (1e-9, 1.5e-9)
# The sampler's charge scatters from sample to sample by more than this step's error
SAMPLER_STEP = 5e-12
COMPARATOR_CYCLES = 24
COMPARATOR_SPAN = 6e-3
RUN_LIMIT = 900
LONG_LIMIT = 3600

WINDOWS = 8
PRESET_WINDOW = 4
FOLLOWER_LOAD = 2.4e-12

# Nets for ports that a bench leaves idle. The window bits give the band search's preset window.
IDLE = {"boost": "0", "coarse": "0", "w0": "0", "w1": "0", "w2": "vdd", "div_clk": "div_clk",
        "n2": "0", "n3": "0"}


def log(message):
    print(message, file=sys.stderr, flush=True)


def simulate(deck, folder, name):
    return spice.run(deck, folder, name, timeout=RUN_LIMIT)


def ports(netlist, cell):
    found = re.search(rf"^\.subckt\s+{cell}\b((?:[^\n]*\n\+)*[^\n]*)", netlist, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    return found.group(1).replace("\n+", " ").split()


def instance(name, cell, nets, netlist):
    """An instance line that connects each port by its name."""
    line = []
    for port in ports(netlist, cell):
        if port in nets:
            line.append(nets[port])
        elif port in IDLE:
            line.append(IDLE[port])
        else:
            raise spice.SimulationError(f"{cell} has a port {port} that the bench does not know")
    return f"x{name} {' '.join(line)} {cell}"


def logic(name, level, node=None):
    """A static logic level through 1 kOhm."""
    node = node or name
    return f"v{name} {name}_drive 0 {'{vdd}' if level else 0}\nr{name} {name}_drive {node} {LOGIC:g}"


def bits(value, count):
    return oscillator.bits(value, count)


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def columns(path):
    lines = Path(path).read_text().splitlines()
    names = [name.lower() for name in lines[0].split()]
    values = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    if values.size == 0:
        raise spice.SimulationError(f"{path} is empty")
    return {name: values[:, index] for index, name in enumerate(names)}


# Tuning curves
def core_loads():
    """The core's load on every ring node, for an oscillator deck that does not place it."""
    return "\n".join(f"cmodel_{node} {node} 0 {{{NODE_LOAD:.4g}*cscale}}"
                      for node in ("p1", "n1", "p2", "n2", "p3", "n3"))


def tuning_deck(band, levels, vdd, raw):
    deck = oscillator.deck(band, list(levels), vdd, raw, window=TUNING_WINDOW, step=TUNING_STEP)
    if "cdummy_" not in deck.lower():
        deck = oscillator.deck(band, list(levels), vdd, raw, core_loads(), window=TUNING_WINDOW, step=TUNING_STEP)
    return deck


def tuning(folder, bands=MEASURED_BANDS, levels=LEVELS):
    """Frequency, vreg and ring current of some bands at each control level; a level where the ring
    does not run is dropped."""
    vdd = spice.corner_value("vdd")
    curves = {}
    for band in bands:
        name = f"band{band}"
        simulate(tuning_deck(band, levels, vdd, f"{name}.raw"), folder, name)
        found = oscillator.analyse(spice.read_raw(Path(folder) / f"{name}.raw"), list(levels), TUNING_WINDOW)
        points = [point for point in found if point is not None]
        if len(points) < 3:
            raise spice.SimulationError(f"band {band} runs at fewer than three control levels")
        curves[band] = points
        log(f"  band {band:2d}: " + ", ".join(f"{point['frequency'] / 1e9:.3f}" for point in points)
            + " GHz at vctrl " + ", ".join(f"{point['vctrl']:.2f}" for point in points))
    return curves


def fill_bands(curves, levels=LEVELS):
    """Every band's frequency at each level, from the measured bands.

    The bank's capacitance rises by a step a code, so the ring's period is close to linear in it:
    at a level where three or more measured bands run, the period is fitted quadratic in the band
    code, where two run, linear. Where one runs, the other bands keep their period ratios to it
    from the nearest fitted level. A level where no measured band runs is left out. A band that did
    not run at a kept level gets the fitted value, and the pair is listed as stopped.
    """
    def period(band, level):
        found = [point["frequency"] for point in curves[band] if abs(point["vctrl"] - level) < 1e-9]
        return 1 / found[0] if found else None

    codes = np.arange(model.BANDS)
    fitted, single = {}, {}
    worst = 0.0
    for level in levels:
        ran = [band for band in sorted(curves) if period(band, level) is not None]
        periods = [period(band, level) for band in ran]
        if len(ran) >= 2:
            fit = np.polyfit(ran, periods, min(2, len(ran) - 1))
            worst = max(worst, float(np.max(np.abs(np.polyval(fit, ran) / periods - 1))))
            fitted[level] = np.polyval(fit, codes)
        elif ran:
            single[level] = (ran[0], periods[0])
    if not fitted:
        raise spice.SimulationError("no control level runs in two measured bands")
    for level, (band, value) in single.items():
        nearest = min(fitted, key=lambda other: abs(other - level))
        fitted[level] = fitted[nearest] * value / fitted[nearest][band]
    kept = sorted(fitted)
    if len(kept) < 3:
        raise spice.SimulationError("fewer than three control levels run in any measured band")
    table = np.zeros((model.BANDS, len(kept)))
    stopped = []
    for column, level in enumerate(kept):
        table[:, column] = 1 / fitted[level]
        for band in sorted(curves):
            value = period(band, level)
            if value is None:
                stopped.append([band, level])
            else:
                table[band, column] = 1 / value
    log(f"  band fit: largest period residual {worst * 100:.2f} % at the measured bands" +
        ("; not running: " + ", ".join(f"band {band} at {level:.2f} V" for band, level in stopped)
         if stopped else ""))
    return kept, table, worst, stopped


def regulator_gain(points, vctrl):
    """vreg against vctrl, and the ring's small-signal resistance, at a control voltage."""
    x = np.array([point["vctrl"] for point in points])
    vreg = np.array([point["vreg"] for point in points])
    current = np.array([point["ring_current"] for point in points])
    index = int(np.clip(np.searchsorted(x, vctrl), 1, x.size - 1))
    gain = (vreg[index] - vreg[index - 1]) / (x[index] - x[index - 1])
    resistance = (vreg[index] - vreg[index - 1]) / (current[index] - current[index - 1])
    level = float(np.interp(vctrl, x, vreg))
    return float(gain), float(abs(resistance)), level, float(abs(np.interp(vctrl, x, current)))


# Loop current
def input_diode(netlist, cell="handover", port="itotal"):
    """The diode-connected device that takes a current port in a subcircuit, as a line to copy."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    for line in body.group(0).splitlines():
        fields = line.split(";")[0].split()
        if len(fields) > 5 and fields[0][0] in "Nn" and fields[1] == port and fields[2] == port:
            return " ".join(["NAME", port, port, "0", "0", *fields[5:]])
    raise spice.SimulationError(f"{cell} has no diode on {port}")


def bias_deck(netlist):
    diode = input_diode(netlist)
    lines = ["* bias at every trim code", ".include header.spice", ".include cells.spice", "vdd vdd 0 {vdd}",
             "vhi hi 0 {vdd}", "ven en_drive 0 pwl(0 0 1n 0 1.02n {vdd})", f"ren en_drive en {LOGIC:g}"]
    cases = [(code, 0) for code in range(model.ITRIM_CODES)] + [(4, 1)]
    for index, (code, boost) in enumerate(cases):
        nets = {"vdd": "vdd", "vss": "0", "en": "en", "itotal": f"it{index}", "ireg": f"ir{index}",
                "icmp": f"ic{index}", "irest": f"ie{index}", "vlo": f"vlo{index}", "vhi": f"vhi{index}",
                "boost": "hi" if boost else "0"}
        for bit, level in enumerate(bits(code, 3)):
            nets[f"t{bit}"] = "hi" if level else "0"

        # Each trim copy also selects the window of its own number, the boosted copy the preset
        window = index if index < WINDOWS else PRESET_WINDOW
        for bit, level in enumerate(bits(window, 3)):
            nets[f"w{bit}"] = "hi" if level else "0"
        lines.append(instance(f"bias{index}", "bias", nets, netlist))

        # Sense itotal into a copy of the handover's input diode, and irest into one like the pump's
        lines.append(f"vit{index} it{index} itl{index} 0")
        lines.append(diode.replace("itotal", f"itl{index}").replace("NAME", f"nload{index}"))
        lines.append(f"vie{index} ie{index} iel{index} 0")
        lines.append(f"nie{index} iel{index} iel{index} 0 0 nmos_lvt l=80n nfin=4")
        for node in (f"ir{index}", f"ic{index}"):
            lines.append(f"n{node} {node} {node} 0 0 nmos_lvt l=40n nfin=4")

    # Start the bias in a transient, because its operating point with start-up is hard to find cold
    at = f"at={BIAS_SETTLED:.3g}"
    lines += [".options method=trap rshunt=1e10", ".control", f"tran 10p {BIAS_SETTLED + 2e-9:.3g}",
              *(f"meas tran it{index} find i(vit{index}) {at}" for index in range(len(cases))),
              *(f"meas tran vlo{window} find v(vlo{window}) {at}" for window in range(WINDOWS)),
              *(f"meas tran vhi{window} find v(vhi{window}) {at}" for window in range(WINDOWS)),
              f"meas tran irest find i(vie{PRESET_WINDOW}) {at}",
              ".endc", ".end", ""]
    return cases, "\n".join(lines)


def windows(values, count=WINDOWS):
    """The DAC's (vlo, vhi) pair of every window from the bias run's measures, in window order."""
    pairs = []
    for window in range(count):
        try:
            vlo, vhi = float(values[f"vlo{window}"]), float(values[f"vhi{window}"])
        except KeyError as missing:
            raise spice.SimulationError(f"bias run printed no {missing}") from None
        if not (math.isfinite(vlo) and math.isfinite(vhi) and 0 < vlo < vhi):
            raise spice.SimulationError(f"window {window} reads vlo {vlo:g} V and vhi {vhi:g} V")
        pairs.append([vlo, vhi])
    return pairs


def loop_current(folder, netlist):
    cases, deck = bias_deck(netlist)
    values = simulate(deck, folder, "bias")
    try:
        currents = [abs(values[f"it{index}"]) for index in range(len(cases))]
        irest = abs(values["irest"])
    except KeyError as missing:
        raise spice.SimulationError(f"bias run printed no {missing}") from None
    pairs = windows(values)
    itotal = currents[:model.ITRIM_CODES]
    boost = currents[-1] / currents[4]
    vlo, vhi = pairs[PRESET_WINDOW]
    log("  itotal by code (uA): " + " ".join(f"{value * 1e6:.1f}" for value in itotal) +
        f", boost x{boost:.2f}; irest {irest * 1e6:.2f} uA; preset window {vlo:.4f} to {vhi:.4f} V, "
        f"all windows {pairs[0][0]:.4f} to {pairs[-1][1]:.4f} V")
    return {"itotal": itotal, "boost_factor": boost, "irest": irest}, pairs, irest


# PFD pump
def pump_deck(netlist, ipfd, vclamp, irest):
    lines = ["* PFD pump current against vctrl and N", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 {vdd}", "vup up_drive 0 0", f"rup up_drive up {LOGIC:g}",
             "vdn dn_drive 0 0", f"rdn dn_drive dn {LOGIC:g}",
             "vfu fu_drive 0 0", f"rfu fu_drive force_up {LOGIC:g}",
             "vfd fd_drive 0 0", f"rfd fd_drive force_dn {LOGIC:g}",
             "vco co_drive 0 0", f"rco co_drive coarse {LOGIC:g}",
             "vho ho_drive 0 0", f"rho ho_drive hold {LOGIC:g}"]
    for index in range(5):
        lines.append(f"vn{index} n{index}_drive 0 0")
        lines.append(f"rn{index} n{index}_drive bit{index} {LOGIC:g}")
    lines += [f"iipfd ipfd 0 {ipfd:.6g}", f"vctrl vctrl 0 {vclamp:.4f}", f"vc1 c1 0 {vclamp:.4f}"]
    # The bias sources irest into the pump's diode, here at the level the bias run measured
    lines.append(f"iirest 0 irest {irest:.6g}")
    nets = {"vdd": "vdd", "vss": "0", "up": "up", "dn": "dn", "ipfd": "ipfd", "force_up": "force_up",
            "force_dn": "force_dn", "hold": "hold", "vctrl": "vctrl", "c1": "c1", "coarse": "coarse",
            "irest": "irest"}
    nets.update({f"n{index}": f"bit{index}" for index in range(5)})
    lines.append(instance("pump", "pump", nets, netlist))
    for node in ("up", "dn", "force_up", "force_dn", "hold", "ipfd", "irest", "coarse"):
        lines.append(f"cw_{node} {node} 0 {{cwire}}")

    # Sweep vctrl with up, then dn, at every N
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for divide in model.DIVIDES:
        for index, level in enumerate(bits(divide, 5)):
            control.append(f"alter vn{index} dc={'vdd_value' if level else 0}")
        for side in ("up", "dn"):
            control.append(f"alter v{side} dc=vdd_value")
            control.append("dc vctrl 0.1 0.6 0.025")
            control.append(f"wrdata pump_{side}_{divide}.txt i(vctrl)")
            control.append(f"alter v{side} dc=0")

    # Restore current onto c1 with the pumps held, fine then coarse
    control.append("alter vho dc=vdd_value")
    for coarse in (0, 1):
        control.append(f"alter vco dc={'vdd_value' if coarse else 0}")
        for side, source in (("up", "vfu"), ("dn", "vfd")):
            control.append(f"alter {source} dc=vdd_value")
            control.append("op")
            control.append(f"print i(vc1) > force_{side}_{coarse}.txt")
            control.append(f"alter {source} dc=0")
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def pump(folder, netlist, irest, ipfd=NOMINAL_ITOTAL * (1 - LOCK_SHARE), vclamp=0.35):
    vdd = spice.corner_value("vdd")
    deck = pump_deck(netlist, ipfd, vclamp, irest).replace("vdd_value", f"{vdd:.4f}")
    simulate(deck, folder, "pump")
    result = {"ipfd": ipfd, "up": {}, "dn": {}}
    grid = None
    for divide in model.DIVIDES:
        for side in ("up", "dn"):
            data = columns(Path(folder) / f"pump_{side}_{divide}.txt")
            sweep, current = list(data.values())[:2]
            # The clamp takes up's current into its positive node
            value = current if side == "up" else -current
            grid = sweep
            result[side][str(divide)] = [float(v) for v in value]
    result["vctrl"] = [float(v) for v in grid]
    force = {}
    for coarse, label in ((0, "fine"), (1, "coarse")):
        for side in ("up", "dn"):
            text = (Path(folder) / f"force_{side}_{coarse}.txt").read_text()
            found = re.search(r"=\s*([-+0-9.eE]+)", text)
            if not found:
                raise spice.SimulationError(f"force run {side} {label} printed nothing")
            force[f"{side}_{label}"] = abs(float(found.group(1)))
    low = [min(result[side][str(divide)]) for side in ("up", "dn") for divide in model.DIVIDES]
    if min(low) <= 0:
        raise spice.SimulationError("a pump current has the wrong sign")
    at = int(np.argmin(np.abs(np.array(result["vctrl"]) - 0.35)))
    log(f"  pump at N = 16, vctrl 0.35 V: up {result['up']['16'][at] * 1e6:.2f} uA, "
        f"dn {result['dn']['16'][at] * 1e6:.2f} uA per {ipfd * 1e6:.1f} uA; force from {irest * 1e6:.2f} uA "
        + ", ".join(f"{key} {value * 1e6:.1f} uA" for key, value in force.items()))
    return result, force


# Sampling pump, divider and PFD reference, with the ring running
def reference_source(edges, stop):
    points = ["0 0"]
    for edge in edges:
        if edge - EDGE > stop:
            break
        for at, level in ((edge - EDGE / 2, 0), (edge + EDGE / 2, 1), (edge + PERIOD / 2 - EDGE / 2, 1),
                          (edge + PERIOD / 2 + EDGE / 2, 0)):
            points.append(f"{at:.9g} {'{vdd}' if level else 0}")
    return "pwl(" + " ".join(points) + ")"


def ring_deck(netlist, band, vctrl, parts, edges, release, stop, divide=16, iss=0.0, step=5e-12, name=None):
    """The running ring with its regulator, bias and refbuf, and either the sampler or the divider and PFD.

    The part left out is replaced by the core's dummy capacitance for it.
    """
    ties = {"en": 1, "hold": 0, "hi": 1}
    ties.update({f"band{index}": bit for index, bit in enumerate(bits(band, 4))})
    ties.update({f"bit{index}": bit for index, bit in enumerate(bits(divide, 5))})
    ties.update({f"t{index}": bit for index, bit in enumerate(bits(4, 3))})
    nets = {"vdd": "vdd", "vss": "0"}
    lines = [f"* ring with {' and '.join(parts)}", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 {vdd}", *(logic(name, level) for name, level in ties.items()),
             f"vsource source 0 {reference_source(edges, stop)}", f"rsource source ref {SOURCE_RESISTANCE:g}",
             f"vrelease release_drive 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 20e-12:.6g} 0)",
             f"rrelease release_drive release {SOURCE_RESISTANCE:g}", f"vctrl vctrl 0 {vctrl:.5f}",
             instance("refbuf", "refbuf", {**nets, "en": "en", "ref": "ref", "ref_clk": "ref_clk",
                                           "ref_s": "ref_s", "ref_sb": "ref_sb", "ref_d": "ref_d",
                                           "pulse": "pulse"}, netlist),
             instance("bias", "bias", {**nets, "en": "en", "t0": "t0", "t1": "t1", "t2": "t2",
                                       "itotal": "itotal", "ireg": "ireg", "icmp": "icmp", "irest": "irest",
                                       "vlo": "vlo", "vhi": "vhi"}, netlist),
             instance("regulator", "regulator", {**nets, "vctrl": "vctrl", "vreg": "vreg", "en": "en",
                                                 "ibias": "ireg"}, netlist),
             instance("ring", "ring", {**nets, "vreg": "vreg", **{f"band{index}": f"band{index}" for index in range(4)},
                                       "p1": "p1", "n1": "n1", "p2": "p2", "n2": "n2", "p3": "p3", "n3": "n3"},
                      netlist)]
    if "sampler" in parts:
        lines += [f"iiss iss 0 {iss:.6g}",
                  instance("sampler", "sampler", {**nets, "in_p": "p3", "in_n": "n3", "ref_s": "ref_s",
                                                  "ref_sb": "ref_sb", "pulse": "pulse", "iss": "iss",
                                                  "hold": "hold", "vctrl": "vctrl"}, netlist)]
    else:
        lines += ["csampler_p p3 0 {6.4f*cscale}", "csampler_n n3 0 {6.4f*cscale}",
                  "csampler_pulse pulse 0 0.3f", "csampler_s ref_s 0 0.6f", "csampler_sb ref_sb 0 0.6f"]
    if "divider" in parts:
        lines += [instance("divider", "divider", {**nets, "vreg": "vreg", "in_p": "p3", "in_n": "n3",
                                                  **{f"n{index}": f"bit{index}" for index in range(5)},
                                                  "rst": "release", "div": "div", "div_clk": "div_clk"}, netlist),
                  instance("pfd", "pfd", {**nets, "ref_d": "ref_d", "div": "div", "up": "up", "dn": "dn",
                                          "rst": "release"}, netlist),
                  "cdiv_clk div_clk 0 2f", "cup up 0 0.7f", "cdn dn 0 0.5f"]
    else:
        lines += ["cdivider_p p3 0 {0.34f*cscale}", "cdivider_n n3 0 {0.34f*cscale}", "cpfd ref_d 0 0.13f"]

    # The output buffer's input is about the divider's, next to the 6.4 fF dummies
    lines += ["cdummy_p1 p1 0 {6.74f*cscale}", "cdummy_n1 n1 0 {6.74f*cscale}",
              "cdummy_p2 p2 0 {6.74f*cscale}", "cdummy_n2 n2 0 {6.74f*cscale}", "cref_clk ref_clk 0 2f",
              "nitotal itotal itotal 0 0 nmos_lvt l=40n nfin=16", "nicmp icmp icmp 0 0 nmos_lvt l=40n nfin=2",
              "nirest irest irest 0 0 nmos_lvt l=40n nfin=4"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in
              ("ref_s", "ref_sb", "ref_d", "pulse", "itotal", "ireg", "icmp", "vreg", "p1", "n1", "p2", "n2",
               "p3", "n3", "vlo", "vhi") + (("iss",) if "sampler" in parts else ("div", "up", "dn"))]
    saved = "v(ref_s) v(ref_d) v(p3) v(n3) v(release)" + (" i(vctrl)" if "sampler" in parts else " v(div)")
    name = name or "_".join(parts)
    lines += [".ic v(p1)=0", ".option method=trap reltol=1e-3 rshunt=1e10",
              ".control", f"save {saved}", f"tran {step:.3g} {stop:.6g}", "set filetype=binary", f"write {name}.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def sample_charges(folder, name, vdd, settle=2):
    """Phase error and charge into vctrl of each sample of a sampler run, and the ring's crossings."""
    data = spice.read_raw(Path(folder) / f"{name}.raw")
    t = data["time"]
    samples = measure.crossings(t, data["v(ref_s)"], vdd / 2, "fall")
    ring = measure.crossings(t, data["v(p3)"] - data["v(n3)"], 0.0, "rise")
    period = float(np.median(np.diff(ring)))
    before, after = SAMPLE_WINDOW
    samples = samples[(samples > ring[0] + period) & (samples < min(ring[-1] - period, t[-1] - after))][settle:]
    errors = measure.phase_errors(samples, ring)
    charges = []
    for sample in samples:
        window = (t >= sample - before) & (t <= sample + after)
        charges.append(float(np.trapezoid(data["i(vctrl)"][window], t[window])))
    return errors, np.array(charges), ring, samples


def sampler_end(last_sample):
    """Stop time of a sampler run whose last sample is at last_sample.

    The margin past the charge window keeps a ring crossing after the sample, which
    sample_charges needs to keep it.
    """
    return last_sample + SAMPLE_WINDOW[1] + 0.5e-9


def sampling(folder, netlist, band, vctrl, frequency, iss=NOMINAL_ITOTAL * (1 - LOCK_SHARE)):
    """Sampling pump charge against phase error, in two runs.

    The first lets the reference slip by 0.618 of a ring period each cycle, which spreads its
    samples over the period whatever the ring's exact frequency. Its ring crossings then place each
    edge of the second run at a chosen error, densely near the crossing.
    """
    vdd = spice.corner_value("vdd")
    start = 3e-9
    cycles = len(SAMPLER_TARGETS) + 2
    ring_period = 1 / frequency
    edges = [start + index * (16 * ring_period + 0.618 * ring_period) for index in range(cycles)]
    stop = start + (cycles + 0.5) * PERIOD
    simulate(ring_deck(netlist, band, vctrl, ["sampler"], edges, 1e-9, stop, iss=iss, step=SAMPLER_STEP,
                       name="sampler_spread"), folder, "sampler_spread")
    spread_errors, spread_charges, ring, samples = sample_charges(folder, "sampler_spread", vdd)
    delay = float(np.median(samples - np.array(edges)[np.searchsorted(edges, samples) - 1]))

    # Hold the first target for two extra cycles while the sampler settles
    targets = [SAMPLER_TARGETS[0]] * 2 + list(SAMPLER_TARGETS)
    edges = []
    for index, target in enumerate(targets):
        crossing = ring[np.argmin(np.abs(ring - (start + index * PERIOD + delay)))]
        edges.append(crossing - target * PICO - delay)

    stop = min(stop, sampler_end(edges[-1] + delay))
    simulate(ring_deck(netlist, band, vctrl, ["sampler"], edges, 1e-9, stop, iss=iss, step=SAMPLER_STEP,
                       name="sampler"), folder, "sampler")
    placed_errors, placed_charges, _, _ = sample_charges(folder, "sampler", vdd)

    # Merge both runs
    errors = np.concatenate([spread_errors, placed_errors])
    charges = np.concatenate([spread_charges, placed_charges])
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    unique = np.concatenate([[True], np.diff(errors) > 0.2 * PICO])
    errors, charges = errors[unique], charges[unique]
    near = np.abs(errors) < 10 * PICO
    if np.count_nonzero(np.abs(errors) <= 80 * PICO) < 12 or np.count_nonzero(near) < 4:
        raise spice.SimulationError(f"only {np.count_nonzero(near)} samples fell within 10 ps of a crossing")
    slope = np.polyfit(errors[near], charges[near], 1)[0]
    log(f"  sampler: {errors.size} samples, {np.count_nonzero(near)} within 10 ps, slope "
        f"{slope * PICO * 1e15:.3f} fC/ps there at iss {iss * 1e6:.1f} uA")
    return {"phase_error": errors.tolist(), "charge": charges.tolist(), "iss": iss, "band": band,
            "vctrl": vctrl}


def divider(folder, netlist, band, vctrl, frequency, divide=16, cycles=2):
    """Divider delay and first edge after its release, and the PFD's offset from the sampler's zero."""
    vdd = spice.corner_value("vdd")
    start = 3e-9
    edges = [start + index * PERIOD for index in range(cycles + 1)]
    release = edges[0] + model.RELEASE_DELAY
    stop = edges[-1] + 0.5e-9
    # A 2 ps step keeps the PFD's reset edges resolved cold
    simulate(ring_deck(netlist, band, vctrl, ["divider"], edges, release, stop, divide, step=2e-12), folder,
             "divider")
    data = spice.read_raw(Path(folder) / "divider.raw")
    t = data["time"]
    ring = measure.crossings(t, data["v(p3)"] - data["v(n3)"], 0.0, "rise")
    samples = measure.crossings(t, data["v(ref_s)"], vdd / 2, "fall")

    # Delay from the crossing that made each div edge
    divided = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    divided = divided[divided > release]
    if divided.size < 2:
        raise spice.SimulationError("the divider gave fewer than two edges after its release")
    index = np.searchsorted(ring, divided) - 1
    delay = float(np.mean(divided - ring[index]))
    spacing = np.diff(index)
    if np.any(spacing != divide):
        raise spice.SimulationError(f"the divider counted {sorted(set(spacing.tolist()))} ring cycles, not {divide}")
    released = measure.crossings(t, data["v(release)"], vdd / 2, "fall")
    first = int(index[0] - np.searchsorted(ring, released[0]))

    # The PFD's reference input behind the sampling instant
    references = measure.crossings(t, data["v(ref_d)"], vdd / 2, "rise")
    paired = [reference - samples[np.argmin(np.abs(samples - reference))] for reference in references]
    reference_delay = float(np.median(paired))
    log(f"  divider: delay {delay / PICO:.1f} ps, first edge {first} ring cycles after the release; "
        f"ref_d {reference_delay / PICO:.1f} ps after the sampling instant, PFD offset "
        f"{(delay - reference_delay) / PICO:.1f} ps")
    return {"delay": delay, "release_cycles_less_n": first - divide, "pfd_offset": delay - reference_delay}


# Handover law
def handover_deck(netlist, copies, cycles, step=5e-12, raw="handover.raw", fine=None):
    """PFD and handover copies side by side, each with the bias, sampler and pump as loads.

    copies holds (itotal, offset, vint) for each copy: div runs late on ref_d by offset, and vint, where
    it is not None, presets the copy's integrator. With fine given, no step through the edges is
    longer than fine.
    """
    edges = [HANDOVER_START + index * PERIOD for index in range(cycles)]
    stop = edges[-1] + PERIOD
    offsets = sorted({offset for _, offset, _ in copies})
    lines = ["* handover law", ".include header.spice", ".include cells.spice", "vdd vdd 0 {vdd}",
             f"vref ref_src 0 {reference_source(edges, stop)}",
             f"vrst rst_src 0 pwl(0 {{vdd}} {HANDOVER_START / 2:.6g} {{vdd}} {HANDOVER_START / 2 + 20e-12:.6g} 0)"]
    for index, offset in enumerate(offsets):
        lines.append(f"vdiv{index} div{index}_src 0 {reference_source([edge + offset for edge in edges], stop)}")

    # The models give ngspice no truncation error, so a step is as long as the breakpoints let it be.
    # Breakpoints on an idle source keep the XOR's pulses exact whatever other copies share the deck,
    # and through the falling edges they keep the PFD's reset from stalling a longer step.
    if fine:
        early, late, falling = HANDOVER_WINDOW
        times = [f"{time:.12g} 0" for edge in edges
                 for start, end in ((edge, late), (edge + PERIOD / 2, falling))
                 for time in np.arange(start + early, start + offsets[-1] + end + fine / 2, fine)]
        lines += ["vgrid grid 0 pwl(0 0",
                  *("+ " + " ".join(times[index:index + 8]) for index in range(0, len(times), 8)),
                  "+ )", "rgrid grid 0 1k"]

    presets, saved = [], []
    for index, (itotal, offset, vint) in enumerate(copies):
        name = f"_{index}"
        nets = {"vdd": "vdd", "vss": "0", "up": f"up{name}", "dn": f"dn{name}"}
        lines += [
            f"rref{name} ref_src ref_d{name} {SOURCE_RESISTANCE:g}",
            f"rdiv{name} div{offsets.index(offset)}_src div{name} {SOURCE_RESISTANCE:g}",
            f"rrst{name} rst_src rst{name} {SOURCE_RESISTANCE:g}",
            instance(f"pfd{name}", "pfd", {**nets, "ref_d": f"ref_d{name}", "div": f"div{name}", "rst": f"rst{name}"},
                     netlist),
            f"iitotal{name} vdd itotal{name} {itotal:.6g}",
            instance(f"handover{name}", "handover", {**nets, "itotal": f"itotal{name}", "iss": f"iss{name}",
                                                     "ipfd": f"ipfd{name}", "pe_large": f"pe_large{name}"}, netlist),

            # The sampler's and the pump's input diodes sit near 0.25 V below vdd
            f"viss{name} iss{name} 0 {{vdd-0.25}}", f"vipfd{name} ipfd{name} 0 {{vdd-0.25}}",
            f"cup{name} up{name} 0 0.7f", f"cdn{name} dn{name} 0 0.5f", f"cpe{name} pe_large{name} 0 2f",
            *(f"cw_{node}{name} {node}{name} 0 {{cwire}}" for node in ("ref_d", "div", "up", "dn", "itotal"))]
        saved += [f"i(viss{name})", f"i(vipfd{name})", f"v(xhandover{name}.vint)", f"v(pe_large{name})"]
        if vint is not None:
            presets.append(f"v(xhandover{name}.vint)={vint:.5f}")
    if presets:
        lines.append(".ic " + " ".join(presets))
    lines += [".option klu method=trap reltol=1e-3 rshunt=1e10", ".control", "save " + " ".join(saved),
              f"tran {step:.3g} {stop:.6g}", "set filetype=binary", f"write {raw}", ".endc", ".end", ""]
    return "\n".join(lines)


def handover_trip_deck(netlist, currents):
    """The handover at each current with its integrator forced, swept up and then down."""
    lines = ["* pe_large trip", ".include header.spice", ".include cells.spice", "vdd vdd 0 {vdd}",
             "vsweep sweep 0 0"]
    for index, itotal in enumerate(currents):
        name = f"_{index}"
        lines += [f"iitotal{name} vdd itotal{name} {itotal:.6g}",
                  instance(f"handover{name}", "handover",
                           {"vdd": "vdd", "vss": "0", "up": "0", "dn": "0", "itotal": f"itotal{name}",
                            "iss": f"iss{name}", "ipfd": f"ipfd{name}", "pe_large": f"pe_large{name}"}, netlist),
                  f"viss{name} iss{name} 0 {{vdd-0.25}}", f"vipfd{name} ipfd{name} 0 {{vdd-0.25}}",
                  f"vforce{name} xhandover{name}.vint sweep 0"]
    low, high = TRIP_SWEEP
    lines += [".option rshunt=1e10", ".control", "set filetype=binary",
              f"dc vsweep {low:g} {high:g} {TRIP_STEP:g}", "write trip_up.raw",
              f"dc vsweep {high:g} {low:g} {-TRIP_STEP:g}", "write trip_down.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def handover_trips(folder, netlist, currents, vdd):
    """The integrator level at which pe_large rises and at which it falls, at each current."""
    simulate(handover_trip_deck(netlist, currents), folder, "handover_trip")
    trips = []
    for index in range(len(currents)):
        levels = []
        for direction in ("up", "down"):
            data = spice.read_raw(Path(folder) / f"trip_{direction}.raw")
            sweep, flag = data["v(sweep)"], data[f"v(pe_large_{index})"]
            high = flag > vdd / 2
            changes = np.flatnonzero(high[1:] != high[:-1])
            if changes.size != 1 or high[0] == (direction == "up"):
                raise spice.SimulationError(f"pe_large does not switch once in the {direction} sweep "
                                            f"at {currents[index] * 1e6:.2f} uA")
            at = changes[0]
            fraction = (vdd / 2 - flag[at]) / (flag[at + 1] - flag[at])
            levels.append(float(sweep[at] + fraction * (sweep[at + 1] - sweep[at])))
        trips.append(tuple(levels))
    return trips


def handover_cycles(path, copies, cycles, vdd):
    """Integrator level and flag at each reference edge, and the share over each period, of every copy."""
    from scipy import integrate

    data = spice.read_raw(path)
    t = data["time"]
    edges = HANDOVER_START + PERIOD * np.arange(cycles + 1)
    found = []
    for index in range(len(copies)):
        charges = []
        for source in ("viss", "vipfd"):
            charge = integrate.cumulative_trapezoid(np.abs(data[f"i({source}_{index})"]), t, initial=0.0)
            charges.append(np.diff(np.interp(edges, t, charge)))
        levels = np.interp(edges - EDGE, t, data[f"v(xhandover_{index}.vint)"])
        flags = np.interp(edges - EDGE, t, data[f"v(pe_large_{index})"]) > vdd / 2
        found.append({"vint": levels, "share": charges[1] / (charges[0] + charges[1]), "flag": flags})
    return found


def handover_run(folder, netlist, copies, cycles, vdd, name="handover", fine=HANDOVER_FINE, limit=RUN_LIMIT):
    # The PFD's reset edge can stall a 5 ps step; take 2 ps then, at about twice the CPU time
    raw = f"{name}.raw"
    try:
        spice.run(handover_deck(netlist, copies, cycles, raw=raw, fine=fine), folder, name, timeout=limit)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        log(f"  {name}: time step too small at 5 ps, running again at 2 ps")
        spice.run(handover_deck(netlist, copies, cycles, 2e-12, raw, fine), folder, name, timeout=limit)
    return handover_cycles(Path(folder) / raw, copies, cycles, vdd)


def fixed_point(runs):
    """Integrator level, share and time constant where the runs' cycle map has its fixed point.

    Each run gives the level at every reference edge, which moves by a line in the level from one
    edge to the next near the fixed point; the share is taken on a line in the level as well.
    """
    level = np.concatenate([run["vint"][:-1] for run in runs])
    drift = np.concatenate([np.diff(run["vint"]) for run in runs])
    share = np.concatenate([run["share"] for run in runs])
    slope, offset = np.polyfit(level, drift, 1)
    if not -1 < slope < 0:
        raise spice.SimulationError(f"the handover's integrator does not settle (slope {slope:.3g} a cycle)")
    settled = -offset / slope
    share_slope, share_offset = np.polyfit(level, share, 1)
    value = min(max(share_offset + share_slope * settled, 0.0), 1.0)
    return float(settled), float(value), float(-PERIOD / math.log1p(slope))


def threshold(errors, levels, trip):
    """The error at which the settled level reaches the trip level, 0 where it lies above at every error.

    Beyond the last error the last two points are extended on a line.
    """
    order = np.argsort(errors)
    errors, levels = np.asarray(errors, dtype=float)[order], np.asarray(levels, dtype=float)[order]
    if trip <= levels[0]:
        return 0.0
    if trip > levels[-1]:
        slope = (levels[-1] - levels[-2]) / (errors[-1] - errors[-2])
        return float(errors[-1] + (trip - levels[-1]) / slope)
    return float(np.interp(trip, np.maximum.accumulate(levels), errors))


def handover(folder, netlist, currents, offsets=HANDOVER_OFFSETS):
    """Each current's law: share of the steered current in the PFD pump, time constant and pe_large's
    thresholds, at each static error from settled runs.

    The integrator is preset twice: once at two wide levels, whose cycle map gives a first estimate
    of each point's settled level, and again just either side of that estimate, which gives the
    settled level, its share and time constant within the map's curvature over the bracket.
    """
    vdd = spice.corner_value("vdd")
    trips = handover_trips(folder, netlist, currents, vdd)

    # Wide presets about each current's trip level
    copies = [(itotal, offset * PICO, trip[0] + spread) for itotal, trip in zip(currents, trips)
              for offset in offsets for spread in HANDOVER_WIDE]
    runs = handover_run(folder, netlist, copies, HANDOVER_ESTIMATE, vdd, "handover_estimate", fine=None)
    first = [fixed_point(runs[index:index + 2])[0] for index in range(0, len(runs), 2)]

    # Narrow presets, with a point at each current's first estimate of the threshold. The settled
    # level bends over beyond the last error, where the estimate falls short, so the point is placed
    # 15 % further out there to bracket the threshold.
    points = []
    for position, (itotal, trip) in enumerate(zip(currents, trips)):
        levels = first[position * len(offsets):(position + 1) * len(offsets)]
        estimate = threshold(offsets, levels, trip[0])
        if estimate > offsets[-1]:
            estimate = min(1.15 * estimate, 2 * offsets[-1])
        errors = list(offsets)
        if estimate > offsets[0] and min(abs(estimate - offset) for offset in offsets) > 1:
            errors.append(round(estimate, 1))
            slope = (levels[-1] - levels[-2]) / (offsets[-1] - offsets[-2])
            levels = levels + [float(np.interp(estimate, offsets, levels) + slope * max(estimate - offsets[-1], 0))]
        points += [(itotal, error, level) for error, level in zip(errors, levels)]
    copies = [(itotal, error * PICO, level + spread) for itotal, error, level in points
              for spread in (-HANDOVER_NARROW, HANDOVER_NARROW)]
    runs = handover_run(folder, netlist, copies, HANDOVER_CONFIRM, vdd, "handover_confirm")

    laws = []
    for itotal, trip in zip(currents, trips):
        found = {}
        for index, (current, error, _) in enumerate(points):
            if current == itotal:
                found[error] = fixed_point(runs[2 * index:2 * index + 2])
        errors = sorted(found)
        levels = [found[error][0] for error in errors]
        rise, fall = (threshold(errors, levels, level) * PICO for level in trip)
        shares = np.maximum.accumulate([found[offset][1] for offset in offsets])
        law = {"itotal": itotal, "share": [float(value) for value in shares],
               "time_constant": [found[offset][2] for offset in offsets],
               "vint": [found[offset][0] for offset in offsets], "pe_large_rise": rise, "pe_large_fall": fall}
        log(f"  handover at {itotal * 1e6:.2f} uA: share " + " ".join(f"{value:.3f}" for value in law["share"])
            + ", time constant " + " ".join(f"{value * 1e9:.1f}" for value in law["time_constant"])
            + f" ns, pe_large at {rise / PICO:.1f} ps rising, {fall / PICO:.1f} ps falling")
        laws.append(law)
    return laws


def approach_time_constant(levels, near=0.5e-3, far=20e-3):
    """Time constant of a long run's last approach, from the edges between near and far of its final level."""
    distance = np.abs(levels[:-1] - levels[-1])
    used = (distance < far) & (distance > near)
    if used.sum() < 3:
        return float("nan")
    slope = np.polyfit(levels[:-1][used], np.diff(levels)[used], 1)[0]
    return float(-PERIOD / math.log1p(slope)) if -1 < slope < 0 else float("nan")


def handover_long(folder, netlist, currents, extra, offsets=HANDOVER_OFFSETS, length=HANDOVER_LONG):
    """Each current's law from runs that settle from rest, with copies at the extra errors.

    Every current runs in a deck of its own, two at a time.
    """
    vdd = spice.corner_value("vdd")
    cycles = int(round(length / PERIOD))
    trips = handover_trips(folder, netlist, currents, vdd)

    def settle(position):
        errors = list(offsets) + list(extra[position])
        copies = [(currents[position], error * PICO, None) for error in errors]
        runs = handover_run(folder, netlist, copies, cycles, vdd, f"handover_long_{position}", limit=LONG_LIMIT)
        found = {error: run for error, run in zip(errors, runs)}
        levels = [found[error]["vint"][-1] for error in sorted(found)]
        return {"itotal": currents[position], "share": [float(found[offset]["share"][-1]) for offset in offsets],
                "time_constant": [approach_time_constant(found[offset]["vint"]) for offset in offsets],
                "vint": [float(found[offset]["vint"][-1]) for offset in offsets],
                "pe_large_rise": threshold(sorted(found), levels, trips[position][0]) * PICO,
                "pe_large_fall": threshold(sorted(found), levels, trips[position][1]) * PICO,
                "flags": {str(error): float(np.mean(found[error]["flag"][-10:])) for error in errors}}

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(settle, range(len(currents))))


def handover_check(name="handover_check", codes=HANDOVER_CODES):
    """The laws of handover() against runs long enough to settle from rest, with the CPU time of each."""
    folder = spice.stage(name)
    netlist = (folder / "cells.spice").read_text()
    corner = corner_name()
    log(f"checking the handover laws at {corner} in {folder}")
    itotal = loop_current(folder, netlist)[0]["itotal"]
    currents = [itotal[code] for code in codes]

    began = cpu()
    laws = handover(folder, netlist, currents)
    spent = cpu() - began
    log(f"  settled laws: {spent:.0f} s of ngspice CPU")

    # Settle from rest, with copies 1 ps either side of each threshold
    extra = [[round(error, 1) for error in (law["pe_large_rise"] / PICO - 1, law["pe_large_rise"] / PICO + 1)
              if error > 0] for law in laws]
    began = cpu()
    long = handover_long(folder, netlist, currents, extra)
    long_spent = cpu() - began
    log(f"  {HANDOVER_LONG * 1e9:.0f} ns runs: {long_spent:.0f} s of ngspice CPU")

    for code, law, reference in zip(codes, laws, long):
        worst = max(abs(a - b) for a, b in zip(law["share"], reference["share"]))
        log(f"  code {code}: share " + " ".join(f"{a:.3f}/{b:.3f}" for a, b in zip(law["share"], reference["share"]))
            + f" (worst {worst:.3f}); time constant " + " ".join(
                f"{a * 1e9:.1f}/{b * 1e9:.1f}" for a, b in zip(law["time_constant"], reference["time_constant"]))
            + f" ns; pe_large {law['pe_large_rise'] / PICO:.1f}/{reference['pe_large_rise'] / PICO:.1f} ps, flags "
            + ", ".join(f"{error} ps {value:.1f}" for error, value in reference["flags"].items()))
    return {"corner": corner, "codes": list(codes), "itotal": currents, "laws": laws, "long": long,
            "cpu_s": {"laws": round(spent, 2), "long": round(long_spent, 2)}}


def loop_code(band, divide=LOOP_DIVIDE, path=ITRIM_TABLE):
    """The itrim table's code for the loop's band and N, or None where the table has none."""
    try:
        text = Path(path).read_text()
    except OSError:
        return None
    found = re.search(r"\{4'd" + str(band) + r",\s*5'd" + str(divide) + r"\}:\s*itrim_lookup\s*=\s*3'd(\d+);", text)
    return int(found.group(1)) if found else None


def handover_codes(code=None):
    """Codes whose laws the model needs at one loop code, or every code.

    Code 4 is always measured, because its law is also the file's own (handover.share). The model
    interpolates the laws, their time constants and pe_large's thresholds linearly in itotal, so at
    a code between two measured ones only those two count, and a measured code is taken as it is.
    """
    if code is None:
        return HANDOVER_CODES
    if not HANDOVER_CODES[0] <= code <= HANDOVER_CODES[-1]:
        raise ValueError(f"itrim code {code} is outside {HANDOVER_CODES[0]} to {HANDOVER_CODES[-1]}")
    below = max(value for value in HANDOVER_CODES if value <= code)
    above = min(value for value in HANDOVER_CODES if value >= code)
    return tuple(sorted({4, below, above}))


# Regulator response into the ring
def regulator(folder, netlist, vctrl, vreg, current, resistance):
    """Closed-loop gain from vctrl to vreg and its -3 dB frequency, the ring as its small-signal load."""
    source = vreg - current * resistance
    deck = "\n".join([
        "* regulator into the ring's load", ".include header.spice", ".include cells.spice", "vdd vdd 0 {vdd}",
        logic("en", 1), *(logic(f"t{index}", bit) for index, bit in enumerate(bits(4, 3))),
        f"vctrl vctrl 0 dc {vctrl:.5f} ac 1",
        instance("bias", "bias", {"vdd": "vdd", "vss": "0", "en": "en", "t0": "t0", "t1": "t1", "t2": "t2",
                                  "itotal": "itotal", "ireg": "ireg", "icmp": "icmp", "irest": "irest",
                                  "vlo": "vlo", "vhi": "vhi"}, netlist),
        instance("regulator", "regulator", {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vreg": "vreg",
                                            "en": "en", "ibias": "ireg"}, netlist),
        "nitotal itotal itotal 0 0 nmos_lvt l=40n nfin=16", "nicmp icmp icmp 0 0 nmos_lvt l=40n nfin=2",
        "nirest irest irest 0 0 nmos_lvt l=40n nfin=4",

        # The ring's average current and its slope stand for the ring
        f"rring vreg ring {resistance:.6g} noisy=0", f"vring ring 0 {source:.6g}",
        f"cring vreg 0 {{{RING_CAPACITANCE:.4g}*cscale}}", "cw_vreg vreg 0 {cwire}",
        ".control", "ac dec 40 1meg 20g", "set wr_singlescale", "set wr_vecnames",
        "wrdata regulator_ac.txt vm(vreg)", ".endc", ".end", ""])
    simulate(deck, folder, "regulator")
    data = columns(Path(folder) / "regulator_ac.txt")
    frequency, gain = list(data.values())[:2]
    low = gain[0]
    falls = np.flatnonzero(gain < low / math.sqrt(2))
    if not falls.size:
        raise spice.SimulationError("the regulator's response does not fall 3 dB below 20 GHz")
    index = falls[0]
    pole = float(np.exp(np.interp(low / math.sqrt(2), [gain[index], gain[index - 1]],
                                  [np.log(frequency[index]), np.log(frequency[index - 1])])))
    log(f"  regulator: gain {low:.3f}, -3 dB at {pole / 1e6:.0f} MHz (ring load {resistance:.0f} Ohm)")
    return float(low), pole


# Filter values
def passives(folder, netlist, vctrl):
    """R1, C1 and C2 fitted to the filter's impedance from vctrl with C1 connected."""
    from scipy import optimize

    deck = "\n".join([
        "* filter impedance", ".include header.spice", ".include cells.spice", "vdd vdd 0 {vdd}",
        logic("isolate", 0), f"vbias bias 0 {vctrl:.5f}", "rbias bias vctrl 1g", "iin 0 vctrl dc 0 ac 1",
        instance("filter", "filter", {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "c1": "c1",
                                      "isolate": "isolate"}, netlist),
        "cw_c1 c1 0 {cwire}",
        ".control", "ac dec 20 10k 10g", "set wr_singlescale", "set wr_vecnames",
        "wrdata filter_ac.txt vr(vctrl) vi(vctrl)", ".endc", ".end", ""])
    simulate(deck, folder, "filter")
    data = columns(Path(folder) / "filter_ac.txt")
    frequency, real, imaginary = list(data.values())[:3]
    impedance = real + 1j * imaginary
    s = 2j * math.pi * frequency

    # Start from the capacitance at the ends of the sweep
    total = float(np.real(1 / (s[0] * impedance[0])))
    small = float(np.real(1 / (s[-1] * impedance[-1])))

    def residual(parameters):
        r1, c1, c2 = np.exp(parameters)
        fitted = (1 + s * r1 * c1) / (s * (c1 + c2 + s * r1 * c1 * c2))
        ratio = fitted / impedance - 1
        return np.concatenate([ratio.real, ratio.imag])

    fit = optimize.least_squares(residual, np.log([1.5e3, total - small, small]))
    r1, c1, c2 = (float(value) for value in np.exp(fit.x))
    worst = float(np.max(np.abs(residual(fit.x))))
    if worst > 0.05:
        raise spice.SimulationError(f"the filter's impedance departs {worst * 100:.0f} % from R1, C1 and C2")

    # Leakage of C1 with the switch open, vctrl held at c1 as the follower will hold it
    deck = "\n".join([
        "* filter leakage in standby", ".include header.spice", ".include cells.spice", "vdd vdd 0 {vdd}",
        logic("isolate", 1), f"vctrl vctrl 0 {vctrl:.5f}", f"vc1 c1 0 {vctrl:.5f}",
        instance("filter", "filter", {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "c1": "c1",
                                      "isolate": "isolate"}, netlist),
        ".control", "op", "print i(vc1)", ".endc", ".end", ""])
    simulate(deck, folder, "filter_leakage")
    found = re.search(r"^\s*i\(vc1\)\s*=\s*([-+0-9.eE]+)", (Path(folder) / "filter_leakage.log").read_text(),
                      re.MULTILINE | re.I)
    if not found:
        raise spice.SimulationError("the filter leakage run printed no current")

    # The clamp sinks what leaks into c1, so the leakage into C1 is its current
    leakage = float(found.group(1))
    log(f"  filter: R1 {r1 / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, fit within "
        f"{worst * 100:.1f} %; C1 leakage {leakage * 1e12:.2f} pA")
    return {"r1": r1, "c1": c1, "c2": c2, "c1_leakage": leakage}


# Standby follower
def follower_deck(netlist, level):
    """One follower running into C2 and one off with vctrl held, both with c1 at level."""
    return "\n".join([
        "* standby follower", ".include header.spice", ".include cells.spice", "vdd vdd 0 {vdd}",
        f"vc1 c1 0 {level:.5f}", logic("on", 1), logic("off", 0),
        instance("follower_on", "follower", {"vdd": "vdd", "vss": "0", "en": "on", "c1": "c1",
                                             "vctrl": "vctrl_on"}, netlist),
        instance("follower_off", "follower", {"vdd": "vdd", "vss": "0", "en": "off", "c1": "c1",
                                              "vctrl": "vctrl_off"}, netlist),
        f"c2 vctrl_on 0 {{{FOLLOWER_LOAD:.4g}*cscale}}", f"vhold vctrl_off 0 {level:.5f}",
        "cw_vctrl_on vctrl_on 0 {cwire}", "cw_c1 c1 0 {cwire}",
        ".option gmin=1e-15", ".control", "op", f"let offset = v(vctrl_on) - {level:.5f}",
        "let leakage = i(vhold)", "print offset", "print leakage", ".endc", ".end", ""])


def follower_figures(values):
    """Offset and the current into vctrl with en low, from the follower run's printed values."""
    try:
        offset, leakage = float(values["offset"]), float(values["leakage"])
    except KeyError as missing:
        raise spice.SimulationError(f"follower run printed no {missing}") from None
    if not (math.isfinite(offset) and math.isfinite(leakage)):
        raise spice.SimulationError("the follower run printed a value that is not finite")
    if abs(offset) > 0.1:
        raise spice.SimulationError(f"the follower's output sits {offset * 1e3:.0f} mV from c1, so it is not following")
    return {"offset": offset, "leakage_vctrl": leakage}


def follower(folder, netlist, level):
    # The current held by vhold is what the off follower puts into vctrl
    found = follower_figures(simulate(follower_deck(netlist, level), folder, "follower"))
    log(f"  follower at c1 {level:.4f} V: offset {found['offset'] * 1e3:+.3f} mV, "
        f"into vctrl with en low {found['leakage_vctrl'] * 1e12:+.3f} pA")
    return found


# Comparator
def comparator(folder, netlist, level):
    """Offset from a slow ramp on inp, and the noise of one decision from the input pair's .noise."""
    vdd = spice.corner_value("vdd")
    cycles = COMPARATOR_CYCLES
    stop = (cycles + 1) * PERIOD
    deck = "\n".join([
        "* comparator offset", ".include header.spice", ".include cells.spice", "vdd vdd 0 {vdd}",
        f"vclk clk_drive 0 pulse(0 {{vdd}} {PERIOD / 2:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"rclk clk_drive clk {SOURCE_RESISTANCE:g}",
        f"vinp inp 0 pwl(0 {level - COMPARATOR_SPAN / 2:.6g} {stop:.6g} {level + COMPARATOR_SPAN / 2:.6g})",
        f"vinn inn 0 {level:.6g}",
        instance("comparator", "comparator", {"vdd": "vdd", "vss": "0", "clk": "clk", "inp": "inp", "inn": "inn",
                                              "out": "out"}, netlist),
        "cout out 0 1f", "cw_clk clk 0 {cwire}",
        ".option method=trap", ".control", "save v(out) v(clk) v(xcomparator.on) v(xcomparator.op) v(inp)",
        f"tran 5p {stop:.6g}", "set filetype=binary", "write comparator.raw", ".endc", ".end", ""])
    simulate(deck, folder, "comparator")
    data = spice.read_raw(Path(folder) / "comparator.raw")
    t = data["time"]
    rises = measure.crossings(t, data["v(clk)"], vdd / 2, "rise")
    decisions, inputs, integration = [], [], []
    for rise in rises[:-1]:
        at = rise + PERIOD / 2 - 0.2e-9
        decisions.append(float(np.interp(at, t, data["v(out)"])) > vdd / 2)
        inputs.append(float(np.interp(rise, t, data["v(inp)"])) - level)
        lower = np.minimum(data["v(xcomparator.on)"], data["v(xcomparator.op)"])
        after = (t > rise)
        dropped = np.flatnonzero(after & (lower < vdd - 0.2))
        if dropped.size:
            integration.append(t[dropped[0]] - rise)
    decisions, inputs = np.array(decisions), np.array(inputs)
    if decisions.all() or not decisions.any():
        raise spice.SimulationError("the comparator did not change its decision over the ramp")
    first = int(np.argmax(decisions))
    offset = 0.5 * (inputs[first] + inputs[max(first - 1, 0)])
    window = float(np.median(integration)) if integration else math.nan
    if not math.isfinite(window):
        raise spice.SimulationError("the comparator's integration time was not found")

    # Pair noise through the integration window, as a white input density over 1/(2 t)
    pair = [line.split(";")[0] for line in
            re.search(r"^\.subckt\s+comparator\b.*?^\.ends", netlist, re.S | re.M | re.I).group(0).splitlines()
            if re.match(r"^N(tail|inp|inn)\s", line, re.I)]
    if len(pair) != 3:
        raise spice.SimulationError("the comparator's tail and input pair were not found")
    deck = "\n".join([
        "* comparator pair noise", ".include header.spice", "vdd vdd 0 {vdd}", "vss vss 0 0", "vclk clk 0 {vdd}",
        f"vinp inp 0 dc {level:.6g} ac 1", f"vinn inn 0 {level:.6g}", *pair,
        "vdp vdd xp 0", "vdn vdd xn 0", "hp dp 0 vdp 1", "hn dn 0 vdn 1",
        ".noise v(dp,dn) vinp dec 20 1meg 100g", ".control", "run", "setplot noise1",
        "wrdata comparator_noise.txt inoise_spectrum", ".endc", ".end", ""])
    simulate(deck, folder, "comparator_noise")
    table = np.loadtxt(Path(folder) / "comparator_noise.txt")
    frequency, density = table[:, 0], table[:, 1]
    variance = float(np.trapezoid(density ** 2 * np.sinc(frequency * window) ** 2, frequency))
    noise = math.sqrt(variance)
    log(f"  comparator: offset {offset * 1e3:.2f} mV, integration {window * 1e12:.0f} ps, "
        f"noise {noise * 1e3:.3f} mV rms")
    return {"offset": float(offset), "noise": noise}


# Whole corner
def lock_band(curves, target_hz):
    """Measured band whose curve reaches target_hz nearest the middle of the control range, and its vctrl."""
    middle = 0.5 * sum(CONTROL_RANGE)
    found = []
    for band, points in curves.items():
        x = np.array([point["vctrl"] for point in points])
        y = np.array([point["frequency"] for point in points])
        if y[0] <= target_hz <= y[-1]:
            found.append((abs(np.interp(target_hz, y, x) - middle), band, float(np.interp(target_hz, y, x))))
    if not found:
        raise spice.SimulationError(f"no measured band reaches {target_hz / 1e9:g} GHz")
    _, band, vctrl = min(found)
    return band, vctrl


def corner_name():
    text = spice.header()
    first = text.splitlines()[0].lstrip("* ").strip() if text else ""
    if first in model.CORNERS:
        return first
    temp = spice.corner_value("temp")
    for name, corner in spice.corners().items():
        if abs(corner["temp"] - temp) < 1e-6 and abs(corner["vdd"] - spice.corner_value("vdd")) < 1e-9:
            return name
    raise spice.SimulationError("the run's corner is not one of the locked corners")


def handover_laws(folder, netlist, itotal, codes):
    """The laws at codes, with code 4's law and its time constant at zero error as the file's own."""
    laws = handover(folder, netlist, [itotal[code] for code in codes])
    middle = laws[codes.index(4)] if 4 in codes else laws[len(laws) // 2]
    return {"phase_error": [offset * PICO for offset in HANDOVER_OFFSETS], "share": middle["share"],
            "time_constant": middle["time_constant"][0], "laws": laws}


def small_blocks(folder, netlist, points, band, vlock, level, irest):
    """Regulator into the ring, pump, divider, filter, comparator and follower at the lock point."""
    gain, resistance, vreg, current = regulator_gain(points, vlock)
    ac_gain, pole = regulator(folder, netlist, vlock, vreg, current, resistance)
    return ((ac_gain, pole, gain), pump(folder, netlist, irest),
            divider(folder, netlist, band, vlock, LOOP_DIVIDE * REFERENCE_HZ),
            passives(folder, netlist, vlock), comparator(folder, netlist, level), follower(folder, netlist, vlock))


def characterise(name="model", bands=MEASURED_BANDS, band=None, vlock=None, comparator_level=None):
    """Measure every block the model uses at this run's corner and return the Blocks data.

    With band and vlock given, only that band's curve is measured (the loop bench's mode).
    """
    folder = spice.stage(name, [*spice.BLOCKS, *(["follower"] if "follower" not in spice.BLOCKS else [])])
    netlist = (folder / "cells.spice").read_text()
    corner = corner_name()
    began, started = cpu(), time.monotonic()

    loop_mode = band is not None
    log(f"characterising the blocks at {corner} in {folder}")
    bias_result, dac_windows, irest = loop_current(folder, netlist)
    vlo, vhi = dac_windows[PRESET_WINDOW]

    codes = HANDOVER_CODES
    if loop_mode:
        code = loop_code(band)
        if code is None:
            log(f"  no itrim code for band {band} in {ITRIM_TABLE.name}, so every law is measured")
        else:
            codes = handover_codes(code)
            log(f"  handover laws at codes {', '.join(map(str, codes))} for the loop's code {code}")

    # Run the handover laws, then the small blocks, in a second ngspice beside the tuning and the sampler.
    # The decks have names of their own. A fault's rerun of this bench gets one core slot, so the second
    # ngspice takes up the other core of a two-core machine.
    with ThreadPoolExecutor(max_workers=1) as beside:
        laws = beside.submit(handover_laws, folder, netlist, bias_result["itotal"], codes)

        # Tuning and the 4 GHz lock point
        measured = tuning(folder, [band] if band is not None else bands)
        if band is None:
            levels, table, residual, stopped = fill_bands(measured)
            frequency_rows = [row.tolist() for row in table]
            band, vlock = lock_band(measured, LOOP_DIVIDE * REFERENCE_HZ)
        else:
            levels = [point["vctrl"] for point in measured[band]]
            frequency_rows = [None] * model.BANDS
            frequency_rows[band] = [point["frequency"] for point in measured[band]]
            residual, stopped = 0.0, []
            vlock = vlock if vlock is not None else lock_band(measured, LOOP_DIVIDE * REFERENCE_HZ)[1]
        log(f"  4 GHz lock point: band {band}, vctrl {vlock:.4f} V")
        level = 0.5 * (vlo + vhi) if comparator_level is None else comparator_level
        small = beside.submit(small_blocks, folder, netlist, measured[band], band, vlock, level, irest)
        sampler = sampling(folder, netlist, band, vlock, LOOP_DIVIDE * REFERENCE_HZ)
        law = laws.result()
        (ac_gain, pole, gain), (pump_result, force), divided, filter_values, decided, followed = small.result()
    spent = {"blocks": round(cpu() - began, 2)}

    data = {
        "corner": corner,
        "generated_by": "hyarin/characterise.py (block measurements in ngspice at this corner)",
        "reference_hz": REFERENCE_HZ,
        "control_range": list(CONTROL_RANGE),
        "tuning": {"vctrl": list(levels), "frequency": frequency_rows, "measured_bands": sorted(measured),
                   "fit_residual": residual, "not_running": stopped},
        "bias": bias_result,
        "pump": pump_result,
        "sampler": sampler,
        "handover": law,
        "divider": divided,
        "regulator": {"gain": gain, "pole_hz": pole, "ac_gain": ac_gain},
        "filter": filter_values,
        "force": force,
        "dac": {"windows": dac_windows, "bits": 6},
        "comparator": decided,
        "follower": followed,
        "lock_point": {"band": band, "vctrl": vlock},
        "cpu_s": spent,
    }
    log(f"  ngspice CPU: {spent['blocks']:.0f} s over two ngspice at a time, {time.monotonic() - started:.0f} s of wall time")
    return data


def main():
    import argparse
    import json
    import os

    parser = argparse.ArgumentParser(description="Measure the model's blocks at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", required=True)
    parser.add_argument("--handover-check", action="store_true",
                        help="only the handover laws, against runs that settle from rest")
    parser.add_argument("--codes", type=int, nargs="+", default=list(HANDOVER_CODES),
                        help="itrim codes of the handover check")
    arguments = parser.parse_args()
    if not os.environ.get("SIGNOFF_HEADER"):
        os.environ["HYARIN_CORNER"] = arguments.corner
    if arguments.handover_check:
        found = handover_check(f"handover_check_{arguments.corner}", tuple(arguments.codes))
        Path(arguments.output).write_text(json.dumps(found, indent=1) + "\n")
    else:
        data = characterise(f"characterise_{arguments.corner}")
        model.Blocks(data, arguments.corner).save(arguments.output)
    log(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
