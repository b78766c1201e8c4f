Model against the transistor loop, attempt 3
============================================

Model
  The handover's law at the loop's own itrim code, measured, instead of interpolated between
  the laws at codes 0, 4 and 7. The sign-off run chose code 2 at tt (band 9) and code 1 at
  ff_cold (band 0), where the interpolation is widest. The change was tried against the
  trajectories of the sign-off run and not taken into ``hyarin/characterise.py``, because it
  moved nothing.

Runs
  The sign-off run of commit 4d421f7 (``.ci/run`` on a clean clone, bench ``loop``, schematic
  and model). ``characterise.handover`` was then run at codes 2 (tt) and 1 (ff_cold) on that
  run's netlists, and the model's trajectory was computed again with the extra law against the
  transistor trajectory of the same run.

Figures
  .. list-table::
     :header-rows: 1

     * - Corner, band, itrim
       - laws at codes 0, 4 and 7
       - with the law at the loop's code
     * - tt, 9, 2
       - 22.7 %
       - 22.9 %
     * - ss_hot, 15, 4
       - 40.8 %
       - 40.8 % (code 4 is measured)
     * - ff_cold, 0, 1
       - 42.1 %
       - 43.0 %

  The measured law at zero error is 0.137 at tt, code 2, and 0.284 at ff_cold, code 1, so the
  PFD pump keeps a seventh to a quarter of the current in lock there. The transistor loop holds
  -8.9 ps before the step and +6.1 ps after it at tt, and -15.3 and +2.3 ps at ff_cold, with a
  74 ns tail at ff_cold.

Why it misses
  The law is not what the model lacks. With a share of the current in the PFD pump at zero error,
  the transistor loop settles anywhere in a band of about 15 ps, set by the PFD pump's charge in
  the reset overlap and its up and dn mismatch, which the model's ideal PFD pump does not have,
  so the model settles on one zero and misses the tail. The model must take the pump's measured
  lock charge per unit of ipfd, and a handover that leaves no current in the PFD pump at zero
  error at any code (``handover_law-3.rst``) takes most of the band away.
