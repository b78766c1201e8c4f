#!/usr/bin/env python3
"""Follower bench: offset, mismatch, step at en, hold, leakage and supply current"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402

BENCH = Path(__file__).with_suffix(".sp")
LEVELS = (0.20, 0.34, 0.46)
MISMATCH_LEVEL = 0.34
SEEDS = tuple(range(1, 21))
DELTAS = (-1e-3, 0.0, 1e-3)
FAR_START = 0.0
SETTLE_BAND = 0.2e-3
ENABLE_AT = 1.0e-9
# The hold starts 5 us after en, once the last few uV of the entry have settled at ss_hot
HOLD_FROM = 5e-6
HOLD_STOP = 105e-6
LOAD = 1e-9
# One LSB of the DAC on C1, and the share of an offset that reconnection leaves on c1 (C2 = C1/30)
LSB = 0.75e-3
SHARE = 1 / 31


def log(message):
    print(message, file=sys.stderr, flush=True)


def with_levels(text, **levels):
    for key, value in levels.items():
        text, count = re.subn(rf"\b{key}=[0-9.]+[a-z]?", f"{key}={value}", text, count=1)
        if count != 1:
            raise spice.SimulationError(f"bench has no parameter {key}")
    return text


def static_deck(level, enabled, held=True, cells_extra="", instances=()):
    """The bench at its operating point, en static, vctrl held by a source or left to the follower.

    With vctrl held the filter and the regulator are left out, so the source takes the follower's
    current alone.
    """
    text = with_levels(BENCH.read_text(), level=level)
    if held:
        text = re.sub(r"^(Visolate|Risolate|Xfilter|Vreg_en|Xregulator|Nibias|Cvreg) .*\n", "", text, flags=re.M)
    text = re.sub(r"^Ven .*$", f"Ven en_src 0 {'{vdd}' if enabled else 0}", text, flags=re.M)
    text = text.replace(".ic v(vctrl)={start}", "Vhold vctrl 0 {level}" if held else "")
    if instances:
        text = text.replace(".control", "\n".join(instances) + "\n.control")
    text = text.replace(".include cells.spice", ".include cells.spice\n" + cells_extra)
    control = ["op", "let into_vctrl = i(vhold)" if held else "let into_vctrl = 0",
               "let into_c1 = i(vc1)", "let supply = -i(vdd)", "let offset = v(vctrl) - v(c1)",
               "print into_vctrl", "print into_c1", "print supply", "print offset"]
    return re.sub(r"^\.control.*?^\.endc", ".control\n" + "\n".join(control) + "\n.endc", text,
                  count=1, flags=re.S | re.M)


def mismatched(cells, seed, sigma_fin):
    """The follower subcircuit renamed for a seed, with a delvtrand on each transistor."""
    body = re.search(r"^\.subckt\s+follower\b.*?^\.ends[^\n]*", cells, re.S | re.M | re.I)
    if not body:
        raise spice.SimulationError("no follower subcircuit in the cells")
    rng = np.random.default_rng([seed, 17])
    lines = []
    for line in body.group(0).splitlines():
        device, _, comment = line.partition(";")
        words = device.split()
        if words and words[0][0] in "Nn" and len(words) > 5:
            fins = re.search(r"\bnfin=(\d+)", device)
            length = re.search(r"\bl=([0-9.]+)n", device)
            if not fins or not length:
                raise spice.SimulationError(f"follower device without nfin and l: {line}")
            sigma = sigma_fin / np.sqrt(int(fins.group(1)) * float(length.group(1)) * 1e-9 / 20e-9)
            line = f"{device.rstrip()} delvtrand={rng.normal(0.0, sigma):.6g}"
        lines.append(line)
    text = "\n".join(lines)
    return re.sub(r"^(\.subckt\s+)follower\b", rf"\1follower_seed{seed}", text, count=1, flags=re.M | re.I)


def three_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("three sigma needs at least two finite values")
    return 3 * float(np.std(values, ddof=1))


def settle_time(time, value, edge, band):
    """Time from edge until value stays within band of its last value."""
    if time.size < 2 or time[-1] <= edge:
        raise ValueError("the run ends before the edge")
    final = value[-1]
    outside = np.flatnonzero((time > edge) & (np.abs(value - final) > band))
    if outside.size and time[outside[-1]] > edge + 0.9 * (time[-1] - edge):
        raise ValueError("the value is still moving in the last tenth of the run")
    return float(time[outside[-1] + 1] - edge) if outside.size else 0.0


def excursion(time, value, edge):
    """How far value goes past the span between its level at edge and its last value."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise ValueError("the wave is empty, ragged or not finite")
    if time[0] > edge or time[-1] <= edge:
        raise ValueError("the run does not span the edge")
    before = float(np.interp(edge, time, value))
    final = float(value[-1])
    after = value[time > edge]
    return float(max(0.0, after.max() - max(before, final), min(before, final) - after.min()))


def drift(time, value, begin):
    """Change of value from begin to the end of the run, and its largest change in between."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise ValueError("the wave is empty, ragged or not finite")
    if time[0] > begin or time[-1] <= begin:
        raise ValueError("the run does not span the hold")
    start = float(np.interp(begin, time, value))
    change = value[time >= begin] - start
    return float(value[-1] - start), float(change[np.argmax(np.abs(change))])


def transient(folder, name, text):
    """One run of the bench's transient, its waves as a table."""
    spice.run(text, folder, name)
    return bench.read_table(folder / "follower.txt")


def floating_c1(text, level):
    """The bench with c1 left on C1 from level, so the follower's input current moves it."""
    text, count = re.subn(r"^Vc1 .*$", "", text, count=1, flags=re.M)
    if count != 1:
        raise spice.SimulationError("bench has no Vc1")
    return text.replace(".ic v(vctrl)={start}", f".ic v(vctrl)={{start}} v(c1)={level:.6g}")


def main():
    folder = spice.stage("follower", ["follower", "filter", "regulator"])
    cells = (folder / "cells.spice").read_text()
    sigma_fin = spice.corner_value("sigma_vt_fin")
    figures = {}

    # Offset over the input range, and the standby current
    for level in LEVELS:
        found = spice.run(static_deck(level, True, held=False), folder, f"offset_{level * 100:.0f}")
        log(f"c1 {level:.2f} V: offset {found['offset'] * 1e3:+.3f} mV, supply {found['supply'] * 1e6:.2f} uA")
        figures[f"offset_mv_c1_{level * 100:.0f}"] = found["offset"] * 1e3
        if level == MISMATCH_LEVEL:
            figures["standby_ua"] = found["supply"] * 1e6

    # On with vctrl held at c1, so the source on c1 takes the pair's gate current alone
    for level in LEVELS:
        found = spice.run(static_deck(level, True), folder, f"on_{level * 100:.0f}")
        log(f"en high, vctrl = c1 = {level:.2f} V: into c1 {found['into_c1'] * 1e12:+.4f} pA")
        figures[f"on_c1_leak_pa_{level * 100:.0f}"] = found["into_c1"] * 1e12
    figures["offset_mv"] = max(abs(figures[f"offset_mv_c1_{level * 100:.0f}"]) for level in LEVELS)

    # Offset over mismatch, every seed beside the others in one run
    extra = "\n".join(mismatched(cells, seed, sigma_fin) for seed in SEEDS)
    instances = [f"Xseed{seed} vdd 0 en c1 vctrl_seed{seed} follower_seed{seed}" for seed in SEEDS]
    deck = static_deck(MISMATCH_LEVEL, True, held=False, cells_extra=extra, instances=instances)
    deck = deck.replace("print offset", "print offset\n" + "\n".join(
        f"let seed{seed} = v(vctrl_seed{seed}) - v(c1)\nprint seed{seed}" for seed in SEEDS))
    found = spice.run(deck, folder, "mismatch")
    offsets = np.array([found[f"seed{seed}"] for seed in SEEDS])
    log(f"{len(SEEDS)} seeds at c1 {MISMATCH_LEVEL:.2f} V, sigma_vt_fin {sigma_fin * 1e3:.1f} mV: offset mean "
        f"{offsets.mean() * 1e3:+.3f} mV, worst {np.abs(offsets).max() * 1e3:.3f} mV")
    figures["offset_mean_mv"] = float(offsets.mean()) * 1e3
    figures["offset_3sigma_mv"] = three_sigma(offsets) * 1e3
    worst = abs(figures["offset_mv"]) + figures["offset_3sigma_mv"]
    figures["reconnect_share_lsb"] = worst * 1e-3 * SHARE / LSB

    # Off: leakage into vctrl and into c1 in lock, and the supply current
    for level in LEVELS:
        found = spice.run(static_deck(level, False), folder, f"off_{level * 100:.0f}")
        log(f"en low, vctrl = c1 = {level:.2f} V: into vctrl {found['into_vctrl'] * 1e12:+.4f} pA, "
            f"into c1 {found['into_c1'] * 1e12:+.4f} pA, supply {found['supply'] * 1e6:.2f} uA")
        figures[f"off_vctrl_leak_pa_{level * 100:.0f}"] = found["into_vctrl"] * 1e12
        figures[f"off_c1_leak_pa_{level * 100:.0f}"] = found["into_c1"] * 1e12
        if level == MISMATCH_LEVEL:
            figures["lock_ua"] = found["supply"] * 1e6
    figures["off_vctrl_leak_pa"] = max(abs(figures[f"off_vctrl_leak_pa_{level * 100:.0f}"]) for level in LEVELS)

    # Drive against a load current drawn from vctrl and pushed into it
    for sign in (1, -1):
        load = [f"Iload vctrl 0 {sign * LOAD:.3g}"]
        found = spice.run(static_deck(MISMATCH_LEVEL, True, held=False, instances=load), folder,
                          f"drive_{'out' if sign > 0 else 'in'}")
        shift = found["offset"] * 1e3 - figures[f"offset_mv_c1_{MISMATCH_LEVEL * 100:.0f}"]
        log(f"{sign * LOAD * 1e9:+.0f} nA drawn from vctrl: vctrl moves {shift:+.3f} mV")
        figures[f"drive_mv_{'out' if sign > 0 else 'in'}_1na"] = shift

    # Step of vctrl as en rises, vctrl at c1 and 1 mV either side
    steps = []
    for level in LEVELS:
        for delta in DELTAS:
            name = f"step_{level * 100:.0f}_{delta * 1e3:+.0f}".replace("+", "p").replace("-", "m")
            wave = transient(folder, name, with_levels(BENCH.read_text(), level=level, start=round(level + delta, 6)))
            time, vctrl = wave["time"], wave["v(vctrl)"]
            step = excursion(time, vctrl, ENABLE_AT)
            error = float(vctrl[-1]) - level
            settle = settle_time(time, vctrl, ENABLE_AT, SETTLE_BAND)
            log(f"c1 {level:.2f} V, vctrl {delta * 1e3:+.0f} mV: step {step * 1e3:.3f} mV, "
                f"ends {error * 1e3:+.3f} mV from c1, within 0.2 mV after {settle * 1e9:.0f} ns")
            figures[f"{name}_mv"] = step * 1e3
            figures[f"{name}_settle_ns"] = settle * 1e9
            steps.append(step)
            if delta == 0.0:
                move = float(np.abs(vctrl[time > ENABLE_AT] - level).max())
                log(f"c1 {level:.2f} V, vctrl at c1: moves at most {move * 1e3:.3f} mV, the offset included")
                figures[f"move_{level * 100:.0f}_mv"] = move * 1e3
    figures["step_mv"] = max(steps) * 1e3

    # Hold over 100 us of standby, c1 left on C1
    text = floating_c1(with_levels(BENCH.read_text(), level=MISMATCH_LEVEL, start=MISMATCH_LEVEL),
                       MISMATCH_LEVEL)
    text, count = re.subn(r"^tran .*$", f"tran 1n {HOLD_STOP:.6g} 0 2n", text, count=1, flags=re.M)
    if count != 1:
        raise spice.SimulationError("bench has no tran line")
    wave = transient(folder, "hold", text)
    difference = wave["v(vctrl)"] - wave["v(c1)"]
    change, worst = drift(wave["time"], difference, HOLD_FROM)
    c1_change, _ = drift(wave["time"], wave["v(c1)"], HOLD_FROM)
    log(f"hold over {(HOLD_STOP - HOLD_FROM) * 1e6:.0f} us: vctrl - c1 moves {change * 1e6:+.2f} uV, "
        f"at most {worst * 1e6:+.2f} uV, c1 moves {c1_change * 1e6:+.2f} uV")
    figures["hold_drift_uv"] = change * 1e6
    figures["hold_worst_uv"] = worst * 1e6
    figures["hold_c1_drift_uv"] = c1_change * 1e6

    # Settling into C2 and the regulator's input from a far vctrl
    wave = transient(folder, "settle_far", with_levels(BENCH.read_text(), level=MISMATCH_LEVEL, start=FAR_START))
    time, vctrl = wave["time"], wave["v(vctrl)"]
    settle = settle_time(time, vctrl, ENABLE_AT, SETTLE_BAND)
    peak = float(vctrl[time > ENABLE_AT].max())
    log(f"vctrl from {FAR_START:.2f} V: within 0.2 mV after {settle * 1e9:.1f} ns, highest {peak:.4f} V")
    figures["settle_ns_from_0"] = settle * 1e9
    figures["peak_v_from_0"] = peak

    figures["ngspice_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return figures


if __name__ == "__main__":
    bench.run(main, __doc__, spec=".4g")
