"""Logic and loop model co-simulation"""

import heapq
import json
import math
import os
import sys
import time
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "hyarin_ctrl"
PERIOD_PS = 4000
SETTLE_PS = 10.0
SETTLE_CYCLES = 25
LOCK_CYCLES = 250
STANDBY_CYCLES = 64
STANDBY_CHECK_CYCLES = 8
WAKE_CYCLES = 1000

CONTROLS = ("band", "ndiv", "itrim", "boost", "en_bias", "en_reg", "en_ref", "en_out", "div_rst",
            "pfd_rst", "hold", "force_up", "force_dn", "coarse", "isolate", "dac_rst", "dac",
            "window", "cmp_clk")
OUTPUTS = ("reg_rdata", "lock", "loss_of_lock", "cal_done", "cal_fail") + CONTROLS

REG_CTRL, REG_NDIV, REG_BAND, REG_CODE, REG_ITRIM, REG_STATUS, REG_STATE = range(7)
STATE_OFF, STATE_POWER, STATE_PRESET, STATE_PROBE, STATE_ACQUIRE, STATE_LOCKED = range(6)
STATE_STANDBY, STATE_WAKE, STATE_FAIL = range(6, 9)


class UnknownOutput(Exception):
    pass


class WakeFailure(RuntimeError):
    pass


def sources():
    return sorted(str(path) for path in RTL.glob("*.sv"))


def build(folder):
    """Compile rtl/ for Icarus under folder/sim_build and return the runner."""
    from cocotb_tools.runner import get_runner

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    runner.build(sources=sources(), includes=[str(ROOT)], hdl_toplevel=TOP, always=True,
                 build_dir=str(Path(folder) / "sim_build"), timescale=("1ps", "1ps"),
                 log_file=str(Path(folder) / "build.log"))
    return runner


def settle_index(errors, start=0):
    """First index from start after which |error| stays within SETTLE_PS for SETTLE_CYCLES edges."""
    run = 0
    for index in range(start, len(errors)):
        value = errors[index]
        if value is not None and math.isfinite(value) and abs(value) * 1e12 <= SETTLE_PS:
            run += 1
            if run > SETTLE_CYCLES:
                return index - SETTLE_CYCLES
        else:
            run = 0
    return None


def relock_figures(history, wake_ps):
    """The divider's release, the lock pin's rise and the phase error there, after a wake.

    history rows are (edge_ps, phase_error, lock, state, div_rst). Each event is the first edge
    from wake_ps on that follows an edge without it, so a lock left high from before standby is
    not taken for the rise. Times are in ns from wake_ps, the error in ps; None where not seen.
    """
    rows = [row for row in history if row[0] >= wake_ps]
    figures = {"release_ns": None, "relock_pin_ns": None, "relock_pin_error_ps": None}
    for previous, row in zip(rows, rows[1:]):
        if figures["release_ns"] is None and previous[4] and not row[4]:
            figures["release_ns"] = (row[0] - wake_ps) / 1000.0
        if not previous[2] and row[2]:
            figures["relock_pin_ns"] = (row[0] - wake_ps) / 1000.0
            figures["relock_pin_error_ps"] = abs(row[1]) * 1e12
            break
    return figures


def wake_figures(history, wake_ps):
    """relock_figures() of one wake with its settling and what the loop did after the release.

    history rows are (edge_ps, phase_error, lock, state, div_rst, pe_large, boost, force, c1),
    force being +1 up, -1 down and 0 off. Times are in ns from wake_ps. The error at the release is
    the first sampled error from the release on, in ps; pe_large_ns and boost_ns run from the
    release to the last edge with the flag high (0 where it never was); c1_error_mv is c1 at the
    release less c1 at the last row.
    """
    rows = [row for row in history if row[0] >= wake_ps]
    figures = relock_figures(rows, wake_ps)
    index = settle_index([row[1] for row in rows])
    figures["relock_ns"] = None if index is None else (rows[index][0] - wake_ps) / 1000.0
    forced = [row[7] for row in rows if row[7]]
    figures.update(force_cycles=len(forced), force_first=forced[0] if forced else 0,
                   band_search=int(any(row[3] == STATE_PROBE for row in rows)),
                   error_at_release_ps=None, pe_large_ns=None, boost_ns=None, c1_error_mv=None)
    if figures["release_ns"] is None:
        return figures
    release_ps = wake_ps + 1000 * figures["release_ns"]
    after = [row for row in rows if row[0] >= release_ps]
    sampled = [row[1] for row in after if row[1] is not None and math.isfinite(row[1])]
    if sampled:
        figures["error_at_release_ps"] = sampled[0] * 1e12
    for key, column in (("pe_large_ns", 5), ("boost_ns", 6)):
        high = [row[0] for row in after if row[column]]
        figures[key] = (high[-1] - release_ps) / 1000.0 if high else 0.0
    figures["c1_error_mv"] = (after[0][8] - rows[-1][8]) * 1e3
    return figures


def spread(wakes, key):
    """Worst (largest) and best value of key over wakes, and the index of the first wake with each.

    A wake without a finite value fails, so that a wake that never settled is never left out.
    """
    values = []
    for index, wake in enumerate(wakes):
        value = wake.get(key)
        if value is None or not math.isfinite(float(value)):
            raise WakeFailure(f"wake {index} has no {key}")
        values.append(float(value))
    if not values:
        raise WakeFailure("no wake ran")
    worst = max(range(len(values)), key=lambda index: (values[index], -index))
    best = min(range(len(values)), key=lambda index: (values[index], index))
    return {"worst": values[worst], "worst_index": worst, "best": values[best], "best_index": best,
            "count": len(values)}


class Harness:
    """Drives ref_clk, the register port and the loop model's div_clk, pe_large and cmp."""

    def __init__(self, dut, loop, seed=1, log=None):
        self.dut = dut
        self.loop = loop
        self.rng = np.random.default_rng(seed)
        self.log = log or dut._log.info
        self.events = []
        self.order = 0
        self.cycle = 0
        self.now_ps = 0
        self.edge_ps = 0
        self.div_offset_ps = 0.0
        self.div_jitter_ps = 0.0
        self.div_enabled = True
        self.drop_div_cycles = 0
        self.pe_mask = False
        self.cmp_flip = 0.0
        self.cmp_last = 0
        self.flip_rng = np.random.default_rng(seed + 1000)
        self.last_div_ps = None
        self.history = []
        self.last_obs = None
        self.on_cycle = None
        self.reference_stopped = False

    def at(self, delay_ps, name, value):
        """Drive an input delay_ps after the present reference edge."""
        self.order += 1
        heapq.heappush(self.events, (self.edge_ps + int(delay_ps), self.order, name, value))

    def read(self, name):
        value = getattr(self.dut, name).value
        text = str(value).lower()
        if any(bit not in "01" for bit in text):
            raise UnknownOutput(f"{name} is {text} at cycle {self.cycle}")
        return int(value)

    def outputs(self):
        return {name: self.read(name) for name in OUTPUTS}

    def internal(self, name):
        handle = self.dut
        for part in name.split("."):
            handle = getattr(handle, part)
        return int(handle.value)

    async def start(self):
        from cocotb.triggers import Timer
        from cocotb.simtime import get_sim_time

        # Hold reset with every input low
        for name in ("ref_clk", "rst_n", "standby", "reg_addr", "reg_wdata", "reg_write",
                     "div_clk", "pe_large", "cmp"):
            getattr(self.dut, name).value = 0
        await Timer(PERIOD_PS, unit="ps")
        self.now_ps = int(get_sim_time(unit="ps"))
        self.edge_ps = self.now_ps

    def write(self, address, data, delay_ps=1000):
        """Register write: one cycle of reg_write starting delay_ps after this edge."""
        self.at(delay_ps, "reg_addr", address)
        self.at(delay_ps, "reg_wdata", data)
        self.at(delay_ps, "reg_write", 1)
        self.at(delay_ps + PERIOD_PS, "reg_write", 0)

    def schedule_div(self, edges, frequency, ndiv):
        if not self.div_enabled:
            return
        if self.drop_div_cycles > 0 and edges:
            self.drop_div_cycles -= 1
            return
        if frequency and frequency > 0 and math.isfinite(frequency):
            half = 0.5 * ndiv / frequency * 1e12
        else:
            half = 1000.0
        times = []
        for edge in edges:
            jitter = self.rng.normal(0.0, self.div_jitter_ps) if self.div_jitter_ps else 0.0
            times.append(self.edge_ps + edge * 1e12 + self.div_offset_ps + jitter)
        times.sort()
        for index, rise in enumerate(times):
            width = min(1000.0, half)
            if index + 1 < len(times):
                width = min(width, 0.5 * (times[index + 1] - rise))
            rise = max(rise, self.edge_ps + 1)
            if self.last_div_ps is not None and rise <= self.last_div_ps + 1:
                continue
            fall = rise + max(width, 1.0)
            self.order += 1
            heapq.heappush(self.events, (int(round(rise)), self.order, "div_clk", 1))
            self.order += 1
            heapq.heappush(self.events, (int(round(fall)), self.order, "div_clk", 0))
            self.last_div_ps = fall

    def comparator(self, decision, clocked):
        """The model's decision, flipped at random when cmp_flip is set to test the vote."""
        if not self.cmp_flip:
            return decision
        if clocked:
            self.cmp_last = decision ^ int(self.flip_rng.random() < self.cmp_flip)
        return self.cmp_last

    async def run(self, cycles):
        """Advance exactly cycles reference periods; on_cycle(self, outputs, obs) runs at each edge."""
        from cocotb.triggers import ReadOnly, Timer

        for _ in range(int(cycles)):
            edge = self.edge_ps + PERIOD_PS
            stopped = self.reference_stopped
            if not stopped:
                self.order += 1
                heapq.heappush(self.events, (edge - PERIOD_PS // 2, self.order, "ref_clk", 0))

            # Apply every input change before the edge
            while self.events and self.events[0][0] < edge:
                when, _, name, value = heapq.heappop(self.events)
                if when > self.now_ps:
                    await Timer(when - self.now_ps, unit="ps")
                    self.now_ps = when
                getattr(self.dut, name).value = value
            await Timer(edge - self.now_ps, unit="ps")
            self.now_ps = self.edge_ps = edge
            if not stopped:
                self.dut.ref_clk.value = 1

            # Sample the outputs once the edge has settled, then step the model. A stopped
            # reference holds ref_clk low and gives the sampler and PFD no edge, while the ring
            # and divider run on.
            await ReadOnly()
            outputs = self.outputs()
            controls = {name: outputs[name] for name in CONTROLS}
            if stopped:
                controls["en_ref"] = 0
            obs = self.loop.cycle(controls)
            self.last_obs = obs
            self.cycle += 1
            self.history.append((edge, obs.phase_error, outputs["lock"], self.internal("state"),
                                 outputs["div_rst"], obs.pe_large, outputs["boost"],
                                 outputs["force_up"] - outputs["force_dn"], obs.c1))
            await Timer(1, unit="ps")
            self.now_ps = edge + 1

            self.at(1, "pe_large", 0 if self.pe_mask else int(obs.pe_large))
            self.at(1, "cmp", self.comparator(int(obs.cmp), controls["cmp_clk"]))
            self.schedule_div(obs.div_edges, obs.frequency, controls["ndiv"])
            if self.on_cycle is not None:
                self.on_cycle(self, outputs, obs)

    def settle_ns(self, start_ps, first=None):
        """Time from start_ps to the first edge after which the phase error stays settled.

        first, where given, is the history's index from which to look for start_ps.
        """
        first = next((i for i in range(first or 0, len(self.history)) if self.history[i][0] >= start_ps), None)
        if first is None:
            return None
        index = settle_index([row[1] for row in self.history[first:]])
        if index is None:
            return None
        return (self.history[first + index][0] - start_ps) / 1000.0


async def release(harness, ndiv):
    """Release reset with standby low and write N three cycles later; returns the release time."""
    await harness.start()
    harness.at(1000, "rst_n", 1)
    harness.write(REG_NDIV, ndiv, delay_ps=3 * PERIOD_PS + 1000)
    return harness.edge_ps + 1000


async def cold_start(harness, ndiv, max_cycles):
    """Cold start, run until the phase error has settled with lock or max_cycles pass."""
    release_ps = await release(harness, ndiv)
    settled = None
    for _ in range(int(max_cycles) // 25):
        await harness.run(25)
        settled = harness.settle_ns(release_ps)
        if settled is not None and harness.read("lock"):
            break
    return release_ps, settled


PARKED_STATE = ("state", "step", "timer", "boost_timer", "force_phase", "codes_valid", "code",
                "window_now", "band_now", "vote.busy", "vote.gate", "vote.pending")


def parked(harness):
    """The logic's outputs and sequencer registers in standby, or a failure if it is not parked."""
    outputs = harness.outputs()
    registers = {name: harness.internal(name) for name in PARKED_STATE}
    if registers["state"] != STATE_STANDBY:
        raise WakeFailure(f"state {registers['state']} after {STANDBY_CYCLES} cycles of standby")
    if not outputs["isolate"] or outputs["en_bias"] or not (outputs["div_rst"] and outputs["pfd_rst"]) \
            or outputs["cmp_clk"] or registers["timer"] or registers["boost_timer"] or registers["vote.busy"]:
        raise WakeFailure(f"the logic is not parked in standby: {outputs}, {registers}")
    return outputs, registers


async def hold_lock(harness, max_cycles):
    """Run until the loop holds lock with a stored code, then LOCK_CYCLES more."""
    for _ in range(int(max_cycles) // 25):
        if harness.internal("codes_valid") and harness.read("lock"):
            break
        await harness.run(25)
    await harness.run(LOCK_CYCLES)
    if not (harness.internal("codes_valid") and harness.read("lock")):
        raise WakeFailure("no lock with a stored code before standby")


async def wake(harness, standby_ns, phase=0.0, c1_lsb=None, max_cycles=WAKE_CYCLES):
    """One standby of standby_ns from lock and the wake after it; returns wake_figures().

    The logic runs STANDBY_CYCLES reference cycles into standby and must then hold every output
    and sequencer register for STANDBY_CHECK_CYCLES more. The model then advances the parked
    loop over the rest of the standby in one exact step, so a long standby costs no more than a
    short one. phase moves the stopped ring by that fraction of its cycle, to place the released
    divider's phase. c1_lsb, where given, places c1 that many LSB from the stored code's level,
    as a long standby's drift would.
    """
    h = harness
    loop, blocks = h.loop, h.loop.blocks
    rise_ps = h.edge_ps
    h.at(1000, "standby", 1)
    await h.run(STANDBY_CYCLES)
    before = parked(h)
    await h.run(STANDBY_CHECK_CYCLES)
    if parked(h) != before:
        raise WakeFailure("the logic moved while parked in standby")
    logic_s = (h.edge_ps - rise_ps) * 1e-12
    loop.idle(max(standby_ns * 1e-9 - logic_s, 0.0))

    # Place the ring's phase and c1 for the wake
    window, code = h.read("window"), h.internal("code")
    level, lsb = blocks.dac_voltage(code, window), blocks.lsb(window)
    loop.phase += phase
    if c1_lsb is not None:
        loop.state[1] = level + c1_lsb * lsb
        loop.state[0] = loop.state[1] + blocks.follower_offset
    c1_from_code = (loop.state[1] - level) / lsb

    # Release standby and run until the phase has settled and the lock pin has risen
    h.at(1000, "standby", 0)
    wake_ps = h.edge_ps + 1000
    first = len(h.history)
    for _ in range(int(max_cycles) // 25):
        await h.run(25)
        if h.settle_ns(wake_ps, first) is not None and \
                relock_figures(h.history[first:], wake_ps)["relock_pin_ns"] is not None:
            break
    figures = wake_figures(h.history[first:], wake_ps)
    figures.update(standby_ns=standby_ns, phase=phase, c1_lsb=c1_lsb, code=code, window=window,
                   c1_from_code_lsb=c1_from_code, lock=h.read("lock"), loss_of_lock=h.read("loss_of_lock"))
    return figures, h.history[first:]


@cocotb.test()
async def scenario(dut):
    """Cold start, or a cold start and then wakes, with its settings and result file from the environment."""
    from hyarin import model

    settings = json.loads(os.environ["HYARIN_COSIM"])
    blocks = model.Blocks.load(settings["blocks"])
    loop = model.Loop(blocks, seed=settings["seed"])
    harness = Harness(dut, loop, seed=settings["seed"])
    started = time.process_time()
    result = {"scenario": settings["scenario"], "ndiv": settings["ndiv"], "seed": settings["seed"]}
    result_path = Path(settings["result"])

    # Cold start to a settled, locked loop
    harness.log(f"cosim: {settings['scenario']} at N = {settings['ndiv']}")
    release_ps, settled = await cold_start(harness, settings["ndiv"], settings["max_cycles"])
    result["cold_start_ns"] = settled
    result["lock"] = harness.read("lock")
    result["cal_done"] = harness.read("cal_done")
    result["cal_fail"] = harness.read("cal_fail")
    result["band"] = harness.read("band")
    harness.log(f"cosim: cold start {settled} ns, band {result['band']}, lock {result['lock']}")

    # Run the wakes one after another, each from lock
    if settings["scenario"] == "relock":
        result["wakes"] = []
        try:
            for index, plan in enumerate(settings["wakes"]):
                await hold_lock(harness, settings["max_cycles"])
                figures, rows = await wake(harness, settings["standby_ns"], plan.get("phase", 0.0),
                                           plan.get("c1_lsb"), settings.get("wake_cycles", WAKE_CYCLES))
                result["wakes"].append(figures)
                trace = result_path.with_name(f"{result_path.stem}_wake{index}.csv")
                trace.write_text("edge_ps,phase_error_s,lock,state,div_rst,pe_large,boost,force,c1\n" +
                                 "".join(",".join(str(value) for value in row) + "\n" for row in rows))
                harness.log(f"cosim: wake {index} (phase {figures['phase']:g}, c1 {figures['c1_from_code_lsb']:+.2f} "
                            f"LSB from the code): relock {figures['relock_ns']} ns, released at "
                            f"{figures['release_ns']} ns, lock pin at {figures['relock_pin_ns']} ns with "
                            f"{figures['relock_pin_error_ps']} ps")
                if figures["relock_ns"] is None or figures["relock_pin_ns"] is None:
                    raise WakeFailure(f"wake {index} did not settle or its lock pin did not rise: {figures}")
        except WakeFailure as error:
            result["failed"] = str(error)
            harness.log(f"cosim: {error}")
        if result["wakes"]:
            result.update({key: result["wakes"][0][key] for key in
                           ("relock_ns", "release_ns", "relock_pin_ns", "relock_pin_error_ps")})
            result["band_search_after_wake"] = int(any(wake["band_search"] for wake in result["wakes"]))
        result["lock"] = harness.read("lock")

    result["loss_of_lock"] = harness.read("loss_of_lock")
    result["cycles"] = harness.cycle
    result["cpu_s"] = time.process_time() - started
    result_path.write_text(json.dumps(result, indent=1))


def run(blocks_json, scenario, folder, seed=1, ndiv=16, standby_ns=1000.0, max_cycles=3000,
        wake_phase=0.0, wakes=None, runner=None):
    """Run a cold start, or a cold start and wakes, of the RTL around the model and return its figures.

    wakes is a list of mappings, each with the wake's phase (a fraction of the ring's cycle added
    while it is stopped) and optionally c1_lsb (c1's place at the wake, in LSB from the stored
    code's level). Without it a relock makes one wake at wake_phase. runner, where given, is the
    build of an earlier run, which saves compiling rtl/ again.
    """
    if scenario not in ("cold_start", "relock"):
        raise ValueError(f"unknown scenario {scenario}")
    if wakes is None:
        wakes = [{"phase": float(wake_phase)}]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / f"{scenario}_{ndiv}_{seed}.json"
    result_path.unlink(missing_ok=True)
    settings = {"blocks": str(Path(blocks_json).resolve()), "scenario": scenario, "ndiv": int(ndiv),
                "seed": int(seed), "standby_ns": float(standby_ns), "max_cycles": int(max_cycles),
                "wakes": [dict(plan) for plan in wakes], "result": str(result_path)}

    runner = runner or build(folder)
    runner.test(test_module="hyarin.cosim", testcase="scenario", hdl_toplevel=TOP,
                test_dir=str(folder), build_dir=str(runner.build_dir), seed=seed,
                extra_env={"HYARIN_COSIM": json.dumps(settings)},
                results_xml=str(folder / f"{scenario}_results.xml"),
                log_file=str(folder / f"{scenario}.log"))
    if not result_path.exists():
        raise RuntimeError(f"the {scenario} run wrote no result; see {folder / (scenario + '.log')}")
    return json.loads(result_path.read_text())


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Cold start or relock of rtl/ around the model")
    parser.add_argument("blocks", help="blocks JSON of one corner")
    parser.add_argument("scenario", choices=("cold_start", "relock"))
    parser.add_argument("--ndiv", type=int, default=16)
    parser.add_argument("--standby-ns", type=float, default=1000.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--wake-phase", type=float, nargs="+", default=[0.0],
                        help="ring cycles added to the ring's phase in standby, one wake each")
    parser.add_argument("--c1-lsb", type=float, default=None,
                        help="c1 at each wake, in LSB from the stored code's level")
    parser.add_argument("--folder", default=str(ROOT / "build" / "cosim"))
    options = parser.parse_args()
    wakes = [{"phase": phase, "c1_lsb": options.c1_lsb} for phase in options.wake_phase]
    result = run(options.blocks, options.scenario, options.folder, seed=options.seed,
                 ndiv=options.ndiv, standby_ns=options.standby_ns, wakes=wakes)
    for name, value in result.items():
        if name != "wakes":
            print(f"{name} = {value}")
    for index, found in enumerate(result.get("wakes", [])):
        print(f"wake {index}: " + ", ".join(f"{key} {value}" for key, value in found.items()))


if __name__ == "__main__":
    main()
