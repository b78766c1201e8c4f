"""Logic cases around the loop model"""

import functools
import json
import os
import re
import traceback
from pathlib import Path

import cocotb

from hyarin import model
from hyarin.cosim import (Harness, PERIOD_PS, REG_CTRL, REG_NDIV, REG_BAND, REG_STATUS,
                          STATE_PRESET, STATE_PROBE, STATE_ACQUIRE, STATE_WAKE, STATE_FAIL,
                          release)

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = os.environ.get("HYARIN_LOGIC_BLOCKS", str(ROOT / "tests" / "cases" / "blocks_tt.json"))
RESULTS = os.environ.get("HYARIN_LOGIC_RESULTS")
TRACEBACKS = os.environ.get("HYARIN_LOGIC_TRACEBACKS")
REFERENCE_HZ = 250e6
RING_MAX_HZ = 5.5e9
WINDOW_MID = 4
ITRIM_TABLE = ROOT / "rtl" / "itrim_table.svh"
RELOCK_PIN_NS = 400.0
SETTLE_PS = 10.0

CTRL_ENABLE = 0x01
CTRL_RECALIBRATE = 0x02
CTRL_CLEAR_LOSS = 0x04
STATUS_VALID = 0x10
STATUS_REFUSED = 0x20


class CaseFailure(AssertionError):
    pass


def expect(condition, message):
    if not condition:
        raise CaseFailure(message)


def record(name, passed, detail):
    line = f"case {name}: {'pass' if passed else 'FAIL'}" + (f" ({detail})" if detail else "")
    print(line, flush=True)
    if RESULTS:
        with open(RESULTS, "a") as results:
            results.write(json.dumps({"case": name, "passed": passed, "detail": detail}) + "\n")


def case(function):
    """Run a case, record its result, and let cocotb see a failure too."""
    @functools.wraps(function)
    async def wrapper(dut):
        print(f"case {function.__name__}: running", flush=True)
        try:
            detail = await function(dut)
        except Exception as error:
            # Keep tracebacks out of the bench's figures
            if TRACEBACKS and not isinstance(error, CaseFailure):
                with open(TRACEBACKS, "a") as log:
                    log.write(f"case {function.__name__}\n{traceback.format_exc()}\n")
            record(function.__name__, False, f"{type(error).__name__}: {error}")
            raise
        record(function.__name__, True, detail)

    return cocotb.test()(wrapper)


def harness(dut, seed=1, blocks=None):
    blocks = blocks or model.Blocks.load(BLOCKS)
    return Harness(dut, model.Loop(blocks, seed=seed), seed=seed)


def scaled_blocks(scale):
    """The bench's blocks with every band's tuning curve multiplied by scale."""
    data = json.loads(Path(BLOCKS).read_text())
    data["tuning"]["frequency"] = [[scale * value for value in row]
                                   for row in data["tuning"]["frequency"]]
    return model.Blocks(data)


def preset_voltage(blocks):
    return blocks.dac_voltage(32, WINDOW_MID)


def state(h):
    return h.internal("state")


def visited(h, states, since_ps):
    return any(row[3] in states for row in h.history if row[0] >= since_ps)


def frequency_error(h, ndiv):
    return h.last_obs.frequency / (ndiv * REFERENCE_HZ) - 1


async def until(h, predicate, limit, what):
    """Run cycle by cycle until predicate(h) holds; fail after limit cycles."""
    for count in range(int(limit)):
        if predicate(h):
            return count
        await h.run(1)
    raise CaseFailure(f"{what} not seen within {limit} cycles")


async def locked(h, ndiv=16, limit=3000):
    """Cold start at N, then wait for lock with a stored code."""
    await release(h, ndiv)
    await until(h, lambda h: h.read("lock") and h.internal("codes_valid"), limit, "lock with codes")
    expect(abs(frequency_error(h, ndiv)) < 1e-3,
           f"locked at {h.last_obs.frequency / 1e9:.4f} GHz, not N = {ndiv}")
    return h.cycle


async def read_register(h, address):
    h.at(1000, "reg_addr", address)
    await h.run(2)
    return h.read("reg_rdata")


async def standby(h, cycles):
    h.at(1000, "standby", 1)
    await h.run(cycles)
    h.at(1000, "standby", 0)
    return h.edge_ps + 1000


@case
async def lock_and_loss_of_lock(dut):
    h = harness(dut)
    cycles = await locked(h)
    expect(h.read("cal_done") and not h.read("cal_fail"), "cal_done and cal_fail wrong after lock")
    expect(not h.read("loss_of_lock"), "loss_of_lock set during the cold start")

    # Hold lock
    await h.run(300)
    expect(h.read("lock") and not h.read("loss_of_lock"), "lock not held for 300 cycles")

    # Step the reference by a quarter period
    h.loop.step_reference(1e-9)
    await until(h, lambda h: h.read("loss_of_lock"), 200, "loss_of_lock after a 1 ns step")
    expect(not h.read("lock"), "lock still asserted with loss_of_lock")
    await until(h, lambda h: h.read("lock"), 2000, "relock after the step")
    expect(h.read("loss_of_lock"), "loss_of_lock did not stay set")

    # Clear it through CTRL
    h.write(REG_CTRL, CTRL_ENABLE | CTRL_CLEAR_LOSS)
    await h.run(4)
    expect(not h.read("loss_of_lock") and h.read("lock"), "loss_of_lock not cleared by CTRL")

    # Lose one div edge with pe_large masked, so that only the count can see it
    h.pe_mask = True
    h.drop_div_cycles = 1
    await until(h, lambda h: h.read("loss_of_lock"), 80, "loss_of_lock on a missing div edge")
    h.pe_mask = False
    await until(h, lambda h: h.read("lock"), 2000, "relock after the missing edge")
    return f"locked after {cycles} cycles, lost and relocked twice"


@case
async def calibration_cannot_succeed(dut):
    h = harness(dut)

    # Keep div_clk from the logic, so that no band brackets N * fref
    h.div_enabled = False
    await release(h, 16)
    cycles = await until(h, lambda h: h.read("cal_fail"), 3000, "cal_fail")
    await h.run(2)
    expect(state(h) == STATE_FAIL, f"state {state(h)} after cal_fail")
    expect(not h.read("lock") and not h.read("cal_done"), "lock or cal_done with cal_fail")
    expect(not (h.read("en_bias") or h.read("en_reg") or h.read("force_up") or h.read("force_dn")),
           "blocks left on after cal_fail")
    await h.run(100)
    expect(state(h) == STATE_FAIL and h.read("cal_fail"), "cal_fail did not hold")
    return f"cal_fail after {cycles} cycles"


@case
async def no_band_reaches_n(dut):
    # Slow every band until the top one reaches only 30 % of 4 GHz at the top of the control range.
    # The model does not limit vctrl, so the loop must be unable to pull c1 that far in time.
    base = model.Blocks.load(BLOCKS)
    blocks = scaled_blocks(0.3 * 16 * REFERENCE_HZ / base.frequency(15, base.control_range[1]))
    expect(not blocks.choosable(16), "a band still reaches 4 GHz")
    h = harness(dut, blocks=blocks)
    await release(h, 16)
    cycles = await until(h, lambda h: h.read("cal_fail") or h.read("lock"), 3000, "cal_fail")
    await h.run(2)
    expect(state(h) == STATE_FAIL and not h.read("lock"), "not failed cleanly")
    expect(not (h.read("en_bias") or h.read("en_reg")), "blocks left on after cal_fail")
    return f"cal_fail after {cycles} cycles, band {h.read('band')} tried last"


@case
async def end_band_accepted(dut):
    details = []
    base = model.Blocks.load(BLOCKS)
    for band, ndiv, margin in ((0, 14, 1.03), (15, 18, 0.97)):
        # Place the end band 3 % past N * fref at the preset, with its lock point still in range
        target = ndiv * REFERENCE_HZ
        blocks = scaled_blocks(margin * target / base.frequency(band, preset_voltage(base)))
        expect(band in blocks.choosable(ndiv), f"band {band} has no lock point for N = {ndiv}")
        h = harness(dut, blocks=blocks)
        await locked(h, ndiv=ndiv)
        expect(h.read("band") == band, f"band {h.read('band')} chosen, not end band {band}")
        expect(not h.read("cal_fail"), "cal_fail with an end band")
        details.append(f"band {band} at N = {ndiv}")
    return ", ".join(details) + " locked"


@case
async def band_search_within_divider_range(dut):
    details = []
    base = model.Blocks.load(BLOCKS)
    fast = scaled_blocks(9e9 / base.frequency(15, preset_voltage(base)))
    for blocks, name, ndiv in ((base, "measured", 14), (base, "measured", 18), (fast, "scaled", 14),
                               (fast, "scaled", 18)):
        # Record the ring's rate while the divider runs before the loop closes
        fastest = []

        def watch(h, outputs, obs):
            if not outputs["div_rst"] and outputs["hold"]:
                fastest.append(obs.frequency)

        h = harness(dut, blocks=blocks)
        h.on_cycle = watch
        await release(h, ndiv)
        await until(h, lambda h: h.read("lock") or h.read("cal_fail"), 3000, "lock or cal_fail")
        expect(fastest, f"the divider never ran in band search at N = {ndiv}")
        top = max(fastest)
        expect(top <= RING_MAX_HZ, f"ring at {top / 1e9:.2f} GHz in band search at N = {ndiv}")
        details.append(f"{top / 1e9:.2f} GHz ({name}, N = {ndiv})")
    return "fastest ring in band search " + ", ".join(details)


@case
async def ndiv_refused(dut):
    h = harness(dut)
    await locked(h)

    for value in (13, 19, 0x30):
        since = h.edge_ps
        h.write(REG_NDIV, value)
        await h.run(4)
        status = await read_register(h, REG_STATUS)
        kept = await read_register(h, REG_NDIV)
        expect(status & STATUS_REFUSED, f"NDIV {value} not flagged")
        expect(kept == 16 and h.read("ndiv") == 16, f"NDIV {value} changed N to {kept}")
        expect(h.read("lock") and not visited(h, (STATE_PRESET, STATE_PROBE), since),
               f"NDIV {value} disturbed the locked loop")

    # Write a valid N, which clears the flag and runs band search
    since = h.edge_ps
    h.write(REG_NDIV, 17)
    await h.run(4)
    await until(h, lambda h: h.read("lock"), 4000, "lock at N = 17")
    status = await read_register(h, REG_STATUS)
    expect(not status & STATUS_REFUSED, "refused flag not cleared by a valid write")
    expect(visited(h, (STATE_PROBE,), since), "no band search after NDIV 17")
    expect(abs(frequency_error(h, 17)) < 1e-3, "not locked at N = 17")
    return "13, 19 and 48 refused and kept; 17 accepted"


@case
async def write_during_band_search(dut):
    h = harness(dut)
    await release(h, 16)
    await until(h, lambda h: state(h) == STATE_PROBE, 2000, "band search")
    await h.run(40)

    # Write a new N and a band value mid-search, without override
    since = h.edge_ps
    h.write(REG_NDIV, 18)
    h.write(REG_BAND, 3, delay_ps=2 * PERIOD_PS + 1000)
    await until(h, lambda h: state(h) == STATE_PRESET, 10, "band search restart")
    await until(h, lambda h: h.read("lock"), 4000, "lock at N = 18")
    expect(visited(h, (STATE_PROBE,), since), "no band search after the write")
    expect(abs(frequency_error(h, 18)) < 1e-3,
           f"locked at {h.last_obs.frequency / 1e9:.4f} GHz, not 4.5 GHz")
    return f"restarted and locked at N = 18 in band {h.read('band')}"


@case
async def wake_without_band_search(dut):
    h = harness(dut)
    await locked(h)
    band, code = h.read("band"), h.internal("code")

    wake = await standby(h, 500)
    await until(h, lambda h: h.read("lock"), 1000, "lock after wake")
    expect(not visited(h, (STATE_PRESET, STATE_PROBE), wake), "band search ran after wake")
    expect(h.read("band") == band, f"band moved from {band} to {h.read('band')}")
    expect(abs(frequency_error(h, 16)) < 1e-3, "not locked at N = 16 after wake")
    await h.run(100)
    expect(h.read("lock") and not h.read("loss_of_lock"), "lock not held after wake")
    relock = h.settle_ns(wake)
    return f"band {band}, code {code}, settled {relock} ns after the standby pin's release"


@case
async def wake_corrects_drift(dut):
    h = harness(dut)
    await locked(h)
    blocks = h.loop.blocks
    window, code = h.read("window"), h.internal("code")
    lsb = blocks.dac_voltage(1, window) - blocks.dac_voltage(0, window)

    # Allow one cycle of the fine restore current, closer than which no correction can land
    step = max(blocks.force_up[0], blocks.force_dn[0]) * blocks.period / (blocks.c1 + blocks.c2)
    tolerance = max(1.0, step / lsb)

    # Move c1 four LSB up while C1 is isolated
    h.at(1000, "standby", 1)
    await h.run(100)
    expect(h.read("isolate"), "C1 not isolated in standby")
    h.loop.state[1] += 4 * lsb
    h.at(1000, "standby", 0)
    wake = h.edge_ps + 1000

    # Watch the restore force and c1 at the divider's release
    forced = []
    released = []

    def watch(h, outputs, obs):
        if outputs["force_up"] or outputs["force_dn"]:
            forced.append(outputs["force_dn"])
        if not released and not outputs["div_rst"]:
            released.append(obs.c1)

    h.on_cycle = watch
    await until(h, lambda h: h.read("lock"), 1500, "lock after wake")
    h.on_cycle = None
    error = (released[0] - blocks.dac_voltage(code, window)) / lsb
    expect(forced and forced[0], "no downward correction of a 4 LSB drift")
    expect(abs(error) <= tolerance,
           f"c1 {error:+.2f} LSB from the code at release, allowed {tolerance:.2f}")
    expect(not visited(h, (STATE_PRESET, STATE_PROBE), wake), "band search ran after wake")
    return (f"4 LSB drift corrected to {error:+.2f} LSB in {len(forced)} fine cycles, "
            f"fine step {step / lsb:.2f} LSB")


async def standby_write(dut, address, value, ndiv):
    h = harness(dut)
    await locked(h)

    h.at(1000, "standby", 1)
    await h.run(20)
    h.write(address, value)
    await h.run(6)
    status = await read_register(h, REG_STATUS)
    expect(not status & STATUS_VALID, "codes valid after the write in standby")
    expect(status >> 6 == 3, "register read in standby did not show standby")
    await h.run(50)
    h.at(1000, "standby", 0)
    wake = h.edge_ps + 1000

    await until(h, lambda h: h.read("lock") and h.internal("codes_valid"), 4000, "lock after wake")
    expect(visited(h, (STATE_PROBE,), wake), "no band search after wake")
    expect(abs(frequency_error(h, ndiv)) < 1e-3, f"not locked at N = {ndiv}")
    return f"band search ran after wake, locked at N = {ndiv}"


@case
async def ndiv_written_in_standby(dut):
    return await standby_write(dut, REG_NDIV, 15, 15)


@case
async def recalibrate_in_standby(dut):
    return await standby_write(dut, REG_CTRL, CTRL_ENABLE | CTRL_RECALIBRATE, 16)


@case
async def reset_in_standby(dut):
    h = harness(dut)
    await locked(h, ndiv=15)

    # Reset while standby is held
    h.at(1000, "standby", 1)
    await h.run(20)
    h.at(1000, "rst_n", 0)
    await h.run(3)
    h.at(1000, "rst_n", 1)
    await h.run(10)
    expect(not h.internal("codes_valid"), "codes valid after reset")
    expect(h.read("ndiv") == 16, "NDIV not back to its reset value")
    h.at(1000, "standby", 0)
    wake = h.edge_ps + 1000

    await until(h, lambda h: h.read("lock") and h.internal("codes_valid"), 4000, "lock after wake")
    expect(visited(h, (STATE_PROBE,), wake), "no band search after a reset in standby")
    expect(abs(frequency_error(h, 16)) < 1e-3, "not locked at N = 16")
    return "cold start after a reset in standby"


@case
async def div_edge_sweep(dut):
    h = harness(dut)
    await locked(h)

    # Count wrong windows as the sweep runs
    wrong = []
    unlocked = []

    def watch(h, outputs, obs):
        if h.internal("window_wrong"):
            wrong.append(h.cycle)
        if not outputs["lock"]:
            unlocked.append(h.cycle)

    h.on_cycle = watch
    h.div_jitter_ps = 30.0

    # Hold div_clk at 17 positions over two reference periods, three windows each
    positions = [250.0 * index for index in range(33)]
    for position in positions[::2]:
        while h.div_offset_ps < position:
            h.div_offset_ps = min(position, h.div_offset_ps + 50.0)
            await h.run(1)
        await h.run(96)
    h.on_cycle = None

    expect(not wrong, f"{len(wrong)} wrong count windows, first at cycle {wrong[:1]}")
    expect(not unlocked and not h.read("loss_of_lock"),
           f"lock dropped in {len(unlocked)} cycles, loss_of_lock {h.read('loss_of_lock')}")
    return f"17 positions over 8 ns with 30 ps rms jitter, {h.cycle} cycles"


@case
async def noisy_comparator(dut):
    # Run without flips for the reference code
    quiet = harness(dut, seed=3)
    await locked(quiet)
    await quiet.run(200)
    reference = quiet.internal("code")

    # Flip one decision in five
    h = harness(dut, seed=3)
    h.cmp_flip = 0.2
    cycles = await locked(h)
    await h.run(200)
    code = h.internal("code")
    expect(abs(code - reference) <= 2, f"code {code} against {reference} without flips")
    expect(h.read("lock") and not h.read("loss_of_lock"), "lock not held with noisy decisions")
    return f"code {code} against {reference}, locked after {cycles} cycles"


def itrim_entry(band, ndiv):
    """The generated table's itrim at a band and N."""
    pattern = rf"\{{4'd{band},\s*5'd{ndiv}\}}:\s*itrim_lookup\s*=\s*3'd(\d+);"
    found = re.search(pattern, ITRIM_TABLE.read_text())
    if found is None:
        raise CaseFailure(f"{ITRIM_TABLE.name} has no entry for band {band} and N = {ndiv}")
    return int(found.group(1))


async def wake_lock(h, cycles):
    """Standby for cycles from lock, then follow the wake to the lock pin's rise."""
    rows = []

    def watch(h, outputs, obs):
        rows.append({"edge": h.edge_ps, "div_rst": outputs["div_rst"], "lock": outputs["lock"],
                     "pe_large": obs.pe_large, "error": obs.phase_error})

    h.at(1000, "standby", 1)
    await h.run(cycles)
    h.at(1000, "standby", 0)
    wake = h.edge_ps + 1000
    h.on_cycle = watch
    await until(h, lambda h: any(row["div_rst"] for row in rows) and rows[-1]["lock"], 1500,
                "lock after wake")
    h.on_cycle = None

    # Check the pin against its rule and the relock row
    wait = int(h.internal("WAKE_LOCK_CYCLES"))
    stopped = next(index for index, row in enumerate(rows) if row["div_rst"])
    release = next(index for index in range(stopped, len(rows)) if not rows[index]["div_rst"])
    pin = len(rows) - 1
    after = pin - release
    error = abs(rows[pin]["error"]) * 1e12
    pin_ns = (rows[pin]["edge"] - wake) / 1000
    expect(not visited(h, (STATE_PRESET, STATE_PROBE), wake), "band search ran after wake")
    expect(after >= wait, f"lock rose {after} cycles after the release, before {wait}")
    expect(after == wait or any(row["pe_large"] for row in rows[pin - 40:pin]),
           f"lock rose {after} cycles after the release with pe_large low for 40 cycles before")
    expect(not any(row["pe_large"] for row in rows[pin - 34:pin - 4]),
           "lock rose within 32 cycles of pe_large")
    detail = (f"{pin_ns:.0f} ns after standby fell, {after} cycles after the release, "
              f"{error:.1f} ps")
    expect(error <= SETTLE_PS, f"phase error {error:.1f} ps at the lock pin's rise ({detail})")
    expect(pin_ns <= RELOCK_PIN_NS, f"lock pin later than {RELOCK_PIN_NS:g} ns ({detail})")
    await h.run(100)
    expect(h.read("lock") and not h.read("loss_of_lock"), "lock not held after wake")
    return detail


@case
async def wake_lock_after_shortest_standby(dut):
    h = harness(dut)
    await locked(h)

    # Hold standby for one cycle, which the synchroniser catches on one edge
    detail = await wake_lock(h, 1)
    return f"one cycle of standby: lock {detail}"


@case
async def wake_lock_after_longest_standby(dut):
    h = harness(dut)
    await locked(h)

    # Hold standby for 100 us, as for the relock row
    detail = await wake_lock(h, 25000)
    return f"100 us of standby: lock {detail}"


@case
async def reference_stopped(dut):
    h = harness(dut)
    await locked(h)

    # Hold ref_clk low for 1 us while the ring and divider run on
    events = {}

    def watch(h, outputs, obs):
        events.setdefault("div", 0)
        events["div"] += len(obs.div_edges)
        if not outputs["lock"]:
            events.setdefault("lock", h.edge_ps)
        if outputs["loss_of_lock"]:
            events.setdefault("loss", h.edge_ps)

    stop = h.edge_ps
    h.reference_stopped = True
    h.on_cycle = watch
    await h.run(250)
    h.on_cycle = None
    h.reference_stopped = False
    # The check needs about 20 div edges to flag a stop
    expect(events.get("div", 0) > 20, f"only {events.get('div', 0)} div edges with the reference stopped")
    expect("lock" in events, "lock held with the reference stopped")
    expect("loss" in events, "loss_of_lock not set with the reference stopped")
    fell = (events["lock"] - stop) / 1000
    flagged = (events["loss"] - stop) / 1000

    # The sequencer sees the loss once the reference returns, disarms the check and relocks. The
    # check's flag clears on div_clk, which runs slowly until the loop has pulled the ring back.
    await until(h, lambda h: state(h) == STATE_ACQUIRE, 10, "acquire after the reference returned")
    expect(h.read("loss_of_lock") and not h.read("lock"), "loss_of_lock or lock wrong after return")
    cycles = await until(h, lambda h: h.read("lock"), 1000, "relock after the reference returned")
    expect(not h.internal("ref_lost"), "the check's flag still set after relock")
    expect(abs(frequency_error(h, 16)) < 1e-3, "not relocked at N = 16")
    expect(h.read("loss_of_lock"), "loss_of_lock did not stay set")
    return (f"lock fell {fell:.0f} ns and loss_of_lock set {flagged:.0f} ns after the stop, "
            f"{events['div']} div edges in 1 us, relocked {cycles} cycles after the return")


@case
async def register_writes(dut):
    h = harness(dut)
    await h.start()
    h.at(1000, "rst_n", 1)
    await h.run(3)

    # Read every address after reset
    expected = {0: 0x01, 1: 0x10, 2: 0x00, 3: 0x20, 4: 0x40 | itrim_entry(0, 16), 5: 0x40, 6: 0x01}
    for address in range(16):
        value = await read_register(h, address)
        want = expected.get(address, 0x00)
        expect(value == want, f"address {address} reads {value:#04x} after reset, not {want:#04x}")

    # Write reserved bits, read-only registers and unused addresses, then clear the flag
    refused = [(REG_CTRL, 0x10), (REG_NDIV, 0x30), (REG_BAND, 0x13)]
    refused += [(address, 0x01) for address in range(3, 16)]
    for address, value in refused:
        h.write(address, value)
        await h.run(3)
        status = await read_register(h, REG_STATUS)
        expect(status & STATUS_REFUSED, f"write of {value:#04x} to address {address} not refused")
        h.write(REG_BAND, 0x00)
        await h.run(3)
        status = await read_register(h, REG_STATUS)
        expect(not status & STATUS_REFUSED, f"flag not cleared after address {address}")

    # Check that the refused writes changed nothing
    kept = {REG_CTRL: 0x01, REG_NDIV: 0x10}
    for address, want in kept.items():
        value = await read_register(h, address)
        expect(value == want, f"address {address} reads {value:#04x} after refused writes")
    band = await read_register(h, REG_BAND)
    expect(band >> 4 == 0, f"band override {band >> 4} taken from a refused write")
    expect(h.read("ndiv") == 16, "N moved by a refused write")
    return f"{len(refused)} refused writes over 16 addresses, each flagged and cleared"


@case
async def wake_at_end_codes(dut):
    details = []
    for end, offset in ((0, -3), (63, 3)):
        h = harness(dut)
        await locked(h)
        blocks = h.loop.blocks
        window = h.read("window")
        lsb = blocks.dac_voltage(1, window) - blocks.dac_voltage(0, window)
        step = max(blocks.force_up[0], blocks.force_dn[0]) * blocks.period / (blocks.c1 + blocks.c2)
        tolerance = max(1.0, step / lsb)

        # Store an end code and place c1 beyond it while C1 is isolated
        h.at(1000, "standby", 1)
        await h.run(100)
        expect(h.read("isolate"), "C1 not isolated in standby")
        h.dut.code.value = end
        h.loop.state[1] = blocks.dac_voltage(end, window) + offset * lsb
        await h.run(2)
        expect(h.internal("code") == end, f"code {h.internal('code')} stored, not {end}")
        h.at(1000, "standby", 0)

        # Watch the comparison codes, the force and c1 at the release
        codes, forced, released = [], [], []

        def watch(h, outputs, obs):
            if state(h) == STATE_WAKE and not outputs["dac_rst"]:
                codes.append(outputs["dac"])
            if outputs["force_up"] or outputs["force_dn"]:
                forced.append(outputs["force_up"])
            if not released and not outputs["div_rst"]:
                released.append(obs.c1)

        h.on_cycle = watch
        await until(h, lambda h: released, 600, f"the divider's release after a wake at code {end}")
        h.on_cycle = None
        error = (released[0] - blocks.dac_voltage(end, window)) / lsb
        expect(set(codes) == {end}, f"wake at code {end} compared at codes {sorted(set(codes))}")
        expect(forced and forced[0] == (end == 0), f"no correction toward code {end}")
        expect(abs(error) <= tolerance,
               f"c1 {error:+.2f} LSB from code {end} at release, allowed {tolerance:.2f}")
        details.append(f"code {end} from {offset:+d} LSB to {error:+.2f} LSB")
    return ", ".join(details) + ", no comparison past the end"
