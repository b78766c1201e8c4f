Relock from standby, attempt 1
==============================

Question
  The relock row was met at 275, 183 and 255 ns (tt, ss_hot, ff_cold) on one wake: 100 us of
  standby, N = 16, the ring stopped at phase zero. The plan takes the row at the worse of two
  wakes, one after 100 us of standby and one after a standby long enough that c1 has drifted
  about one LSB, over a whole ring period of starting phase (SR-5) and at N = 14 and 18. This
  attempt asks whether the wake, with the follower, the restore current from irest and the
  eight DAC windows now in the circuits, meets 400 ns over all of those wakes.

Bench
  The model bench (``benches/model.py``, ``doc/model.rst``, "Relock") runs 40 wakes a corner
  with the logic's RTL in Icarus against the model: N = 16 at 16 phases, N = 14 and 18 at 8
  phases each, all after 100 us of standby with the leakage that the bench measures, and four
  wakes at N = 16 with c1 moved 1.5 LSB from its code in standby, each way, where the logic's
  check confirms a drift beyond one LSB only on nine equal decisions. The follower holds vctrl
  at c1 plus its measured offset while isolate is high.

Change
  The wake's second check (one LSB beyond the code) needed only a majority. Tracking moves the
  code only on nine equal decisions, so in lock c1 can sit up to an LSB from its code's level,
  and at tt a majority called a drift there that was not there: five fine bursts, and a
  release at 559 ns. The second check now needs nine equal decisions too
  (``rtl/hyarin_ctrl.sv``, WAKE step 2).

Runs
  ``signoff sim signoff/hyarin.toml model --corner tt`` on the circuits and RTL of this
  change, before the sign-off run of the commit that added this file; the sign-off run's
  figures at every corner are in ``signoff/pending``.

Figures (model with the RTL, tt)
  ======================================  ================  ================
  Wakes                                   relock, worst     lock pin, worst
  ======================================  ================  ================
  32 after 100 us, before the change      659 ns            719 ns
  32 after 100 us, after the change       311 ns            391 ns
  8 with c1 1.5 LSB off, after            995 ns            863 ns
  ======================================  ================  ================

  After the change no wake of the 32 forces c1, every one releases the divider at 167 or
  231 ns, and the pin's error is at most 6.9 ps. Of the eight wakes with c1 1.5 LSB off, seven
  do not confirm the drift (the comparator's noise is 0.43 mV rms against an LSB of 0.75 mV)
  and release with c1 1.1 mV off, which takes 523 to 599 ns to settle within 10 ps. The eighth
  confirms it, runs 11 fine bursts and settles at 995 ns. Two of them raise the lock pin with
  22.5 ps of error at 379 and 443 ns, because pe_large stays low at that error.

Why it misses
  A c1 error of about one LSB at the release decays through the slow closed-loop pole near the
  filter's zero (R1 C1 = 119 ns at tt), which takes 350 to 380 ns to reach 10 ps even with the
  loop current doubled for 200 ns. The fine restore current moves c1 by 0.2 to 0.45 LSB a cycle,
  and the comparator's noise is about 0.6 LSB, so no correction lands closer to the value that
  c1 held in lock than about an LSB. The plan's budget gave 0.16 to 0.22 us for a one-LSB error,
  which the model does not reproduce.

Next
  Keep c1 at its value at standby entry rather than at its code's level: a top-up in standby
  (SR-3) that compares c1 against a reference captured at entry, to about 0.1 mV, so that a wake
  never needs a correction. A model run with c1 0.07 to 0.13 mV off at the release gave relocks
  of 175 to 339 ns at tt.
