#!/usr/bin/env python3
"""Standby testbench"""

import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, measure, spice  # noqa: E402
from hyarin.oscillator import bits  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
WRAPPER = HERE / "standby_logic.sv"

PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 30e-12
DIVIDE = 16
CODES = 64
WINDOWS = 8
VOTES = 9
DAC_SETTLE = 10

# Sequence, in reference cycles and seconds
SAVE_CYCLES = 69
STANDBY_TIME = 100e-6
ENTRY_CYCLES = 12
POWER_START = 0.5e-6
POWER_LENGTH = 1e-6
RESUME_CYCLES = 4
WAKE_LIMIT = 1.2e-6
RAMP = 1e-6

# The logic's first tracking vote clocks the comparator from cycle 13 of the run and the next
# every 43 cycles (TRACK_GAP, DAC_SETTLE and the vote), so SAVE_CYCLES holds two decisions. The
# first vote of a wake comes 27 cycles after the standby pin falls (synchroniser, BIAS_START and
# DAC_SETTLE).
DECISIONS_BEFORE_STANDBY = 2
FIRST_VOTE = 13
TRACK_PERIOD = 43
WAKE_FIRST_VOTE = 27
DECKS = {"high_to_low": (0.70, 0.665), "low_to_high": (0.665, 0.70)}
POWER_DECK = "high_to_low"

# Logic ports of the core, driven by the logic through 1 kOhm
CONTROLS = ["band0", "band1", "band2", "band3", "ndiv0", "ndiv1", "ndiv2", "ndiv3", "ndiv4",
            "t0", "t1", "t2", "boost", "en_bias", "en_reg", "en_ref", "en_out", "div_rst", "pfd_rst",
            "hold", "force_up", "force_dn", "coarse", "isolate", "dac_rst",
            "d0", "d1", "d2", "d3", "d4", "d5", "w0", "w1", "w2", "cmp_clk"]
MONITORS = ["lock", "state0", "state1", "state2", "state3", "code0", "code1", "code2", "code3", "code4",
            "code5", "codes_valid", "vote_done", "vote_above", "vote_unanimous", "closed"]
LOGIC_INPUTS = ["ref_clk", "standby", "div_logic", "pe_large", "cmp"]
NEW_PORTS = ("coarse", "w0", "w1", "w2")

# The regulator is held off through the whole run, and with it the ring, divider and buffer. A
# running ring needs about 1 ps steps, some 5 CPU minutes per 100 ns of this core, and the save and
# the wake take about 0.6 us a deck. Until the standby pin rises the pumps are parked as well
# (divider and PFD in reset, hold high, buffer off), because a locked loop cannot run without its
# ring, and the logic's div_clk comes from a source in step with the reference, as a locked
# divider's would, so that the logic stays locked while it tracks. en_ref is held off with en_reg,
# because the logic drives both from one term and the gated reference clocks feed only the parked
# sampler and PFD.
HELD_OFF = {"en_reg": 0, "en_ref": 0}
PARKED = {"en_out": 0, "div_rst": 1, "pfd_rst": 1, "hold": 1}

SAVED_NODES = ["xcore.c1", "xcore.vctrl", "xcore.vdac", "xcore.vlo", "xcore.vhi", "vdd", "ref_clk", "standby", "cmp"]


class BenchError(RuntimeError):
    pass


class RunFailed(spice.SimulationError):
    """A failed ngspice run, with the CPU seconds it took."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def log(text):
    print(f"standby: {text}", flush=True)


def subckt_ports(text, name):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)$((?:\n\+.*$)*)", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BenchError(f"no subcircuit {name} in the netlist")
    words = (found.group(1) + " " + found.group(2).replace("\n+", " ")).split()
    return [word.lower() for word in words if "=" not in word]


def core_blocks(core):
    """The blocks that the core instantiates, in order."""
    blocks = []
    for line in core.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x") and words[-1] not in blocks:
            blocks.append(words[-1])
    return blocks


def lock_point(corner):
    """Band and lock voltage at N = 16 from the corner's measured blocks (tests/cases)."""
    path = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
    try:
        point = json.loads(path.read_text())["lock_point"]
        return int(point["band"]), float(point["vctrl"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no lock point for corner {corner} in {path}: {error}") from None


def itrim_code(band, divide):
    text = (ROOT / "rtl" / "itrim_table.svh").read_text()
    found = re.search(rf"\{{4'd{band}, 5'd{divide}\}}:\s*itrim_lookup\s*=\s*3'd(\d)", text)
    if not found:
        raise BenchError(f"rtl/itrim_table.svh has no entry for band {band} and N = {divide}")
    return int(found.group(1))


def pwl(points):
    return "pwl(" + " ".join(f"{when:.12g} {level:.6g}" for when, level in points) + ")"


def clock_points(edges, level, delay=0.0, width=PERIOD / 2):
    """PWL corners of a clock with 30 ps edges, high for width from each edge plus delay."""
    points = [(0.0, 0.0)]
    for edge in edges:
        start = edge + delay
        for when, high in ((start - EDGE / 2, 0), (start + EDGE / 2, 1), (start + width - EDGE / 2, 1),
                           (start + width + EDGE / 2, 0)):
            points.append((when, level(when) if high else 0.0))
    return points


def step_points(times_levels, edge=EDGE):
    """PWL corners of a level that steps to each (time, level) with a 30 ps edge."""
    points = [(0.0, times_levels[0][1])]
    for when, level in times_levels[1:]:
        points += [(when - edge / 2, points[-1][1]), (when + edge / 2, level)]
    return points


def tick_source(edges, before=30e-12, after=300e-12, spacing=10e-12):
    """A 0 V source whose PWL corners hold the time step to spacing around each edge.

    ngspice stops a step at every PWL corner. Around the edges at which the comparator is clocked and
    the DAC switches, steps of up to 0.5 ns before the edge left Newton unable to converge at any
    step (timestep too small), and steps of 10 ps did not. The corners do this only where it is
    needed, so the quiet stretch of standby still takes long steps.
    """
    afters = after if isinstance(after, list) else [after] * len(edges)
    times = set()
    for edge, length in zip(edges, afters):
        for index in range(-int(round(before / spacing)), int(round(length / spacing)) + 1):
            times.add(round(edge + index * spacing, 15))
    points = [(0.0, 0.0), *((when, 0.0) for when in sorted(times) if when > 0)]
    return [f"Vtick tick 0 {pwl(points)}", "Rtick tick 0 1k"]


# DAC code levels

def dac_deck(cells, vdd, levels, itrim):
    """A short run of the bias, DAC and comparator that settles each (window, code, votes, c1) in turn.

    Each level is read once the DAC has settled, and again just before each comparator clock of a
    vote, which the run gives as the logic does (one clock a reference cycle after DAC_SETTLE).
    """
    ports = {name: subckt_ports(cells, name) for name in ("bias", "cdac", "comparator")}
    nets = {"vdd": "vdd", "vss": "0", "en": "high", "boost": "0", "vlo": "vlo", "vhi": "vhi"}
    for index, bit in enumerate(bits(itrim, 3)):
        nets[f"t{index}"] = "high" if bit else "0"
    for index in range(3):
        nets[f"w{index}"] = f"w{index}"
    outputs = [name for name in ports["bias"] if name not in nets]
    bias_line = "xbias " + " ".join(nets.get(name, f"{name}_load") for name in ports["bias"]) + " bias"
    loads = "\n".join(f"Vload_{name} {name}_load 0 {vdd / 2}" for name in outputs)

    dac_nets = {"vdd": "vdd", "vss": "0", "rst": "rst", "vlo": "vlo", "vhi": "vhi", "vdac": "vdac",
                **{f"d{index}": f"d{index}" for index in range(6)}}
    cmp_nets = {"vdd": "vdd", "vss": "0", "clk": "clk", "inp": "c1", "inn": "vdac", "out": "cmpout"}
    for block, mapping in (("cdac", dac_nets), ("comparator", cmp_nets)):
        missing = set(ports[block]) - set(mapping)
        if missing:
            raise BenchError(f"{block} has ports the bench does not drive: {sorted(missing)}")
    dac_line = "xdac " + " ".join(dac_nets[name] for name in ports["cdac"]) + " cdac"
    cmp_line = "xcmp " + " ".join(cmp_nets[name] for name in ports["comparator"]) + " comparator"

    # Reset for 6 ns with every bit low, set the code, settle, then clock the votes
    reads, rst, clock, inputs = [], [(0.0, vdd)], [(0.0, 0.0)], [(0.0, levels[0][3])]
    data = {index: [(0.0, 0.0)] for index in range(6)}
    window_bits = {index: [(0.0, 0.0)] for index in range(3)}
    start = 1e-9
    for window, code, count, c1 in levels:
        rst += [(start, vdd), (start + 6e-9, 0.0)]
        inputs += [(start, c1)]
        for index, bit in enumerate(bits(code, 6)):
            data[index] += [(start, 0.0), (start + 7e-9, vdd * bit)]
        for index, bit in enumerate(bits(window, 3)):
            window_bits[index] += [(start, vdd * bit)]
        settled = start + 7e-9 + DAC_SETTLE * PERIOD
        clocks = [settled + index * PERIOD for index in range(count)]
        for edge in clocks:
            clock += [(edge, vdd), (edge + PERIOD / 2, 0.0)]
        reads.append([settled - 0.05e-9, *(edge - 0.05e-9 for edge in clocks[1:])] if count else [settled - 0.05e-9])
        start = settled + count * PERIOD + 1e-9
    edges = [when for when, _ in rst[1:] + clock[1:]] + [when for points in data.values() for when, _ in points[1:]]
    sources = [*tick_source(edges),
               f"Vrst rst_drive 0 {pwl(step_points(rst))}", "Rrst rst_drive rst 1k",
               f"Vclk clk_drive 0 {pwl(step_points(clock))}", "Rclk clk_drive clk 1k",
               f"Vc1 c1_drive 0 {pwl(step_points(inputs))}", "Rc1 c1_drive c1 1k"]
    for index in range(6):
        sources += [f"Vd{index} d{index}_drive 0 {pwl(step_points(data[index]))}",
                    f"Rd{index} d{index}_drive d{index} 1k"]
    for index in range(3):
        sources += [f"Vw{index} w{index}_drive 0 {pwl(step_points(window_bits[index]))}",
                    f"Rw{index} w{index}_drive w{index} 1k"]
    stop = start
    deck = "\n".join([
        "* hyarin standby bench, DAC code levels",
        ".include header.spice",
        ".include cells.spice",
        f"Vdd vdd 0 {vdd}",
        f"Vhigh high_drive 0 {vdd}",
        "Rhigh high_drive high 1k",
        loads,
        *sources,
        bias_line, dac_line, cmp_line,
        "Ccmpout cmpout 0 1f",
        "Cw_vdac vdac 0 {cwire}",
        ".ic v(cmpout)=0",
        ".option method=trap reltol=1e-4",
        ".control",
        # A 10 ps largest step under votes, because the run stopped at a comparator clock at ss_hot
        # with 0.5 ns and the PWL corners around each clock
        f"tran 10p {stop:.6g} 0 {'10p' if any(count for _, _, count, _ in levels) else '0.5n'}",
        "set filetype=binary",
        "write dac.raw v(vdac) v(vlo) v(vhi)",
        ".endc",
        ".end",
    ])
    return deck + "\n", reads


def dac_levels(folder, cells, vdd, levels, itrim, name):
    """vdac of each level: settled, then before each clock of its vote."""
    deck, reads = dac_deck(cells, vdd, levels, itrim)
    cpu = run_deck(deck, folder, name)
    wave = spice.read_raw(folder / "dac.raw")
    values = [[measure.value_at(wave["time"], wave["v(vdac)"], when) for when in times] for times in reads]
    return values, cpu


def preset_between(lower, upper):
    """The c1 between the vote levels of two codes that lies farthest from vdac at every clock.

    The clocks of a vote pull vdac down by several LSB, so vdac sweeps past c1 during a vote. A c1
    close to vdac at some clock leaves the comparator near metastable there, and the transient
    then stopped with its time step too small.
    """
    low, high = vote_level(lower), vote_level(upper)
    if not high > low:
        raise BenchError(f"the vote level of the upper code ({high * 1e3:.3f} mV) is not above that of the "
                         f"lower ({low * 1e3:.3f} mV)")
    marks = sorted(level for level in [*lower, *upper] if low < level < high)
    bounds = [low, *marks, high]
    gap, index = max((bounds[index + 1] - bounds[index], index) for index in range(len(bounds) - 1))
    return (bounds[index] + bounds[index + 1]) / 2, gap / 2


def vote_level(reads):
    """The level that a majority of the vote's decisions sees: vdac at its middle clock."""
    if len(reads) != VOTES:
        raise BenchError(f"a vote needs {VOTES} reads of vdac, the run gave {len(reads)}")
    return reads[VOTES // 2]


def choose_window(levels, vlock):
    """The window whose code 0 to 63 line holds vlock with the most margin, and the code below it."""
    best = None
    for window in range(WINDOWS):
        low, high = levels[window]
        margin = min(vlock - low, high - vlock)
        if best is None or margin > best[0]:
            best = (margin, window)
    margin, window = best
    low, high = levels[window]
    if margin <= 0:
        raise BenchError(f"no DAC window holds the lock voltage {vlock:.4f} V")
    lsb = measure.dac_lsb(low, high, CODES)
    code = int(np.clip(np.floor((vlock - low) / lsb), 1, CODES - 3))
    return window, code


# Main run

def check_log(text, status, source):
    """Refuse a run whose log shows a failure, since ngspice can stop short and still exit 0."""
    found = spice.FAILURES.search(text)
    if found:
        raise spice.SimulationError(f"{source}: ngspice failed ({found.group(0)})")
    if status != 0:
        raise spice.SimulationError(f"{source}: ngspice failed with exit status {status}")


def run_deck(deck, folder, name):
    """Run one deck and return ngspice's CPU seconds; a failure raises."""
    folder = Path(folder)
    spice.clear(folder, [*spice.outputs(deck), f"{name}.log"])
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    try:
        check_log((folder / f"{name}.log").read_text(errors="replace"), process.returncode, folder / f"{name}.sp")
    except spice.SimulationError as error:
        raise RunFailed(str(error), cpu) from None
    return cpu


def compile_logic(folder, band, code, window, name):
    """Compile the RTL with the bench wrapper for d_cosim."""
    sources = [str(WRAPPER), *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))]
    target = folder / f"{name}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-I", str(ROOT), "-s", "standby_logic", "-o", str(target),
               f"-Pstandby_logic.BAND={band}", f"-Pstandby_logic.CODE={code}",
               f"-Pstandby_logic.WINDOW={window}", f"-Pstandby_logic.NDIV={DIVIDE}", *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return target


class Timeline:
    """Event times of one deck."""

    def __init__(self, power):
        self.pin_rise = FIRST_EDGE + SAVE_CYCLES * PERIOD + PERIOD / 4
        self.park_end = self.pin_rise + 10 * PERIOD
        self.divider_end = self.pin_rise + 10 * PERIOD
        self.pin_fall = self.pin_rise + STANDBY_TIME
        self.ramp = self.pin_rise + STANDBY_TIME / 2 - RAMP / 2
        self.power = (self.pin_rise + POWER_START, self.pin_rise + POWER_START + POWER_LENGTH) if power else None
        stop_first = self.power[1] if power else self.pin_rise + ENTRY_CYCLES * PERIOD
        self.reference_stop = stop_first
        self.reference_resume = self.pin_fall - RESUME_CYCLES * PERIOD
        self.stop = self.pin_fall + WAKE_LIMIT

    def voting(self, edge):
        """Whether the step is held short around this reference edge.

        That is wherever the comparator can be clocked (the save's tracking votes and the wake from
        its first vote), and through the standby entry and the power window, where runs stopped at a
        reference edge once the bias was off.
        """
        cycle = (edge - FIRST_EDGE) / PERIOD
        for decision in range(DECISIONS_BEFORE_STANDBY):
            first = FIRST_VOTE + decision * TRACK_PERIOD
            if first - 2 <= cycle <= first + VOTES + 2:
                return True
        if self.pin_rise - PERIOD <= edge <= self.reference_stop:
            return True
        return edge >= self.pin_fall + (WAKE_FIRST_VOTE - 2) * PERIOD

    def edges(self):
        """Reference edges: running through the save, the standby entry and the wake."""
        first = np.arange(FIRST_EDGE, self.reference_stop, PERIOD)
        start = FIRST_EDGE + np.ceil((self.reference_resume - FIRST_EDGE) / PERIOD) * PERIOD
        second = np.arange(start, self.stop + PERIOD, PERIOD)
        return [*first, *second]


# Solver settings of the core deck, tried in turn. A deck that stops with its time step too small
# (at a comparator clock, a DAC reset or the standby entry, and not at the same place for every
# setting) runs again with the next. reltol stays at 1e-3 because the operating point fails at 1e-4.
SETTINGS = [
    "method=trap reltol=1e-3 abstol=1e-13 chgtol=1e-16 maxord=2 rshunt=1e12 klu",
    "method=trap reltol=1e-3 abstol=1e-13 chgtol=1e-16 maxord=2 rshunt=1e12",
    "method=gear reltol=1e-3 abstol=1e-13 maxord=2 rshunt=1e12",
]


def run_settings(make_deck, folder, name):
    """Run a deck with each setting in turn until one runs through; CPU seconds in all and the setting."""
    spent = 0.0
    for index, options in enumerate(SETTINGS):
        try:
            return spent + run_deck(make_deck(options), folder, name), index
        except RunFailed as error:
            spent += error.cpu
            log_path = Path(folder) / f"{name}.log"
            if log_path.exists():
                log_path.replace(Path(folder) / f"{name}_setting{index}.log")
            if "imestep too small" not in str(error) or index == len(SETTINGS) - 1:
                raise
            log(f"{folder.name}: {error}; running again with setting {index + 1}")
    raise BenchError(f"{folder / name}: no setting ran")


def main_deck(core, ports, supplies, preset, timeline, vvp, options=SETTINGS[0]):
    """Deck text of one standby run: the core on transistors with the RTL through d_cosim."""
    save, wake = supplies
    band, code, window, itrim, c1 = preset["band"], preset["code"], preset["window"], preset["itrim"], preset["c1"]

    def supply(when):
        return save if when < timeline.ramp + RAMP / 2 else wake

    # Preset levels of the locked logic for the operating point
    locked = {f"band{index}": bit for index, bit in enumerate(bits(band, 4))}
    locked.update({f"ndiv{index}": bit for index, bit in enumerate(bits(DIVIDE, 5))})
    locked.update({f"t{index}": bit for index, bit in enumerate(bits(itrim, 3))})
    locked.update({f"w{index}": bit for index, bit in enumerate(bits(window, 3))})
    locked.update({f"d{index}": 0 for index in range(6)})
    locked.update(boost=0, en_bias=1, en_reg=1, en_ref=1, en_out=1, div_rst=0, pfd_rst=0, hold=0,
                  force_up=0, force_dn=0, coarse=0, isolate=0, dac_rst=1, cmp_clk=0)

    drives = []
    for name in CONTROLS:
        if name in HELD_OFF:
            level = f"{HELD_OFF[name]}"
        elif name in PARKED:
            level = f"(time < {timeline.park_end:.9g} ? {PARKED[name]} : v({name}_logic))"
        else:
            level = f"(time < 0.5n ? {locked[name]} : v({name}_logic))"
        drives.append(f"B{name} {name}_drive 0 V = v(vdd) * {level}")
        drives.append(f"R{name} {name}_drive {name} 1k")

    nets = {"vdd": "vdd", "vss": "0"}
    core_line = "xcore " + " ".join(nets.get(name, name) for name in ports) + " hyarin"

    edges = timeline.edges()
    reference = clock_points(edges, supply)
    divider_edges = [edge for edge in edges if edge < timeline.divider_end]
    divider = clock_points(divider_edges, supply, delay=0.2e-9)
    standby = step_points([(0.0, 0.0), (timeline.pin_rise, save), (timeline.pin_fall, 0.0)])
    vdd = [(0.0, save), (timeline.ramp, save), (timeline.ramp + RAMP, wake)]
    # Hold the step short wherever the comparator can be clocked: the save's tracking votes and
    # every cycle of the wake from its first vote
    voting = [edge for edge in edges if timeline.voting(edge)]
    digital_in = " ".join(LOGIC_INPUTS)
    digital_nodes = " ".join(f"{name}_d" for name in LOGIC_INPUTS)
    outputs = [*CONTROLS, *MONITORS]
    logic_nodes = " ".join(f"{name}_q" for name in outputs)
    unit_nodes = " ".join(f"{name}_logic" for name in outputs)
    saves = " ".join([*(f"v({node})" for node in SAVED_NODES), *(f"v({name})" for name in CONTROLS),
                      *(f"v({name}_logic)" for name in outputs), "i(vdd)"])

    lines = [
        f"* hyarin standby bench, save at {save} V and wake at {wake} V",
        ".include header.spice",
        ".include cells.spice",
        core,
        "* supply, reference and standby pin",
        f"Vdd vdd 0 {pwl(vdd)}",
        *tick_source([*voting, *(edge + PERIOD / 2 for edge in voting)],
                     after=[*([600e-12] * len(voting)), *([200e-12] * len(voting))]),
        f"Vsource source 0 {pwl(reference)}",
        "Rsource source ref 200",
        f"Vstandby standby 0 {pwl(standby)}",
        f"Vdivider div_logic 0 {pwl(divider)}",
        "* logic through d_cosim",
        ".model to_logic adc_bridge in_low=0.34 in_high=0.34 rise_delay=1e-12 fall_delay=1e-12",
        ".model from_logic dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20e-12 t_fall=20e-12",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1e-12',
        f"Ainputs [{digital_in}] [{digital_nodes}] to_logic",
        f"Alogic [{digital_nodes}] [{logic_nodes}] logic",
        f"Aoutputs [{logic_nodes}] [{unit_nodes}] from_logic",
        *drives,
        "* loads",
        "Cclk_p clk_p 0 10f",
        "Cclk_n clk_n 0 10f",
        "Cref_clk ref_clk 0 2f",
        "Cpe pe_large 0 1f",
        "Ccmp cmp 0 1f",
        "Cdiv_clk div_clk 0 2f",
        core_line,
        # Start the comparator's output latch low, because the operating point otherwise leaves it
        # at its metastable midpoint and the run stopped at the first edge as it resolved
        f".ic v(xcore.c1)={c1:.6g} v(xcore.vctrl)={c1:.6g} v(cmp)=0",
        f".option {options}",
        ".control",
        f"save {saves}",
        # Keep trtol at its default, which XSPICE would cut to 1 for the whole circuit
        "set xtrtol=7",
        "stop when v(closed_logic) > 0.5",
        # 20 ns is the largest step, because with 0.5 us the run stopped in the quiet stretch of
        # standby, with the bias off, at 1.6 and 3.0 us
        f"tran 10p {timeline.stop:.9g} 0 20n",
        "set filetype=binary",
        "write standby.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def standby_op_deck(core, ports, preset, c1, supplies):
    """Operating point of the core in standby with c1 held at its saved level, at both supplies."""
    band, window, itrim = preset["band"], preset["window"], preset["itrim"]
    parked = {f"band{index}": bit for index, bit in enumerate(bits(band, 4))}
    parked.update({f"ndiv{index}": bit for index, bit in enumerate(bits(DIVIDE, 5))})
    parked.update({f"t{index}": bit for index, bit in enumerate(bits(itrim, 3))})
    parked.update({f"w{index}": bit for index, bit in enumerate(bits(window, 3))})
    parked.update({f"d{index}": 0 for index in range(6)})
    parked.update(boost=0, en_bias=0, en_reg=0, en_ref=0, en_out=0, div_rst=1, pfd_rst=1, hold=1,
                  force_up=0, force_dn=0, coarse=0, isolate=1, dac_rst=1, cmp_clk=0)
    ties = "\n".join(f"B{name} {name}_drive 0 V = v(vdd) * {parked[name]}\nR{name} {name}_drive {name} 1k"
                     for name in CONTROLS)
    nets = {"vdd": "vdd", "vss": "0"}
    core_line = "xcore " + " ".join(nets.get(name, name) for name in ports) + " hyarin"
    commands = []
    for index, level in enumerate(supplies):
        commands += [f"alter vdd dc = {level}", "op", f"print i(vprobe) v(xcore.vctrl) > op{index}.txt"]
    lines = [
        "* hyarin standby bench, operating point in standby",
        ".include header.spice",
        ".include cells.spice",
        core,
        f"Vdd vdd 0 dc {supplies[0]}",
        "Vsource ref 0 0",
        ties,
        "Cclk_p clk_p 0 10f",
        "Cclk_n clk_n 0 10f",
        "Cref_clk ref_clk 0 2f",
        "Cpe pe_large 0 1f",
        "Ccmp cmp 0 1f",
        "Cdiv_clk div_clk 0 2f",
        core_line,
        # A source on the core's own c1 node holds it at the saved level and takes its net current
        f"Vprobe xcore.c1 0 dc {c1:.6g}",
        ".nodeset v(cmp)=0",
        # reltol 1e-3 as in the transient, because the operating point fails at 1e-4
        ".option reltol=1e-3 abstol=1e-13 rshunt=1e12 klu",
        ".control",
        *commands,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_op(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        raise BenchError(f"{path} is missing, so there is no current into c1") from None
    values = dict(re.findall(r"^\s*(i\(vprobe\)|v\(xcore\.vctrl\))\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE))
    if "i(vprobe)" not in values:
        raise BenchError(f"{path} holds no current into c1")
    return float(values["i(vprobe)"]), float(values.get("v(xcore.vctrl)", "nan"))


# Figures of one run

def vector(wave, name):
    if name not in wave:
        raise BenchError(f"the run saved no {name}")
    return wave[name]


def logic_value(wave, prefix, count, index):
    return sum(int(vector(wave, f"v({prefix}{bit}_logic)")[index] > 0.5) << bit for bit in range(count))


def votes(wave, start, stop):
    """Each vote that the logic took between start and stop: time, trial code, above, unanimous."""
    t = vector(wave, "time")
    done = vector(wave, "v(vote_done_logic)")
    above, unanimous = vector(wave, "v(vote_above_logic)"), vector(wave, "v(vote_unanimous_logic)")
    found = []
    for rise in measure.crossings(t, done, 0.5, "rise"):
        if not start < rise < stop:
            continue
        index = int(np.searchsorted(t, rise + 1e-9))
        found.append({"time": float(rise), "code": logic_value(wave, "d", 6, int(np.searchsorted(t, rise - 6e-9))),
                      "above": int(above[index] > 0.5), "unanimous": int(unanimous[index] > 0.5)})
    return found


def run_figures(wave, timeline, preset, lsb, vdd_level):
    """Restore figures of one deck from its waveforms."""
    t = vector(wave, "time")
    c1 = vector(wave, "v(xcore.c1)")
    isolate, hold = vector(wave, "v(isolate)"), vector(wave, "v(hold)")
    half = vdd_level / 2
    figures = {}

    # Save: the logic's tracking decisions against the preset
    saved = votes(wave, 0.0, timeline.pin_rise)
    if len(saved) < DECISIONS_BEFORE_STANDBY:
        raise BenchError(f"the logic took {len(saved)} tracking decisions before standby, "
                         f"not {DECISIONS_BEFORE_STANDBY}")
    below, above = preset["vote_levels"]
    expected = [int(preset["c1"] > below + (vote["code"] - preset["code"]) * (above - below)) for vote in saved]
    wrong = sum(vote["above"] != want for vote, want in zip(saved, expected))
    figures["save_decisions_unanimous"] = sum(vote["unanimous"] for vote in saved)
    code_end = logic_value(wave, "code", 6, int(np.searchsorted(t, timeline.pin_rise)))
    figures["save_decisions"] = len(saved)
    figures["save_decisions_against_preset"] = wrong
    figures["save_code"] = code_end
    figures["save_state"] = logic_value(wave, "state", 4, int(np.searchsorted(t, timeline.pin_rise)))

    # Standby: isolation, drift, supply
    before = measure.value_at(t, c1, timeline.pin_rise)
    isolated = measure.first_edge(t, isolate, half, "rise", timeline.pin_rise)
    drift_start = isolated + 20e-9
    drift, _ = measure.drift(t, c1, drift_start, timeline.pin_fall)
    figures["isolation_step_lsb"] = (measure.value_at(t, c1, drift_start) - before) / lsb
    figures["drift_lsb"] = drift / lsb
    figures["drift_start"] = drift_start
    figures["standby_state"] = logic_value(wave, "state", 4, int(np.searchsorted(t, timeline.pin_fall)))

    # Wake: reconnection, decisions, force, closure
    reconnect = measure.first_edge(t, isolate, half, "fall", timeline.pin_fall)
    figures["reconnection_step_lsb"] = measure.reconnection_step(t, c1, reconnect) / lsb
    closure = measure.first_edge(t, hold, half, "fall", timeline.pin_fall)
    woken = votes(wave, timeline.pin_fall, closure)
    waking = (t > timeline.pin_fall) & (t < closure)
    forced = any(np.any(vector(wave, f"v({name})")[waking] > half) for name in ("force_up", "force_dn"))
    coarse = bool(np.any(vector(wave, "v(coarse)")[waking] > half))
    figures["wake_decisions"] = len(woken)
    for number, vote in enumerate(woken[:4], 1):
        figures[f"wake_vote{number}_code"] = vote["code"]
        figures[f"wake_vote{number}_above"] = vote["above"]
        figures[f"wake_vote{number}_unanimous"] = vote["unanimous"]
    figures["forced"] = int(forced)
    figures["forced_coarse"] = int(coarse)
    figures["closure_ns"] = (closure - timeline.pin_fall) * 1e9
    figures["restore_error_lsb"] = (measure.value_at(t, c1, closure) - before) / lsb
    figures["c1_before_mv"] = before * 1e3
    return figures


def main():
    started = time.time()
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("HYARIN_CORNER", "tt")
    core = (ROOT / "circuits" / "hyarin.sp").read_text()
    folder = spice.stage("standby", core_blocks(core)).resolve()
    cells = (folder / "cells.spice").read_text()
    for block in core_blocks(core):
        subckt_ports(cells, block)
    ports = subckt_ports(core, "hyarin")
    missing = [name for name in NEW_PORTS if name not in ports]
    if missing:
        raise BenchError(f"circuits/hyarin.sp has no {', '.join(missing)} port: the standby path is not in the core")
    cpu = {}

    # Place the preset inside a code bin of the window that holds the lock voltage
    band, vlock = lock_point(corner)
    itrim = itrim_code(band, DIVIDE)
    log(f"corner {corner}: band {band}, lock voltage {vlock:.4f} V, itrim {itrim}")
    sweep = [(window, code, 0, vlock) for window in range(WINDOWS) for code in (0, CODES - 1)]
    values, cpu["dac_windows"] = dac_levels(folder, cells, 0.70, sweep, itrim, "dac_windows")
    ends = {window: (values[2 * window][0], values[2 * window + 1][0]) for window in range(WINDOWS)}
    for window, (low, high) in ends.items():
        log(f"window {window}: code 0 at {low * 1e3:.2f} mV, code 63 at {high * 1e3:.2f} mV")
    window, first = choose_window(ends, vlock)

    # Find how far a vote's clocks pull vdac, and pick the code whose vote level lies below vlock
    # Hold c1 clear of vdac in these runs, above the code that will lie below it and below the
    # one above, so that no clock finds the comparator near metastable
    lsb = measure.dac_lsb(*ends[window], CODES)
    estimate = ends[window][0] + first * lsb
    values, cpu["dac_vote"] = dac_levels(folder, cells, 0.70, [(window, first, VOTES, estimate + 5e-3)], itrim,
                                         "dac_vote")
    sag = values[0][0] - vote_level(values[0])
    code = int(np.clip(np.floor((vlock + sag - ends[window][0]) / lsb), 1, CODES - 3))
    log(f"a vote at code {first} moves vdac by {-sag * 1e3:.3f} mV by its middle clock; code {code} is taken")

    presets = {}
    for name, (save, wake) in DECKS.items():
        static = ends[window][0] + code * lsb
        runs = [(window, 0, 0, vlock), (window, CODES - 1, 0, vlock), (window, code, VOTES, static + 5e-3),
                (window, code + 1, VOTES, static + lsb - 30e-3)]
        levels, cpu[f"dac_{name}"] = dac_levels(folder, cells, save, runs, itrim, f"dac_{name}")
        lsb_deck = measure.dac_lsb(levels[0][0], levels[1][0], CODES)
        below, above = vote_level(levels[2]), vote_level(levels[3])
        c1, clearance = preset_between(levels[2], levels[3])
        presets[name] = {"band": band, "code": code, "window": window, "itrim": itrim, "c1": c1,
                         "lsb": lsb_deck, "vote_levels": (below, above), "clearance": clearance,
                         "sag": levels[2][0] - below, "static_levels": (levels[2][0], levels[3][0])}
        log(f"{name}: window {window}, codes {code} and {code + 1} settle at {levels[2][0] * 1e3:.3f} and "
            f"{levels[3][0] * 1e3:.3f} mV and vote at {below * 1e3:.3f} and {above * 1e3:.3f} mV, LSB "
            f"{lsb_deck * 1e3:.4f} mV at {save} V, c1 preset {c1 * 1e3:.3f} mV, {clearance * 1e3:.3f} mV "
            f"from vdac at every clock")

    # Run both decks side by side
    timelines = {name: Timeline(power=name == POWER_DECK) for name in DECKS}
    jobs = {}
    for name, supplies in DECKS.items():
        run_folder = folder / name
        run_folder.mkdir(exist_ok=True)
        (run_folder / ".spiceinit").write_text((folder / ".spiceinit").read_text())
        for shared in ("header.spice", "cells.spice"):
            (run_folder / shared).write_text((folder / shared).read_text())
        vvp = compile_logic(run_folder, band, code, window, "logic")
        jobs[name] = (run_folder, lambda options, name=name, supplies=supplies, vvp=vvp: main_deck(
            core, ports, supplies, presets[name], timelines[name], vvp, options))
    log("running both standby decks, the logic in Icarus through d_cosim")
    settings = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_settings, make, run_folder, "standby")
                   for name, (run_folder, make) in jobs.items()}
        for name, future in futures.items():
            cpu[name], settings[name] = future.result()

    # Figures of each deck
    figures, errors = {}, {}
    for name, (save, wake) in DECKS.items():
        run_folder = jobs[name][0]
        timeline, preset = timelines[name], presets[name]
        wave = spice.read_raw(run_folder / "standby.raw")
        found = run_figures(wave, timeline, preset, preset["lsb"], min(save, wake))

        # Check the transient's drift against the standby operating point
        drift_start = found.pop("drift_start")
        c1_saved = measure.value_at(wave["time"], wave["v(xcore.c1)"], drift_start)
        op_deck = standby_op_deck(core, ports, preset, c1_saved, (save, wake))
        for index in range(2):
            (run_folder / f"op{index}.txt").unlink(missing_ok=True)
        cpu[f"op_{name}"] = run_deck(op_deck, run_folder, "standby_op")
        (current_save, _), (current_wake, _) = read_op(run_folder / "op0.txt"), read_op(run_folder / "op1.txt")
        capacitance = 72e-12 * spice.corner_value("cscale") + spice.corner_value("cwire")
        first = timeline.ramp + RAMP / 2 - drift_start
        second = timeline.pin_fall - (timeline.ramp + RAMP / 2)
        expected = (current_save * first + current_wake * second) / capacitance / preset["lsb"]
        found["drift_op_lsb"] = expected
        found["c1_current_save_pa"] = current_save * 1e12
        found["c1_current_wake_pa"] = current_wake * 1e12
        agreement = abs(found["drift_lsb"] - expected) / max(abs(expected), 1e-30)
        found["drift_disagreement_pct"] = agreement * 100
        found["setting"] = settings[name]
        errors[name] = found["restore_error_lsb"]
        for key, value in found.items():
            figures[f"{name}_{key}"] = value

        if name == POWER_DECK:
            t = wave["time"]
            start, stop = timeline.power
            power = measure.supply_power(t, wave["v(vdd)"], wave["i(vdd)"], start, stop)
            figures["power_mw"] = power * 1e3
            figures["power_supply_v"] = save

    worst_name, worst = measure.worst_restore_error(errors)
    figures["restore_error_lsb"] = worst
    figures["restore_worst_deck"] = list(DECKS).index(worst_name)
    figures["lsb_mv"] = presets[POWER_DECK]["lsb"] * 1e3
    figures["window"] = window
    figures["code"] = code
    figures["dac_vote_sag_lsb"] = presets[POWER_DECK]["sag"] / presets[POWER_DECK]["lsb"]
    figures["regulator_held_off"] = 1
    figures["logic_clocked_registers_in_power"] = 0
    for name, seconds in cpu.items():
        figures[f"cpu_s_{name}"] = seconds
    figures["cpu_s"] = sum(cpu.values())
    log(f"power_mw leaves out the logic's clocked registers, which are synthesised cells outside ngspice; "
        f"{time.time() - started:.0f} s of wall time")

    # Fail where the transient's drift misses the operating point's by over 20 %
    bad = [name for name in DECKS if figures[f"{name}_drift_disagreement_pct"] > 20]
    return figures, not bad


if __name__ == "__main__":
    bench.run(main, __doc__, errors=(BenchError,))
