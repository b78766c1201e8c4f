Handover law, attempt 3
=======================

Circuit
  The replica-referenced handover of attempt 2 with its replica pulse removed. Every current of
  the law comes from a local reference (100 kOhm into an NMOS diode, gated by the itotal diode),
  so nothing in the law follows itotal. The replica's switches are driven by ``up_b`` and
  ``dn_b`` in pairs that never conduct, so the replica copies the pedestal that the switch nodes
  leave at zero error, and the midpoint is set by the local current across Rm (48 kOhm, 34 kOhm
  before). The dummy gates on ``dn`` and the gates of the pulse chain on ``up`` are gone.

Finding the stop
  The open runs of the loop bench at tt (5 ps step, ``benches/loop.py`` setup, cut at 13 ns)
  were run by hand with parts of attempt 2's handover taken out. With the replica pulse's
  buffer, delay and nand removed, the run went through. With the buffer alone, or with the delay
  and nand alone, it stopped at a divider edge ("Timestep too small", ngspice names the node
  ``ref``). Raising ``itl4`` to 100 did not help, and other fin counts in the chain moved the stop
  from the first open run to the second. No faulty device or node was found. The stop follows
  gates on ``up``, so the replica now takes none.

Runs
  ``benches/handover.py --corner CORNER`` at tt, ss_hot and ff_cold (schematic, itotal 7.4, 16.6
  and 23.0 uA for codes 0, 4 and 7, and 46.0 uA for code 7 with boost). A closed loop deck at tt
  run by hand to 30 ns at 5 ps. ``signoff sim signoff/hyarin.toml loop --corner CORNER`` at tt,
  ss_hot and ff_cold, and ``signoff sim signoff/hyarin.toml model --corner CORNER`` at the same
  three corners.

Figures
  Share of the PFD pump at 15 ps and at 60 ps, and the midpoint:

  =========  ==============  ==============  ==============
  Code       tt              ss_hot          ff_cold
  =========  ==============  ==============  ==============
  0          0.106  0.975    0.142  0.876    0.053  0.994
             28.5 ps         32.6 ps         27.1 ps
  4          0.094  0.970    0.133  0.864    0.040  0.992
             28.9 ps         33.3 ps         27.8 ps
  7          0.093  0.968    0.133  0.860    0.039  0.992
             29.1 ps         33.5 ps         28.1 ps
  7 boost    0.094  0.965    0.135  0.852    0.039  0.991
             29.3 ps         33.7 ps         28.3 ps
  =========  ==============  ==============  ==============

  In the bench the laws were run with itotal from an ideal source. The law's spread over the
  codes is at most 1.1 ps of midpoint at any corner. The share at zero error is 0.003 (tt), 0.03
  to 0.08 (ss_hot) and under 0.007 (ff_cold). Each corner took 400 to 430 s of ngspice CPU.

  Loop bench (schematic, 5 ps step at tt and ss_hot, 2.5 ps at ff_cold):

  ======================  ========  ========  ========  ====================
  Figure                  tt        ss_hot    ff_cold   tt, first handover
  ======================  ========  ========  ========  ====================
  lock, ns                92        112       84        84
  static phase error, ps  5.27      4.77      15.62     4.39
  reference spur, dBc     -55.3     -51.5     -57.5     -53.6
  power, mW               2.62      2.07      3.33      2.58
  model error, %          15.0      42.5      24.9      8.85
  ngspice CPU, s          1,926     1,599     2,675     1,564
  ======================  ========  ========  ========  ====================

  At ff_cold the static phase error misses (2.54 ps with the first handover). The first
  handover at code 0 left 0.66 of the current in the PFD pump at zero error, so the PFD held
  the loop near its own zero. With the law met the sampler alone sets the lock point, and its
  zero lies 15.6 ps from the reference edge there (the PFD saw 7.6 ps more than the sampler at
  the first divider edge).

  The model bench gave a phase margin of 55.8 degrees at tt, 53.7 at ss_hot and 38.0 at ff_cold
  (56.4, 54.1 and 41.5 with the first handover), and a gain ratio of 0.982 to 1.254, 0.681 to
  0.868 and 1.279 to 1.636, as before. The worst margin at ff_cold is at +21 ps of error, where
  the sampling pump has clipped while the new law still leaves under 30 % of the current in the
  PFD pump. The first handover at code 0 had already moved most of it there. The blocks' characterisation measures the law at
  codes 0, 4 and 7 in its own deck (5 ps step, then 2 ps when that stops), which gave 0.05 at
  15 ps and 0.99 at 60 ps at tt. That deck stops at 5 ps at tt and ff_cold with this handover,
  and the three laws then take 478 s of the characterisation's 719 s at tt. At ss_hot they ran
  at 5 ps (393 s in all).

Why it met
  The law holds at every code and corner in its bench, and the midpoint stays within 27.1 to
  33.7 ps, inside 30 % of 30 ps. The law's currents and resistors are ratios of one local
  reference, and the replica now carries the switch pedestal without a gate delay, which had
  made the midpoint follow the process. The core runs at 5 ps at tt because nothing of the
  handover hangs on ``up`` or ``dn`` beyond the complements and the idle switches. Note that the
  phase margin at ff_cold is 3.5 degrees lower with the law met, because the sampling pump's
  linear range there ends before the law's midpoint, and that the static phase error at ff_cold
  now shows the sampler's own zero (15.6 ps), which the first handover had hidden.

In the core
  The core of this commit keeps the first handover. The runs above were made on the sampler of
  ``pump_balance-1.rst``, before the sampler of ``pump_balance-3.rst`` and the refbuf of
  ``sampler_offset-3.rst``, and with the law met the loop at ff_cold misses the static phase
  error (15.6 ps) and the model's phase margin (38.0 degrees). The circuit comes into the core
  once the sampler's zero and linear range at ff_cold carry it, and it is run again then.
