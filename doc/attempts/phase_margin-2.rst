Phase margin through the handover, attempt 2
============================================

Change
  The sampler of ``pump_balance-2.rst``: an rvt degeneration (``Ndeg``, l = 1250 nm, 2 fins) at
  25 kOhm of ``Rdeg``, which lowers k at ff_cold and so widens the sampler's linear range there.
  The handover was not changed. Attempt 1 found that at ff_cold the sampling pump saturates beyond
  about 15 ps while the handover has moved little current, so a wider range was expected to lift
  the worst margin.

Runs
  ``benches/sampler.py``'s deck at 15 uA (schematic), then ``signoff sim signoff/hyarin.toml model
  --corner CORNER`` at tt, ss_hot and ff_cold (model), as in ``pump_balance-2.rst``.

Figures
  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_hot
       - ff_cold
     * - linear range at 15 uA, sampler bench (ps)
       - 33
       - 21
       - 20
     * - phase_margin_deg (model bench)
       - 56.25
       - 49.16
       - -180
     * - phase_margin_deg, itrim table regenerated from the same blocks
       - 56.16
       - 52.09
       - -180

Why it missed
  At ff_cold the measured charge curve has a falling stretch near -25 ps, where samples of the
  run that jumps through the errors lie above those of the slow run. The model's detector gain
  there is negative, and a loop with a negative gain at one point of the sweep is given -180
  degrees. The curve is not monotonic because the pump keeps about half of the previous cycle's
  charge when its pulse starts (see ``pump_balance-2.rst``). At ss_hot the table of the previous
  blocks gave too much current for the lower sampling gain, and the regenerated table gives 52.1
  degrees. The pump's memory must be removed before the handover can be judged.
