Handover law, attempt 1
=======================

Circuit
  The first loop's handover (``circuits/handover.sp`` as in commit 77ca051, still the one in the
  core): an XOR-gated 50 uA charge current into a leaky 40 ns integrator, a 24-fin steering pair
  against a reference 190 mV above an NMOS diode, all currents mirrored from itotal at 44 uA.

Run
  ``benches/handover.py`` at tt, ss_hot and ff_cold with itotal at 44 uA (schematic).

Figures
  Share of the PFD pump at 15 ps: 0.205, 0.154 and 0.484. At 60 ps: 0.933, 0.718 and 0.998.
  pe_large switched at 25, 61 and 22 ps.

Why it missed
  The midpoint was a fixed voltage less a pedestal of switch-node charge that moves with process
  and temperature, and the pair's width followed kT/q, so the law in picoseconds moved from 22 to
  61 ps over the corners.
