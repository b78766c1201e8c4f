"""Waveform measurements"""

from typing import NamedTuple

import numpy as np
from scipy import optimize, special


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


def _nearest(reference_times, signal_times):
    """Index of the signal edge nearest each reference edge."""
    reference = _times("reference_times", reference_times)
    signal = _times("signal_times", signal_times)

    # Pick the nearer of the two bracketing edges
    index = np.searchsorted(signal, reference)
    before = np.clip(index - 1, 0, signal.size - 1)
    after = np.clip(index, 0, signal.size - 1)
    nearest = np.where(signal[after] - reference < reference - signal[before], after, before)

    # Refuse reference edges that the signal edges do not reach
    outside = (reference < signal[0]) | (reference > signal[-1])
    if np.any(outside):
        reach = 0.5 * np.median(np.diff(signal)) if signal.size > 1 else 0.0
        stray = outside & (np.abs(signal[nearest] - reference) > reach)
        if np.any(stray):
            first = reference[np.argmax(stray)]
            raise ValueError(f"reference edge at {first:.6g} s lies beyond the signal edges "
                             f"({signal[0]:.6g} to {signal[-1]:.6g} s); trim the reference edges")
    return reference, signal, nearest


def phase_errors(reference_times, signal_times):
    """For each reference edge, the nearest signal edge's time minus the reference time.

    Positive means the signal is late.
    """
    reference, signal, nearest = _nearest(reference_times, signal_times)
    return signal[nearest] - reference


def cycle_counts(reference_times, signal_times):
    """Signal periods between the edges nearest each pair of successive reference edges.

    In lock this is N for every reference period, however close the signal edge
    sits to the reference edge.
    """
    reference, _, nearest = _nearest(reference_times, signal_times)
    if reference.size < 2:
        raise ValueError("cycle counts need at least two reference edges")
    return np.diff(nearest)


def lock_time(edge_times, errors, tolerance, hold, final=None, counts=None, expected=None):
    """First edge time from which the error stays within tolerance of final for hold seconds.

    final is the last error unless given. With counts (from cycle_counts, one for
    each period between successive edges) and expected, every period inside the
    hold must also count exactly expected signal periods.
    """
    times, errors = _series(edge_times, errors, ("edge_times", "errors"), minimum=1)
    tolerance = _number("tolerance", tolerance, 0.0)
    hold = _number("hold", hold, 0.0, strict=False)
    final = errors[-1] if final is None else _number("final", final)
    count = times.size

    # Mark the periods with a wrong count against the edge that ends them
    wrong = np.zeros(count, dtype=bool)
    if (counts is None) != (expected is None):
        raise ValueError("counts and expected go together")
    if counts is not None:
        counts = _array("counts", counts)
        expected = _count("expected", expected, 1)
        if counts.size != count - 1:
            raise ValueError(f"counts has {counts.size} periods, the edges bound {count - 1}")
        wrong[1:] = counts != expected

    # Find the next edge out of tolerance and the next period with a wrong count
    def next_marked(marked):
        return np.minimum.accumulate(np.where(marked, np.arange(count), count)[::-1])[::-1]

    outside = np.abs(errors - final) > tolerance
    next_outside = next_marked(outside)
    next_wrong = np.append(next_marked(wrong)[1:], count)

    # Find the last edge in each hold window
    # A slack of 1e-9 of hold keeps edges on an exact grid from falling out by rounding.
    slack = 1e-9 * hold
    last = np.searchsorted(times, times + hold - slack, side="right") - 1
    clean = (next_outside > last) & (next_wrong > last)
    held = clean & (times + hold - slack <= times[-1])
    if np.any(held):
        return float(times[np.argmax(held)])

    # Tell a late lock from none
    settled = np.flatnonzero((next_outside == count) & (next_wrong == count))
    if counts is not None:
        # The last edge ends no period, so its count tells nothing
        settled = settled[settled < count - 1]
    if settled.size:
        start = times[settled[0]]
        raise ValueError(f"error settles at {start:.6g} s but the run ends "
                         f"{times[-1] - start:.6g} s later, short of the {hold:.6g} s hold")
    if counts is not None and np.any(wrong):
        raise ValueError(f"error never stays within {tolerance:.6g} of {final:.6g} "
                         f"with {expected} periods in every reference period")
    raise ValueError(f"error never stays within {tolerance:.6g} of {final:.6g}")


def static_phase_error(errors, cycles=10):
    """Mean of the last cycles errors."""
    errors = _array("errors", errors)
    cycles = _count("cycles", cycles, 1)
    if errors.size < cycles:
        raise ValueError(f"static phase error needs {cycles} errors, has {errors.size}")
    return float(np.mean(errors[-cycles:]))


class Tail(NamedTuple):
    final: float          # settled error, extrapolated
    read: float           # mean error over the window
    left: float           # tail still to settle after the window's last point
    slope: float          # drift over the window, s/s
    start: float
    end: float


def tail_extrapolation(times, errors, time_constant):
    """Settled value of a slow exponential tail from a short window and the tail's time constant.

    A straight line fitted to the window gives the error and its drift at the last point. An
    exponential tail that drifts at that rate still has drift * time_constant to go.
    """
    times, errors = _series(times, errors, ("times", "errors"), minimum=3)
    time_constant = _number("time_constant", time_constant, 0.0)
    slope, intercept = np.polyfit(times - times[-1], errors, 1)
    left = slope * time_constant
    return Tail(float(intercept + left), float(np.mean(errors)), float(left), float(slope),
                float(times[0]), float(times[-1]))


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


def edge_deviation(t, v, carrier_hz, reference_hz, periods=10, level=0.0):
    """Time deviation of the edges at the reference rate, from the crossing times.

    Returns the amplitude of the deviation in seconds and the measured carrier
    frequency in Hz, both from the last periods reference periods.
    """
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
        raise ValueError(f"spur needs {record:.6g} s of signal, has {t[-1] - t[0]:.6g} s")

    # Find both edges of the carrier
    rising = crossings(t, v, level, "rise")
    falling = crossings(t, v, level, "fall")
    rising, falling = rising[rising >= start], falling[falling >= start]
    expected = carrier_hz * record
    if min(rising.size, falling.size) < 0.5 * expected:
        raise ValueError(f"{min(rising.size, falling.size)} edges of one kind in the record, "
                         f"a {carrier_hz:.6g} Hz carrier gives about {expected:.0f}")
    for edges in (rising, falling):
        if np.max(np.diff(edges)) > 1.5 * np.median(np.diff(edges)):
            raise ValueError("the carrier misses an edge in the record")

    # Fit every edge to a common time base
    # Each edge kind has its own offset, so a duty cycle other than half adds nothing.
    # The slow terms absorb a settling drift, and Blackman-Harris weights keep tones
    # away from the reference frequency out of its terms.
    period = np.median(np.diff(rising))
    times = np.concatenate((rising, falling))
    kind = np.concatenate((np.zeros(rising.size), np.ones(falling.size)))
    order = np.round((times - rising[0]) / period - 0.5 * kind)
    span = 0.5 * (order.max() - order.min())
    cycle = (order - 0.5 * (order.max() + order.min())) / span
    position = (times - start) / record
    weight = np.sqrt(0.35875 - 0.48829 * np.cos(2 * np.pi * position) + 0.14128 * np.cos(4 * np.pi * position)
                     - 0.01168 * np.cos(6 * np.pi * position))
    angle = 2 * np.pi * reference_hz * (times - start)
    columns = [np.ones_like(times), kind, cycle, cycle ** 2, cycle ** 3]
    for harmonic in (1, 2, 3):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], (times - start) * weight, rcond=None)
    # The cubic term adds to the mean slope over the record, the square does not
    frequency = span / (solution[2] + solution[4])
    if abs(frequency - carrier_hz) > 0.5 * reference_hz:
        raise ValueError(f"the carrier is at {frequency:.6g} Hz, over half the reference "
                         f"from {carrier_hz:.6g} Hz")
    return float(np.hypot(solution[5], solution[6])), float(frequency)


def reference_spur_dbc(t, v, carrier_hz, reference_hz, periods=10, level=0.0):
    """Reference sideband of the carrier's phase modulation in dBc.

    The phase is read from the crossing times, so no harmonic of the clock can
    fold onto the sideband. Amplitude modulation does not count.
    """
    deviation, frequency = edge_deviation(t, v, carrier_hz, reference_hz, periods, level)
    index = 2 * np.pi * frequency * deviation
    # Floor the ratio at -300 dBc to keep a clean tone finite
    return float(20 * np.log10(max(special.jv(1, index) / special.jv(0, index), 1e-15)))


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


def value_at(t, v, when):
    """v at time when, linearly interpolated; when must lie inside the record."""
    t, v = _series(t, v)
    when = _number("when", when)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"time {when:.6g} s lies outside the record, {t[0]:.6g} to {t[-1]:.6g} s")
    return float(np.interp(when, t, v))


def first_edge(t, v, level, edge, after):
    """Time of the first crossing of level on edge after the time after."""
    after = _number("after", after)
    times = crossings(t, v, level, edge)
    times = times[times > after]
    if not times.size:
        raise ValueError(f"no {edge} through {level:.4g} after {after:.6g} s")
    return float(times[0])


def drift(t, v, start, stop):
    """Change of v from start to stop, and its rate per second."""
    start, stop = _number("start", start), _number("stop", stop)
    if stop <= start:
        raise ValueError(f"drift window {start:.6g} to {stop:.6g} s has no length")
    change = value_at(t, v, stop) - value_at(t, v, start)
    return change, change / (stop - start)


def reconnection_step(t, v, edge, before=1e-9, after=20e-9):
    """Change of v across an event at edge: from before it to after it."""
    before = _number("before", before, 0.0)
    after = _number("after", after, 0.0)
    edge = _number("edge", edge)
    return value_at(t, v, edge + after) - value_at(t, v, edge - before)


def dac_lsb(low, high, codes=64):
    """One step of a DAC from its levels at the lowest and highest code.

    The span of codes steps is taken as the measured range between the end codes and one more step.
    """
    low, high = _number("low", low), _number("high", high)
    codes = _count("codes", codes, 2)
    if high <= low:
        raise ValueError(f"the DAC's top level {high:.6g} V is not above its bottom level {low:.6g} V")
    return (high - low) / (codes - 1)


def worst_restore_error(errors):
    """Name and size of the largest magnitude among named restore errors."""
    if not errors:
        raise ValueError("no restore error to judge")
    checked = {name: abs(_number(f"restore error {name}", value)) for name, value in errors.items()}
    name = max(checked, key=checked.get)
    return name, checked[name]
