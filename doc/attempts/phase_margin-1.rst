Phase margin through the handover, attempt 1
============================================

Circuits and model
  The blocks of this round, measured at each corner by ``hyarin/characterise.py``, with the
  replica-referenced handover of ``handover_law-2.rst``, and the itrim table of
  ``rtl/itrim_table.svh``.

Run
  ``signoff sim signoff/hyarin.toml model --corner CORNER`` at tt, ss_hot and ff_cold (model).

Figures
  56.4 degrees at tt, 54.1 at ss_hot and 41.5 at ff_cold, the worst at about +21 ps of error. With
  the core's present handover (the first one, scaled to 15 uA) the sign-off run of this commit
  gives 59.9, 54.4 and 48.7 degrees.

Why it missed
  At ff_cold the sampling pump saturates beyond about 15 ps of error, while the handover moves
  only 3 % of the current to the PFD pump at 15 ps and 67 % at 30 ps. At +21 ps both paths
  together give 3.9 uA per second of error against 14.2 in lock, so the loop gain sags through the
  handover. A wider linear range of the sampler or an earlier handover midpoint is the fix.
