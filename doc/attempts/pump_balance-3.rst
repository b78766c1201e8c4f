Gain balance of the two paths, attempt 3
========================================

Change
  Attempt 2 showed that the pump carried about half of the previous cycle's charge into each
  pulse, so the sampler's mirrors were made faster first and the degeneration was balanced after.
  The sizes changed in ``circuits/sampler.sp`` are:

  .. list-table::
     :header-rows: 1

     * - Device
       - Before
       - After
     * - Nt1, Nt2
       - lvt, l = 960 nm, 16 fins (iss/12 a side)
       - 32 fins (iss/6 a side)
     * - Ndeg
       - slvt, l = 3 um, 1 fin
       - rvt, l = 1.9 um, 1 fin
     * - Ndeg_l (new, parallel to Ndeg)
       -
       - lvt, l = 3.8 um, 1 fin
     * - Rdeg
       - 50 kOhm x rscale
       - 25 kOhm x rscale
     * - Nir1, Nir2
       - slvt, l = 120 nm, 4 fins, 1:8 of the load
       - 2 fins, 1:16 of the load (still iss/96)
     * - Rl1, Rl2, Rm1, Rno, Rpd, Rpo
       - 40 kOhm x rscale
       - 20 kOhm x rscale (the same 50 mV at twice the current)
     * - Noff
       - lvt, l = 960 nm, 2 fins (iss/96)
       - 5 fins (iss/38)

  The input pair, the mirror devices, the hold capacitors and the switches are unchanged.

Runs
  The sampler testbench's deck at 15 uA for every step (schematic, stand-in ring), a run of that
  deck that jumps 0.618 of a ring period each cycle against a slow sweep, ``make model-blocks``,
  ``make itrim-table``, then ``signoff sim signoff/hyarin.toml model --corner CORNER`` at tt,
  ss_hot and ff_cold (model).

Figures
  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_hot
       - ff_cold
     * - gain_ratio_min, gain_ratio_max (model bench)
       - 1.2345, 1.5762
       - 0.9646, 1.2299
       - 1.2391, 1.5843
     * - sampling slope per unit of iss, fitted within 6, 12 and 20 ps of the zero
       - 1.47, 1.24, 1.15
       - 1.17, 1.17, 1.10
       - 1.48, 1.47, 1.38
     * - sampler testbench, charge per cycle at 15 uA to tt
       - 1
       - 0.97
       - 1.02
     * - jump run against slow sweep at ff_cold, rms and largest (fC)
       -
       -
       - 0.09, 0.19 (0.26, 0.46 in attempt 2)

  Before ``Noff`` was raised the same runs gave 1.129 to 1.442 at tt and 1.530 to 1.956 at
  ff_cold, with a relock of 459 ns at tt (see Why it missed).

Why it missed
  Both rows are met at ss_hot, and ``pump_balance_low`` at every corner. The corners now sit close
  together. In the model bench tt and ff_cold give the same ratios within 1 % and ss_hot about
  0.78 of them, against 0.69 and 1.30 of tt in attempt 1. The whole set lies too high, because the
  sampler's gain per unit of iss is 1.17 to 1.48 against 1.06 to 1.09 for the PFD pump. The spread
  that is left (ss_hot to tt, 1.26 with the 6 ps fit) and the N/16 spread (1.29) together exceed
  the window's 1.56, so no setting of k meets both rows in the model as it is measured. A k about
  20 % lower (both degeneration devices about 1.5 times longer) would put the middle of the set at
  1.0 and leave about 0.78 to 1.28. The testbench and the model bench disagree on the corners. The
  sampler testbench gives 0.97 (ss_hot) and 1.02 (ff_cold) of the tt charge per cycle at 15 uA,
  while the model's own samples, fitted within 20 ps of the zero, give 1.15, 1.10 and 1.38 at tt,
  ss_hot and ff_cold. The real ring at ff_cold is steeper than the stand-in (17.0 against 15.9
  mV/ps), which covers part of that. Within 6 ps the fit takes a steep stretch next to the zero at
  tt (1.47), where the samples of the jumping run still scatter by up to 0.1 fC.

  The first characterisation of this attempt, with ``Noff`` at iss/96, put the path's zero at -4.4
  ps at tt. The loop then settled near -8 ps and relocked in 459 ns, over the 400 ns limit, so
  ``Noff`` was raised to iss/38 before the recorded runs.
