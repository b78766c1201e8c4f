Model against the transistor loop, attempt 1
============================================

Run
  ``benches/model.py --loop`` (the ``loop`` bench): the model's blocks at the loop's band and N,
  then the loop bench's transistor deck, compared over the 150 ns after the 50 ps reference step.
  Run at tt with ``signoff sim signoff/hyarin.toml loop --corner tt`` on the circuits of this
  commit.

Figures
  13.6 % at tt (step time constant 19.4 ns on transistors). With the replica-referenced handover
  the transistor deck stopped before the step, so there was no figure. At ff_cold the transistor
  run still stops before the step (see ``lock-2.rst``).

Why it misses
  The row holds at every corner, and ff_cold gives no transistor trajectory. ss_hot was not run
  through the model script before the sign-off run.
