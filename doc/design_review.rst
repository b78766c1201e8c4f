Design review
=============

The plan was reviewed twice before the circuits were drawn, by reading and hand calculation
only. The first review (DR) looked for failures in ordinary operation, at limits and mode
changes, and against the budgets. The second (SR) took six concrete cases through the logic, the
pumps and the standby path. A third review (TL) took the netlists and runs of the first
transistor loop against the plan. Each finding is kept below with its failing case, its severity, the
fix and the bench or run that covers it. "Done" means that the fix is in the circuits and that
the named bench was run. "To come" means that the part is not built yet, and the item is listed
in ``signoff/pending``.

Where a measurement disagreed with the plan, the measurement was taken and the change is listed
under `Changes to the plan`_.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR-1
     - A sampling pump with 1/20 of the steered current clips its charge at 12.5 ps of error,
       inside the handover, so the loop gain sags and the phase margin falls to 34 to 48 degrees.
     - high
     - The sampling pump takes at least a quarter of iss as tail current and is degenerated so
       that its linear range follows the ring waveform.
     - ``benches/sampler.py`` charge against phase error at three corners: done. The sampler's
       gain still falls at ss_hot and its linear range is short at ff_cold (TL-1). Model sweep of
       phase margin against phase error: 59.9, 54.4 and 48.7 degrees at tt, ss_hot and ff_cold
       (model), so ff_cold still misses (doc/attempts/phase_margin-1.rst).
   * - DR-2
     - With C2 = C1/15 and a slow regulator the window of crossover with 50 degrees at every
       corner is narrower than the gain spread.
     - high
     - C2 = C1/30, regulator bandwidth above 200 MHz, itrim by band, bandwidth taken as the
       closed-loop -3 dB frequency.
     - Filter values: done. ``benches/regulator.py`` bandwidth: done. Model sweep over corners,
       bands and N: to come.
   * - DR-3
     - A c1 error of one 5 mV LSB decays through the slow pole near the filter zero and takes
       300 to 490 ns to reach 10 ps, so relock misses 0.4 us.
     - high
     - C1 keeps its charge behind a low-leakage switch, the DAC LSB is 0.75 mV, the loop run
       starts at the lock voltage with a 100 ps phase error.
     - ``benches/filter.py`` leakage and ``benches/cdac.py`` LSB: done. Loop run from the lock
       voltage: done at tt. Model relock: to come.
   * - DR-4
     - With no c1 port the restore reached C1 through R1, and the comparator saw vctrl.
     - high
     - The filter has a c1 port, the pump's force current and the comparator act on c1.
     - Ports and wiring: done (``circuits/hyarin.sp``). Standby bench from c1 preset at 0 V and
       at vdd: to come.
   * - DR-5
     - A hold capacitor tracking for half a reference cycle modulates the ring's load, a spur of
       -14 to -30 dBc.
     - high
     - The sampler presents a constant load in both halves of the reference cycle.
     - ``benches/osc.py`` prints load_step_pct (limit 0.1 %), and the loop run prints the spur:
       done at tt.
   * - DR-6
     - At ss_hot the pumps' compliance caps vctrl near 0.55 V and the pass device drops 100 mV,
       so the top band reaches only 4.0 GHz.
     - high
     - Regulator gain of 1.25 from vctrl to vreg, dropout stated at ss_hot, ring flavour chosen
       for 4.5 GHz at ss_hot.
     - ``benches/regulator.py`` dropout (97.8 mV at ss_hot at the top band's 3.26 mA) and
       ``benches/osc.py`` at ss_hot with the present regulator and the core's loads: done, figures
       in ``doc/blocks/oscillator.rst``.
   * - DR-7
     - R1 = 6 kOhm puts 1.5 to 2.4 ps of jitter on the filter resistor alone.
     - medium
     - R1 = 1.5 kOhm, C1 = 72 pF, regulator noise at most 5 nV/rtHz.
     - Filter values: done. Regulator noise in ``benches/regulator.py``: met at 3 nV/rtHz at three
       corners after it had missed 5 nV/rtHz at ss_hot (TL-19). Model jitter by source: 2.96, 2.92
       and 2.83 ps at tt, ss_hot and ff_cold, of which R1 gives 2.51 to 2.73 ps (model): done.
   * - DR-8
     - The loop run with full characterisation first was 30 to 87 minutes of CI.
     - medium
     - Phase-only preset, fitted settling tail, the loop bench measures only its band and N.
     - CPU time, simulated time and step count of the tt run are recorded in ``doc/loop.rst``:
       done. The circuit faults rerun the model and sampler benches, the shortest that can catch
       them, and the osc bench and the loop bench's block measurements were cut (``doc/loop.rst``,
       ``doc/model.rst``). ``.ci/run`` on commit ac9e951 took 211 CPU minutes (user time, three
       faults included), about 106 minutes on 2 cores if packed perfectly; it was not run on a
       2-core machine. The ff_cold loop run is still over 30 minutes (listed as loop_cpu).
   * - DR-9
     - DAC references from vdd shift the restored voltage by 4.6 LSB when vdd moves between
       save and wake.
     - high
     - vlo and vhi come from the bias block's resistor string.
     - ``benches/bias.py`` shift of vlo and vhi between 0.665 and 0.70 V: done. Standby bench
       across the supply move: to come.
   * - DR-10
     - A clock-gated register block loses an NDIV write in standby.
     - high
     - The register block and the standby synchroniser stay clocked, NDIV or recalibrate clears
       codes valid.
     - Logic bench cases ndiv_written_in_standby and recalibrate_in_standby: done.
   * - DR-11
     - refbuf without an enable draws 0.3 mW in standby.
     - medium
     - refbuf keeps only the ref_clk squarer on when en is low.
     - ``benches/refbuf.py`` power with en low: done. Standby bench power: to come.
   * - DR-12
     - Adding the loop's static error to a mean-plus-three-sigma sampler offset counts the mean
       twice.
     - medium
     - The sampler offset bench prints three sigma about the mean.
     - ``benches/sampler_offset.py``: done at tt.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - SR-1
     - The lock detector samples the Gray count of div where its edges coincide with ref_clk,
       so a locked loop can read 31 or 33 in a window and set loss_of_lock.
     - high
     - Capture the Gray count on ref_clk's falling edge, about 2 ns from the div edge in lock.
     - Logic bench case div_edge_sweep: done. The logic captures the Gray count on both edges of
       ref_clk and counts a window wrong only when neither capture reads 32, which the sweep
       needs (``doc/logic.rst``).
   * - SR-2
     - With a fixed degeneration resistor the sampling pump's gm falls only 15 % when iss
       halves, so the handover and itrim upset the gain balance.
     - high
     - The sampler's degeneration devices are biased from a replica that carries iss, so gm
       follows iss.
     - ``benches/sampler.py`` gain at 50 % and 25 % of iss against 100 %: done at tt.
   * - SR-3
     - After a long standby C1 has drifted 0.3 V, and restoring 22 pC in 30 ns cannot land
       within one LSB.
     - medium
     - Top up C1 periodically in standby before it drifts one LSB, count it in standby power, and
       start the relock row at the standby pin's release.
     - Standby bench and model relock: to come.
   * - SR-4
     - Reconnecting C1 to a C2 that leaked to 0 V in standby spoils the restored voltage by up to
       15 LSB.
     - high
     - Precharge vctrl to the stored voltage before the isolation switch closes, and make the
       final comparison with C1 connected.
     - The logic makes the final comparison with C1 connected: done. The follower that holds
       vctrl at c1 could not be built on the old ports and comes with the standby path, with the
       standby bench's restore_error_lsb at loop closure: to come.
   * - SR-5
     - A PFD with no reset can start a wake with a false error of a whole reference cycle.
     - high
     - The PFD has a reset port, released with the divider between reference edges, and the
       divider's first edge comes N ring cycles after its release.
     - PFD reset and divider release: done (``benches/pfd.py``, ``benches/divider.py``
       release_ok over eight ring phases). Wakes over a full ring period of phase: to come.
   * - SR-6
     - The standby code spans only +-24 mV, so a valid lock point near the end of the control
       range loses its codes and every wake reruns band search.
     - medium
     - A stored coarse setting shifts vlo and vhi across the control range, keeping the 6-bit
       DAC and its LSB.
     - Still open: the bias block has fixed references. Relock at N = 14 and 18 and after drift:
       to come.

Third review
------------

The first transistor loop was reviewed against the plan by reading its netlists and runs, by the
sign-off run of that commit, and by short operating-point runs. A review of the resulting changes
added TL-15 to TL-19.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - TL-1
     - The sampler's degeneration was biased deep in subthreshold, so at ss_hot its gain fell to
       0.37 of tt and its linear range to 8.5 ps, a loop gain near 0.3 of tt.
     - high
     - The degeneration is biased in strong inversion from a replica of iss, and the input pair
       keeps over 100 mV of drain headroom at ss_hot.
     - ``benches/sampler.py`` at three corners: gain at 30 uA within 25 % of tt at every corner,
       headroom at least 150 mV at ss_hot: done. Gain at 15 uA is now within 3 % of tt at every
       corner, but the linear range at 15 uA is 8.2 ps at ff_cold against 15.0 at tt: listed as
       sampler_corners. At the ss_cold crossing the gain at 15 uA is 2.2 times tt (block bench,
       doc/corners.rst): listed as sampler_gain_ss_cold.
   * - TL-2
     - The pump's force switch leaked 17 nA from c1 at tt and 172 nA at ss_hot with force low, 36
       to 49 ps of static error at ss_hot.
     - high
     - Two higher-threshold switches in series on each force path, the middle node parked on the
       dump buffer while off.
     - ``benches/pump.py`` at three corners: under 0.01 nA into c1 with force off, in either hold
       state: done. The same at the four crossings (at most 0.009 nA, doc/corners.rst): done.
   * - TL-3
     - At ff_cold the whole core had no operating point, because MOS capacitors in refbuf and the
       sampler's dummy hold nodes had only leakage to fix them.
     - high
     - Every node of refbuf and the sampler has a DC path at time zero, and the loop bench holds
       the resets and the divider's dynamic nodes at the operating point.
     - Sampler bench and offset bench at ff_cold: done. Whole-core operating point at ff_cold:
       found with the divider's nodes held (the divider still lacks DC paths, listed as
       divider_dc_path). The whole loop runs and locks at ff_cold (72 ns in the sign-off run) with
       a 2.5 ps largest step on the FF models (listed as loop_ff_step).
   * - TL-4
     - The handover's midpoint was a fixed voltage less a process-dependent pedestal and its width
       followed kT/q, so the midpoint was 25, 61 and 22 ps at tt, ss_hot and ff_cold.
     - high
     - The midpoint is referenced to a replica pulse through the same switches, and the steering
       pair is degenerated so that its width is set by a current and a resistor.
     - That handover met the law at three corners in ``benches/handover.py`` but stopped the core's
       transient at PFD edges. A handover with a local reference meets the law at every itrim
       code and corner and runs in the core (doc/attempts/handover_law-3.rst), but with it the
       loop at ff_cold held the sampler's own zero (15.6 ps) on the earlier sampler, so the core
       keeps the first handover scaled to 15 uA, and the model takes its law at three codes: to
       come (listed as handover_law). On the present sampler the local-reference handover in the
       core gave a larger model error at tt and ss_hot (doc/attempts/model_agreement-4.rst), so it
       is still not in the core. At the crossings the first handover's share at 15 ps is 0.40 at
       ff_hot and 0.275 at tt_rlow (listed).
   * - TL-5
     - The core had no divided output, so band search, the count windows and loss of lock could not
       be built.
     - high
     - The divider gives a buffered div_clk to the logic, and its highest rate is stated.
     - ``benches/divider.py``: div_clk delay and the highest input rate (10.25 GHz at ss_hot, N =
       14) at three corners; logic bench case band_search_within_divider_range (5.5 GHz assumed):
       done.
   * - TL-6
     - The loop bench certified a lock only within 200 ns and printed no other figure when it could
       not.
     - high
     - Any lock up to 500 ns is certified, and every figure is printed when another fails.
     - Loop bench at three corners (lock at 84, 132 and 72 ns certified in the sign-off run, every
       figure printed): done.
   * - TL-7
     - The lock check took each sample to the nearest ring crossing, so a loop at 17 times the
       reference passed.
     - high
     - Lock requires exactly N ring periods in each reference period through the hold window.
     - Known-answer tests of ``cycle_counts`` and ``lock_time`` with a loop at 17 times the
       reference (``tests/test_measure.py``): done.
   * - TL-8
     - The loop ran at reltol 1e-3, and 1e-4 moved the settled phase error by about 2.5 ps.
     - medium
     - A convergence run at halved reltol and step is recorded, and the settled error is trusted to
       0.5 ps.
     - ``make convergence`` at tt: the settled error moved 0.38 ps (``doc/loop.rst``), run with the
       first loop's handover and before the band plates' start and the present circuits; its
       tight run should trim its own preset, and it is to be run again (listed).
   * - TL-9
     - The spur measure resampled at 17 times the carrier, so clock harmonics folded onto the
       sideband (a true -46 dBc read -34 dBc with 3 ps edges).
     - medium
     - The spur is read from the output's crossing times, which no clock harmonic folds onto.
     - Known-answer tests with trapezoidal phase-modulated square waves (3 and 10 ps edges) and an
       off-bin tone (``tests/test_measure.py``): done.
   * - TL-10
     - The offset bench placed its sweep with the tt refbuf delay and applied mismatch to the
       sampler and the ref_s drivers only.
     - medium
     - The sweep is centred on each corner's measured zero, and mismatch is applied to every device
       of the sampler, refbuf, PFD, pump and handover.
     - ``benches/sampler_offset.py`` at three corners, every seed converging: 13.7, 15.1 and
       16.7 ps in the sign-off run, against the 10 ps row (listed, doc/attempts/sampler_offset-4.rst).
       At the crossings: 4.2 ps at ss_cold, 11.9 at ff_hot, 17.2 at tt_rlow and 13.8 at tt_rhigh
       (doc/corners.rst).
   * - TL-11
     - Restoring to one LSB leaves about 250 ns of settling, and with vctrl fallen to vss in
       standby the reconnection costs 15 LSB.
     - high
     - A follower holds vctrl at c1 in standby, the restore path has its own current with coarse
       and fine weights, and the wake corrects only beyond one LSB.
     - The logic corrects only a drift confirmed beyond one LSB (logic bench case
       wake_corrects_drift): done. Follower and restore current: to come with the standby path.
   * - TL-12
     - At Kvco 23 GHz/V and 44 uA the crossover was near 16 MHz at tt and 20 MHz at ff_cold, and
       the trim reached only 0.71 of nominal.
     - high
     - The loop current's nominal is 15 uA, set from the model's bandwidth rows, and the trim runs
       from 0.5 to 1.5 of nominal.
     - ``benches/bias.py``: codes from 0.49 to 1.51 of nominal at three corners. Model bandwidth
       over corners, bands and N: 7.41 to 9.07 MHz (model, CI run of this commit): done.
   * - TL-13
     - The fixed 48 mV DAC span misses lock points near the ends of the control range.
     - medium
     - A 3-bit window places the span across the control range, stored with the code.
     - To come with the standby path (listed as coarse_reference). At the ff_hot crossing the
       4 GHz lock point (0.341 V) lies above vhi (0.332 V), so the fixed span misses N = 16 there.
   * - TL-14
     - The oscillator bench loaded each ring node with 0.5 fF instead of the core's 6.7 fF, so its
       lock point read 3.7 % fast.
     - medium
     - The ring is characterised with its loads as in the core.
     - ``benches/osc.py --core`` against the core's open run: -0.021 % at tt and +0.010 % at
       ss_hot: done.
   * - TL-15
     - At ss_hot one LSB is 0.32 % of frequency and the slow pole takes 345 to 378 ns to reach 10
       ps, so the relock is 0.48 to 0.52 us.
     - high
     - The bias doubles the loop current while boost is high, and the logic holds boost for 200 ns
       after the divider's release.
     - ``benches/bias.py`` boost factor 1.95 to 1.99; model relock with the logic's RTL: 283, 179
       and 263 ns at tt, ss_hot and ff_cold (model): done.
   * - TL-16
     - At ff_cold N = 14 has no band whose lock point is above mid-range, so band search gave
       cal_fail.
     - high
     - Band search accepts an end band whose lock point lies inside the control range.
     - Logic bench case end_band_accepted; model cold start at N = 14 to 18 at three corners: 1923,
       2567 and 1519 ns, no cal_fail (model): done.
   * - TL-17
     - A sampling tail of a quarter of its share gives 1.5 to 2 times the PFD path's gain, against
       1.25.
     - high
     - The tail is a sixth of iss and its gm follows iss.
     - Model gain ratio over corners, bands and N in the sign-off run: 1.18 to 1.51 at tt, 0.99 to
       1.26 at ss_hot and 1.25 to 1.60 at ff_cold (model), with the sampler's mirrors made fast
       and its degeneration balanced over corners: the low row is met and the high row is still
       missed after three attempts (doc/attempts/pump_balance-3.rst).
   * - TL-18
     - One itrim entry a band cannot hold the bandwidth where two corners share a band (11.5
       against 5.6 MHz).
     - high
     - The itrim table is indexed by band and N.
     - ``rtl/itrim_table.svh`` from the three corners' blocks (``make itrim-table``); model
       bandwidth: 7.41 to 9.07 MHz over three corners, bands and N (model): done.
   * - TL-19
     - At ff_cold R1 and a 5.5 nV/rtHz regulator give 5.1 ps of jitter in all.
     - medium
     - Regulator noise at most 3 nV/rtHz on vreg.
     - ``benches/regulator.py``: 1.5, 2.5 and 1.1 nV/rtHz averaged over 100 kHz to 100 MHz at tt,
       ss_hot and ff_cold, and at most 2.12 nV/rtHz at the four crossings: done. Model jitter by source: 2.96, 2.92 and 2.83 ps, of which the
       filter resistor gives 2.51 to 2.73 ps (model): done.

Changes to the plan
-------------------

These changes follow measurements that disagreed with the plan. Each is in the circuits now.

* The divider taps the ring's p3/n3 pair, the same pair as the sampler, instead of p1/n1. With
  p1/n1 the PFD's zero sat 2/3 of a ring period from the sampler's crossing, which a fixed replica
  delay in refbuf cannot follow over the band. The other four ring nodes carry dummy capacitors
  for the sampler's 6.4 fF and the divider's 0.35 fF.
* The PFD has a reset port (``rst``, after the plan's ports). The logic releases it with the
  divider, 160 ps after a reference edge, and the divider's first edge comes N - 1 ring cycles
  after the first crossing that it counts, so the first div and ref_d edges are a matching pair.
* The sampling pulse starts about 500 ps after the reference edge, not just after the sample,
  because the sampling pump's long mirrors (sized for matching) need about 400 ps to settle.
* Kvco from vctrl is 23 GHz/V at tt (17 at ss_hot, 28 at ff_cold), against 10 to 15 GHz/V in the
  plan, and the crossing slope at the sampler is 16 mV/ps against 12. The ring's frequency rises
  about as vreg squared near the lock point. The loop's bandwidth therefore comes out higher than
  planned at the plan's 44 uA, and the pump currents are to be set again from the model's
  bandwidth rows.
* The bands span 0.6 to 9.7 GHz at tt, far wider than the planned 3.0 to 5.5 GHz, because each
  band covers vreg 0.25 to 0.6 V. Adjacent bands overlap by 113 % or more at every corner.
* The comparator's noise is 0.35 to 0.59 mV rms, over a third of an LSB, so the logic takes a
  majority of eight decisions, as the plan allows.
* The comparator is dynamic and takes no bias current, so the bias block's icmp output is left
  unconnected.
* The loop current's nominal is 15 uA, with a 3-bit trim from 0.49 to 1.51 of it and a boost port
  that doubles it. The model's bandwidth rows set it, and the itrim table by band and N
  (``rtl/itrim_table.svh``) holds 7 to 10 MHz with no code to spare: ss_hot at N = 16 to 18 takes
  the top code and ff_cold at N = 14 to 17 the bottom one.
* The core has two more ports, ``boost`` and ``div_clk``, after ``cmp_clk``.
* The core keeps the first loop's handover, with its itotal diode and tail scaled to the 15 uA
  nominal, because the replica-referenced handover stopped the whole core's transient at the first
  divider edge (``doc/attempts/handover_law-2.rst``).
* The logic takes each comparator decision as a majority of nine, and captures the divider's Gray
  count on both edges of ref_clk (``doc/logic.rst``).
* The ring starts at every corner over vctrl from 0.1 V to vdd - 0.1 V, so the logic needs no
  recovery from a stopped ring inside that range.
