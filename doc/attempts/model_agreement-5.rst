Model against the transistor loop, attempt 5
============================================

Question
  The loop held about -8.9 ps before the 50 ps step and +6.1 ps after it at tt in the sign-off
  run of commit c09da13 (-13.2 and -1.7 ps at ss_hot, -15.3 and +2.3 ps at ff_cold). The step
  came about 100 ns after the error first stayed within 10 ps, while the slow closed-loop pole
  near the filter's zero still had part of its tail to go. The runs below ask whether that band
  is the handover's memory or the tail.

Bench
  The loop bench as it is now (``doc/loop.rst``, "Reading after the slow tail"). It holds lock
  until the tail left after the last ten instants is at most 2 ps, or for 180 ns, runs 150 to
  220 ns after the step, and takes each side's settled value from the drift over its last ten
  instants and the time constant of the model's slowest closed-loop pole. The model's step now
  starts from the transistor loop's state at the step (``model.step_from_state``): the run's
  error before the step, its c1 less vctrl, and a handover integrator built from the run's
  errors. The circuits are those of commit cf94e99, and the model takes the handover laws
  measured from settled runs (``doc/model.rst``).

Runs
  The CI run of the commit that added this file (``.ci/run`` on a clean clone, schematic, the
  loop bench through ``benches/model.py --loop``, two-run form at ff_cold). A check of the
  reading, ``python3 benches/loop.py --corner ss_hot --hold 500``, held lock 500 ns before the
  step and ran 500 ns after it (2,512 s of ngspice CPU). A working run at tt with a first form of
  the reading (``signoff sim signoff/hyarin.toml loop --corner tt``, holding to 266 ns and running
  to 586 ns) showed the shape of the tail after the step.

Figures
  ======================================  ==============  ==============  ==============
  Figure (CI run)                         tt              ss_hot          ff_cold
  ======================================  ==============  ==============  ==============
  slow pole, time constant (model), ns    63.4            143.9           62.9
  read before the step, ps (at ns)        -5.53 (260)     -10.16 (320)    +2.72 (316)
  settled before the step, ps             -1.74           -4.12           +5.98
  read after the step, ps (at ns)         +7.14 (500)     -0.59 (560)     +4.83 (540)
  settled after the step, ps              +2.48           -2.59           -0.27
  static_phase_error_ps                   2.48            4.12            5.98
  sign-off run of c09da13, before/after   -8.86 / +6.11   -13.16 / -1.67  -15.28 / +2.26
  model error, %                          14.2            37.0            18.7
  model error, c09da13 sign-off run, %    22.7            40.8            54.0
  ngspice CPU of the bench, s             1,489           1,516           1,707
  ======================================  ==============  ==============  ==============

  In the longer run at ss_hot the error before the step passed -10 ps at about 320 ns, as in
  the bench, and went on to -6.1 ps at 466 ns, -5.1 ps at 546 ns and -4.60 ps at 640 ns,
  where its drift extrapolates to -3.76 ps. After the step it read -3.32 ps 513 ns later,
  drifting to -4.40 ps. The bench's extrapolation from 320 ns gave -4.12 ps before the step,
  within 0.5 ps of the longer run, and -2.59 ps after it, 1.8 ps short of the longer run's.

  In the working run at tt the error after the step stayed near 9 ps from about 140 to 200 ns
  after the step and then fell to 4 ps by 250 ns, reading +3.84 ps at 586 ns, while c1 less
  vctrl stepped from -0.03 mV to zero. The CI run's settled +2.48 ps after the step is about
  1 ps below that reading.

Explanation that the runs support
  At ss_hot the band is the slow tail. The two sides of the step settle within about 1 ps of
  each other near -4 ps in the longer run, against -13.2 and -1.7 ps when read inside the tail.
  At tt the settled values in CI are -1.7 and +2.5 ps, much nearer than the -8.9 and +6.1 ps
  read inside the tail, but the error after the step is not a single exponential: it stays near
  9 ps for some 60 ns and then falls to 4 ps. That part is the handover's memory, or another slow
  state of the pumps, and not the filter's tail. At ff_cold the loop now holds until its lock is
  certified against the error's present value (216 ns), and the two sides settle at +6.0 and
  -0.3 ps, with 2.5 and 4.0 ps of each extrapolated.

  The model started from the transistor loop's state at the step meets the 20 % row at tt and
  ff_cold (14.2 and 18.7 %). At ss_hot it overshoots to +11.4 ps (92 ns after the step) where the transistor loop
  approaches its settled value from below without overshoot, so it stays at 37 %. The ss_hot
  gap is the one that attempt 4 traced to the PFD pump's charge at short pulses, which the model
  does not take yet.

Why it missed
  model_agreement is met at tt and ff_cold and missed at ss_hot (37.0 %), listed in
  ``signoff/pending``. The static phase error is met at every corner with the new reading.
