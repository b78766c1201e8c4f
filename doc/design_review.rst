Design review
=============

The plan was reviewed twice before the circuits were drawn, by reading and hand calculation
only. The first review (DR) looked for failures in ordinary operation, at limits and mode
changes, and against the budgets. The second (SR) took six concrete cases through the logic, the
pumps and the standby path. Each finding is kept below with its failing case, its severity, the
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
     - ``benches/sampler.py`` charge against phase error over +-60 ps: done at tt. Model sweep of
       phase margin against phase error: to come.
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
     - ``benches/regulator.py`` dropout and ``benches/osc.py`` at ss_hot: run at ss_hot, figures in
       ``doc/blocks/oscillator.rst``.
   * - DR-7
     - R1 = 6 kOhm puts 1.5 to 2.4 ps of jitter on the filter resistor alone.
     - medium
     - R1 = 1.5 kOhm, C1 = 72 pF, regulator noise at most 5 nV/rtHz.
     - Filter values: done. Regulator noise in ``benches/regulator.py``: done. Model jitter
       breakdown: to come.
   * - DR-8
     - The loop run with full characterisation first was 30 to 87 minutes of CI.
     - medium
     - Phase-only preset, fitted settling tail, the loop bench measures only its band and N.
     - CPU time, simulated time and step count of the tt run are recorded in ``doc/loop.rst``:
       done.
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
     - Logic bench case: to come.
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
     - Logic case that sweeps div's edge with jitter across both ref_clk edges: to come with the
       logic.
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
     - Standby bench restore_error_lsb at loop closure: to come.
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
