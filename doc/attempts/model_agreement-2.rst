Model against the transistor loop, attempt 2
============================================

Model
  The handover's law is measured at three loop currents (itrim codes 0, 4 and 7) instead of code
  4 only, and the model interpolates the share by the loop's present itotal
  (``hyarin/characterise.py``, ``Blocks.share`` in ``hyarin/model.py``). The first handover moves
  its law with its current, so the single law at code 4 put the wrong share in the PFD pump
  at the loop's code.

Runs
  ``signoff sim signoff/hyarin.toml loop --corner CORNER`` at tt, ss_hot and ff_cold with the loop
  bench of ``lock-3.rst`` (schematic and model), which prints the model's error with the law at
  code 4. The model's trajectory was then computed again with the laws at codes 0 and 7, measured
  with ``characterise.handover`` on the same netlists and corners, against the transistor
  trajectory of each run.

Figures
  .. list-table::
     :header-rows: 1

     * - Corner, band, itrim
       - law at code 4
       - laws by current
     * - tt, 9, 2
       - 8.85 %
       - 13.6 %
     * - ss_hot, 15, 7
       - 48.6 %
       - 41.8 %
     * - ff_cold, 0, 0
       - 30.6 %
       - 20.9 %

  At 30 ps the PFD pump takes 0.51 of the current at code 4 and 0.28 at code 7 (ss_hot). At code 0
  (about 7 uA) the law is 0.66 to 0.86 at zero error at every corner, so the first handover does
  not steer at the bottom of the itrim range, and ff_cold's loop runs at code 0.

Why it misses
  Both loops give about 0.014 fC a cycle per picosecond of error through the recovery, but the
  transistor loop holds its zero about 8 ps further negative while the handover still has a share
  (at ss_hot its sampler settled at -5.2 ps before the step in the run of commit 533b800, against
  -3.3 ps in the sampler's own deck). The model is therefore about 28 % of the step ahead 40 ns
  after it. The sampler's zero in the core and the PFD's pull through the handover's memory are
  what the model must take next, and a handover whose law does not move with itotal
  (``handover_law-3.rst``) takes away most of the difference between codes.
