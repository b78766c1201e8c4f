Lock at every corner, attempt 3
===============================

Circuits
  The core of attempt 2 unchanged: the first loop's handover at 15 uA, the divider, ring and
  the other blocks as committed. Only the loop bench changed.

Bench
  The band capacitors' plates start with the charge that they hold in a running ring, read from
  a first open run (``doc/loop.rst``, "Band capacitor plates"), and a fourth open run trims the
  preset. ngspice's maximum step is 2.5 ps on the FF models and 5 ps elsewhere. The PFD offset is
  read at the first divider edge of the closed run instead of the open run.

Runs
  ``signoff sim signoff/hyarin.toml loop --corner CORNER --out build/signoff/r3_CORNER`` at
  ff_cold, tt and ss_hot (schematic, through ``benches/model.py --loop``). Short decks cut from
  the open run that stopped at ff_cold, run to 7 to 13 ns, placed the stop (``doc/loop.rst``,
  "Time step and tolerance").

Figures
  tt: lock 84 ns, static phase error 4.39 ps, spur -53.6 dBc, power 2.58 mW, model error 8.85 %,
  1,564 s of ngspice CPU (1,047 s for the closed run's 406 ns). ss_hot: 120 ns, 3.74 ps,
  -51.1 dBc, 2.03 mW, 48.6 %, 1,428 s (962 s for 406 ns). ff_cold: 140 ns, 2.54 ps, -55.9 dBc,
  3.27 mW, 30.6 %, 2,233 s (1,745 s for 426 ns at 2.5 ps). The PFD saw -0.6, -15.5 and 7.6 ps
  more than the sampler at the first divider edge. With the bench of attempt 2 tt gave 136 ns,
  5.52 ps, -54.6 dBc and 2.58 mW.

Why it met
  The loop locks within 500 ns at every corner, with the static error, spur and power inside
  their limits. At ff_cold the open run had stopped because 5 ps trapezoidal steps across the
  divider's and the PFD's edges fail in ngspice on the FF models in about half of the runs. The
  stop is numerical, its edge moves with a 50 uV change of the preset, and no node or device in
  the core was found at fault. At 2.5 ps five presets ran through where three of five stopped at
  5 ps, and the whole ff_cold run went through.

  At ss_hot the slow lock of attempt 2 was not the divider. In the closed run the divider's first
  edge pairs with the crossing that the sampler sees (the PFD saw 72.7 ps where the sampler saw
  97.5 ps, in a 16 ns cut of that run). The 234 ps of attempt 2 came from the open run, whose
  ring crossed 108 ps before the sampling instant, so the divider's reset fell 8 ps after the
  next crossing's clock edge and the divider counted one crossing later. The loop slowed
  because the ring did. The band plates, all four open at band 15, settled over some 50 ns after
  the preset's open runs had ended, the ring fell from 4.000 to 3.985 GHz, and the phase error
  grew from 100 to 197 ps before the loop turned it.
