Sampler offset, attempt 4
=========================

Where the offset came from
  At tt the sampler alone gave 13.17 ps of the 13.7 ps that the sign-off run gives with all five
  blocks mismatched. Split by device group with ``benches/sampler_offset.py --corner tt
  --mismatch sampler --devices ...`` (seeds 1 to 20, schematic), the load and output mirrors gave
  10.64 ps, the tails 3.50 ps, the pair and the degeneration 3.44 ps, the pulse switches 2.96 ps
  and the sampling switches 0.50 ps. The six mirror devices each gave about 4 ps at three sigma
  (0.50 to 0.91 ps per mV). A line fitted to each seed's shifts left under 0.3 ps rms, so the
  effect is a DC current error. The mirrors carry iss/6 a side against a transconductance of
  about k x iss, so 1 mV of threshold is about 2 % of their current and 0.7 ps.

Change
  Larger mirrors would slow them in proportion to the area, which attempt 3 of the gain balance
  had just undone. In this attempt the pump nulls its own offset every reference cycle instead.
  While the switches track, ``Nz_g`` shorts the pair's
  gates, and ``Nz_p`` and ``Nz_n`` tie the two outputs to az, where ``Ntrim`` (lvt, 4 fins,
  120 nm, 10 kOhm, ``Caz`` 8 fF) settles to sink what the sourcing side leaves over. Its gate
  holds that trim through the pulse. ``Nbal`` (iss/24 into so) lets the trim correct either sign,
  and ``Nog`` passes ``Noff`` only while the switches hold, so its deliberate offset is kept. The
  degeneration was shortened to hold the gain (``Ndeg`` 1.52 um, ``Ndeg_l`` 2.2 um, from 1.9 and
  3.8 um). The sampler has 39 transistors, 6 more than before.

Runs
  ``signoff sim signoff/hyarin.toml sampler --corner CORNER --out build/signoff/off4_CORNER`` at
  the three corners, the sampler share with ``--mismatch sampler`` at tt and ff_cold, and the
  15 uA charge curve of ``benches/sampler.py``'s deck at each corner (slow sweep, its own
  ``figures``), all schematic.

Figures
  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_hot
       - ff_cold
     * - offset_ps, all five blocks (CI at 3293af1)
       - 6.49 (13.69)
       - 5.66 (15.09)
       - 16.03 (16.72)
     * - offset_mean_ps
       - +1.00
       - +0.40
       - +0.78
     * - nominal zero of the path (ps)
       - +0.34
       - −6.17
       - +11.28
     * - local slope (fC/ps)
       - 0.0190
       - 0.0171
       - 0.0080
     * - ngspice CPU time (s)
       - 221
       - 317
       - 264
     * - sampler alone, three sigma (ps)
       - 5.79
       -
       - 12.82
     * - gain at 15 uA (fC/ps), before in brackets
       - 0.0159 (0.0172)
       - 0.0168 (0.0167)
       - 0.0144 (0.0176)
     * - zero at 15 uA (ps)
       - −0.4 (+1.9)
       - −3.1 (+0.8)
       - +5.2 (+3.3)
     * - linear range at 15 uA (ps)
       - 22.1 (15.0)
       - 32.8 (20.8)
       - 34.8 (8.2)

  After pump_balance-4 set the output mirrors to 31/32 of the loads, the same runs
  (``--out build/signoff/off4f_CORNER``) gave 6.86 ps at tt (nominal zero −0.15 ps, 160 s) and
  5.75 ps at ss_hot (−7.10 ps, 243 s). At ff_cold the nominal run's operating point failed
  (trouble with node in_p, also at the 1.5 ps step), so that netlist has no figure there.

  The sampler share at tt was run with the degeneration at 1.52 and 3.04 um, the step before
  the final lengths. Without the short on the pair's gates the trim took out most of the signal
  (gain 0.0123 fC/ps at tt).

Why it missed
  The row is met at tt and ss_hot and missed at ff_cold, where the netlist as kept has no
  figure because its operating point failed. There the path's charge in single cycles
  of the offset deck is flat between about +2 and +10 ps (0.008 to 0.010 fC/ps, against 0.017
  either side), on the old netlist as well. The old pump's own sourcing imbalance had partly
  cancelled ``Noff``. The trim removes it, which lowered the charge near +2 ps by 0.12 fC a cycle
  and put the nominal zero at +11.3 ps, inside the flat stretch, where each seed's charge moves
  the zero about twice as far. ``Noff`` at 2 fins moved the ff_cold zero to +2.65 ps and gave
  14.63 ps (slope 0.0072 fC/ps), but the tt zero fell to about −4.2 ps, where the loop relocked
  too slowly before, so it was not kept. The sampler alone still gives 12.8 ps at ff_cold, and
  the pulse switches are under 2 ps of it, so the rest is in what the trim does not see: the
  sampling switches, ``Noff`` and the settling of the mirrors from zero in the 372 ps before the
  pulse. The next step is to find why the path is flat near +5 ps at ff_cold, and to split the
  sampler's remaining share there by device group.

Not in the core
  With a nodeset that starts az at vctrl, the netlist as kept ran at ff_cold (``signoff sim
  signoff/hyarin.toml sampler --corner ff_cold``, schematic): 15.95 ps over mismatch and a
  nominal zero of +10.83 ps (slope 0.0127 fC/ps, ref_d 23.1 ps after ref_s, 186 s of ngspice
  CPU). A zero that far out would put the loop's static phase error at ff_cold near its 10 ps
  limit and outside the ±5 ps that the sampler's own zero row allows, so the core keeps the
  sampler of ``pump_balance-3.rst`` until the ff_cold zero is mended. The loop bench was not run
  with the auto-zero.
