"""Waveform measurements"""

from typing import NamedTuple

import numpy as np
from scipy import optimize
from scipy.interpolate import CubicSpline
from scipy.signal import windows


class Settling(NamedTuple):
    time_constant: float
    settle_time: float
    final: float
    amplitude: float
    frequency: float
    kind: str


def _array(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _times(name, values, minimum=1):
    times = _array(name, values)
    if times.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, has {times.size}")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return times


def _series(times, values, names=("t", "v"), minimum=2):
    times = _times(names[0], times, minimum)
    values = _array(names[1], values)
    if values.size != times.size:
        raise ValueError(f"{names[1]} has {values.size} points, {names[0]} has {times.size}")
    return times, values


def _number(name, value, low=None, strict=True):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if low is not None and (number <= low if strict else number < low):
        raise ValueError(f"{name} must be {'above' if strict else 'at least'} {low}, is {number}")
    return number


def _count(name, value, low):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer")
    if value < low:
        raise ValueError(f"{name} must be at least {low}, is {value}")
    return int(value)


def crossings(t, v, level=0.0, edge="rise", hysteresis=0.0):
    """Times at which v crosses level on the given edge, linearly interpolated.

    A crossing counts only once the signal has been beyond level by hysteresis
    on the far side since the last crossing of the same edge.
    """
    t, v = _series(t, v)
    level = _number("level", level)
    hysteresis = _number("hysteresis", hysteresis, 0.0, strict=False)

    # Fold a fall into a rise
    if edge == "rise":
        signal = v
    elif edge == "fall":
        signal, level = -v, -level
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Find the samples just before each crossing
    above = signal >= level
    index = np.flatnonzero(~above[:-1] & above[1:])

    # Drop crossings that were not armed
    if hysteresis > 0 and index.size:
        armed = np.cumsum(signal < level - hysteresis)
        counts = np.diff(armed[index], prepend=0)
        index = index[counts > 0]

    # Interpolate between the bracketing samples
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(reference_times, signal_times):
    """For each reference edge, the nearest signal edge's time minus the reference time.

    Positive means the signal is late.
    """
    reference = _times("reference_times", reference_times)
    signal = _times("signal_times", signal_times)

    # Pick the nearer of the two bracketing edges
    index = np.searchsorted(signal, reference)
    before = signal[np.clip(index - 1, 0, signal.size - 1)]
    after = signal[np.clip(index, 0, signal.size - 1)]
    nearest = np.where(after - reference < reference - before, after, before)
    errors = nearest - reference

    # Refuse reference edges that the signal edges do not reach
    outside = (reference < signal[0]) | (reference > signal[-1])
    if np.any(outside):
        reach = 0.5 * np.median(np.diff(signal)) if signal.size > 1 else 0.0
        stray = outside & (np.abs(errors) > reach)
        if np.any(stray):
            first = reference[np.argmax(stray)]
            raise ValueError(f"reference edge at {first:.6g} s lies beyond the signal edges "
                             f"({signal[0]:.6g} to {signal[-1]:.6g} s); trim the reference edges")
    return errors


def lock_time(edge_times, errors, tolerance, hold, final=None):
    """First edge time from which the error stays within tolerance of final for hold seconds.

    final is the last error unless given.
    """
    times, errors = _series(edge_times, errors, ("edge_times", "errors"), minimum=1)
    tolerance = _number("tolerance", tolerance, 0.0)
    hold = _number("hold", hold, 0.0, strict=False)
    final = errors[-1] if final is None else _number("final", final)

    # Find the next edge out of tolerance
    count = times.size
    outside = np.abs(errors - final) > tolerance
    next_outside = np.minimum.accumulate(np.where(outside, np.arange(count), count)[::-1])[::-1]

    # Find the last edge in each hold window
    # A slack of 1e-9 of hold keeps edges on an exact grid from falling out by rounding.
    slack = 1e-9 * hold
    last = np.searchsorted(times, times + hold - slack, side="right") - 1
    held = (next_outside > last) & (times + hold - slack <= times[-1])
    if np.any(held):
        return float(times[np.argmax(held)])

    # Tell a late lock from none
    settled = np.flatnonzero(next_outside == count)
    if settled.size:
        start = times[settled[0]]
        raise ValueError(f"error settles at {start:.6g} s but the run ends "
                         f"{times[-1] - start:.6g} s later, short of the {hold:.6g} s hold")
    raise ValueError(f"error never stays within {tolerance:.6g} of {final:.6g}")


def static_phase_error(errors, cycles=10):
    """Mean of the last cycles errors."""
    errors = _array("errors", errors)
    cycles = _count("cycles", cycles, 1)
    if errors.size < cycles:
        raise ValueError(f"static phase error needs {cycles} errors, has {errors.size}")
    return float(np.mean(errors[-cycles:]))


def _exponential(x, y):
    rates = np.geomspace(0.1, 10.0 * x.size, 300)
    costs = []
    for rate in rates:
        basis = np.column_stack([np.ones_like(x), np.exp(-rate * x)])
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        costs.append(np.sum((basis @ coefficients - y) ** 2))
    rate = rates[int(np.argmin(costs))]
    basis = np.column_stack([np.ones_like(x), np.exp(-rate * x)])
    (final, amplitude), *_ = np.linalg.lstsq(basis, y, rcond=None)

    def residual(p):
        return p[0] + p[1] * np.exp(-np.exp(p[2]) * x) - y

    fit = optimize.least_squares(residual, [final, amplitude, np.log(rate)], method="lm")
    final, amplitude, log_rate = fit.x
    return np.exp(log_rate), final, abs(amplitude), 0.0, float(np.sum(fit.fun ** 2))


def _oscillation(x, y):
    rates = np.geomspace(0.1, 10.0 * x.size, 40)
    cycles = np.linspace(0.5, 0.5 * x.size, min(2 * x.size, 400))
    omegas = 2 * np.pi * cycles
    projected = np.sum(y ** 2)
    best = (np.inf, None, None)
    for rate in rates:
        envelope = np.exp(-rate * x)
        phase = omegas[:, None] * x[None, :]
        basis = np.stack([np.ones_like(phase), envelope * np.cos(phase),
                          envelope * np.sin(phase)], axis=-1)
        q, _ = np.linalg.qr(basis)
        costs = projected - np.sum(np.einsum("wnk,n->wk", q, y) ** 2, axis=1)
        pick = int(np.argmin(costs))
        if costs[pick] < best[0]:
            best = (costs[pick], rate, omegas[pick])
    _, rate, omega = best
    envelope = np.exp(-rate * x)
    basis = np.column_stack([np.ones_like(x), envelope * np.cos(omega * x), envelope * np.sin(omega * x)])
    (final, cosine, sine), *_ = np.linalg.lstsq(basis, y, rcond=None)

    def residual(p):
        envelope = np.exp(-np.exp(p[3]) * x)
        return p[0] + envelope * (p[1] * np.cos(p[4] * x) + p[2] * np.sin(p[4] * x)) - y

    fit = optimize.least_squares(residual, [final, cosine, sine, np.log(rate), omega], method="lm")
    final, cosine, sine, log_rate, omega = fit.x
    return np.exp(log_rate), final, np.hypot(cosine, sine), abs(omega), float(np.sum(fit.fun ** 2))


def settling(times, errors, start=None, threshold=1e-12, kind="auto"):
    """Fit the tail of a step response and find when its envelope falls under threshold.

    kind is 'exponential', 'oscillation' or 'auto', which takes the decaying
    oscillation only where it fits the tail far better than an exponential.
    """
    times, errors = _series(times, errors, ("times", "errors"))
    threshold = _number("threshold", threshold, 0.0)
    if kind not in ("auto", "exponential", "oscillation"):
        raise ValueError(f"kind must be 'auto', 'exponential' or 'oscillation', not {kind!r}")

    # Keep the tail
    if start is not None:
        start = _number("start", start)
        keep = times >= start
        times, errors = times[keep], errors[keep]
    needed = 4 if kind == "exponential" else 6
    if times.size < needed:
        raise ValueError(f"the tail has {times.size} points, the fit needs {needed}")

    # Normalise time and error
    origin, span = times[0], times[-1] - times[0]
    scale = np.ptp(errors)
    if scale == 0:
        raise ValueError("the error is constant, so it has no time constant")
    x = (times - origin) / span
    y = (errors - errors[-1]) / scale

    # Fit the candidate models
    fits = {}
    if kind in ("auto", "exponential"):
        fits["exponential"] = _exponential(x, y)
    if kind in ("auto", "oscillation"):
        fits["oscillation"] = _oscillation(x, y)
    if kind == "auto":
        exponential, oscillation = fits["exponential"][-1], fits["oscillation"][-1]
        # A clean exponential leaves nothing for the oscillation to explain, so the
        # oscillation must cut a residual above 0.1 % rms by ten before it is taken.
        better = oscillation < 0.1 * exponential and exponential > 1e-6 * x.size
        kind = "oscillation" if better else "exponential"
    rate, final, amplitude, omega, _ = fits[kind]

    # Convert back to seconds
    time_constant = span / rate
    if time_constant > span:
        raise ValueError(f"time constant {time_constant:.6g} s is longer than the "
                         f"{span:.6g} s tail, so the fit cannot be trusted")
    final = errors[-1] + final * scale
    amplitude = amplitude * scale
    frequency = omega / (2 * np.pi * span)
    settle_time = origin
    if amplitude > threshold:
        settle_time = origin + time_constant * np.log(amplitude / threshold)
    return Settling(float(time_constant), float(settle_time), float(final),
                    float(amplitude), float(frequency), kind)


def sideband_levels(t, v, carrier_hz, reference_hz, periods=10):
    """Lower and upper reference sidebands in dBc, from the last periods reference periods."""
    t, v = _series(t, v)
    carrier_hz = _number("carrier_hz", carrier_hz, 0.0)
    reference_hz = _number("reference_hz", reference_hz, 0.0)
    periods = _count("periods", periods, 8)
    if carrier_hz <= reference_hz:
        raise ValueError("the carrier must lie above the reference")

    # Take a whole number of reference periods at the end
    record = periods / reference_hz
    start = t[-1] - record
    if start < t[0]:
        raise ValueError(f"spectrum needs {record:.6g} s of signal, has {t[-1] - t[0]:.6g} s")
    first = max(int(np.searchsorted(t, start)) - 2, 0)
    t, v = t[first:], v[first:]
    if np.median(np.diff(t)) > 0.25 / carrier_hz:
        raise ValueError("time step is too coarse for the carrier")

    # Resample onto a uniform grid
    per_period = int(np.ceil(16 * (carrier_hz + reference_hz) / reference_hz))
    size = periods * per_period
    grid = start + np.arange(size) * (record / size)
    samples = CubicSpline(t, v)(grid)

    # Take a windowed spectrum
    window = windows.blackmanharris(size, sym=False)
    power = np.abs(np.fft.rfft((samples - np.mean(samples)) * window)) ** 2

    # Locate the carrier within half a reference spacing of its nominal bin
    # Each tone is taken as the power summed over its main lobe, which is
    # insensitive to scalloping, and the window's gain cancels in the ratio.
    spacing = reference_hz / periods
    nominal = int(round(carrier_hz / spacing))
    low, high = nominal - periods // 2, nominal + periods // 2
    if low - periods - 3 < 1 or high + periods + 3 >= power.size:
        raise ValueError("carrier lies too close to the ends of the spectrum")
    peak = low + int(np.argmax(power[low:high + 1]))

    def lobe(centre):
        return np.sum(power[centre - 3:centre + 4])

    carrier = lobe(peak)
    if not carrier > 0:
        raise ValueError("the signal has no carrier")

    # Floor the ratio at -300 dBc to keep a clean tone finite
    levels = [10 * np.log10(max(lobe(peak + offset) / carrier, 1e-30))
              for offset in (-periods, periods)]
    return float(levels[0]), float(levels[1])


def reference_spur_dbc(t, v, carrier_hz, reference_hz, periods=10):
    """The larger of the two reference sidebands, in dBc."""
    return max(sideband_levels(t, v, carrier_hz, reference_hz, periods))


def supply_power(t, v, i, start=None, stop=None, sign=-1.0):
    """Mean power from a supply over [start, stop], in watts.

    sign = -1 suits ngspice's current through a voltage source, which is
    negative while the source delivers power.
    """
    t, i = _series(t, i, ("t", "i"))
    if v is not None and np.ndim(v) == 0:
        v = np.full_like(t, _number("v", v))
    else:
        _, v = _series(t, v, ("t", "v"))
    if sign not in (-1, 1):
        raise ValueError(f"sign must be -1 or 1, not {sign!r}")

    # Check the window
    start = t[0] if start is None else _number("start", start)
    stop = t[-1] if stop is None else _number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s must lie inside "
                         f"{t[0]:.6g} to {t[-1]:.6g} s and have a length")

    # Integrate the power over the window
    power = v * i
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    return float(sign * np.trapezoid(values, times) / (stop - start))
