Gain balance of the two paths, attempt 2
========================================

Which factor moves the ratio
  The sign-off figures of attempt 1 were split into the factors of k x S x Tp and the PFD pump.
  The sampler's k at 15 uA is 0.55 of tt at ss_hot and 1.59 times tt at ff_cold, a spread of 2.9.
  Tp moves the other way (1.35 and 0.745 of tt) and takes out most of the DC part of k, the ring's
  slope S moves by under 4 %, and the PFD pump's current per unit of ipfd by under 3 %. The N/16
  scaling spreads the ratio by 18/14 within every corner, the same at all three, so it fixes how
  much of the 0.8 to 1.25 window is left for the corners (a spread of 1.215) but does not move
  them apart. k is therefore the factor to change.

Change
  The degeneration ``Ndeg`` became an rvt device (l = 1250 nm, 2 fins, was slvt, 3 um, 1 fin)
  with ``Rdeg`` at 25 kOhm (was 50 kOhm). Its gate still follows the slvt replica ``Nb``, so it
  now sits about one flavour step nearer its threshold, where its conductance rises with
  temperature and offsets the fall of the rest of k when hot. Nothing else was changed.

Runs
  Block checks with ``benches/sampler.py``'s deck at 15 uA (schematic, stand-in ring), then
  ``signoff sim signoff/hyarin.toml model --corner CORNER`` at tt, ss_hot and ff_cold (model,
  run folders ``build/signoff/a2_tt``, ``build/signoff/a2_ss`` and
  ``build/signoff/hyarin.sim.model``), with the itrim table of the previous blocks.

Figures
  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_hot
       - ff_cold
     * - sampler bench, charge per cycle at 15 uA to tt (before, after)
       - 1, 1
       - 0.79, 0.91
       - 1.30, 1.03
     * - gain_ratio_min, gain_ratio_max (model bench)
       - 1.267, 1.618
       - 0.806, 1.027
       - 1.642, 2.100
     * - sampling slope per unit of iss in the blocks file
       - 1.51
       - 0.98
       - 1.96

  The bench's spread of the charge per cycle between corners fell from 1.64 to 1.13. With the
  itrim table regenerated from these blocks the ratios are the same, because they do not depend
  on the loop current.

Why it missed
  The model bench did not follow the block bench. Its sampler slope comes from a line fitted
  within 6 ps of the zero to samples from two runs, one that jumps by 0.618 of a ring period each
  cycle and one that steps slowly through the errors. A run of the block bench's deck at ff_cold
  with the same jumps differs from the slow run by up to 0.46 fC a cycle (0.37 fC before the
  change), against 0.42 fC at 30 ps. The pump still carries about half of the previous cycle's
  charge when the pulse starts, because its load and output mirrors settle with a time constant
  near 0.6 ns at about 1 uA. The samples from the jumping run scatter about the slow curve, so the
  fitted slope is 1.3 to 1.9 times what the slow curve gives. The weaker degeneration made that
  memory slightly worse. Attempt 3 removes most of it.
