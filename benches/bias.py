#!/usr/bin/env python3
"""Bias bench: trim currents, references, supply rejection, compliance and start-up"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyarin import bench, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
ENABLE_AT = 2.015e-9
SETTLED = 0.01
COMPLIANCE = (0.2, 0.45)
WINDOWS = 8
PRESET_WINDOW = 4
RAMP_WINDOWS = (0, 4, 7)
COVER = (0.22, 0.44)
LSB_CODES = 64
# Window steps of the step copy: 4 to 5, then 5 to 0
WINDOW_STEPS = ((25e-9, 45e-9, "4to5"), (45e-9, 65e-9, "5to0"))


def log(message):
    print(message, file=sys.stderr, flush=True)


def table(path):
    lines = Path(path).read_text().splitlines()
    values = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    if values.ndim != 2 or values.shape[0] < 2:
        raise spice.SimulationError(f"{path} holds no data")
    return values[:, 0], values[:, 1]


def window_figures(lows, highs, cover=COVER, preset=PRESET_WINDOW):
    """Range, steps, overlaps and span spread of the windows, given in window order."""
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if lows.size != WINDOWS or highs.size != WINDOWS or not np.all(np.isfinite(lows + highs)):
        raise ValueError(f"need {WINDOWS} finite windows")
    spans = highs - lows
    if np.any(spans <= 0):
        raise ValueError("a window has vhi at or below vlo")
    steps = np.diff(lows)
    if np.any(steps <= 0):
        raise ValueError("the windows do not rise with their number")
    overlaps = highs[:-1] - lows[1:]
    covers = lows.min() <= cover[0] and highs.max() >= cover[1] and overlaps.min() > 0
    return {"window_low_v": f"{lows.min():.5f}", "window_high_v": f"{highs.max():.5f}",
            "window_covers": f"{int(covers)}",
            "window_step_min_mv": f"{steps.min() * 1e3:.3f}", "window_step_max_mv": f"{steps.max() * 1e3:.3f}",
            "window_overlap_min_mv": f"{overlaps.min() * 1e3:.3f}",
            "window_span_spread_pct": f"{(spans.max() - spans.min()) / spans[preset] * 100:.3f}"}


def settled(time, wave, edge, end, band):
    """Time from edge until wave stays within band of its value at end."""
    if not time[0] <= edge < end <= time[-1]:
        raise ValueError("the edge and the end must lie inside the run")
    final = np.interp(end, time, wave)
    outside = np.flatnonzero((time > edge) & (time < end) & (np.abs(wave - final) > band))
    return float(time[outside[-1] + 1] - edge) if outside.size else 0.0


def table3(path):
    lines = Path(path).read_text().splitlines()
    values = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] < 3:
        raise spice.SimulationError(f"{path} holds no data")
    return values[:, 0], values[:, 1], values[:, 2]


def main():
    folder = spice.stage("bias", ["bias", "cdac", "comparator"])
    log(f"bias: running in {folder}")
    found = spice.run((HERE / "bias.sp").read_text(), folder, "bias")

    # Trim currents, plain and boosted
    figures = {}
    currents = np.array([found[f"itotal{code}"] for code in range(8)])
    boosted = np.array([found[f"itotal{code + 8}"] for code in range(8)])
    nominal = 0.5 * (currents[0] + currents[-1])
    steps = np.diff(currents) / nominal * 100
    for code, (current, boost) in enumerate(zip(currents, boosted)):
        log(f"code {code}: itotal {current * 1e6:6.2f} uA, boosted {boost * 1e6:6.2f} uA, ratio {boost / current:.3f}")
        figures[f"itotal{code}_ua"] = f"{current * 1e6:.3f}"
    for code, boost in enumerate(boosted):
        figures[f"itotal{code}_boost_ua"] = f"{boost * 1e6:.3f}"
    figures["itotal_nominal_ua"] = f"{nominal * 1e6:.3f}"
    figures["itrim_low_ratio"] = f"{currents[0] / nominal:.3f}"
    figures["itrim_high_ratio"] = f"{currents[-1] / nominal:.3f}"
    figures["itrim_step_min_pct"] = f"{steps.min():.2f}"
    figures["itrim_step_max_pct"] = f"{steps.max():.2f}"
    figures["boost_ratio_min"] = f"{(boosted / currents).min():.4f}"
    figures["boost_ratio_max"] = f"{(boosted / currents).max():.4f}"
    figures["ireg_ua"] = f"{found['ireg'] * 1e6:.3f}"
    figures["icmp_ua"] = f"{found['icmp'] * 1e6:.3f}"

    # Every window, its span and its step from the one below
    lows = np.array([found[f"window_vlo{window}"] for window in range(WINDOWS)])
    highs = np.array([found[f"window_vhi{window}"] for window in range(WINDOWS)])
    for window in range(WINDOWS):
        log(f"window {window}: vlo {lows[window]:.5f} V, vhi {highs[window]:.5f} V, "
            f"span {(highs[window] - lows[window]) * 1e3:.3f} mV")
        figures[f"window{window}_vlo_v"] = f"{lows[window]:.5f}"
        figures[f"window{window}_vhi_v"] = f"{highs[window]:.5f}"
    figures.update(window_figures(lows, highs))

    # Supply shift of every window and of irest, vdd 0.665 to 0.735 V
    shifts = [max(abs(found[f"ramp_vlo_high{window}"] - found[f"ramp_vlo_low{window}"]),
                  abs(found[f"ramp_vhi_high{window}"] - found[f"ramp_vhi_low{window}"])) for window in RAMP_WINDOWS]
    figures["window_supply_shift_mv"] = f"{max(shifts) * 1e3:.4f}"
    figures["irest_ua"] = f"{found[f'restore{PRESET_WINDOW}'] * 1e6:.3f}"
    irests = np.array([found[f"restore{window}"] for window in range(WINDOWS)])
    figures["irest_code_spread_pct"] = f"{(irests.max() - irests.min()) / irests.mean() * 100:.3f}"
    figures["irest_supply_shift_pct"] = f"{(found['irest_high'] / found['irest_low'] - 1) * 100:.3f}"

    # Window steps settled into the DAC's load, to half an LSB of the new window
    time, vlo_step, vhi_step = table3(folder / "bias_window.txt")
    for edge, end, label in WINDOW_STEPS:
        band = 0.5 * (np.interp(end - 1e-9, time, vhi_step) - np.interp(end - 1e-9, time, vlo_step)) / LSB_CODES
        worst = max(settled(time, wave, edge, end - 1e-9, band) for wave in (vlo_step, vhi_step))
        figures[f"window_settle_ns_{label}"] = f"{worst * 1e9:.2f}"

    # References and their supply shift
    figures["vlo_v"] = f"{found['vlo']:.5f}"
    figures["vhi_v"] = f"{found['vhi']:.5f}"
    figures["reference_centre_v"] = f"{0.5 * (found['vlo'] + found['vhi']):.5f}"
    figures["reference_span_mv"] = f"{(found['vhi'] - found['vlo']) * 1e3:.3f}"
    shift = max(abs(found["vlo_high"] - found["vlo_low"]), abs(found["vhi_high"] - found["vhi_low"]))
    figures["reference_supply_shift_mv"] = f"{shift * 1e3:.4f}"
    figures["power_mw"] = f"{-found['supply'] * 0.70 * 1e3:.4f}"
    figures["enable_current_na"] = f"{-found['enable_current'] * 1e9:.3f}"
    figures["enable_current_off_na"] = f"{-found['enable_current_off'] * 1e9:.3f}"
    figures["supply_off_ua"] = f"{-found['supply_off'] / 17 * 1e6:.4f}"

    # Output current over the consumer's voltage range, at code 7 boosted
    voltage, current = table(folder / "bias_comply.txt")
    inside = (voltage >= COMPLIANCE[0]) & (voltage <= COMPLIANCE[1])
    middle = np.interp(0.5 * sum(COMPLIANCE), voltage, current)
    figures["itotal_compliance_pct"] = f"{100 * (current[inside].max() - current[inside].min()) / abs(middle):.2f}"

    # Start-up from the enable edge
    time, current = table(folder / "bias_start.txt")
    final = current[-1]
    outside = np.flatnonzero(np.abs(current - final) > SETTLED * abs(final))
    figures["start_ns"] = f"{(time[outside[-1] + 1] - ENABLE_AT) * 1e9:.2f}"

    return figures


if __name__ == "__main__":
    bench.run(main, __doc__, errors=(KeyError,))
