#!/usr/bin/env python3
"""Regulator bench: lock point, loop gain, bandwidth, noise, dropout and power-down"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyarin import bench, measure, oscillator, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGET_HZ = 4e9
RING_CAPACITANCE = 1e-12
FULL_DRIVE_VCTRL = 0.6
NOISE_AT = 1e6
NOISE_BAND = (1e5, 1e8)
STEP = 0.01


def log(message):
    print(message, file=sys.stderr, flush=True)


def open_loop_copy(cells):
    """The regulator with its divider fed from a new port vfb_in, and a copy of the divider left on vreg."""
    found = re.search(r"^\.subckt\s+regulator\s+(.*?)^\.ends", cells, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise spice.SimulationError("no regulator subcircuit in the netlist")
    lines = found.group(0).splitlines()
    body = []
    for line in lines[1:-1]:
        fields = line.split()
        passive = fields and fields[0][0].upper() in "RC"
        if passive and "fb" in fields[1:3]:
            # Feed the divider from the break, and keep its load on vreg
            body.append(" ".join([fields[0]] + ["vfb_in" if node == "vreg" else node for node in fields[1:3]]
                                 + fields[3:]))
            body.append(" ".join([fields[0] + "_load"] + ["fb_load" if node == "fb" else node
                                                          for node in fields[1:3]] + fields[3:]))
        else:
            body.append(line)
    header = lines[0].replace("regulator", "regulator_open", 1) + " vfb_in"
    return "\n".join([header, *body, ".ends"]) + "\n"


def columns(path):
    """wrdata table with vector names in its first line."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    values = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    if values.size == 0:
        raise spice.SimulationError(f"{path} is empty")
    return names, values


def loop_figures(folder):
    names, values = columns(Path(folder) / "regulator_ac.txt")
    frequency = values[:, 0]
    data = values[:, 1:]
    if data.shape[1] != 6:
        raise spice.SimulationError(f"regulator_ac.txt has {data.shape[1]} columns, not 6")
    closed = data[:, 0] + 1j * data[:, 1]
    loop = -(data[:, 2] + 1j * data[:, 3]) / (data[:, 4] + 1j * data[:, 5])

    # Crossover and margin of the broken loop
    magnitude = np.abs(loop)
    falls = measure.crossings(np.log(frequency), np.log(magnitude), 0.0, "fall")
    if not falls.size:
        raise spice.SimulationError("the loop gain never falls through 1")
    crossover = np.exp(falls[0])
    phase = np.unwrap(np.angle(loop))
    phase_at = np.interp(np.log(crossover), np.log(frequency), phase)
    margin = 180.0 + np.degrees(phase_at - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))

    # Closed-loop -3 dB point from vctrl to vreg
    gain = np.abs(closed)
    falls = np.flatnonzero(gain < gain[0] / np.sqrt(2))
    if not falls.size:
        raise spice.SimulationError("the closed loop does not fall by 3 dB inside the sweep")
    bandwidth = frequency[falls[0]]
    peaking = 20 * np.log10(gain.max() / gain[0])
    return abs(loop[0]), crossover, margin, bandwidth, gain[0], peaking


def noise_figures(folder):
    """Noise density at NOISE_AT, and its rms average over NOISE_BAND, in V/rtHz."""
    _, values = columns(Path(folder) / "regulator_noise.txt")
    frequency, density = values[:, 0], values[:, 1]
    if frequency[0] > NOISE_BAND[0] or frequency[-1] < NOISE_BAND[1]:
        raise spice.SimulationError("the noise sweep does not cover the averaging band")
    spot = float(np.exp(np.interp(np.log(NOISE_AT), np.log(frequency), np.log(density))))

    # Integrate the power on a fine log grid
    grid = np.logspace(*np.log10(NOISE_BAND), 301)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    average = float(np.sqrt(np.trapezoid(power, grid) / (NOISE_BAND[1] - NOISE_BAND[0])))
    return spot, average


def step_response(folder, band, vctrl):
    """Overshoot and 10-90 % rise of vreg, averaged over each ring cycle, for a small vctrl step."""
    oscillator.run_band(folder, band, [vctrl, vctrl + STEP], name="step")
    data = spice.read_raw(Path(folder) / "step.raw")
    t = data["time"]
    cycles = measure.crossings(t, data["v(p3)"] - data["v(n3)"], 0.0, "rise")
    middles = 0.5 * (cycles[1:] + cycles[:-1])
    averages = np.array([oscillator.mean_between(t, data["v(vreg)"], begin, end)
                         for begin, end in zip(cycles[:-1], cycles[1:])])
    windows, _ = oscillator.schedule([vctrl, vctrl + STEP])
    step_at = windows[0][1]
    before = averages[(middles > windows[0][0]) & (middles < step_at)].mean()
    after = averages[middles > windows[1][1] - 2e-9].mean()
    response = (averages[middles > step_at] - before) / (after - before)
    times = middles[middles > step_at]
    rise = times[np.argmax(response > 0.9)] - times[np.argmax(response > 0.1)]
    return 100.0 * max(response.max() - 1.0, 0.0), rise


def main():
    folder = oscillator.stage("regulator")
    vdd = spice.corner_value("vdd")

    # Find the 4 GHz lock point
    log("regulator: finding the 4 GHz lock point")
    lock = oscillator.lock_point(TARGET_HZ, folder=folder)
    log(f"lock point: band {lock['band']}, vctrl {lock['vctrl']:.4f} V, vreg {lock['vreg']:.4f} V")
    figures = {
        "lock_band": f"{lock['band']}",
        "lock_vctrl_v": f"{lock['vctrl']:.4f}",
        "lock_vreg_v": f"{lock['vreg']:.4f}",
        "kvco_ghz_per_v": f"{lock['kvco'] / 1e9:.2f}",
        "kvco_vreg_ghz_per_v": f"{lock['kvco_vreg'] / 1e9:.2f}",
        "ring_current_ma": f"{lock['ring_current'] * 1e3:.3f}",
        "ring_power_mw": f"{lock['ring_current'] * vdd * 1e3:.3f}",
        "crossing_slope_mv_per_ps": f"{lock['slope'] * 1e-9:.2f}",
    }

    # Current of the top band at the top of the control range
    top = oscillator.run_band(folder, oscillator.BANDS - 1, [oscillator.CONTROL_RANGE[1]], name="top_band")[0]
    log(f"top band at vctrl {top['vctrl']:.2f} V: {top['frequency'] / 1e9:.3f} GHz, "
        f"{top['ring_current'] * 1e3:.3f} mA")
    figures["top_band_current_ma"] = f"{top['ring_current'] * 1e3:.3f}"

    # Linearise the ring at the lock point
    resistance = 1.0 / lock["ring_conductance"]
    source = lock["vreg"] - lock["ring_current"] * resistance
    log(f"ring load: {resistance:.1f} Ohm to {source:.4f} V with {RING_CAPACITANCE * 1e12:g} pF")
    (Path(folder) / "regulator_open.spice").write_text(open_loop_copy((Path(folder) / "cells.spice").read_text()))
    overrides = (f".param vctrl_set={lock['vctrl']:.6g} rload={resistance:.6g} vload={source:.6g} "
                 f"cring={RING_CAPACITANCE:.6g} iload={top['ring_current']:.6g} vctrl_high={FULL_DRIVE_VCTRL} "
                 f"vlock_ring={lock['vreg']:.6g} iring_lock={lock['ring_current']:.6g}\n")
    deck = (HERE / "regulator.sp").read_text().replace("\n.end", "\n" + overrides + ".end")
    found = spice.run(deck, folder, "regulator")
    log(f"operating point: vreg {found['vreg_v']:.4f} V, load {found['load_a'] * 1e3:.3f} mA")

    # Loop, bandwidth and noise
    dc_loop, crossover, margin, bandwidth, gain, peaking = loop_figures(folder)
    figures["loop_gain_dc"] = f"{dc_loop:.2f}"
    figures["loop_crossover_mhz"] = f"{crossover / 1e6:.1f}"
    figures["phase_margin_deg"] = f"{margin:.1f}"
    figures["bandwidth_mhz"] = f"{bandwidth / 1e6:.1f}"
    figures["peaking_db"] = f"{peaking:.2f}"
    figures["gain"] = f"{gain:.4f}"
    spot, average = noise_figures(folder)
    figures["noise_nv_rthz"] = f"{spot * 1e9:.3f}"
    figures["noise_average_nv_rthz"] = f"{average * 1e9:.3f}"

    # Power, dropout and power-down
    figures["quiescent_mw"] = f"{(found['supply_a'] - found['load_a']) * vdd * 1e3:.4f}"
    figures["dropout_mv"] = f"{(vdd - found['vreg_drop_v']) * 1e3:.1f}"
    figures["down_vreg_mv"] = f"{found['vreg_down_v'] * 1e3:.2f}"
    figures["down_supply_ua"] = f"{found['down_supply_a'] * 1e6:.3f}"

    # Step with the ring itself as the load
    overshoot, rise = step_response(folder, lock["band"], lock["vctrl"])
    figures["step_overshoot_pct"] = f"{overshoot:.2f}"
    figures["step_rise_ps"] = f"{rise * 1e12:.0f}"

    return figures


if __name__ == "__main__":
    bench.run(main, __doc__, errors=(oscillator.OscillatorError, KeyError))
