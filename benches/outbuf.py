#!/usr/bin/env python3
"""outbuf testbench driver"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hyarin import bench, spice  # noqa: E402
from hyarin.measure import crossings  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
SETTLE = 3e-9
CYCLES = 8


def simulate(folder, freq, vring, enable_off=None):
    stop = SETTLE + CYCLES / freq + (2e-9 if enable_off else 0.1e-9)
    params = dict(freq=freq, vring=vring, tstop=stop, ten=enable_off or 1.0)
    deck = DECK.read_text().replace(
        ".options method=trap rshunt=1e10",
        ".options method=trap rshunt=1e10\n" + "".join(f".param {k}={v}\n" for k, v in params.items()))
    name = f"outbuf_{freq / 1e9:.1f}g_{vring * 1000:.0f}mv" + ("_off" if enable_off else "")
    spice.run(deck, folder, name)
    return spice.read_raw(folder / "outbuf.raw")


def clock_figures(raw, vdd, freq):
    time = raw["time"]
    p, n = raw["v(clk_p)"], raw["v(clk_n)"]
    rise = crossings(time, p, vdd / 2)
    fall = crossings(time, p, vdd / 2, "fall")
    rise = rise[rise > SETTLE]
    highs = [fall[fall > r][0] - r for r in rise[:-1] if np.any(fall > r)]
    periods = np.diff(rise)
    duty = 100 * np.mean(np.array(highs[:len(periods)]) / periods[:len(highs)])
    # skew: clk_p against clk_n at each half-swing crossing
    n_fall = crossings(time, n, vdd / 2, "fall")
    n_rise = crossings(time, n, vdd / 2)
    skews = [n_fall[np.argmin(abs(n_fall - r))] - r for r in rise]
    skews += [n_rise[np.argmin(abs(n_rise - f))] - f for f in fall[fall > SETTLE]]
    # drop edges at the end of the run that have no partner yet
    skews = [s for s in skews if abs(s) < 0.25 / freq]
    # delay from the input's differential crossing
    edges = crossings(time, raw["v(in_p)"] - raw["v(in_n)"], 0.0)
    delay = np.mean([r - edges[edges < r][-1] for r in rise])
    return duty, max(abs(s) for s in skews), delay, rise


def main(vring):
    vdd = spice.corner_value("vdd")
    folder = spice.stage("outbuf", ["outbuf"])

    # duty cycle and skew at both ends of the range
    duties, skews = [], []
    for freq in (3.5e9, 4.5e9):
        raw = simulate(folder, freq, vring)
        duty, skew, delay, _ = clock_figures(raw, vdd, freq)
        duties.append(duty)
        skews.append(skew)
        print(f"f = {freq / 1e9:.1f} GHz: duty {duty:.2f} %, skew {skew * 1e12:.2f} ps, "
              f"delay {delay * 1e12:.1f} ps", flush=True)

    # power at 4 GHz, then with en low
    off_at = SETTLE + CYCLES / 4e9
    raw = simulate(folder, 4e9, vring, enable_off=off_at)
    _, _, _, rise = clock_figures(raw, vdd, 4e9)
    time, current = raw["time"], -raw["i(vvdd)"]
    window = (time >= rise[0]) & (time <= rise[0] + 6 / 4e9)
    power = np.trapezoid(current[window], time[window]) * vdd / (6 / 4e9)
    late = time > off_at + 1e-9
    power_off = np.mean(current[late]) * vdd
    swing_off = max(np.ptp(raw["v(clk_p)"][late]), np.ptp(raw["v(clk_n)"][late]))
    print(f"disabled: clk_p {raw['v(clk_p)'][-1]:.3f} V, clk_n {raw['v(clk_n)'][-1]:.3f} V", flush=True)

    return {
        "duty_pct": f"{duties[0]:.3f}",
        "duty_pct_4g5": f"{duties[1]:.3f}",
        "duty_error_pct": f"{max(abs(d - 50) for d in duties):.3f}",
        "skew_ps": f"{max(skews) * 1e12:.3f}",
        "power_mw": f"{power * 1e3:.4f}",
        "power_off_uw": f"{power_off * 1e6:.4f}",
        "swing_off_mv": f"{swing_off * 1e3:.3f}",
    }


if __name__ == "__main__":
    bench.run(main, options={"--vring": dict(type=float, default=0.45, help="ring swing in V")})
