Model against the transistor loop, attempt 1
============================================

Run
  ``python3 benches/model.py --loop --corner tt``: the model's blocks at the loop's band and N,
  then the loop bench's transistor deck, compared after the 50 ps reference step.

Figure
  None: the transistor deck's open run stopped with "Timestep too small" (the replica-referenced
  handover of ``handover_law-2.rst``), so there was no trajectory to compare.

Why it missed
  The transistor run did not reach the step.
