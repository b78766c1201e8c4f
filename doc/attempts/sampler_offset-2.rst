Sampler offset, attempt 2
=========================

Circuits
  Sampler with its degeneration in strong inversion from a replica of iss, a tail of a sixth of
  iss, 960 nm tails, 40 kOhm source resistors in the mirrors and DC paths on every node; refbuf
  with inverter capacitors and transistor delays for Tp; pump with a fixed 4.5 uA dump-buffer tail
  and dummies on its source nodes (``doc/blocks/sampling.rst``, ``doc/blocks/frequency-path.rst``).

Runs
  ``benches/sampler_offset.py`` at three corners with mismatch on the sampler, refbuf, PFD, pump
  and handover, its sweep centred on each corner's measured zero (schematic, loop current 15 uA).

Figures
  With the replica-referenced handover of handover_law-2: 9.9 ps at tt (nominal zero +2.0 ps),
  17.7 ps at ss_hot (nominal zero -11.6 ps), and no figure at ff_cold, where one seed's operating
  point fails at the sampler's input. The sampling path alone (sampler and refbuf mismatch) gave
  10.6 ps at tt. Before the pump's fixed tail one seed a corner had no zero in +-120 ps.

Why it missed
  The PFD side still puts 0.05 to 0.1 fC a cycle on vctrl in lock (the dump buffer's offset hot,
  and the up and dn sources' mismatch near 1 uA), and one mismatched seed at ff_cold has no
  operating point. The sampling path's own three sigma is near 10 ps, twice the aim, mostly from
  two seeds.
