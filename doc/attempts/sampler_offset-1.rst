Sampler offset, attempt 1
=========================

Circuit
  The first loop's sampler: a triode degeneration biased by a 16-fin device at about iss/107, a
  tail of a quarter of iss, 44 uA of loop current.

Run
  ``benches/sampler_offset.py`` (signoff bench ``sampler``) at tt, ss_hot and ff_cold, 20 seeds of
  delvtrand on the sampler and the ref_s drivers.

Figures
  7.28 ps (three sigma) at tt, with a systematic zero of about -4.8 ps. No figure at ss_hot or
  ff_cold.

Why it missed
  The bench placed its sweep with the tt refbuf delay, so the zero fell outside it at the other
  corners, and at ff_cold the sampler's operating point did not converge.
