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
   * - ``cycle_counts(reference_times, signal_times)``
     - signal periods between the edges nearest successive reference edges
     - count
     - one fewer than the reference edges
   * - ``lock_time(edge_times, errors, tolerance, hold, final=None, counts=None, expected=None)``
     - first edge time from which every error stays within ``tolerance`` of
       ``final``, and every period counts ``expected``, for ``hold``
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
   * - ``edge_deviation(t, v, carrier_hz, reference_hz, periods=10, level=0)``
     - amplitude of the edges' time deviation at ``reference_hz``, and the
       carrier frequency
     - s, Hz
     - from the last ``periods`` reference periods of the record
   * - ``reference_spur_dbc(t, v, carrier_hz, reference_hz, periods=10, level=0)``
     - reference sideband of the carrier's phase modulation
     - dBc
     - as ``edge_deviation``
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

The error alone cannot tell a loop at N times the reference from one at
N + 1, because each sampling instant is paired with the nearest ring
crossing. Pass ``counts`` from ``cycle_counts`` and the divide ratio as
``expected``, and every reference period inside the hold must then hold
exactly ``expected`` ring periods. ``cycle_counts`` counts the ring periods
between the crossings nearest two successive sampling instants, so a crossing
that sits on the sampling instant and jitters across it still counts N::

    samples = crossings(t, ref_s, vdd / 2, "fall")
    ring = crossings(t, p3 - n3, 0.0, "rise")
    errors = phase_errors(samples, ring)
    counts = cycle_counts(samples, ring)
    lock = lock_time(samples, errors, 10e-12, 100e-9, final=errors[-10:].mean(),
                     counts=counts, expected=16)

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

The spur is read from the crossing times of the clock, not from a spectrum of
the waveform. A clock with 3 to 10 ps edges has harmonics far above any
practical resampling rate, and every odd harmonic carries phase-modulation
sidebands of the same absolute size as the fundamental's, so a resampled
spectrum folds them onto the sidebands. A spectrum resampled at 17 times a
4 GHz carrier read a true −46 dBc sideband as −42 dBc with 10 ps edges and
−34 dBc with 3 ps edges.

``edge_deviation`` takes the rising and falling crossings of ``v`` through
``level`` in the last ``periods`` reference periods. It fits them by weighted
least squares to a common time base with its own offset for each edge kind,
a cubic in the cycle number (period and a settling drift) and sines and
cosines at the first three harmonics of ``reference_hz``. The weights are a
4-term Blackman-Harris window over the record. With ten periods at 250 MHz a
tone of the time deviation that lies 110 MHz or more from the reference
frequency adds under −60 dB of itself to the reading, and one at 96 MHz
under −79 dB. The amplitude
``a`` of the time deviation at ``reference_hz`` and the carrier frequency
``f`` from the fitted period give the modulation index ``β = 2π·f·a``, and
``reference_spur_dbc`` returns ``20·log10(J1(β)/J0(β))``, the level of each
first sideband of the fundamental. A clean carrier reads no lower than
−300 dBc.

Because both edge kinds share the fitted tone, a modulation that moves only
the rising edges reads 6 dB below one that moves both, as the fundamental
does. Amplitude modulation does not move the crossings and does not count.
That is the right reading for a clock that drives limiting inputs. The
function raises when the record is shorter than ``periods`` reference
periods, when it holds fewer than half the expected edges, when an edge is
missing (an interval over 1.5 times the median) and when the fitted carrier is
more than half the reference frequency from ``carrier_hz``.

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

Raw files
---------

The waveforms come from ``hyarin.spice.read_raw``, which reads the first plot
of an ngspice raw file, binary or ASCII, into numpy arrays keyed by the vector
names in lower case. It refuses a file that holds fewer points than its header
promises, one whose data runs on into anything but a second plot, and one with
a value that is not finite, because ngspice can stop in the middle of a
``write`` and leave a file that looks whole. ``hyarin.spice.run`` deletes every
file that the deck's ``write`` and ``wrdata`` lines name, and the run's log,
before it starts ngspice, so a run that fails cannot leave an older file to be
read in its place. ``tests/test_spice.py`` covers both.

Tests
-----

``tests/test_measure.py`` checks each function against signals with exact
answers: a sine of known phase, a differential pair, a loop at 17 times the
reference that the error alone would pass, a cycle slip inside the hold,
trapezoidal square waves with 3, 5 and 10 ps edges and known
phase-modulation sidebands, a modulation of the rising edges alone, an off-bin
tone 30 dB above the reference sideband, a carrier away from its nominal
frequency, amplitude modulation that must not read, exponential and
oscillating tails and a supply current pulse. It also feeds each function
missing, empty, non-finite, mismatched, two-dimensional and backward-running
inputs, and a run that never locks. Run it with
``python3 -m pytest -q tests/test_measure.py``.

Planted faults
--------------

Each fault below is a patch in ``tests/faults/`` that stands for a slip a
designer could make in a circuit. You can run them with ``signoff run
signoff/hyarin.toml --only faults``, which applies each patch to a copy of
the project, reruns the bench of its row at the three corners and expects
that row to fail while the bench still completes. A bench that exits with an
error does not count as a catch. Run on its own, ``--only faults`` also runs
the clean specification, osc and loop benches included, so expect it to take
hours.

.. list-table:: circuit faults
   :header-rows: 1

   * - Fault
     - Slip
     - Row that must fail
   * - ``filter_c2_decade``
     - C2 of the loop filter written as C1/10 in place of C1/30, so the
       filter's pole falls from 31 to 11 times its zero
     - ``filter_margin`` (filter bench)
   * - ``sampler_offset_leg``
     - ``Noff`` in the sampler with 2 fins in place of 5, so it feeds about
       iss/96 rather than iss/38 into the load of ``Np2``
     - ``sampler_zero`` (zero bench)

The figures under a fault come from ``signoff sim signoff/hyarin.toml BENCH
--corner CORNER`` on a patched copy of the project under ``build/faults/``,
except those of ``filter_c2_decade`` at ss_hot and ff_cold, which come from
its rerun inside ``--only faults``. The clean ``nominal_offset_ps`` comes
from the same command on the project itself, and the clean phase margins
from the last sign-off run. The filter bench's margins come from
``python3 benches/filter.py --corner CORNER`` on the project and on a
patched copy at commit 6304412 with the bench's impedance run added. All are
schematic figures.

.. list-table:: figures with and without each fault
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``phase_margin_deg``, clean
     - 57.29
     - 53.50
     - 56.17
   * - ``phase_margin_deg``, ``filter_c2_decade``
     - 39.96
     - 35.30
     - 40.33
   * - ``nominal_offset_ps``, clean
     - −0.13
     - −3.77
     - −0.47
   * - ``nominal_offset_ps``, ``sampler_offset_leg``
     - −7.08
     - −12.49
     - −7.33
   * - ngspice CPU of the rerun, ``filter_c2_decade`` (s)
     - 582
     - 510
     - 582
   * - ngspice CPU of the rerun, ``sampler_offset_leg`` (s)
     - 234
     - 256
     - 209
   * - ``nominal_offset_ps``, ``sampler_offset_leg``, zero bench
     - −7.09
     - −12.36
     - −7.25
   * - ngspice CPU of the rerun on the zero bench (s)
     - 23
     - 28
     - 32
   * - ``window_margin_deg``, clean, filter bench
     - 59.39
     - 55.27
     - 58.28
   * - ``window_margin_deg``, ``filter_c2_decade``, filter bench
     - 37.16
     - 28.84
     - 44.74

The fault ``filter_c2_decade`` was first judged on the model bench's
``phase_margin`` row, whose rerun at three corners took about 30 CPU minutes
of the two-core CI run (``doc/loop.rst``). Its row is now the filter bench's
``filter_margin``, the filter's phase lead less the sample's hold over the
bandwidth rows' window (``doc/blocks/control-store.rst``), which the fault
moves below 50 degrees at every corner and whose rerun takes about 30 s a
corner. The model's phase margin under the fault is the row above, from the
earlier runs. Under that fault the model's cold start and relock still
settle (1,851 and 287 ns at tt). The sampler's own
rows, ``sampler_zero`` (−5 to +5 ps) and ``ref_d_delay`` (10 to 100 ps),
are judged on the ``zero`` bench, which runs the sampler bench's nominal
search alone (``benches/sampler_offset.py --nominal``), so that the fault
reruns that search and not the 20 seeds. The first two rerun CPU rows
were made when the rows were read from the sampler bench. The search's
``slope_fc_per_ps`` is not judged, because it is the secant through the
search's last runs and scatters (0.008 fC/ps at tt under
``sampler_offset_leg``, against 0.0178 clean).

A hold capacitor of 50 fF on ``hn`` alone moved the zero as well (−10.4 ps
at tt, −8.3 ps at ff_cold), but at ss_hot the charge of seed 5 stayed
negative from −117 to +113 ps and the bench stopped, so that slip is not
used as a fault.
