Handover law, attempt 2
=======================

Circuit
  A handover whose midpoint is referenced to a replica pulse through the same switches, with an
  idle path for the charge current, matched PMOS and NMOS switch pairs, a degenerated slvt control
  pair and a translinear split of itotal, so that the law holds in picoseconds and does not follow
  the itotal code (commit d988bf6, "Handover: law referenced to a replica pulse, degenerated
  steering pair").

Runs
  ``benches/handover.py`` at tt, ss_hot and ff_cold (schematic, itotal 7.5, 15 and 45 uA), and the
  loop bench at tt, ss_hot and ff_cold with this handover in the core.

Figures
  In its own bench the law was met at every corner and at both ends of the itotal range: share at
  15 ps 0.074, 0.116 and 0.072, at 60 ps 0.963, 0.850 and 0.996, midpoint 31.2, 34.9 and 26.2 ps.
  In the whole core the loop locked at ss_hot (400 ns, 2.01 ps of static phase error), but at tt
  the closed run and at ff_cold the open run stopped with "Timestep too small" at the first
  divider edge. With this handover behavioural, or with the first loop's handover, the tt run goes
  through. Tighter tolerances, gear integration and extra node capacitance did not help. The
  model's own handover deck needs a 2 ps step with this handover.

Why it missed
  The row's circuit works in its bench, but the core cannot be simulated with it, and the
  transistor loop at tt (a row that was already met) must keep locking. The core therefore keeps
  the first loop's handover until the cause of the time-step failure is found, and the row stays
  pending.
