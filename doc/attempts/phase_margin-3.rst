Phase margin through the handover, attempt 3
============================================

Change
  The sampler of ``pump_balance-3.rst``: tails of iss/6 a side (a third of iss, was a sixth) with
  mirrors that settle within the hold, and a degeneration of an rvt and an lvt device in
  parallel. The saturated charge at 30 uA and tt rose from +0.82 and -1.13 fC at +-60 ps to
  +1.11 and -1.67 fC, so the sampling pump now covers the PFD path's charge further into the
  handover. The handover circuit was not changed, because with the wider range the worst margin
  at ff_cold moved above 50 degrees without moving the law's midpoint, and an earlier midpoint
  would raise the PFD pump's share in lock.

Runs
  As in ``pump_balance-3.rst``: ``make model-blocks``, ``make itrim-table``, then ``signoff sim
  signoff/hyarin.toml model --corner CORNER`` at tt, ss_hot and ff_cold (model).

Figures
  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_hot
       - ff_cold
     * - phase_margin_deg (model bench)
       - 59.11
       - 54.56
       - 53.42
     * - error of the worst margin (ps)
       - +7
       - +11, boosted
       - -18
     * - bandwidth_min_mhz, bandwidth_max_mhz
       - 7.42, 8.10
       - 7.93, 8.99
       - 7.87, 9.26

  Attempt 1 gave 59.9, 54.4 and 48.7 degrees with the present handover.

Why it met
  The row is met at the three corners. At ff_cold the worst point moved from +21 ps, where the
  sampling pump saturated, to -18 ps, and the margin there rose by 4.7 degrees. Before
  ``Noff`` was raised the same circuit gave 53.4 degrees at tt and 51.8 at ff_cold. The handover's
  midpoint (24.9, 29.6 and 22.6 ps at tt, ss_hot and ff_cold) was left where it was. The margin
  at ff_cold is 3.4 degrees above the limit, and a k about 20 % lower, which the gain balance
  needs, will move it again, so the handover should be judged once more after that change.
