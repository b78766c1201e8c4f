Measurement
===========

The loop bench reads its figures from ngspice transient waveforms with the
functions in ``hyarin/measure.py``. They take numpy arrays of time in seconds
and of voltage or current in volts or amperes, on the simulator's own uneven
time steps, so you need not resample anything yourself. Every function raises
``ValueError`` on an input that is missing, empty, not one-dimensional, of
mismatched length, not finite or with time that does not increase strictly,
and also when the result cannot be found. None of them returns zero or NaN in
place of a result.

Functions
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
     - Unit
     - Convention
   * - ``crossings(t, v, level=0, edge="rise", hysteresis=0)``
     - times at which ``v`` crosses ``level``
     - s
     - linear interpolation between samples; ``edge`` is ``"rise"`` or ``"fall"``
   * - ``phase_errors(reference_times, signal_times)``
     - nearest signal edge minus each reference edge
     - s
     - positive when the signal is late
   * - ``lock_time(edge_times, errors, tolerance, hold, final=None)``
     - first edge time from which every error stays within ``tolerance`` of
       ``final`` for ``hold``
     - s
     - ``final`` defaults to the last error
   * - ``static_phase_error(errors, cycles=10)``
     - mean of the last ``cycles`` errors
     - s
     - same sign as the errors
   * - ``settling(times, errors, start=None, threshold=1e-12, kind="auto")``
     - ``Settling`` tuple: ``time_constant``, ``settle_time``, ``final``,
       ``amplitude``, ``frequency``, ``kind``
     - s, s, s, s, Hz
     - ``settle_time`` is absolute, in the time base of ``times``
   * - ``sideband_levels(t, v, carrier_hz, reference_hz, periods=10)``
     - lower and upper reference sidebands
     - dBc
     - from the last ``periods`` reference periods of the record
   * - ``reference_spur_dbc(t, v, carrier_hz, reference_hz, periods=10)``
     - the larger of the two sidebands
     - dBc
     - as ``sideband_levels``
   * - ``supply_power(t, v, i, start=None, stop=None, sign=-1)``
     - mean power drawn over the window
     - W
     - ``sign=-1`` suits ngspice's source current; ``v`` can be a constant

Phase error at the sampler
--------------------------

The static phase error is the time from the sampling switch's turn-off to the
ring's differential crossing at the sampler's input. You obtain it as
follows::

    turn_off = crossings(t, ref_s, vdd / 2, "fall")
    ring = crossings(t, p3 - n3, 0.0, "rise")
    errors = phase_errors(turn_off, ring)
    spe = static_phase_error(errors)

A differential signal is always measured as the difference of its two nodes
against level 0. Each reference edge is paired with the nearest ring
crossing, so an error is unambiguous only within half a ring period. A
reference edge before the first or after the last ring crossing is accepted
when its nearest crossing is within half the median crossing interval, and
otherwise raises, in which case you trim the reference edges to the span of
the ring crossings.

Set ``hysteresis`` in ``crossings`` when a slow edge carries ripple around the
level. A crossing is then counted only after the signal has been beyond the
level by ``hysteresis`` on the far side since the previous crossing of the
same edge, and it is still reported at the level itself.

Lock and settling
-----------------

``lock_time`` looks for the first window of length ``hold`` in which no error
departs from ``final`` by more than ``tolerance``. An excursion after such a
window does not move the lock time, so you can pass the whole run including a
later phase step, as long as you give ``final`` explicitly. The function
raises when the error never settles and when it settles too close to the end
of the run to complete the hold.

``settling`` fits ``final + A·exp(-(t - t0)/tau)`` to the errors from
``start`` on, where ``t0`` is the first edge kept. With ``kind="auto"`` it also
fits a decaying oscillation ``final + exp(-(t - t0)/tau)·(a·cos ω(t - t0) + b·sin ω(t - t0))``
and takes it only when it cuts the residual of the exponential by a factor of
ten and that residual is above 0.1 % rms of the error's range. The settle time
is where the fitted envelope, ``|A|`` or ``hypot(a, b)``, decays to
``threshold`` (1 ps by default). It equals ``t0`` when the envelope starts
below the threshold. A fitted time constant longer than the tail raises,
because the final value is then not determined. Start the tail after any
slewing at the beginning of the step, because the fit assumes a linear
response.

Reference spur
--------------

The last ``periods`` reference periods are resampled with a cubic spline onto
a uniform grid of at least 16 points per period of ``carrier_hz +
reference_hz`` and weighted with a 4-term Blackman-Harris window. The bins are
spaced by ``reference_hz / periods``, so the sidebands lie exactly
``periods`` bins from the carrier. The carrier is taken as the largest bin
within half a reference frequency of ``carrier_hz``. Each tone's power is
summed over seven bins around it, which makes the reading insensitive to
scalloping, and the window's gain cancels in the ratio. A sideband with no
power reads −300 dBc.

At least 8 periods are required, and the record must be at least that long.
The median time step must be under a quarter of the carrier period. With the
default of ten periods (40 ns at 250 MHz) a −60 dBc sideband beside a unit
4 GHz carrier reads within 0.01 dB in the tests.

Supply power
------------

``supply_power`` integrates ``v·i`` with the trapezoidal rule over
``[start, stop]``, interpolating at the window edges, and divides by the
window length. In ngspice the current of a voltage source flows from its
positive terminal through the source, so it is negative while the source
delivers power. The default ``sign=-1`` therefore gives the power drawn from
the supply as a positive number. Pass ``sign=1`` for a current that is
already positive into the circuit, for example one read from an ammeter
source placed in series with the load.

Tests
-----

``tests/test_measure.py`` checks each function against signals with exact
answers: a sine of known phase, a differential pair, AM and PM tones with
known sideband levels, unequal sidebands in both orders, a carrier away from
its nominal frequency, exponential and oscillating tails and a supply current
pulse. It also feeds each function missing, empty, non-finite, mismatched,
two-dimensional and backward-running inputs, and a run that never locks. Run
it with ``python3 -m pytest -q tests/test_measure.py``.
