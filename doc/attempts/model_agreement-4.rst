Model against the transistor loop, attempt 4
============================================

Circuit
  The handover of ``handover_law-3.rst`` in the core of a working copy, in place of the first
  loop's handover.
  Every current of its law comes from a local reference, so it leaves almost no current in the
  PFD pump at zero error at any itrim code (0.003 at tt, 0.03 to 0.08 at ss_hot, under 0.001 at
  ff_cold), where the first handover left 0.66 to 0.86 at code 0. The sampler, the refbuf and
  every other block are those of ``pump_balance-3.rst`` and ``sampler_offset-3.rst``.

Model
  Two additions to the model, tried against the transistor trajectories of the runs
  below and of the CI run of commit 3293af1.

  The PFD pump can take a measured charge per cycle against static error
  (``characterise.pfd_pump``: the PFD and the PFD pump at ipfd 13.5 uA, div late on ref_d by
  -60 to 60 ps, vctrl held at the lock voltage). The table holds the pump's charge at zero
  error and its loss on short pulses, which the pump's DC currents times the pulse width do not
  give. Past the table the DC currents carry the charge on.

  ``step_trajectory`` can start from the transistor loop's state before the step instead of a
  settled lock. The error and the control offset at the start of the last 20 cycles before the
  step are fitted so that the model follows those cycles (0.13 to 0.95 ps rms), and the step is
  applied from there.

Runs
  ``benches/handover.py --corner CORNER`` at tt, ss_hot and ff_cold (schematic).
  ``signoff sim signoff/hyarin.toml loop --corner CORNER`` at tt, ss_hot and ff_cold, and
  ``signoff sim signoff/hyarin.toml model --corner CORNER`` at ff_cold and ss_hot, all with
  the model and the characterisation of commit 3293af1. ``characterise.pfd_pump`` on the netlists of the CI run
  at each corner (the PFD and the pump are the same in both). The model's trajectory was then
  computed again from each run's blocks and transistor trajectory.

Figures
  The handover's law in its bench is that of ``handover_law-3.rst`` at every code and corner,
  to the digit (midpoint 27.1 to 33.7 ps).

  Loop bench (schematic), with the CI run of commit 3293af1 in parentheses:

  ======================  ================  ================  ================
  Figure                  tt                ss_hot            ff_cold
  ======================  ================  ================  ================
  band, itrim             9, 2              15, 4             0, 1
  lock, ns                92 (84)           128 (132)         76 (72)
  static phase error, ps  8.55 (6.11)       2.20 (1.67)       6.31 (2.26)
  error before step, ps   -8.27 (-8.86)     -13.08 (-13.16)   -10.74 (-15.28)
  reference spur, dBc     -54.3 (-54.6)     -51.0 (-50.9)     -57.7 (-55.4)
  power, mW               2.62 (2.58)       2.06 (2.03)       3.33 (3.27)
  step time constant, ns  42.6 (22.6)       32.8 (30.6)       64.7 (73.8)
  model error, %          30.1 (22.7)       43.3 (40.8)       37.5 (42.1)
  ngspice CPU, s          1,978 (1,753)     1,437 (1,702)     2,925 (2,623)
  ======================  ================  ================  ================

  The characterisation took 752 s at tt and 773 s at ff_cold (454 and 433 s in CI), because
  its handover deck stops at 5 ps with this handover and runs again at 2 ps at every code.

  The model bench at ff_cold gave a phase margin of 54.6 degrees (56.2 in CI, 38.0 with this
  handover on the earlier sampler), a bandwidth of 9.04 to 10.77 MHz (7.69 to 8.14), a gain
  ratio of 1.248 to 1.595 (the same), relock in 251 ns (255), cold start in 1,515 ns (1,563)
  and 2.56 ps of jitter (2.84), in 820 s of ngspice CPU (623). At ss_hot it gave 52.7 degrees
  (53.5), 7.99 to 9.74 MHz (7.77 to 9.22), 0.989 to 1.261 (the same), 179 ns (179), 2,519 ns
  (2,511) and 2.94 ps (2.98), in 560 s (631). The model bench at tt was not run to its end.

  Model error computed again, in %:

  ==============================================  ======  ======  =======
  Trajectories and model                          tt      ss_hot  ff_cold
  ==============================================  ======  ======  =======
  this attempt, as run                            30.1    43.3    37.5
  this attempt, with the PFD pump's table         31.6    23.3    36.6
  this attempt, from the state before the step    26.2    37.5    12.8
  this attempt, both                              14.2    23.0    25.3
  CI run, with the PFD pump's table               13.0    22.3    32.8
  CI run, both                                    9.8     22.6    15.4
  ==============================================  ======  ======  =======

  The PFD pump's table at 13.5 uA gives 0.33 fC at zero error at tt, 0.17 fC at ss_hot and
  0.12 fC at ff_cold (ff_cold from a first version of the deck with the clamp straight on
  vctrl and 6 cycles an offset), against under 0.01 fC from the pumps' DC mismatch in the
  reset overlap. Its slope within 8 ps of zero is 0.3 to 0.5 of the DC currents' and 0.55 to
  0.7 of it past 25 ps. Each deck took 96 to 105 s of ngspice CPU (167 s for the first version
  at ff_cold).

Why it missed
  The PFD pump's charge per cycle is the larger part of the gap at ss_hot, and with the first
  handover at every corner. With the measured table the model error falls from 43.3 to 23.3 %
  at ss_hot in this attempt, and to 13.0, 22.3 and 32.8 % in the CI run. The rest comes from
  the start. The loop bench steps the reference 100 ns after lock, while the transistor loop
  still drifts by about 0.06 ps/ns in the slow tail of its acquisition, and the model starts
  settled. Started from the transistor's own state and with the table, the model comes within
  9.8 % at tt and 15.4 % at ff_cold on the CI run and 14.2 % at tt here, but ss_hot stays near
  23 % in both, and ff_cold here gets worse with the table (25.3 %), whose ff_cold version came
  from the first deck.

  With the local-reference handover the transistor loop still holds about 17 ps apart before
  and after the step at tt (-8.3 and +9.2 ps, still rising at 150 ns), so the PFD pump is not
  the only cause of that band. The filter's charge per cycle, read from c1 and vctrl in the run,
  is 0.03 to 0.09 fC at +5 to +9 ps after the step, against 0.11 to 0.13 fC from the sampler's
  table, so the sampler gives less in the loop just after a large negative error than in its
  own bench. The static phase error at ff_cold is 6.3 ps here (2.3 ps in CI), and no longer
  the 15.6 ps of ``handover_law-3.rst``, and the phase margin at ff_cold is 54.6 degrees.

Not in the core
  The core keeps the first handover. With the local-reference handover the model error rose at
  tt and ss_hot, the static phase error at ff_cold rose from 2.3 to 6.3 ps, and the loop bench's
  block measurements took about 300 s more a corner, so it brings no row nearer. The two model
  additions were tried in a working copy of ``hyarin/model.py`` and ``hyarin/characterise.py``
  and are not in the project yet. Taking them needs the loop bench to hand the errors before the
  step to the model (``benches/model.py`` computes the model's trajectory before the transistor
  run today), the PFD pump's table measured with the present deck at ff_cold, and about 100 s of
  ngspice CPU in every loop and model bench for the table.
