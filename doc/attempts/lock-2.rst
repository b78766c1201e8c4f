Lock at every corner, attempt 2
===============================

Circuits
  Sampler, pump, bias (15 uA nominal), PFD, regulator and handover of this round
  (``doc/attempts/handover_law-2.rst``), and a loop bench that certifies any lock up to 500 ns and
  holds the divider's dynamic nodes at an aided operating point for the start at ff_cold.

Runs
  ``signoff sim signoff/hyarin.toml loop --corner CORNER`` at tt, ss_hot and ff_cold.

Figures
  ss_hot: lock 400 ns, static phase error 2.01 ps, spur -51.5 dBc, power 2.06 mW, 1,810 s of
  ngspice CPU for 686 ns. tt: the closed run stopped with "Timestep too small" at the first divider
  edge. ff_cold: the open run stopped the same way at 7.07 ns.

Why it missed
  The replica-referenced handover stops the core's transient at PFD edges (tt and ff_cold), and at
  ff_cold the first loop's pump was also needed to pass that edge. At ss_hot the divider's first
  edge came one ring period late, so the loop slipped a cycle before locking.
