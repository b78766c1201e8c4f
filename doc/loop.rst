Closed loop
===========

The loop bench (``benches/loop.py``) runs the whole analog core of ``circuits/hyarin.sp`` as
transistors in one ngspice thread, with the logic's outputs tied to their codes through 1 kOhm.
It is the ``loop`` bench of ``signoff/hyarin.toml``, and ``make lock`` runs it at tt and draws
``doc/lock_tt.png``.

Run
---

The bench works in four steps.

1. It measures the ring with its regulator and bias at the corner and picks the band and control
   voltage that give 4 GHz nearest the middle of the control range (``hyarin/oscillator.py``).
2. Open runs of the whole core, with both pumps held, move the preset of c1 and vctrl until the
   loaded ring runs within 0.2 % of 4 GHz, and give the ring's phase against the reference at the
   preset. The same run also gives the offset between the PFD's zero and the sampler's
   (``pfd_offset_ps``).
3. The closed run starts from the preset with the reference moved so that the ring's crossing
   comes 100 ps after the first sampling instant. The divider and the PFD are released 160 ps
   after the first reference edge, as the logic releases them. The loop must hold lock for 100 ns
   before the reference is made 50 ps late at 300 ns, and the run goes on for 180 ns after the
   step.
4. The figures are read from the waveforms with ``hyarin/measure.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``lock_ns``
     - time from the first sampling instant to the first one after which the phase error stays
       within 10 ps of its settled value for 100 ns (the relock row's 10 ps window)
   * - ``static_phase_error_ps``
     - magnitude of the mean time from the fall of ref_s (the sampling switch turning off) to the
       rising differential crossing of p3 and n3, over the last ten reference cycles
   * - ``ref_spur_dbc``
     - the larger reference sideband of clk_p - clk_n around 4 GHz, over the last ten cycles
   * - ``power_mw``
     - mean power from vdd over the last ten cycles, output buffer and regulator included
   * - ``step_settle_ns``
     - time after the 50 ps step at which the fitted exponential tail falls under 1 ps

The bench certifies a lock only if it comes within 200 ns, because the step follows at 300 ns. A
later lock fails the bench instead of passing it.

Behavioural blocks
------------------

Every block has a behavioural stand-in with the same ports in ``benches/behavioural/``, fitted to
the block benches at tt (Kvco, crossing slope, divider delay). ``python3 benches/loop.py
--behavioural all`` runs the behavioural loop, and ``--behavioural ring,divider`` replaces only
those blocks. The loop was closed on behavioural blocks first, and the transistor blocks were then
swapped in one group at a time. The last runs of that sequence, all at tt with the bench as it is
now apart from the step time (250 ns), gave:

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

The group with behavioural refbuf, sampler, divider and output buffer locked only after 179 ns,
because the behavioural sampler's gain was set for the plan's 12 mV/ps crossing slope. Its run
ended before the 100 ns hold and it is listed as a failed run. Every other step locked.

CPU time
--------

The whole transistor run at tt (run ``loop_tt``: ``python3 benches/loop.py --name loop_tt --plot
doc/lock_tt.png``, schematic) simulated 483 ns in 98,061 time points and took 1,047 s of ngspice
CPU time on one thread, 17.4 minutes. The three open runs and the lock-point search add about
three minutes. The core has 337 transistors, and each costs about 8 us of model evaluation per
Newton iteration, at about 3.7 iterations a time point, so the CPU time follows the device count
and the simulated time.

The run stays under the 22 minutes beyond which the corners would use the two-run form, so the
ss_hot and ff_cold loop runs are whole transistor runs too. The run uses trapezoidal integration
with a 5 ps maximum step and reltol = 1e-3. A run of an earlier, partly behavioural core with
reltol = 1e-4 took 1.6 times the points and moved the settled phase error by about 2.5 ps, which
is the accuracy to read into the phase error figures.

The whole ``.ci/run`` took about 23 minutes on 8 cores, of which the sign-off's spec check, with
the three loop runs side by side, took 1,298 s.

Results at tt
-------------

.. list-table:: Run ``loop_tt``, schematic, tt
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - lock_ns
     - 64
     - at most 500
   * - static_phase_error_ps
     - 5.46 (the crossing leads the sampling instant)
     - at most 10
   * - ref_spur_dbc
     - -53.4
     - at most -32
   * - power_mw
     - 2.02
     - at most 12
   * - pfd_offset_ps
     - 2.7
     - within 15 (plan)
   * - step_settle_ns
     - 45
     -
   * - step_time_constant_ns
     - 10.6
     -

The static phase error is mostly the sampler's own systematic zero, -4.8 ps in the offset bench at
tt (``benches/sampler_offset.py``, nominal run), so the loop adds under 1 ps of its own. With the
sampler's 7.3 ps of random offset at three sigma the sum is 12.7 ps, over the 10 ps goal, and
the sampler's systematic zero is the item to remove.

At ss_hot the same bench found the lock point in band 13, and the loop settled 224 ns after its
first edge, so the step at 300 ns came before the 100 ns hold and the run was failed. At ff_cold
the operating point of the whole core did not converge, and the first open run stopped.

.. image:: lock_tt.png

