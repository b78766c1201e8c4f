Design review
=============

The plan was reviewed twice before the circuits were drawn, by reading and hand calculation
only. The first review (DR) looked for failures in ordinary operation, at limits and mode
changes, and against the budgets. The second (SR) took six concrete cases through the logic, the
pumps and the standby path. A third review (TL) took the netlists and runs of the first
transistor loop against the plan. A fourth review (CR) took the loop once it locked at three
corners, and a follow-up (R3) checked the fixes that it proposed. Each finding is kept below with
its failing case, its severity, the fix and the bench or run that covers it. "Done" means that the
fix is in the circuits and that the named bench was run. "To come" means that the part is not
built yet, and the item is listed in ``signoff/pending`` or, from the fourth review on, under the
later work that takes it. "In this change" marks work under way whose run is not recorded yet.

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
       voltage: done at tt. Model relock over 40 wakes a corner (``benches/model.py``): the wakes
       after 100 us meet 400 ns, the wakes with c1 1.5 LSB off do not (listed as relock,
       ``doc/attempts/relock-1.rst``).
   * - DR-4
     - With no c1 port the restore reached C1 through R1, and the comparator saw vctrl.
     - high
     - The filter has a c1 port, the pump's force current and the comparator act on c1.
     - Ports and wiring: done (``circuits/hyarin.sp``). Standby bench from c1 preset at 0 V and
       at vdd: to come (the standby bench does not yet run to its end, listed under restore).
   * - DR-5
     - A hold capacitor tracking for half a reference cycle modulates the ring's load, a spur of
       -14 to -30 dBc.
     - high
     - The sampler presents a constant load in both halves of the reference cycle.
     - ``benches/osc.py --starts`` prints load_step_pct (limit 0.1 %; 0.0015 % at tt, outside
       CI), and the loop run prints the spur: done at tt.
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
     - ``benches/bias.py`` shift of vlo and vhi between 0.665 and 0.70 V: done, and with the
       window 0.16 to 0.44 mV from 0.665 to 0.735 V at three corners. Standby bench across the
       supply move: built with both moves, but no corner runs to its end yet (listed under
       restore).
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
     - ``benches/refbuf.py`` power with en low: done. Standby bench power: no figure yet, because
       the standby bench does not run to its end (listed as standby_power).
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
     - Not built: C1 is not topped up in standby (listed as standby_top_up). The model's wakes
       with c1 1.5 LSB off its code show what a long standby costs (listed as relock).
   * - SR-4
     - Reconnecting C1 to a C2 that leaked to 0 V in standby spoils the restored voltage by up to
       15 LSB.
     - high
     - Precharge vctrl to the stored voltage before the isolation switch closes, and make the
       final comparison with C1 connected.
     - The logic makes the final comparison with C1 connected: done. The follower
       (``circuits/follower.sp``) holds vctrl at c1 while isolate is high, and the model holds
       vctrl at c1 plus its measured offset: done (``benches/follower.py`` at three corners). The
       standby bench's restore_error_lsb at loop closure: no figure yet (listed under restore).
   * - SR-5
     - A PFD with no reset can start a wake with a false error of a whole reference cycle.
     - high
     - The PFD has a reset port, released with the divider between reference edges, and the
       divider's first edge comes N ring cycles after its release.
     - PFD reset and divider release: done (``benches/pfd.py``, ``benches/divider.py``
       release_ok over eight ring phases). Wakes over a full ring period of phase: model bench,
       16 phases at N = 16 and 8 each at N = 14 and 18, every corner: done.
   * - SR-6
     - The standby code spans only +-24 mV, so a valid lock point near the end of the control
       range loses its codes and every wake reruns band search.
     - medium
     - A stored coarse setting shifts vlo and vhi across the control range, keeping the 6-bit
       DAC and its LSB.
     - The bias gives eight windows selected by w0 to w2, with window 4 the band search's preset
       (``benches/bias.py``: 0.209 to 0.459 V covered at tt, 0.203 to 0.445 V at ss_hot, 0.212 to
       0.466 V at ff_cold, span equal within 0.015 %): done. Model relock at N = 14 and 18 with no
       band search after any wake: done. After drift: listed as relock.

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
       done. div_clk is constrained at 2,545 ps (5.5 GHz over N = 14) in ``flow/constraint.sdc``,
       and the flow bench times it: done.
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
       wake_corrects_drift): done, with the second check needing nine equal decisions too
       (``doc/attempts/relock-1.rst``). Follower and restore current from irest with fine and
       coarse weights: done (``benches/follower.py``, ``benches/pump.py`` at three corners).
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
     - Done with SR-6 (``benches/bias.py``, and model relock at N = 14 and 18 without band
       search). The ff_hot crossing is not run again with the window.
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

Fourth review
-------------

After the loop had locked at all three corners, a further review read its netlists, model and
logic. The reading was backed by short runs of single blocks at one corner (operating points,
handover and PFD transients, and threshold shifts of single devices in the sampler), by
linearising the committed block figures in Python, and by extra sequences in a copy of the logic
bench. No row was eased. CR-14 and R3-3 were worked on first, and each other row names the
later work that takes it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - CR-1
     - While off, the XOR's PMOS switch nodes (xsrc, xa, xb) rise to vdd, and every reset dumps
       about 0.4 fC of that charge onto vint. At zero error vint therefore sits about 100 mV over
       vb, beyond the 90 mV or so of vref - vb at code 0, and the PFD pump there holds 0.64 of the
       current at tt, 0.69 at ss_hot and 0.53 at ff_cold (0.11 with 15 uA at tt). The loop
       settles between the PFD's zero and the sampler's, in the ratio of their gains. The handover
       bench starts vint low and stops after two time constants, so it reads 0.026, and the offset
       bench keeps the PFD in reset and reads 0.003.
     - high
     - The pedestal is removed. Either the XOR's current is steered without a break between vint
       and an idle node that follows vint, with matched complementary devices, or vref is taken
       from a replica integrator with the same pedestal. A local reference, not itotal, supplies the
       charge and midpoint currents, so the code does not move the law. At ff_cold the law's 20 %
       point must lie within the sampler's linear range.
     - Handover bench run for four time constants or more at each itrim code and at three
       corners, with its own row limiting the PFD pump's share at zero error to 0.05, and the
       offset bench starting vint where the loop holds it. To come (the frequency path at every
       corner). Listed as handover_law, which gives 0.66 to 0.86 in the PFD pump at zero error
       at code 0, and under TL-4.
   * - CR-2
     - Mismatch in the sampler's load and output mirrors sets its offset. Each mirror runs at
       iss/6 with roughly 14 uS for every uA, whereas the degenerated pump's pulsed Gm is near
       4 uS, so the input sees the mirrors' mismatch magnified about 15 times. On hold nodes that
       move 16 mV/ps, one mV of mirror threshold shifts the zero by 0.6 to 1.0 ps. At three sigma
       the six mirror devices give 11.6 ps, the tails 3 ps and the pair 1.7 ps.
     - high
     - The sampler is chopped at half the reference rate, with gp and gn and the two outputs'
       roles exchanged on alternate cycles. Mirrors, tails and pair then cancel, to about 4.5 ps
       in all. Mirrors of four times the area with Gm doubled and Tp halved (about 5.8 ps) were
       the alternative, and R3-1 drops them. A higher current at a fixed Gm would raise the
       offset. Power allows either (2.6 mW against 12 mW).
     - Offset bench with its mismatch split into device groups at tt, then the sampler bench at
       three corners and the loop run's spur with the chopper. To come (the sampler chopped,
       steered and biased for every corner). Listed as sampler_offset (13.7, 15.1 and 16.7 ps
       in the sign-off run) and under TL-10.
   * - CR-3
     - The model measures the sampler's slope once (a single band at N = 16 and 4 GHz, iss
       13.5 uA) and scales it by 16/N with the PFD pump. The gain ratio then spans exactly 18/14
       at each corner (1.18 to 1.51 at tt), and at N = 14 and 18 the loop gain can be 12.5 %
       wrong. In the circuit the sampling slope tracks the ring's frequency and swing, which
       leaves the ratio almost constant over N (1.33 at tt, 1.11 at ss_hot, 1.41 at ff_cold).
       Nor is the gain proportional to iss at the currents used in lock (3.5 uA at ff_cold).
       Halving 15 uA leaves 0.55 to 0.61 of the gain.
     - high
     - The sampler is measured at the band and vreg of every N's lock point and at the iss used
       in lock. The PFD pump's gain for each unit of ipfd is raised about 1.23 times in its
       mirror, which centres the ratio near 1.05.
     - Model gain ratio at each corner, band and N, built on the new measurements. To come (the
       frequency path at every corner). Listed as pump_balance_high and sampler_gain_vs_iss, and
       under TL-17.
   * - CR-4
     - Between pulses the sampler's outputs rest at the rails (so at 0.7 V, si at 0 V), and
       their path to vctrl is a pair of 1-fin switches driven barely above threshold. A static
       input then pushes +0.092, -0.084 and -0.299 fC a cycle into vctrl with vctrl at 0.2, 0.35
       and 0.5 V. With a gain of 0.0163 fC/ps the zero wanders 24 ps across the control range,
       and 3 ps of the offset comes from the pulse switches.
     - high
     - The output mirrors keep running, and wider switches steer their currents either to vctrl
       or to a dump node that follows vctrl, as in the PFD pump.
     - Sampler compliance rows (the zero and the gain with vctrl from 0.2 to 0.5 V) at tt,
       ss_hot, ff_cold and ff_hot, with the switches as a group of their own in the offset
       split. To come (the sampler chopped, steered and biased for every corner). Listed as
       sampler_compliance.
   * - CR-5
     - With R1 times C1 at 108 ns (tt), the closed loop has a slow pole near 1.8 to 1.95 MHz, a
       time constant of about 85 ns. The loop bench applies its step some 100 ns after the error
       first settles inside 10 ps, still within that tail, and takes its figures 150 to 300 ns
       later. Even a linear loop is 5.2 ps off 100 ns after a 50 ps step. At least part of the
       8 ps band held on each side of the step, which has been put down to handover memory, is
       therefore the tail, and the tail also feeds the static error and the model agreement.
     - high
     - The step is applied only once the tail is gone (after 350 ns of lock or more), or the model
       is started from the state that the transistor loop has at the step. The static error is
       read once settled, and each corner's loop run stays under 30 minutes.
     - The model now starts from the transistor loop's state at the step (``model.step_from_state``),
       and the loop bench holds lock up to 180 ns before the step and reads each side of it with
       the slow tail extrapolated from its drift and the model's slowest pole (``doc/loop.rst``).
       CI run of the commit that added these: settled -1.7 and +2.5 ps at tt, -4.1 and -2.6 ps
       at ss_hot, +6.0 and -0.3 ps at ff_cold; model error 14.2, 37.0 and 18.7 %. A run holding
       500 ns at ss_hot settled near -4 ps on both sides, so there the band was the tail; at tt a
       smaller band stays (``doc/attempts/model_agreement-5.rst``). Listed as model_agreement and
       loop_static_error_step.
   * - CR-6
     - The two loops in the model see different sampler gains. For the linear loop a straight
       line is fitted within 6 ps of the zero, and the edge-by-edge loop interpolates among
       points 0.3 to 1.6 ps apart, scattered by 0.1 to 0.2 fC. For a small step the edge-by-edge
       gain is 0.86 (tt), 0.84 (ss_hot) and 1.15 (ff_cold) of the linear gain without the boost,
       and two to four times it with the boost. Fitting the response gives 6.70 MHz at ss_hot,
       while 8.12 MHz is printed.
     - high
     - A single smooth charge curve, a local fit spanning some 12 ps each way, feeds both loops
       and is linearised at the settled error.
     - Known-answer test requiring the two loops' bandwidths to agree to 5 %. To come (the
       model's loop gain, phase margin and noise). Listed as model_sampler_scatter.
   * - CR-7
     - The phase margin row samples 17 errors on a 10 ps pitch from -80 to +80 ps. Evaluated
       every 1 ps, the model's own function finds 50.1 degrees at ss_hot, where 53.5 is printed.
       The row also leaves out the share path, through which an error shifts the share via the
       14 to 40 ns integrator, and which matches the direct gain in mid-handover with the boost.
       The loop delay is taken as half a reference period, while the loop samples with a pulse
       some 0.6 ns after the reference edge. Beyond 60 ps the law is held constant, and it was
       measured only with div late and below the boosted current. The best estimate at ss_hot is
       49.6 degrees (band 15, N = 18, boosted, at +58 ps).
     - high
     - The margin is computed every 1 ps over positive and negative errors, with the gain of the
       share path, a sampled loop at the measured pulse delay, and a law measured out to 100 ps
       each way at the boosted current.
     - Model bench phase margin at three corners, with a known-answer test of the share path's
       term. To come (the model's loop gain, phase margin and noise). The margins under DR-1
       come from the 10 ps pitch.
   * - CR-8
     - In the jitter estimate the ring's noise is at the thermal limit (a FoM of -164.7 dB taken
       from vreg's power, the limit being about -165 dB), its impulse sensitivity uses kicks of
       2 fC, the band switches add no noise, and the sampler and pump noise are taken at 40 and
       4 uA. In lock these currents are 3.5 to 10.7 uA and 2.6 to 8.1 uA.
     - medium
     - Kicks near 0.2 fC, the band switches' noise in the ring, and sampler and pump noise at the
       currents that the itrim table sets in lock. The bench prints the ring's FoM with the
       estimate.
     - Model bench jitter by source at three corners. To come (the model's loop gain, phase
       margin and noise). Listed as noise_fixed_currents. The jitter figures under DR-7 and
       TL-19 were made with the present sources.
   * - CR-9
     - The filter that the model fits gives the C1 isolation switch 10 % of R1 at tt, 13 % at
       ss_hot and 7 % at ff_cold, against the netlist's stated 5 %. The zero and the bandwidth
       therefore shift with vctrl.
     - medium
     - Either the switch stays below 5 % of R1 across the control range at each corner, or R1 is
       trimmed so that the two in series come to the design value.
     - Filter bench resistance with vctrl from 0.2 to 0.5 V at three corners. To come (the
       frequency path at every corner). Listed as filter_switch_low_vctrl.
   * - CR-10
     - When a wake finds valid codes, the phase is inside 10 ps by 279 ns, yet the lock pin
       rises only 512 to 548 ns after the standby pin's fall. The logic skips the first count
       window after the release and then wants two exact windows, 138 reference cycles or more.
       Anything that waits on lock is therefore held beyond the 0.4 us row.
     - high
     - Following a wake, lock is decided by the phase within the relock row, for instance from
       one exact window after the doubled current stops. The relock row is printed both for the
       phase and for the pin.
     - Model relock with the RTL at three corners: after a wake the lock pin rises 40 reference
       cycles after the divider's release, with an exact count since the release and pe_large low
       for its last 32 cycles (``doc/logic.rst``). The model bench prints relock_pin_ns and
       relock_pin_error_ps (own rows relock_pin and relock_pin_error, at most 400 ns and 10 ps).
       In the CI run of the commit that added it the pin rose at 327, 327 and 391 ns with 7.8,
       1.7 and 2.4 ps of error (tt, ss_hot, ff_cold). Over 16 release phases a corner, on the
       blocks of ``tests/cases``, 10 of 48 wakes put the pin past 400 ns (at most 427 ns), listed
       as relock_pin_phase.
   * - CR-11
     - If the reference stops, lock stays asserted. Every flip-flop runs on ref_clk, and lock is
       decoded from the state register.
     - medium
     - A check of reference activity, clocked by div_clk or by the bias, forces loss of lock once
       ref_clk stops.
     - Logic bench case ``reference_stopped``: a check clocked by div_clk (``rtl/hyarin_ref_check.sv``)
       clears lock and sets loss_of_lock asynchronously after 16 div_clk cycles without a
       reference edge; the case passes. A stopped div_clk is still caught by the count windows.
   * - CR-12
     - lock is decoded combinationally from several state bits, so a transition that changes more
       than one of them (band search or wake into acquire) can glitch it.
     - medium
     - Every status output is registered.
     - lock, loss_of_lock, cal_done and cal_fail are each driven by a flop (``rtl/hyarin_ctrl.sv``),
       and the reset test passes. The flow is built (``benches/flow.py``), but no check on the
       routed netlist that a flop drives each status pin has been run.
   * - CR-13
     - No refused flag is set for writes to read-only registers, unused addresses or reserved
       bits, which are simply dropped. After reset CTRL reads 0x11, ITRIM 0x41 and STATUS 0x40,
       which are not the values in the register table. A stored code of 0 or 63 wraps on a wake's
       first comparison, since the code is stepped by one without saturation.
     - low
     - Every refused write is flagged, the register table gives the values read after reset, and
       the code saturates at its ends.
     - Logic bench cases ``register_writes`` (a write to every address, with the refused flag as the
       register table gives it) and ``wake_at_end_codes`` (a wake at code 0 and 63 saturates its
       first comparison); both pass. The register table in ``doc/logic.rst`` gives the values read
       after reset, and the state code is read from its own register.
   * - CR-14
     - On eight cores CI used 209 CPU minutes in 49.6 minutes of wall time. Packed perfectly
       onto two cores that is about 106 minutes, close to the 120-minute limit with the standby
       and flow benches still to add. At ff_cold the loop bench alone takes 2,422 s, above the
       30 minutes a corner at which the two-run form is meant to take over.
     - high
     - The loop bench runs within 30 minutes a corner, in the two-run form on the FF models. The
       osc bench is cut to its three rows, and the sampler's zero has a short bench of its own
       (``zero``), so that its fault reruns only that bench. The whole ``.ci/run`` is timed
       pinned to two cores and recorded in ``doc/loop.rst``.
     - ``.ci/run`` on a clean clone pinned to two cores, with the CPU of each bench (``doc/loop.rst``,
       "CPU of the sign-off run"). Commit 28f32b4: 173.5 CPU minutes, 104.6 minutes of wall time.
       Commit c09da13 (block measurements two at a time): 183.6 CPU minutes, 99.3 minutes. Commit
       cf94e99 (the filter's C2 fault judged on the filter bench): 141.0 CPU minutes, 71.8 minutes,
       within both bounds. The loop bench at ff_cold took 1,798 s there, so loop_cpu stays listed.
   * - CR-15
     - At ff_cold pe_large is asserted in lock. In the sign-off run's transistor loop it stays
       high from 20 to 160 ns and for 87 % of the final 60 ns, the window of the static error,
       where tt and ss_hot show 0 % after 160 ns. With ff_cold's code (itrim 1, 11.55 uA) the
       flag sets at about 9.2 ps, and the loop keeps the PFD some 7 to 10 ps from the sampler's
       zero, since the PFD's zero is trimmed at tt alone. Lock waits for 64 cycles free of
       pe_large, so at ff_cold a cold start would finish in cal_fail and a loop already locked
       would raise loss_of_lock. The model does not show it, because it uses code 4's midpoint
       for pe_large whatever the code.
     - high
     - The PFD's zero is aligned with the sampler's at each corner, band and N. pe_large's
       threshold comes from a local reference rather than itotal, and the model reads pe_large
       off the law measured at the loop's code.
     - Loop bench rows pe_large_hold and pe_large_tail (limit 0): 21.3, 0 and 11.1 % over the hold
       and 0, 0 and 100 % over the last ten cycles at tt, ss_hot and ff_cold in the CI run, listed
       with their figures. The model takes pe_large from the measured threshold at the loop's code
       (``doc/model.rst``), and its cold start at ff_cold still locks (1,559 ns at the worst N).
       The PFD's zero at every corner comes with the frequency path (pfd_alignment_band).
   * - CR-16
     - The sampling pump's gain at 15 uA comes out 2.2 to 3.7 times tt's at the ss_cold crossing
       in transient runs, and its DC transconductance is 2.94 uS against 1.98 uS. With the other
       blocks taken from the locked corners, an estimate (the model does not run at crossings)
       puts the loop at 16 to 30 MHz of bandwidth with 16 to 38 degrees of margin and a gain
       ratio from 2.6 to 4.7. The degeneration's drift with temperature offsets the process
       spread only on the diagonal from ss_hot to ff_cold.
     - high
     - The sampler's gain is biased from a constant-gm or replica reference that holds against
       process and temperature independently, and the model is made to run at the crossings.
     - Sampler bench gain inside 25 % of tt at ss_cold and ff_hot, with the model's rows at the
       crossings run outside CI. To come (the sampler chopped, steered and biased for every
       corner). Listed as sampler_gain_ss_cold and model_crossings, and under TL-1.
   * - CR-17
     - When the divider is released 4.525 to 4.545 ps before a ring crossing at tt, or 11.00 to
       11.075 ps before one at ss_hot, its first div edge arrives 3 to 7 ring cycles too soon,
       after 8, 11 or 12 cycles where 15 are due (9 for 13 with N = 14 at ss_hot). Wakes release
       at an arbitrary ring phase, so roughly 1 to 4 in 10,000 fall in this window, and those need
       376 to 600 ns to settle plus the wake's front end, beyond the relock row.
     - medium
     - rst is retimed on the divider's ring clock, so that counting begins from a synchronised
       release.
     - Divider bench moving rst in 0.01 ps steps around its set-up point at three corners, with
       N - 1 or N cycles at every step. To come (the frequency path at every corner). The
       divider bench's release_ok takes eight ring phases only (SR-5).
   * - CR-18
     - Each handover law in the model comes from 60 ns segments, although its time constant is
       40.6 to 72.6 ns, and is then made monotonic. At tt code 0 gives 0.875 at both 0 and 15
       ps, where 320 ns runs give 0.641 and 0.730. For the loop's code 2 the model uses 0.457 at
       0 ps, and 0.259 is measured. Every code borrows the time constant of code 4.
     - medium
     - Every law point settles over five time constants or more, or starts close to its final
       value, and the time constant and pe_large's threshold are taken code by code.
     - Each law point starts from its settled level, found from two one-period runs either side of it,
       with the time constant and pe_large's thresholds per code, and the model takes them at the
       loop's current (``doc/model.rst``, "Handover law"). Against 400 ns runs at codes 0, 4 and 7
       every point lies within 0.002 of share at tt and ss_hot; the ff_cold check was not run to
       its end, listed as handover_check_ff_cold.
   * - CR-19
     - Only the error after the step counts as static. Ahead of the step the loop sat at
       -13.2 ps at ss_hot and -15.3 ps at ff_cold, outside the 10 ps row, with lock certified at
       132 and 72 ns.
     - medium
     - The static error is the larger of the settled errors before and after the step, both read
       once the slow tail of CR-5 has gone.
     - Loop bench at three corners: static_phase_error_ps is the larger of the settled values on the
       two sides of the step (CR-5). CI run: 2.48, 4.12 and 5.98 ps at tt, ss_hot and ff_cold.
       lock_held_error stays listed.
   * - CR-20
     - Nhold, the hold switch, is in series with the sources of the sampler's tails but not with
       their diode's source. At tt the tails therefore carry 0.89 of iss/6 at 7.5 uA and 0.68 of
       it at 45 uA.
     - low
     - A matching device, always on, is placed in the diode's source, or the tails are switched
       off at their gates instead.
     - Sampler bench tail ratio held within 5 % between 7.5 and 45 uA. To come (the sampler
       chopped, steered and biased for every corner). The gain against iss is listed beside it
       as sampler_gain_vs_iss.
   * - CR-21
     - ref_clk clocks the logic and is also a node of the sampling clock chain, which runs from
       ref_clk through the NAND to ref_s and ref_d. The load and noise of the logic's clock tree
       therefore reach the sampling instant, and every bench puts only 2 fF on ref_clk.
     - low
     - ref_clk is driven from the squarer through a separate buffer.
     - Refbuf bench with the routed logic's clock input as its load. To come: the routed logic
       exists (``benches/flow.py``), but its clock input's load has not been taken into the refbuf
       bench (listed as refbuf_logic_load).

Follow-up review
----------------

The fixes that the fourth review proposed were checked again by reading and hand calculation
(R3), and the plan changed once more. None of them is in the circuits yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R3-1
     - Mirrors with four times the area at the same W/L carry four times the gate capacitance for
       the same weak-inversion gm. The part of one cycle's charge left over into the next grows
       from about 0.1 to between 0.55 and 0.63, which adds 10 to 16 degrees of lag at 6 to
       8 MHz and leaves about 37 to 44 degrees of margin at ss_hot. Doubling Gm also halves the
       linear range, to 7.5 ps at tt, 10.4 at ss_hot and 4.1 at ff_cold, within the handover's
       20 % point. Larger mirrors had already put the nominal zero at +40 ps
       (``doc/attempts/sampler_offset-3.rst``).
     - high
     - The larger mirrors are dropped and the sampler is chopped instead (CR-2). Should mirror
       area be added later, the pulse's start is set from the measured carry-over, which the
       model treats as a pole.
     - Sampler bench rows giving the carried-over share and the linear range at the iss used in
       lock, at three corners. To come (the sampler chopped, steered and biased for every
       corner).
   * - R3-2
     - Under chopping, Noff (the deliberate offset that counters the switches' tracking lag) is
       inside the chopper and is averaged away, which brings the zero back near -6 ps. The dump
       buffer of the PFD pump (4.3 ps at ss_hot) stays outside the chopper, the random part is
       still about 6 ps root-sum-square at ss_hot, and the total comes to about 12 to 19 ps.
     - high
     - The tracking lag is compensated outside the chopper, or by moving the sampling edge, and
       the dump buffer's offset is cancelled too. The budget takes one line for each block, with no
       more than 4 ps systematic and 6 ps random (root-sum-square).
     - Offset bench with the chopper on and both chopper phases at every point, split by block,
       at three corners, and the loop run at ss_hot for N = 14 and N = 18. To come (the sampler
       chopped, steered and biased for every corner). Listed as sampler_offset and
       static_phase_error_with_offset.
   * - R3-3
     - The planned cuts leave CI above 150 CPU minutes. The loop bench now takes 89 CPU minutes,
       the osc bench 49, the model bench 28, the sampler bench 26 and the faults 54, and sampler
       curves for each N together with a chopped offset bench would add some 58 more.
     - high
     - The same work as CR-14, with the CPU of each bench recorded beside the two-core timing.
     - ``.ci/run`` on a clean clone pinned to two cores, with the CPU of each bench: see CR-14.
       141.0 CPU minutes and 71.8 minutes at commit cf94e99; loop_cpu stays listed.
   * - R3-4
     - Setting the PFD's gain factor to 1.23 from figures at 13.5 uA gives, at the currents used
       in lock, 1.19 to 1.27 at ff_cold and 0.90 to 0.94 at ss_hot, so ff_cold misses the 1.25
       row at code 0.
     - medium
     - A PFD gain code is stored next to itrim in the table by band and N, or the factor is
       chosen from the currents in lock with the chopper on.
     - Model gain ratio at each band and N at the new table's currents, at three corners. To come
       (the frequency path at every corner). Listed as pump_balance_high.
   * - R3-5
     - pe_large falls at the law's midpoint, now 25 ps at tt, 47 at ss_hot and 8 at ff_cold. A
       lock pin made from the counts and pe_large would therefore rise after a wake with 10 to
       30 ps of error left, and requiring 64 cycles free of pe_large alone delays it to 409 ns
       or more.
     - medium
     - Following a wake, lock is asserted a fixed time after the divider's release, taken from the
       model's worst relock over the corners, provided that every count since the release was
       exact and pe_large was low through the last 32 cycles.
     - As CR-10: the pin's time is fixed at 40 cycles after the release, set from the model's
       slowest relock (112 ns after the release at tt), and printed with the phase error at its rise.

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
