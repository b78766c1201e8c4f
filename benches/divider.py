#!/usr/bin/env python3
"""divider testbench driver"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402
from hyarin.measure import crossings  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
FREQUENCIES = [3.5e9, 4.0e9, 4.5e9, 5.5e9]
RATIOS = [14, 16, 18]
RELEASE_FREQUENCY = 4.0e9
PHASES = 8
BISECTIONS = 7
RESET_ENTRIES = 6
LOAD_FROM = 4e-9
RESET_HOLD = 1e-9
SETTLE = 3e-9
# div may pulse once while a start from zero volts brings the clock up
HOLD_CHECK_FROM = 1e-9
# the deck's rst ramp is 30 ps, so its half-swing point is 15 ps after trel
RAMP_MIDPOINT = 15e-12
# the source's rising differential crossing sits 15 % into each period
CROSSING_PHASE = 0.15
# search for the highest input frequency at which div and div_clk still count right
LIMIT_RATIOS = [14, 18]
LIMIT_STEPS = [8e9, 10e9, 12e9, 14e9, 16e9, 18e9, 20e9]
LIMIT_BISECTIONS = 3


def simulate(folder, freq, ratio, vring, lead, div_edges):
    """Run with rst falling lead seconds ahead of a ring crossing, until div_edges div edges."""
    bits = {f"b{k}": (ratio >> k) & 1 for k in range(5)}
    crossing = (round(SETTLE * freq) + 1 + CROSSING_PHASE) / freq
    release = crossing - lead - RAMP_MIDPOINT
    stop = release + (div_edges * ratio + 2) / freq + 0.1e-9
    params = dict(freq=freq, vring=vring, trel=release, tstop=stop, **bits)
    deck = DECK.read_text().replace(
        ".options method=trap rshunt=1e10",
        ".options method=trap rshunt=1e10\n" + "".join(f".param {k}={v}\n" for k, v in params.items()))
    name = f"div_{freq / 1e9:.1f}g_n{ratio}_{lead * 1e12:+.0f}ps_{vring * 1000:.0f}mv"
    spice.run(deck, folder, name)
    return spice.read_raw(folder / "divider.raw")


def measure(raw, ratio, vdd):
    """Release, counts and delay of one run, or None without a div edge after the release."""
    time = raw["time"]
    edges = crossings(time, raw["v(in_p)"] - raw["v(in_n)"], 0.0)
    fall = crossings(time, raw["v(rst)"], vdd / 2, "fall")
    rises = crossings(time, raw["v(div)"], vdd / 2)
    clock_rises = crossings(time, raw["v(div_clk)"], vdd / 2)
    if len(fall) == 0:
        return None
    fall = fall[0]
    held = raw["v(div)"][(time > HOLD_CHECK_FROM) & (time < fall)]
    rises = rises[rises > fall]
    if len(rises) == 0:
        return None

    # the crossing that each div edge follows, and the one N - 1 cycles before the first
    sources = [int(np.nonzero(edges < rise)[0][-1]) for rise in rises]
    counted = sources[0] - (ratio - 1)
    first = int(np.nonzero(edges > fall)[0][0])

    # pair each div edge with the next div_clk edge; a missing or extra one breaks the pairing
    clock_rises = clock_rises[clock_rises > fall]
    paired = len(clock_rises) >= len(rises) and all(
        rise < clock < rise + 0.5 * (rises[1] - rises[0] if len(rises) > 1 else 1e-9)
        for rise, clock in zip(rises, clock_rises))
    return dict(
        clock_right=paired and len(clock_rises) == len(rises),
        clock_delays=[clock - rise for rise, clock in zip(rises, clock_rises)] if paired else [],
        held=bool(np.all(held < vdd / 2)),
        counts=[b - a for a, b in zip(sources, sources[1:])],
        delays=[rise - edges[source] for rise, source in zip(rises, sources)],
        lead=edges[counted] - fall if counted >= 0 else np.nan,
        right=counted == first,
        first_lead=edges[first] - fall,
        rises=rises)


def divides(folder, freq, ratio, vring, vdd):
    """Whether div counts N and div_clk follows every div edge at this input frequency."""
    found = measure(simulate(folder, freq, ratio, vring, 0.35 / freq, 3), ratio, vdd)
    right = (found is not None and len(found["counts"]) >= 2 and found["held"] and found["clock_right"]
             and all(count == ratio for count in found["counts"]))
    print(f"limit search, N = {ratio}: {freq / 1e9:.2f} GHz {'divides' if right else 'FAILS'}", flush=True)
    return right


def highest_frequency(folder, ratio, vring, vdd):
    """Highest input frequency on the step list, refined by bisection, at which the divider is right."""
    good = None
    for freq in LIMIT_STEPS:
        if not divides(folder, freq, ratio, vring, vdd):
            break
        good = freq
    else:
        return good, False
    if good is None:
        return None, True
    bad = freq
    for _ in range(LIMIT_BISECTIONS):
        middle = 0.5 * (good + bad)
        if divides(folder, middle, ratio, vring, vdd):
            good = middle
        else:
            bad = middle
    return good, True


def reset_entry(folder, vring, vdd):
    """Raise rst at spread points of a div period and return whether div stays low while it is high."""
    freq, ratio = RELEASE_FREQUENCY, RATIOS[1]
    points = [(0.0, vdd)]
    start = SETTLE + 0.1 / freq
    highs = []
    for step in range(RESET_ENTRIES):
        low = (ratio + step * (ratio + 3) / RESET_ENTRIES) / freq
        points += [(start, vdd), (start + 30e-12, 0.0), (start + low, 0.0), (start + low + 30e-12, vdd)]
        highs.append(start + low)
        start += low + RESET_HOLD
    source = "Vrst srst 0 PWL(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"
    params = dict(freq=freq, vring=vring, trel=SETTLE, tstop=start, b0=0, b1=0, b2=0, b3=0, b4=1)
    deck = DECK.read_text().replace("Vrst srst 0 PWL(0 {vdd} {trel} {vdd} {trel+30p} 0)", source)
    deck = deck.replace(
        ".options method=trap rshunt=1e10",
        ".options method=trap rshunt=1e10\n" + "".join(f".param {k}={v}\n" for k, v in params.items()))
    spice.run(deck, folder, "div_reset_entry")
    raw = spice.read_raw(folder / "divider.raw")
    rises = crossings(raw["time"], raw["v(div)"], vdd / 2)
    stray = [rise for high in highs for rise in rises if high < rise < high + RESET_HOLD]
    print(f"rst raised {RESET_ENTRIES} times at 4 GHz, N = {ratio}: {len(stray)} div edges while high", flush=True)
    return not stray


def ring_load(raw, freq, vring):
    """Charge drawn over a rising edge of in_p and of in_n, over the swing, averaged over eight cycles."""
    time = raw["time"]
    loads = []
    for source, offset in (("i(vsp)", 0.0), ("i(vsn)", 0.5)):
        charges = []
        for cycle in range(round(LOAD_FROM * freq), round(LOAD_FROM * freq) + 8):
            window = (time >= (cycle + offset) / freq) & (time <= (cycle + offset + 0.5) / freq)
            charges.append(np.trapezoid(-raw[source][window], time[window]))
        loads.append(np.mean(charges) / vring)
    return loads


def power(raw, rises, vdd):
    """Supply power over whole div periods, from the last three div edges."""
    time = raw["time"]
    window = (time >= rises[-3]) & (time <= rises[-1])
    charge = np.trapezoid(-raw["i(vvdd)"][window], time[window])
    return charge * vdd / (rises[-1] - rises[-3])


def main(vring):
    vdd = spice.corner_value("vdd")
    folder = spice.stage("divider", ["divider"])

    # sweep frequency and ratio
    div_ok = 1
    release_ok = 1
    delays = []
    clock_delays = []
    power_w = None
    loads = None
    for freq in FREQUENCIES:
        for ratio in RATIOS:
            raw = simulate(folder, freq, ratio, vring, 0.35 / freq, 3)
            found = measure(raw, ratio, vdd)
            if found is None or len(found["counts"]) < 2:
                print(f"f = {freq / 1e9:.1f} GHz, N = {ratio}: fewer than three div edges", flush=True)
                div_ok = 0
                continue
            right = found["held"] and found["clock_right"] and all(count == ratio for count in found["counts"])
            div_ok &= right
            release_ok &= found["right"]
            delays += found["delays"]
            clock_delays += found["clock_delays"]
            print(f"f = {freq / 1e9:.1f} GHz, N = {ratio}: counts {found['counts']}, "
                  f"delay {np.mean(found['delays']) * 1e12:.1f} ps, div_clk "
                  f"{np.mean(found['clock_delays']) * 1e12 if found['clock_delays'] else float('nan'):.1f} ps later, "
                  f"held low in reset {found['held']}, "
                  f"release {'right' if found['right'] else 'WRONG'}",
                  flush=True)
            if freq == 4.0e9 and ratio == 16:
                power_w = power(raw, found["rises"], vdd)
                loads = ring_load(raw, freq, vring)

    # raise rst while the divider runs
    div_ok &= reset_entry(folder, vring, vdd)

    # release at spread phases of the ring
    period = 1 / RELEASE_FREQUENCY
    leads = []
    for ratio in RATIOS:
        for phase in range(PHASES):
            lead = (phase + 0.5) / PHASES * period
            found = measure(simulate(folder, RELEASE_FREQUENCY, ratio, vring, lead, 1), ratio, vdd)
            if found is None:
                print(f"N = {ratio}, rst {lead * 1e12:.0f} ps ahead: no div edge", flush=True)
                release_ok = 0
                continue
            release_ok &= found["held"] and found["right"]
            leads.append(found["lead"])
            print(f"N = {ratio}, rst falls {found['first_lead'] * 1e12:.1f} ps before a crossing: "
                  f"first edge {ratio - 1} cycles after the crossing {found['lead'] * 1e12:.1f} ps after rst, "
                  f"{'right' if found['right'] else 'WRONG'}", flush=True)

    # bisect the set-up of the release, ahead of one crossing
    ratio = RATIOS[0]
    early, late = 0.5 * period, -0.5 * period
    setup = None
    for step in range(BISECTIONS):
        middle = 0.5 * (early + late)
        found = measure(simulate(folder, RELEASE_FREQUENCY, ratio, vring, middle, 1), ratio, vdd)
        if found is None:
            print("set-up search: no div edge", flush=True)
            release_ok = 0
            break
        # the aimed crossing counts when the counted one comes less than half a period after the fall
        taken = found["lead"] < middle + 0.5 * period
        if taken:
            early, setup = middle, found["lead"]
        else:
            late = middle
        print(f"set-up search {step + 1}/{BISECTIONS}: rst {middle * 1e12:+.1f} ps ahead, "
              f"crossing {'counted' if taken else 'missed'}", flush=True)

    # find the highest input frequency for the logic's band search
    limits = {}
    for ratio in LIMIT_RATIOS:
        limit, bounded = highest_frequency(folder, ratio, vring, vdd)
        if limit is None:
            print(f"N = {ratio}: fails already at {LIMIT_STEPS[0] / 1e9:.1f} GHz", flush=True)
            div_ok = 0
        limits[ratio] = (limit, bounded)

    figures = {"div_ok": int(div_ok)}
    if delays:
        figures["delay_ps"] = f"{np.mean(delays) * 1e12:.2f}"
        figures["delay_spread_ps"] = f"{(max(delays) - min(delays)) * 1e12:.2f}"
    if clock_delays:
        figures["div_clk_delay_ps"] = f"{np.mean(clock_delays) * 1e12:.2f}"
    for ratio, (limit, bounded) in limits.items():
        if limit is not None:
            # a limit past the top of the step list is printed as that step, a lower bound
            figures[f"fmax_ghz_n{ratio}"] = f"{limit / 1e9:.3f}"
            figures[f"fmax_bounded_n{ratio}"] = int(bounded)
    figures["release_ok"] = int(release_ok)
    if setup is not None:
        figures["setup_ps"] = f"{setup * 1e12:.1f}"
    if power_w is not None:
        figures["power_mw"] = f"{power_w * 1e3:.4f}"
    if loads is not None:
        figures["load_in_p_ff"] = f"{loads[0] * 1e15:.3f}"
        figures["load_in_n_ff"] = f"{loads[1] * 1e15:.3f}"
    return figures, bool(div_ok and release_ok and power_w is not None and setup is not None)


if __name__ == "__main__":
    bench.run(main, options={"--vring": dict(type=float, default=0.45, help="ring swing in V")})
