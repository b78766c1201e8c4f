Closed loop
===========

The loop bench (``benches/loop.py``) runs the whole analog core of ``circuits/hyarin.sp`` as
transistors in one ngspice thread, with the logic's outputs tied to their codes through 1 kOhm.
It is the ``loop`` bench of ``signoff/hyarin.toml``. ``make lock`` runs it at tt and draws
``doc/lock_tt.png``, and ``make convergence`` checks its time step and tolerance. On the FF models
the bench takes the specification's two-run form, with a behavioural ring and divider, described in
`Two-run form`_.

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
3. A first open run of the whole core, with both pumps held, gives the mean of each ring node
   over its swing, and every later deck starts the band capacitors' plates with the charge that
   they hold in a running ring (see `Band capacitor plates`_). Three more open runs move the
   preset of c1 and vctrl until the loaded ring runs within 0.2 % of 4 GHz, and give the ring's
   phase against the reference at the preset.
4. The closed run starts from the preset with the reference moved so that the ring's crossing
   comes 100 ps after the first sampling instant. The divider and the PFD are released 160 ps
   after the first reference edge, as the logic releases them. At the first divider edge the
   bench compares the PFD's error with the sampler's (``pfd_offset_ps``). ngspice runs as a
   session that stops every five reference periods (20 ns), 3 ns after a reference edge. At each
   stop the bench reads the phase errors so far. Once lock has held for 100 ns, the bench waits
   for the slow tail to settle (see `Reading after the slow tail`_) and then makes every later
   reference edge 50 ps late, at the latest 180 ns after the first lock. Lock is certified again
   at every stop against the error's present value, and the step waits until it holds, so a loop
   that drifts more than 10 ps after its first lock is not stepped until it holds again. The run then goes on for at least
   150 ns (the model comparison's window) and until the tail after the step has settled too, for
   at most 300 ns. A loop that has not held lock 600 ns after its first sampling instant is
   stopped there, without a step.
5. The figures are read from the waveforms with ``hyarin/measure.py``
   (``doc/blocks/measurement.rst``).

The step is made by switching the reference between two copies of its source, the second with
every edge 50 ps later. The switch is made at a stop, where both copies are low, so the step
adds no glitch. Because the step waits for the lock, any lock up to 500 ns is certified, and a
fast lock costs no simulated time.

Reading after the slow tail
---------------------------

R1 C1 is 108 ns at tt, and the closed loop has a slow pole near the filter's zero. Its tail lasts
long after the error first stays within 10 ps, so a reading taken 100 ns into lock, or 150 ns
after the step, still holds part of it. Each side of the step is therefore read over its last ten
sampling instants. A straight line fitted there gives the error at the last instant and its
drift, and an exponential tail that drifts at that rate still has the drift times its time
constant to go. The time constant is that of the slowest pole of the model's closed loop at the
corner, band and code (``model.slow_pole`` on the blocks that the same bench measured, printed as
``tail_time_constant_ns``). Run alone (``make lock``) the bench has no model and takes R1 C1 at the
corner instead.

A side counts as settled when its last ten instants lie past the error's last turn, the drift
slows as a decaying tail's does, and the tail left is at most 2 ps. The step waits for that, or
for 180 ns of lock, and the run after the step ends at the same test, after 150 to 220 ns. These
limits hold the whole transistor run within its CPU budget, so in most runs a side is read at its
limit with more than 2 ps of tail left. The bench prints, for each side, the read error
(``read_before_ps``, ``read_after_ps``), the drift, the tail left and the settled value
(``static_before_ps``, ``static_after_ps``). ``static_phase_error_ps`` is the larger magnitude of
the two settled values.

A longer run checks the extrapolation (``python3 benches/loop.py --corner ss_hot --hold 500``,
schematic, which holds lock 500 ns before the step and runs 500 ns after it). In the bench's own
run at ss_hot the error read over the ten cycles to 320 ns was -10.2 ps, drifting
+0.037 ps/ns, which extrapolates to -4.1 ps. In the longer run the error passed -10 ps at about
320 ns as well, and went on to -6.1 ps at 466 ns, -5.1 ps at 546 ns and -4.6 ps at 626 ns.

Note that the tail is not always exponential. At tt the error after the step stays near 9 ps for
about 60 ns and then falls to 4 ps, so a line through its turn or its fall reads as little drift.
This is why a side needs to be past its turn and slowing before it counts as settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``lock_ns``
     - time from the first sampling instant to the first one after which, for 100 ns, the phase
       error stays within 10 ps of its settled value (the mean of the last ten errors before the
       step) and every reference period holds exactly 16 ring periods
   * - ``static_phase_error_ps``
     - the larger magnitude of the settled errors on the two sides of the step (see
       `Reading after the slow tail`_); the phase error is the time
       from the fall of ref_s (the sampling switch turning off) to the rising differential
       crossing of p3 and n3, and each of the last ten reference cycles must hold 16 ring periods
   * - ``signed_phase_error_ps``
     - mean phase error over the last ten cycles, as read, without the fit
   * - ``read_before_ps``, ``read_after_ps``, ``drift_*_ps_per_ns``, ``tail_*_left_ps``, ``read_*_at_ns``
     - each side's mean error over its last ten instants, its drift, the tail left and the time
       of the last instant
   * - ``static_before_ps``, ``static_after_ps``
     - each side's settled value, the fitted line's error at the last instant plus the tail left
   * - ``pe_large_hold_duty_pct``, ``pe_large_tail_duty_pct``
     - share of the time with pe_large above vdd/2 from lock to the step, and over the last ten
       cycles (own rows ``pe_large_hold`` and ``pe_large_tail``, limit 0)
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
     - how much more phase error the PFD sees than the sampler at the first divider edge of the
       closed run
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

``benches/loop.py`` exposes ``run(band=None, vlock=None, itrim=None, corner=None, tail=None)``, so
that the model bench can run the transistor deck and compare the model with it on the step. tail
is the slow pole's time constant and angular frequency. It returns a dict:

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
   * - ``settled``
     - c1, vctrl and the signed phase error over the last ten cycles, with the behavioural
       parameters that the run used
   * - ``at_step``
     - the phase errors at every sampling instant before the step and c1 less vctrl over the
       period before it, from which the model starts its own step

Without ``band`` and ``vlock`` the lock point is measured, and without ``itrim`` the table's
entry is used. ``corner`` selects tt, ss_hot or ff_cold when signoff has given no header.
``two_runs(point, divider, itrim)`` runs the two-run form from the ring bench's lock point and the
divider bench's figures, and returns the same dict with the transistor run's figures added.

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

Band capacitor plates
---------------------

Each band capacitor's plates rest at vdd through 200 kOhm, which with the capacitor is a time
constant of up to 23 ns. The operating point charges them against the ring's kicked start (p1
held low), not against the mean of the running swing, so the plates of a ring started from the
operating point drift for some 50 ns. At ss_hot, where band 15 leaves all four bits open, the
ring ran at 4.000 GHz over the preset's window (3 to 13 ns) and settled at 3.985 GHz, so the
preset was 0.37 % fast by the time the loop had to hold it. The phase error then grew from
100 ps to 197 ps before the loop turned it, beyond the sampler's range of half a ring period,
and the loop took 336 ns to lock. In the chip the band is set by the search long before
acquisition, so the plates have settled.

The bench therefore reads each ring node's mean over whole cycles of the first open run and its
value at the operating point, and starts every plate at vdd less the difference, with ``.ic``.
The two plates of a conducting switch share their charge and start at the mean of their two
values. With the plates started this way the open run at ss_hot settles at 3.9855 GHz within
6 ns and stays there to 25 ns. ``tests/test_loop_start.py`` checks the plate values on a known
swing, for both switch states.

Time step and tolerance
-----------------------

ngspice takes trapezoidal steps of at most 5 ps, and of at most 2.5 ps on the FF models. At
ff_cold the whole core stopped with "Timestep too small" at a divider or PFD edge in about half
of the runs at 5 ps. The stop is numerical. Newton fails at the 5 ps step across the edge and
again at every shorter step, down to ngspice's minimum of 6e-24 s, after about 1 ns in which it
needs ten times its usual iterations a point. Which edge fails moves with a 50 uV change of the
preset, so a fix tried on one deck proves little. The node that ngspice names (``ref``) is only
the first free node of its convergence check, because with ``ref`` driven by the source itself
the stop names ``band0`` at the same edge. A hundredth of the charge tolerance (``chgtol`` =
1e-16) and a 2 % damping of the trapezoidal rule (``xmu`` = 0.48) each let one failing deck
through and stopped on another. A 10 GOhm shunt on the regulator's ``fb`` node let a third deck
through, as a 50 uV change of the preset does as often. Gear integration ran through too, but put
the divider's edge 33 ps late, and the Sparse solver and 40 iterations a point changed nothing.

On the present core two of the same five presets stopped at 5 ps, both just after 7.18 ns, where
the divider's clock falls by 0.3 V in each 5 ps step and its dynamic nodes stand up to 0.16 V
above vdd. The last accepted points are ordinary (every step is 5 ps and no node is out of
range). Note that the step never shrinks ahead of such an edge, because the truncation error
does not limit it: the runs took exactly the same time points with ``trtol`` = 1, 2 and the
default 7. Once Newton fails at the 5 ps step, ngspice retries at an eighth of the step, and the
compiled models are evaluated from the last Newton iterate, not from the last accepted point,
which is the likely reason why no shorter step recovers. None of these changed either stop:
``abstol`` = 1e-10, ``vntol`` = 1e-5, ``trtol`` = 1 or 2, KLU, or 10 GOhm to vss on every
internal node of the divider, of refbuf, sampler, PFD, pump, handover and filter, or of bias,
cdac and comparator. ``xmu`` = 0.3 stopped both earlier (4.6 and 7.1 ns). A 10 GOhm shunt on
every node (``rshunt`` = 1e10) or on the regulator's ``fb`` alone let both through, but each
changes the circuit. The aid on ``fb`` moves vreg by about 0.1 %, as a change of the preset
does, and ``rshunt`` = 1e10 draws some 34 pA from each of c1 and vctrl, ten times C1's own
leakage.

Open runs at ff_cold, 13 ns long, with the five presets 50 uV apart around the sign-off run's
and five more 25 uV beyond them, compare the steps:

.. list-table:: Open runs at ff_cold, schematic, band 0
   :header-rows: 1

   * - Maximum step
     - Runs stopped
     - Time points (13 ns)
     - ngspice CPU (s)
   * - 5 ps
     - 3 of 5 (7.18, 11.19 and 11.31 ns) on the earlier core, 2 of 5 (7.18 ns) on the present one
     - 2,647 where it ran through
     - 24 to 39 where it ran through
   * - 4 ps
     - none of 10
     - 3,287
     - 25 to 43
   * - 2.5 ps
     - none of 5
     - 5,247
     - 51 to 64

At 2.5 ps the open run's sampling error and divider edge are within 0.7 ps and 2.2 ps of a run
at 1 ps, against 3.7 ps and 9.3 ps at 5 ps. On the sign-off run's preset the run at 4 ps gives
a sampling error 1.1 ps and a divider edge 3.8 ps away from the run at 2.5 ps, and its ring runs
0.05 % slow (3.1 ps, 7.7 ps and 0.1 % at 5 ps). The preset is trimmed at the bench's own step,
so that frequency error does not reach the closed run. The tt and ss_hot corners keep 5 ps, at
which no run has stopped.

The whole ff_cold bench at 4 ps (``signoff sim signoff/hyarin.toml loop --corner ff_cold``,
schematic) ran through, but its figures are not those of 2.5 ps:

.. list-table:: Loop bench at ff_cold, schematic, by largest step
   :header-rows: 1

   * - Figure
     - 2.5 ps (sign-off run)
     - 4 ps
   * - lock_ns
     - 72
     - 220
   * - locked_error_ps (before the step)
     - -15.28
     - 3.29
   * - static_phase_error_ps
     - 2.26
     - 7.02
   * - ref_spur_dbc, power_mw
     - -55.4, 3.27
     - -54.3, 3.28
   * - step_settle_ns, step_time_constant_ns
     - 312, 73.8
     - 123, 29.5
   * - model_error_pct
     - 42.1
     - 6.69
   * - closed run: ngspice CPU (s), time points, simulated time (ns)
     - 1,877, 205,452, 506
     - 1,592, 134,429, 526

The loop held its error near -15 ps from 72 ns at 2.5 ps, but drifted through it to +3 ps at
4 ps, so the phase error figures at ff_cold move with the step by far more than the 0.5 ps that
``make convergence`` allows, and a run at a shorter step would be needed to tell which is
nearer. The FF models therefore keep 2.5 ps. Note also that the closed run cost 3.0 s a
nanosecond at 4 ps against 3.7 s at 2.5 ps, because the longer steps need more Newton iterations,
so a 4 ps step would save less than its time points suggest. ``make convergence`` compares
the two steps at tt. Its recorded run below predates the band plate start and was not repeated.

``make convergence`` runs the closed loop at tt twice side by side from the same preset, once at
the bench's settings (5 ps maximum step at tt, reltol = 1e-3) and once at half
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

ngspice's CPU time follows the simulated time. In the runs below the closed run took 2.6 s a
nanosecond at tt, 2.4 s at ss_hot and 4.1 s at ff_cold, where the 2.5 ps step doubles the time
points. The block measurements add 250 to 300 s, and the aided operating point and the four
open runs about another 220 s.

In the loop bench the blocks are measured at the loop's band only, and the handover law only at
the codes that the model uses at the loop's own itrim code. The model interpolates the laws
linearly in itotal and takes the time constant and the pe_large midpoint from code 4, so code 4
is always measured, together with code 0 where the loop's code lies below 4 and code 7 where it
lies above. The laws at the other codes cannot change ``model_error_pct``. Recomputed from the
blocks and phase errors of the sign-off run with the unused law left out, the figure is the
same to four decimals at every corner (22.7347, 40.7982 and 42.0523 %), and
``tests/test_characterise_loop.py`` checks that the share at every code's itotal is unchanged.
The model bench still measures all three codes. In ``signoff sim signoff/hyarin.toml loop
--corner tt`` (schematic) every printed figure came out the same as in the sign-off run, and the
two laws took 72 s of ngspice CPU against 151 s for three there. ngspice's CPU time moves with
the machine's load, though: the same sampler runs took 126 s against 200 s, and the same closed
run 1,127 s against 1,016 s. The bench took 1,455 s in all (1,611 s in the sign-off run). Because the step waits for the lock, a run lasts
the lock time plus 100 ns of hold plus 150 to 300 ns of settling. A lock at 500 ns would
therefore cost 750 to 900 ns of simulation, up to 39 minutes at tt and over an hour at ff_cold,
against the 30 minutes that a whole transistor run may take at a corner. With the locks below,
ff_cold takes 37 minutes of CPU time in all and the other corners about 25. The two-run form brings ff_cold to
about 30 minutes at the step that its figures need (see `Two-run results`_).

Two-run form
------------

The specification allows two runs in place of the whole transistor run where that run would take
over 30 minutes a corner: a settling run with a behavioural oscillator and divider, fitted to their
benches at that corner, and ten reference cycles on transistors alone, started in lock.
``benches/loop.py`` builds that form (``python3 benches/loop.py --two-run``, or ``two_runs()``
from Python). The ``loop`` bench takes it on the FF models (``two_run_form()`` in
``benches/loop.py``), where the 2.5 ps step puts the whole transistor run at 2,422 s, and runs the
whole transistor run at tt and ss_hot. At that step the two-run form itself took 1,819 s of ngspice
CPU at ff_cold in its first run, still over the 1,800 s a corner, so the CPU goal stays listed as
``loop_cpu`` in ``signoff/pending`` (see `Two-run results`_ and `CPU of the sign-off run`_).
The count and the sign of the transistor run are own rows of ``signoff/hyarin.toml``
(``two_run_count``, ``two_run_correction``), judged at ff_cold.

Settling run
~~~~~~~~~~~~

The settling run is the closed run of `Run`_ with the ring and the divider replaced by
``benches/behavioural/ring.sp`` and ``divider.sp``. Every other block is the transistor netlist,
and the run starts from a preset with a 100 ps phase error, waits for lock, steps the reference by
50 ps and runs until the step has settled, by the same rules as the whole run. It looks for lock
and settling every reference period rather than every five, which ends the run sooner and does not
change a figure. Under signoff the netlist holds every block, so the bench removes the ring and the
divider from the staged ``cells.spice`` before the models are added.

The behavioural blocks are fitted at the run's corner from measurements made in the same run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fitted to
   * - ``beh_band0``, ``beh_f0``, ``beh_v0``
     - the ring bench's lock point (``oscillator.lock_point``): its band, 4 GHz and the vreg there
   * - ``beh_kv``
     - the ring bench's frequency against vreg at that point
   * - ``beh_sharp``
     - the ring bench's slope of p3 - n3 at its rising crossing, which is 2 pi f vreg ``beh_sharp``
       in the model
   * - ``beh_iring``, ``beh_gring``
     - the ring's mean current from vreg at the lock point, and its change with vreg, as a load on
       the transistor regulator
   * - ``beh_cring``
     - 1 pF on vreg, the ring's stand-in in the regulator bench
   * - ``beh_ddiv``, ``beh_icount``
     - the divider bench's delay from the ring's crossing to div and its ring cycles from release to
       the first edge (``characterise.divider``), both checked in the first open run and moved by
       the difference

With the ring's current as a load, the transistor regulator holds vreg 0.13 mV below the ring
bench's at the same vctrl (ff_cold), which leaves the fitted ring 0.07 % slow before the preset is
trimmed. One open run trims the preset and a second gives the ring's phase.

The ring model keeps its phase in an XSPICE controlled sine and shapes p3 and n3 from it with a
tanh. A model that held the phase on a capacitor and took the sine in a B source failed at every
resumed stop of the session at ff_cold: Newton failed at the first point after ``resume`` and at
every shorter step. The transistor core and the core with the XSPICE phase also fail Newton once at
that point, and go on after one shorter step. The divider passes its release through a latch that
is open only while the ring clock is low, because a release in the clock's high half otherwise
counted an extra edge and put the first divider edge one ring period early (``pfd_offset_ps`` of
-243 ps). ``tests/test_behavioural_divider.py`` checks the first edge at four release phases.

Both runs find their operating point with ``.option itl1=1000``. At the default 100 iterations the
core with a behavioural ring found no operating point at one of two presets 57 uV apart.

Transistor run
~~~~~~~~~~~~~~

The transistor run is the whole core on transistors for ten reference cycles, started in lock. It
takes the settling run's settled c1 as the preset, holds the divider's nodes from its aided
operating point, and makes two 13 ns open runs. The first starts the band plates and trims the
preset to 4 GHz, and the second gives the ring's phase. The reference is placed so that the ring's
first crossing comes 25 ps later than the settling run's settled phase error, and the closed run
lasts ten reference periods from the first sampling instant.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``transistor_count_errors``
     - reference periods of the ten that do not hold exactly N ring periods (0 when right)
   * - ``transistor_correction_sign``
     - 1 when a straight line fitted to the ten cycles' phase errors moves against the start's
       departure from the settled error, else -1
   * - ``transistor_error_start_ps``, ``transistor_error_end_ps``, ``transistor_error_move_ps``
     - the first and last phase errors, and the fitted line's move over the run
   * - ``transistor_settled_error_ps``
     - the settling run's settled error that the start is placed against
   * - ``transistor_preset_frequency_error_pct``
     - the transistor ring's frequency error at the settling run's c1, before the trim
   * - ``transistor_vctrl_move_mv``
     - vctrl over the last reference period less the preset

Figures and runs
~~~~~~~~~~~~~~~~

``loop_form`` is 2 in the two-run form, and the bench names on stderr the run that made each
figure.

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
   * - ``lock_ns``, ``static_phase_error_ps``, ``signed_phase_error_ps``, ``ref_spur_dbc``,
       ``power_mw``, ``locked_error_ps``, ``step_settle_ns``, ``step_time_constant_ns``,
       ``pfd_offset_ps``, ``band``, ``itrim``, ``vlock_mv``, ``sim_cpu_s``, ``sim_points``,
       ``sim_time_ns``, ``settling_*``
     - settling run (ring and divider behavioural, the other blocks schematic)
   * - ``transistor_*``
     - transistor run (schematic)

The model comparison takes ``model_error_pct`` from the settling run's step. Note that the
settling run's ``power_mw`` leaves out the divider's own current, and its ``pfd_offset_ps`` and
``ref_spur_dbc`` come from the behavioural divider and ring.

Two-run results
~~~~~~~~~~~~~~~

All runs below are at ff_cold on the schematic. The whole transistor run is the sign-off run of
`Results`_. The two-run form ran through ``signoff sim signoff/hyarin.toml loop --corner ff_cold``
with the bench switched to it, once with the settling run at 2.5 ps and once at 4 ps. The same two
runs at 2.5 ps, started from Python outside signoff, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Whole transistor run
     - Two-run form, 2.5 ps
     - Two-run form, 4 ps
   * - lock_ns
     - 72
     - 72.0
     - 72
   * - locked_error_ps (before the step)
     - -15.28
     - -19.57
     - -20.32
   * - static_phase_error_ps
     - 2.26
     - 1.68
     - 6.89
   * - ref_spur_dbc
     - -55.4
     - -66.9
     - -65.5
   * - power_mw
     - 3.27
     - 3.27
     - 3.27
   * - step_settle_ns, step_time_constant_ns
     - 312, 73.8
     - 320, 76.3
     - 159, 35.8
   * - pfd_offset_ps
     - 7.4
     - 7.43
     - 8.72
   * - model_error_pct
     - 42.1
     - 54.0
     - 57.2
   * - transistor_count_errors, transistor_correction_sign
     -
     - 0, 1
     - 0, 1
   * - transistor run: error start, end (ps), against the settled error
     -
     - 26.6 to 4.7, against 1.7
     - 31.8 to 6.1, against 6.9
   * - closed or settling run: ngspice CPU (s), time points, simulated time (ns)
     - 1,773, 205,500, 506
     - 1,164, 198,277, 486
     - 565, 104,601, 406
   * - settling run with its preset, ngspice CPU (s)
     -
     - 1,208
     - 609
   * - transistor run: preset (aided operating point, two open runs) and closed run, ngspice CPU (s)
     -
     - 159 and 191
     - 124 and 163
   * - ngspice CPU of the whole bench (s)
     - 2,422
     - 1,819
     - 1,253

The settling run at 2.5 ps reproduces the whole transistor run to within 4.3 ps of error before the
step, 0.6 ps of static error and 4 % of the step's time constant. Note that the spur is read from a
ring whose waveform the model sets, so it is about 11 dB below the transistor ring's. At 4 ps the
static error and the step's tail move as they did in the whole core at 4 ps (7.02 ps, 29.5 ns; see
`Time step and tolerance`_), so the settling run keeps 2.5 ps. Its cost is set by the blocks that
stay transistors: the closed run took 2.4 s a nanosecond at 2.5 ps against 3.5 s for the whole core,
and the 4 ps run 1.4 s. The bench at 2.5 ps took 1,819 s in all (the lock point 26 s, the block
measurements 225 s, the settling run 1,208 s and the transistor run 360 s). The block measurements
took 315 s in the 4 ps run, so the total moves by some 100 s with the machine's load.

Results
-------

The figures below come from the sign-off run of commit ac9e951, whose circuits are this commit's
(``.ci/run`` on a clean clone, schematic), which runs the bench through ``benches/model.py --loop``. That script measures
the blocks at the loop's band and N, runs the transistor deck and prints ``model_error_pct`` as
well.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - band, itrim
     - 9, 2
     - 15, 4
     - 0, 1
     -
   * - pfd_offset_ps
     - -0.8
     - -15.8
     - 7.4
     - within 15 (plan)
   * - lock_ns
     - 84
     - 132
     - 72
     - at most 500
   * - static_phase_error_ps
     - 6.11 (the crossing lags the sampling instant)
     - 1.67 (the crossing leads)
     - 2.26 (lags)
     - at most 10
   * - ref_spur_dbc
     - -54.6
     - -50.9
     - -55.4
     - at most -32
   * - power_mw
     - 2.58
     - 2.03
     - 3.27
     - at most 12 (tt)
   * - locked_error_ps (before the step)
     - -8.86
     - -13.16
     - -15.28
     -
   * - step_settle_ns, step_time_constant_ns
     - 131, 22.6
     - 144, 30.6
     - 312, 73.8
     -
   * - model_error_pct
     - 22.7
     - 40.8
     - 42.1
     - at most 20
   * - closed run: ngspice CPU (s), time points, simulated time (ns)
     - 823, 79,530, 386
     - 903, 83,640, 406
     - 1,773, 205,500, 506
     -
   * - ngspice CPU of the whole bench (s)
     - 1,470
     - 1,440
     - 2,422
     - 1,800 a corner

The loop locks at every corner, and the first divider edge pairs with the sampler's crossing at
every corner. Note that the loop holds a larger error before the step than after it (-8.86 ps
and +6.11 ps at tt), so the static error depends on the side from which it settles. At ff_cold
the step settles with a 74 ns tail, which makes that corner's run the longest (2,422 s of
ngspice CPU for the whole bench, over the 30 minutes a corner, of which the closed run takes
1,773 s). The runs of the loop bench alone on the circuits
before the sampler of ``doc/attempts/pump_balance-3.rst`` and the refbuf of
``doc/attempts/sampler_offset-3.rst`` (``doc/attempts/lock-3.rst``) gave 84, 120 and 140 ns of
lock and 4.39, 3.74 and 2.54 ps of static error. The earlier lock at ss_hot (336 ns) came from
the start of the band plates (see `Band capacitor plates`_).

Earlier runs with the replica-referenced handover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica-referenced handover (``doc/attempts/handover_law-2.rst``) was in the core for the first
corner runs of this round. With it the loop locked at ss_hot (400 ns, 2.01 ps, -51.5 dBc, 2.06 mW,
1,810 s of ngspice CPU for 686 ns), and at tt the closed run stopped with "Timestep too small" at
19.0 ns, at a reference edge that meets a divider edge. Short runs of the core at tt placed the
cause in that handover together with the pump and the refbuf: the closed deck started in lock
failed at the first divider edge, and it ran through with any one of the three blocks behavioural,
or with the first loop's handover. The core therefore keeps the first handover, scaled to the
15 uA nominal. That stop looks like the one at ff_cold (see `Time step and tolerance`_). The
closed deck of the tt run with that handover in the core stopped at 7.11 ns at 5 ps and ran
through 30 ns at 2.5 ps (12,182 points, 127 s), but one deck proves little.

.. image:: lock_tt.png

``doc/lock_tt.png`` is the tt run of the sign-off run of the commit that added the standby path
(lock at 76 ns, schematic).
``python3 benches/loop.py --redraw FOLDER --plot doc/lock_tt.png`` redraws it from a run folder.

Ends of the range
-----------------

The sign-off bench runs the loop at N = 16 (4 GHz). ``make lock`` takes N (14 to 18) as it takes
the corner, and ``make lock-ends`` runs the two cases where the bands are used at their ends:
N = 14 (3.5 GHz) at ff_cold, which needs band 0, and N = 18 (4.5 GHz) at ss_hot, which needs band
15. Both are whole transistor runs made by ``benches/loop.py`` alone, outside CI, with the same
preset, lock, step and reading as the sign-off bench, but without the block measurements and the
model comparison.

.. list-table:: Runs ``loop_ff_cold_n14`` and ``loop_ss_hot_n18`` (``make lock-ends``), schematic
   :header-rows: 1

   * - Figure
     - ff_cold, N = 14
     - ss_hot, N = 18
     - Limit
   * - band, itrim, preset of c1 (mV)
     - 0, 1, 320.0
     - 15, 5, 379.5
     -
   * - pfd_offset_ps
     - 8.0
     - -16.8
     -
   * - lock_ns
     - 68
     - 128
     - at most 500
   * - locked_error_ps (before the step)
     - -14.92
     - -13.74
     -
   * - static_phase_error_ps (after the step)
     - 3.01 (the crossing lags)
     - 0.20 (leads)
     - at most 10
   * - ref_spur_dbc
     - -55.7
     - -50.7
     - at most -32
   * - power_mw
     - 2.89
     - 2.32
     - at most 12 (judged at tt)
   * - step_settle_ns, step_time_constant_ns
     - 285, 67.8
     - 132, 24.1
     -
   * - closed run: ngspice CPU (s), time points, simulated time (ns)
     - 1,994, 197,275, 486
     - 998, 83,659, 406
     -

The loop locks at both ends and every reference period of the hold holds exactly N ring periods.
The error after the step is within the static phase error's limit at both. Note that before the
step the loop held about -15 and -14 ps, over the 10 ps limit, as it does at N = 16 at these
corners (listed as loop_static_error_step). At ff_cold the whole transistor run at N = 14 takes
33 minutes of ngspice CPU for the closed run alone, which is why the sign-off bench takes the
two-run form there.

CPU of the sign-off run
-----------------------

CI must finish within 120 minutes on a machine that may have only two cores, so the whole
``.ci/run`` is held to 180 CPU minutes and is timed once pinned to two cores (``taskset -c 0,1``,
CI=true, an empty HOME, a clean clone), where it must end within 100 minutes. The benches run
only what their rows need. The osc bench runs the two ends of the control range of every band
(``doc/blocks/oscillator.rst``), the loop bench takes the two-run form on the FF models, and
each planted fault sits on a short bench: the sampler's zero has a bench of its own (``zero``),
and the filter's C2 fault is judged on the filter bench's margin over the bandwidth window
(``doc/blocks/control-store.rst``).

.. list-table:: CPU of each bench in the two-core run of commit cf94e99 (s, schematic and model)
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - CPU minutes
   * - loop (ff_cold in the two-run form)
     - 1,319
     - 1,182
     - 1,798
     - 71.7
   * - osc
     - 455
     - 442
     - 441
     - 22.3
   * - sampler
     - 281
     - 302
     - 243
     - 13.8
   * - model
     - 609
     - 458
     - 562
     - 27.2
   * - zero
     - 15
     - 16
     - 23
     - 0.9
   * - filter (wall time, no CPU printed)
     - 35
     - 39
     - 40
     - 1.9
   * - logic (Icarus, run once, wall time)
     - 15
     -
     -
     - 0.3
   * - fault ``filter_c2_decade`` (filter bench, wall time)
     - 153
     - 109
     - 88
     - 5.8
   * - fault ``sampler_offset_leg`` (zero bench)
     - 22
     - 32
     - 48
     - 1.7
   * - fault ``logic_count_either_capture`` (logic bench, wall time)
     - 17
     -
     -
     - 0.3

The CPU of a bench is that of its child processes (ngspice, and Icarus in the model and logic
benches), as the bench prints it. The filter and logic benches of that commit print none, so their
wall time is given. The filter bench's fault reruns took 88 to 153 s against 35 to 40 s for the
clean bench, because signoff runs the faults beside each other. The run (``/usr/bin/time -v taskset -c 0,1 bash .ci/run``
with CI=true and an empty HOME, on a clean clone) ended with exit 0 and SIGNOFF OPEN after
71.8 minutes of wall time and 141.0 minutes of CPU (user 8,387 s and system 75 s of the whole
run, installs and tests included), within both bounds. The bench phase took 68 minutes and the
faults phase 4 minutes. Other work ran on the machine's other six cores at the same time.

Two earlier two-core runs missed one bound each, both beside another run on the machine. That
of commit 28f32b4 took 104.6 minutes and 173.5 CPU minutes, and that of commit c09da13 (block
measurements two ngspice at a time) 99.3 minutes and 183.6 CPU minutes. In both, the faults
phase took 23 to 31 minutes, because the filter's fault was judged on the model bench's
phase margin and signoff reruns a fault's bench on one core slot, one corner after another.
Judged on the filter bench, that fault costs about 6 minutes of wall time.

At ff_cold the loop bench took 1,798 s of ngspice CPU in this run, 1,779 s in that of commit
28f32b4 and 2,229 s in that of commit c09da13, against the 1,800 s a corner, so it is not
within the 30 minutes with any margin (listed as ``loop_cpu``). Since the bench holds lock up to
180 ns before the step and runs up to 220 ns after it (`Reading after the slow tail`_), it took
1,489, 1,516 and 1,707 s at tt, ss_hot and ff_cold in a CI run pinned to six cores, and 1,801,
1,850 and 2,030 s in a second run of the same commit with every core of the machine busy, with
the same figures. The loop bench therefore sits at its 30 minutes at every corner, and its CPU
scatters by about 25 % with the machine's load. The whole ``.ci/run`` took 138.6 and 162.7 CPU
minutes in those two runs, with 34 and 39 minutes of wall time on six cores.

The standby path and the logic's flow added the flow bench, which takes 533 s of CPU, and its
fault, which reruns the whole flow (574 s), and the model bench's 40 wakes, which cost about
20 s of Icarus a corner. In a CI run on eight cores of the commit that added them (before the
zero bench's deck was changed, which moves no CPU figure), the loop bench took 1,456, 1,439 and
1,786 s at tt, ss_hot and ff_cold, the osc bench 507, 482 and 536 s, the model bench 506, 490 and
507 s and the sampler bench 178, 176 and 119 s, and the whole ``.ci/run`` 159 CPU minutes in
42 minutes of wall time. The CI run of the commit itself took 151 CPU minutes in 38.6 minutes
(its sampler bench at tt stopped at seed 20). Neither run was pinned to two cores (listed as
``ci_two_core``).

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
