Closed loop
===========

The loop bench (``benches/loop.py``) runs the whole analog core of ``circuits/hyarin.sp`` as
transistors in one ngspice thread, with the logic's outputs tied to their codes through 1 kOhm.
It is the ``loop`` bench of ``signoff/hyarin.toml``. ``make lock`` runs it at tt and draws
``doc/lock_tt.png``, and ``make convergence`` checks its time step and tolerance.

Run
---

The bench works in five steps.

1. It measures the ring with its regulator, bias and core loads at the corner and picks the band
   and control voltage that give 4 GHz nearest the middle of the control range
   (``hyarin/oscillator.py``). itrim is the entry of ``rtl/itrim_table.svh`` for that band and
   N = 16.
2. An operating point of the core with every internal node of the divider tied to vss by 1 GOhm
   gives the voltages of the divider's dynamic nodes. The later decks hold those nodes at these
   values with ``.ic`` while ngspice finds their own operating point, and release them at time
   zero (see `Operating point`_).
3. Open runs of the whole core, with both pumps held, move the preset of c1 and vctrl until the
   loaded ring runs within 0.2 % of 4 GHz, and give the ring's phase against the reference at the
   preset. The same run also gives the offset between the PFD's zero and the sampler's
   (``pfd_offset_ps``).
4. The closed run starts from the preset with the reference moved so that the ring's crossing
   comes 100 ps after the first sampling instant. The divider and the PFD are released 160 ps
   after the first reference edge, as the logic releases them. ngspice runs as a session that
   stops every five reference periods (20 ns), 3 ns after a reference edge. At each stop the
   bench reads the phase errors so far, and once lock has held for 100 ns it makes every later
   reference edge 50 ps late. The run then goes on until the fitted tail of the step is under
   1 ps, for at least 150 ns (the model comparison's window) and at most 300 ns. A loop that has
   not held lock 600 ns after its first sampling instant is stopped there, without a step.
5. The figures are read from the waveforms with ``hyarin/measure.py``
   (``doc/blocks/measurement.rst``).

The step is made by switching the reference between two copies of its source, the second with
every edge 50 ps later. The switch is made at a stop, where both copies are low, so the step
adds no glitch. Because the step waits for the lock, any lock up to 500 ns is certified, and a
fast lock costs no simulated time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``lock_ns``
     - time from the first sampling instant to the first one after which, for 100 ns, the phase
       error stays within 10 ps of its settled value (the mean of the last ten errors before the
       step) and every reference period holds exactly 16 ring periods
   * - ``static_phase_error_ps``
     - magnitude of the mean time from the fall of ref_s (the sampling switch turning off) to the
       rising differential crossing of p3 and n3, over the last ten reference cycles, each of
       which must hold 16 ring periods (``signed_phase_error_ps`` keeps the sign)
   * - ``ref_spur_dbc``
     - reference sideband of the phase modulation of clk_p - clk_n, from its crossing times over
       the last ten cycles
   * - ``power_mw``
     - mean power from vdd over the last ten cycles, output buffer and regulator included
   * - ``locked_error_ps``
     - mean phase error over the last ten cycles before the step
   * - ``step_settle_ns``
     - time after the 50 ps step at which the fitted tail falls under 1 ps
   * - ``step_time_constant_ns``
     - time constant of the fitted tail
   * - ``pfd_offset_ps``
     - how much more phase error the PFD sees than the sampler at the preset
   * - ``band``, ``itrim``, ``vlock_mv``
     - the codes and the preset of c1 that the run used
   * - ``sim_cpu_s``, ``sim_points``, ``sim_time_ns``
     - ngspice's own CPU time, time points and simulated time of the closed run

Note that ``lock_ns`` does not bound the error that the loop holds. A loop held at a constant
error far from zero counts as locked, and ``static_phase_error_ps`` is the figure that bounds
that error.

The bench prints every figure that it could make. When one could not be made it says why on
stderr and exits with status 1 after printing the rest, so a failed lock still gives the phase
error, spur and power of the run's last cycles.

Use from the model
------------------

``benches/loop.py`` exposes ``run(band=None, vlock=None, itrim=None, corner=None)``, so that the
model bench can run the transistor deck after the model and compare the two on the step. It
returns a dict:

.. list-table::
   :header-rows: 1

   * - Key
     - Content
   * - ``figures``
     - the figures above, by name, in their printed units
   * - ``times``
     - the sampling instants after the step, in seconds from the first late reference edge's
       nominal time
   * - ``errors``
     - the phase error at each of those instants, in seconds
   * - ``failed``
     - the figures that could not be made, each with its reason

Without ``band`` and ``vlock`` the lock point is measured, and without ``itrim`` the table's
entry is used. ``corner`` selects tt, ss_hot or ff_cold when signoff has given no header.

Operating point
---------------

At ff_cold the operating point of the whole core does not converge, and ngspice stops before the
first time step. Runs of the core with one block at a time replaced by its behavioural model
place the cause. With the refbuf and sampler behavioural, the core still fails, and it converges
once the divider is also behavioural. With the divider alone behavioural, and every other block
as transistors, it converges too. With a 1 GOhm resistor from each of the divider's 54 internal
nodes to vss, the core converges with either the refbuf or the sampler behavioural, but not with
both as transistors. The divider's TSPC stages see the restored ring clock at mid-rail at the
operating point, so their dynamic nodes reach the rails only through devices deep in
subthreshold at -40 C. No single node is enough: dropping the aids from any third of the
counter and retiming stages brings the failure back.

The bench therefore finds the divider's node voltages from the aided operating point and holds
them with ``.ic`` in every later deck. ``.ic`` acts only while ngspice finds the operating point,
so the aids never load the running divider. The divider itself still needs a DC path on these
nodes, and the refbuf and sampler must converge together at ff_cold.

Time step and tolerance
-----------------------

``make convergence`` runs the closed loop at tt twice side by side from the same preset, once at
the bench's settings (trapezoidal integration, 5 ps maximum step, reltol = 1e-3) and once at half
the step and half reltol. Both runs stop at the same checkpoint once both have held lock for
100 ns, and the bench prints the settled phase error of each (the mean of the last ten errors)
and the move between them. The move must be under 0.5 ps for the bench's phase error figures to
be read to that accuracy, and the target exits with status 1 otherwise.

The recorded run (run ``convergence_mixed``, schematic, tt, band 9, itrim 3) used the core of the
working tree with one exception: the handover was the first loop's, because the reworked
handover stopped every closed run at the first divider edge at that time (see the results below).
Both runs held lock at the checkpoint at 265.8 ns.

.. list-table:: Run ``convergence_mixed``, schematic, tt
   :header-rows: 1

   * - Setting
     - Settled phase error (ps)
     - Time points
     - ngspice CPU (s)
   * - 5 ps, reltol = 1e-3
     - -10.20
     - 54,787
     - 551
   * - 2.5 ps, reltol = 5e-4
     - -9.82
     - 107,957
     - 907

The settled phase error moved by 0.38 ps, under the 0.5 ps bound, so the bench keeps its
settings. Note that the two runs do not share their acquisition. At half the step the ring runs
about 0.1 % faster, and the preset, trimmed at the bench's step, leaves the tight run with that
frequency error, so its error fell through zero near 75 ns rather than 143 ns. The phase error
figures are converged to 0.4 ps, but a lock time is not comparable between the two settings.

CPU time
--------

ngspice's CPU time follows the simulated time, at about 2.3 s a nanosecond on one thread for the
whole core at tt (run ``tt_try``, 546 ns in 1,227 s, on the working tree before the corner runs)
and 2.6 s at ss_hot (run ``loop_ss_hot``, 686 ns in 1,810 s). The lock point search, the aided
operating point and the three open runs add about four minutes. Because the step waits for the
lock, a run lasts the lock time plus 100 ns of hold plus 150 to 300 ns of settling. A lock at
500 ns therefore costs 750 to 900 ns of simulation, 29 to 39 minutes, against the 30 minutes that
a whole transistor run may take at a corner, and a lock under about 400 ns is needed to stay
within them at every corner.

Results
-------

The figures below are from the sign-off run of this commit's circuits (``.ci/run`` on a clean
clone, bench ``loop``, schematic). In that run the bench was ``benches/loop.py`` alone. The
``loop`` bench now runs through ``benches/model.py --loop``, which measures the blocks at the loop's
band and N, runs the same transistor deck and prints ``model_error_pct`` as well. That script gave
the same tt figures and 13.6 % of model error at tt (``signoff sim signoff/hyarin.toml loop
--corner tt``, 1,490 s of ngspice CPU in all, 266 s of it for the block measurements).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - band, itrim
     - 9, 2
     - 15, 7
     - 0, 0
     -
   * - pfd_offset_ps
     - -0.2
     - 234.3
     - not reached
     - within 15 (plan)
   * - lock_ns
     - 136
     - 336
     - not reached
     - at most 500
   * - static_phase_error_ps
     - 5.52 (the crossing lags the sampling instant)
     - 1.21 (the crossing leads)
     - not reached
     - at most 10
   * - ref_spur_dbc
     - -54.6
     - -51.2
     - not reached
     - at most -32
   * - power_mw
     - 2.58
     - 2.03
     - not reached
     - at most 12 (tt)
   * - locked_error_ps (before the step)
     - -5.80
     - -5.16
     - not reached
     -
   * - step_settle_ns, step_time_constant_ns
     - 122, 19.1
     - 117, 23.4
     - not reached
     -
   * - ngspice CPU (s), simulated time (ns)
     - 1,003, 406
     - 1,449, 606
     - stopped at 7 ns
     - 1,800 a corner

At ff_cold the open run stops with "Timestep too small" at the first reference edge that meets a
divider edge, so no figure of that corner is made. At ss_hot the divider's first edge after
release comes one ring period late against the sampler's crossing (pfd_offset_ps 234.3, one ring
period is 250 ps), so the PFD pulls the loop the wrong way and it slips one ring cycle before it
locks at 336 ns. Note that at tt the loop holds -5.8 ps before the step and +5.5 ps after it, so
the static error depends on the side from which it settles.

The whole ``.ci/run`` of that commit took 1,951 s of wall time on 8 cores with an empty HOME. The
benches' ngspice CPU per corner (tt, ss_hot, ff_cold) was: osc about 944, 750 and 893 s (its own
runs), model 496, 467 and 492 s, sampler 299 and 407 s (ff_cold stopped), loop 1,003 and 1,449 s,
and the logic bench 16 s once. With the block measurements that the loop bench now makes, the
sign-off needs about 150 minutes of CPU, which two cores carry in about 75 minutes.

Earlier runs with the replica-referenced handover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica-referenced handover (``doc/attempts/handover_law-2.rst``) was in the core for the first
corner runs of this round. With it the loop locked at ss_hot (400 ns, 2.01 ps, -51.5 dBc, 2.06 mW,
1,810 s of ngspice CPU for 686 ns), and at tt the closed run stopped with "Timestep too small" at
19.0 ns, at a reference edge that meets a divider edge. Short runs of the core at tt placed the
cause in that handover together with the pump and the refbuf: the closed deck started in lock
failed at the first divider edge, and it ran through with any one of the three blocks behavioural,
or with the first loop's handover. The core therefore keeps the first handover, scaled to the
15 uA nominal.

.. image:: lock_tt.png

``doc/lock_tt.png`` is the tt run of this commit's circuits, redrawn with ``python3
benches/loop.py --redraw FOLDER --plot doc/lock_tt.png`` from its run folder.

Behavioural blocks
------------------

Every block has a behavioural stand-in with the same ports in ``benches/behavioural/``, fitted to
the block benches at tt (Kvco, crossing slope, divider delay). ``python3 benches/loop.py
--behavioural all`` runs the behavioural loop, and ``--behavioural ring,divider`` replaces only
those blocks. The first loop was closed on behavioural blocks first, and the transistor blocks
were then swapped in one group at a time, all at tt with a fixed step at 250 ns and the first
loop's 44 uA of loop current:

.. list-table::
   :header-rows: 1

   * - Transistor blocks
     - Behavioural blocks
     - lock_ns
     - static phase error (ps)
     - pfd_offset_ps
     - ref_spur_dbc
     - ngspice CPU (s)
   * - none
     - all
     - 72
     - 0.97
     - -0.4
     - -67.2
     - 12
   * - filter
     - the rest
     - 72
     - 0.84
     - -0.4
     - -64.9
     - 20
   * - and pfd, pump, handover, cdac, comparator
     - refbuf, sampler, regulator, ring, divider, outbuf, bias
     - 88
     - 0.62
     - -2.6
     - -65.5
     - 313
   * - and ring, regulator, bias
     - refbuf, sampler, divider, outbuf
     - not held before the step (settled at 179 ns)
     - not measured
     - 0.2
     - not measured
     - 506
   * - and refbuf, sampler, outbuf
     - divider
     - 104
     - 5.96
     - 18.7
     - -52.3
     - 687

The spur figures of this table come from the earlier resampled spectrum, which read a true
sideband several dB high on sharp edges (``doc/blocks/measurement.rst``).
