Gain balance of the two paths, attempt 4
========================================

Change
  Attempt 3 found the set of ratios about 20 % too high, with the samples of the model's jumping
  run scattered about the slow curve by the charge that the pump carried from one cycle into the
  next. The auto-zero of sampler_offset-4 starts the pump from a zero input in every cycle, so that
  carry-over is gone, and its settling from zero lowers the sampler's gain by 7 % at tt and 18 % at
  ff_cold in the sampler testbench. With the auto-zero
  the gain follows the degeneration only weakly, so k is now set by the width of the output
  mirrors ``Nm1`` and ``Nno``, whose source resistors scale to keep the same drop. Both paths of
  the output scale together, so the trim and ``Noff`` keep their balance. Widths of 32 (auto-zero
  alone), 27 and 31 of the loads' 32 fins were tried, and the netlist keeps 31 fins with 20.6
  kOhm.

Runs
  ``signoff sim signoff/hyarin.toml model --corner CORNER --out build/signoff/NAME`` (model, blocks
  measured on the schematic) with the itrim table of the previous blocks.

Figures
  .. list-table::
     :header-rows: 1

     * - Netlist, gain_ratio_min to max
       - tt
       - ss_hot
       - ff_cold
     * - CI at 3293af1
       - 1.181 to 1.508
       - 0.989 to 1.261
       - 1.248 to 1.595
     * - auto-zero, mirrors 32 fins
       - 0.957 to 1.222
       - 0.915 to 1.167
       - 0.993 to 1.270
     * - auto-zero, mirrors 27 fins
       - 0.764 to 0.976
       - 0.767 to 0.978
       - not run
     * - auto-zero, mirrors 31 fins (kept)
       - 0.901 to 1.151
       - 0.878 to 1.120
       - 0.959 to 1.226

  .. list-table::
     :header-rows: 1

     * - Other figures of the model bench
       - tt
       - ss_hot
       - ff_cold
     * - bandwidth (MHz), 31 fins (CI)
       - 6.95 to 8.04 (8.29 to 9.50)
       - 7.05 to 8.09 (7.77 to 9.22)
       - 7.08 to 7.56 (7.69 to 8.14)
     * - phase margin (deg), 31 fins (CI)
       - 58.8 (57.3)
       - 54.0 (53.5)
       - 56.4 (56.2)
     * - relock (ns), 31 fins, 32 fins in brackets (CI)
       - 299 (287) (279)
       - 175 (175) (179)
       - 307 (307) (255)
     * - jitter_ps, 31 fins, 32 fins in brackets (CI)
       - 3.10 (3.05) (2.88)
       - 3.11 (3.07) (2.98)
       - 2.97 (2.96) (2.84)
     * - ngspice CPU (s), 31 fins
       - 528
       - 507
       - 528

  The model's sampler slope at 13.5 uA within 10 ps of its zero went from 0.014, 0.015 and 0.017
  fC/ps in CI to 0.016, 0.016 and 0.015 with 32 fins. With 27 fins the ratios fell to 0.65 of the
  32-fin ones, more than the width, because the sampler's own zero moved by about −3.5 ps in the
  sampler testbench and the model takes the slope there.

Result
  Both rows are met at the three corners with 31 fins, with at least 0.024 of margin at the top
  (ff_cold) and 0.078 at the bottom (ss_hot). The corners now lie close together. The spread
  over bands and N within a corner (1.28) is unchanged and takes most of the window, so the
  margin stays small. The loop bench was not run, so the figures are the model's only.
  The auto-zero and the 31/32 mirrors lowered the bandwidth by 7 to 16 %, and it stays within
  its rows. The itrim table was not regenerated from these blocks (``make itrim-table``
  writes ``rtl/itrim_table.svh``), and the ratios do not depend on it.

Not in the core
  The balance was reached with the auto-zero sampler of ``sampler_offset-4.rst``, which puts the
  path's zero at +10.8 ps at ff_cold, so neither is in the core yet. The core's sampler is still
  that of ``pump_balance-3.rst``, and the row stays pending with the sign-off run's figures.
