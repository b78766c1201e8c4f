Sampler offset, attempt 3
=========================

Circuits
  refbuf: the inverter on each pulse delay ramp is also its capacitor (8 fins, 100 nm, n and p),
  the four capacitor inverters are gone, and the end delay starts at the fall of a3, so its ramp
  spans Tp alone (``Nrs_p``, ``Nrs_n`` at 745 nm, ``Nrl_p``, ``Nrl_n`` at 395 nm). PFD: 10 MOhm
  from upm, dnm and rs_b to ground. Pump: dump buffer pair at 128 fins and load at 64 fins (80 nm),
  dummies through 10 kOhm instead of 1 Ohm. The sampler is unchanged. The bench draws each
  block's shifts from a generator of its own (``doc/blocks/sampling.rst``, Offset over mismatch).

Runs
  ``python3 benches/sampler_offset.py --corner tt --mismatch BLOCK`` for each of the five blocks
  before the changes and for the refbuf and the pump after them, and ``signoff sim signoff/hyarin.toml sampler --corner CORNER`` at
  tt, ss_hot and ff_cold with the result, 20 seeds, schematic. The refbuf, PFD, pump and sampler
  benches were run at the three corners on the same netlists.

Figures
  Split at tt, three sigma: refbuf 6.38 ps before and 0.82 ps after, sampler 5.68 ps, pump 3.71
  ps before and 2.24 ps after, handover 2.26 ps, PFD 0.79 ps.

  ===========================  ========  ========  ========
  All five blocks mismatched   tt        ss_hot    ff_cold
  ===========================  ========  ========  ========
  offset_ps                    8.62      10.50     20.75
  nominal zero, ps             +3.47     −5.63     +13.47
  static error + offset, ps    14.14     11.71     n/a
  ngspice CPU time, s          198       228       191
  ===========================  ========  ========  ========

  Every seed converged at every corner, and no run needed the 1.5 ps retry. The row's limit is met
  at tt only.

  The static error is the loop bench's (5.52 ps at tt, 1.21 ps at ss_hot). ff_cold's loop run has
  no static error figure.

Why it missed
  The refbuf's Tp spread was the largest share and is now the smallest, and the dump buffer's
  share fell by 40 %. What remains at tt is mostly the sampler's output mirrors (5.7 ps alone),
  whose larger versions moved the nominal zero to +40 ps, then the pump (2.2 ps) and the handover
  (2.3 ps). ss_hot is 0.5 ps over the limit. At ff_cold the nominal zero (+13.5 ps) sits near the
  edge of the sampling pump's linear range, so seed 17 alone moves the zero by +23 ps. The goal
  needs the offset under 4.5 ps at tt, which needs the sampler's mirrors and the ff_cold nominal
  zero to be dealt with in the sampler's own design.
