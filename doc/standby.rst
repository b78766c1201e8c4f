Standby testbench
=================

The standby bench (``benches/standby.py``) puts the whole core of ``circuits/hyarin.sp`` on
transistors through a save, 100 us of standby and a wake, with the control logic of ``rtl/``
driving it. It gives the restore error of the control voltage (the ``restore`` row, at most one
LSB) and the core's standby power (the ``standby_power`` stretch row, at most 0.2 mW at tt).

The logic runs in Icarus inside ngspice through the ``d_cosim`` code model
(``simulation="ivlng"``). The bench wrapper ``benches/standby_logic.sv`` instantiates
``hyarin_ctrl`` unchanged and at time zero loads, by force and release on its registers, the
state that a locked loop holds: state LOCKED, codes valid, the band, N = 16, and the code and
window for the preset c1. From then on every control of the core comes from the logic through
1 kOhm, and the core's comparator output ``cmp`` goes back to the logic live, so each vote is
taken by the logic's own synchroniser and majority.

Sequence
--------

A run has two parts. A short run of the bias, DAC and comparator (from the sign-off netlist)
finds the code voltages, then the core deck runs the save, the standby and the wake.

.. list-table::
   :header-rows: 1

   * - Step
     - What happens
   * - Code voltages
     - Codes 0 and 63 of every window at 0.70 V pick the window that holds the lock voltage with
       the most margin. A vote at one code (nine comparator clocks, one a reference cycle, after
       DAC_SETTLE) measures how far the clocks pull vdac, and the code whose vote level lies just
       below the lock voltage is taken. At each deck's save supply, codes 0 and 63 give the LSB and
       a vote at the code and at the code above gives their vote levels.
   * - Preset
     - c1 and vctrl start (``.ic``) between the vote levels of the code and the code above, at the
       point farthest from vdac at every clock of both votes.
   * - Save
     - The logic tracks in LOCKED for two decisions with the reference running, and the bench
       checks each majority against the preset.
   * - Standby
     - The standby pin rises through the logic's synchroniser. isolate rises, and the bias, DAC
       and comparator clock stop. The pin is held for 100 us. The supply ramps over 1 us in the
       middle of standby.
   * - Wake
     - The pin falls. The logic runs WAKE: the bias starts with isolate still high for
       BIAS_START cycles, the DAC takes the code after DAC_SETTLE, a vote at the code and, if it
       is unanimous, one LSB out, and a force with the fine current only when both say that c1
       drifted beyond one LSB. The divider and PFD are then released and hold falls, which is
       loop closure. The run stops one cycle later.

Each corner runs two decks at its own process, temperature and passives. The supply is set by
the bench, not by the corner's vdd.

.. list-table::
   :header-rows: 1

   * - Deck
     - Supply at save
     - Supply at wake
   * - ``high_to_low``
     - 0.70 V
     - 0.665 V
   * - ``low_to_high``
     - 0.665 V
     - 0.70 V

Differences from the logic
--------------------------

The bench departs from the logic's outputs in the ways below, and prints
``regulator_held_off = 1`` to say so. Each is listed for review.

- The regulator is held off through the whole run (``en_reg`` low), and with it the ring, divider
  and output buffer. The regulator stays in the deck with its input device on vctrl. A running
  ring needs about 1 ps steps, some 5 CPU minutes per 100 ns of this core, and the save and wake
  together take about 0.6 us of each deck.
- ``en_ref`` is held low with ``en_reg``, because the logic drives both from the same term and
  the refbuf's gated clocks feed only the sampler and PFD. The refbuf's always-on squarer, and so
  ref_clk, runs.
- Until the standby pin rises, the divider and PFD stay in reset, hold stays high and the output
  buffer stays off, because a loop cannot hold lock without its ring. The logic's div_clk comes
  from a 250 MHz source 0.2 ns after each reference edge, as a locked divider's would, so that
  the logic stays in LOCKED while it tracks.
- The reference stops in the middle of standby, from 12 cycles after the standby pin rises (1.5
  us after it in the deck that measures power) to 4 cycles before the pin falls. Only ref_clk and
  the logic's clock would switch in that stretch. A running reference cost 61 CPU seconds per
  microsecond of this core with the loop parked (a 1 us run at tt), so it would take some 6,000 s
  a deck.

Measurements
------------

The LSB is the DAC's measured span over 64 in that window at that corner, from codes 0 and 63
at the deck's save supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``restore_error_lsb``
     - the larger over the two decks of the magnitude of c1 at loop closure less c1 just before
       the standby pin rose, in LSB
   * - ``DECK_restore_error_lsb``
     - that deck's signed value
   * - ``DECK_drift_lsb``
     - change of c1 from 20 ns after isolate rises to the fall of the standby pin
   * - ``DECK_drift_op_lsb``
     - the same from the net current into c1 at an operating point in standby (c1 held at its
       saved level, at each supply) times the time at that supply over C1
   * - ``DECK_isolation_step_lsb``, ``DECK_reconnection_step_lsb``
     - change of c1 across the rise of isolate, and from 1 ns before to 20 ns after its fall
   * - ``DECK_save_decisions``, ``DECK_save_decisions_against_preset``
     - tracking decisions before standby, and those whose majority disagrees with the preset
   * - ``DECK_wake_voteN_code``, ``_above``, ``_unanimous``
     - the logic's votes in the wake
   * - ``DECK_forced``, ``DECK_forced_coarse``
     - whether the wake forced c1, and whether with the coarse current
   * - ``dac_vote_sag_lsb``
     - how far vdac falls from its settled level by the middle clock of a vote
   * - ``power_mw``
     - vdd times the mean vdd current over 1 us of standby from 0.5 us after the pin rises, in
       ``high_to_low`` at 0.70 V
   * - ``cpu_s``, ``cpu_s_RUN``
     - ngspice CPU seconds, in all and by run

The transient's drift must agree with the operating point's within 20 %, or the bench fails.
``power_mw`` leaves out the logic's clocked registers, which are synthesised cells outside
ngspice, and the bench prints ``logic_clocked_registers_in_power = 0`` to say so.

Numerical settings
------------------

The core deck uses trap integration with reltol 1e-3, abstol 1e-13, chgtol 1e-16 and KLU. The
operating point fails at reltol 1e-4. ``set xtrtol=7`` keeps trtol at its default, because XSPICE
would otherwise cut it to 1 for the whole circuit. The comparator's output latch starts low
(``.ic``), because the operating point leaves it at its metastable midpoint.

A 0 V source's PWL corners hold the step to 10 ps for 0.6 ns after each reference edge and
0.2 ns after each falling edge wherever the comparator can be clocked (the save's two votes and
the wake from its first vote), and through the standby entry and the power window. Without them,
runs stopped with the time step too small at comparator clocks and, once the bias was off, at
reference edges. The quiet stretch of standby steps up to 20 ns, because with 0.5 us steps a run stopped there
with the bias off. The short DAC runs step at most 10 ps wherever they clock the comparator.

A deck that still stops with the time step too small runs again with the next of three fixed
settings (the same without KLU, then gear without KLU), and prints the setting it ran with as
``DECK_setting``. The log of each failed setting is kept as ``standby_settingN.log``.

Running it
----------

The bench is not in ``signoff/hyarin.toml`` yet, because no corner runs to its end and because it
takes the band and the lock voltage from the committed blocks of ``tests/cases/`` rather than
measuring them itself. To run one corner, add this entry to a copy of ``signoff/hyarin.toml``
and run ``signoff sim`` there::

   [[bench]]
   name = "standby"
   command = "python3 benches/standby.py"
   cell = ["refbuf", "sampler", "pfd", "pump", "handover", "filter", "regulator",
           "ring", "divider", "outbuf", "bias", "cdac", "comparator", "follower"]
   minutes = 40

   PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/hyarin.toml standby --corner tt

Results
-------

No corner has a complete run yet, so the bench gives no restore error or standby power. The
schematic runs below were made with ``signoff sim`` on the circuits of the standby path (bias
with w0 to w2 and irest, pump with irest and coarse, the follower), with the bench entry added to
a copy of ``signoff/hyarin.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Result
   * - tt
     - ``high_to_low``, ``low_to_high``
     - Both decks ran through the save and the standby entry (0.42 us of each deck, 131 and 146
       CPU seconds in a separate run of the same decks). ``low_to_high`` stopped with the time
       step too small in the quiet stretch of standby at 0.91, 0.97 and 1.99 us with the three
       settings, with the bias off and the reference stopped.
   * - ss_hot
     - ``high_to_low``, ``low_to_high``
     - Both decks stopped with the time step too small at the first votes of the save (44 to
       64 ns) with all three settings. The comparator regenerates for up to 1.2 ns at ss_hot,
       longer than the 0.6 ns of short steps after each edge.
   * - ff_cold
     - none
     - not run

The runs that reached the save show two things about the standby path (schematic, tt):

- The nine clocks of a vote pull vdac down by several LSB. In the short run at 0.70 V with 10 ps
  steps, a vote at code 42 of window 4 took vdac from 344.1 mV settled to 336.0 mV by its middle
  clock (8.1 mV, 11 LSB), and the same run with 0.5 ns steps and short steps only around the
  clocks gave 9.5 mV at code 44, so the figure also depends on the step. In the core deck vlo and
  vhi fell by 11 mV over a vote (313.0 to 302.0 mV), so the references move, not the DAC's top
  plate alone. The short run at ss_hot moved vdac by +0.8 mV. Because vdac sweeps past c1 during
  a vote, a vote is unanimous only when c1 lies farther than the pull from the code's level, and
  tracking holds any code within about 11 LSB. Both save votes of ``low_to_high`` at tt were
  majorities above and not unanimous, so the code held at 42.
- At the standby operating point (c1 held at 336.4 mV, window 4, code 42, tt) the net current
  into c1 is -0.63 pA at 0.70 V and -0.94 pA at 0.665 V, and the follower holds vctrl at 336.41
  mV. About 0.34 pA of that is ngspice's rshunt of 1e12 Ohm on c1. Over 100 us this is a drift
  of about 1 uV (0.002 LSB), far below what the transient resolves at reltol 1e-3, so the 20 %
  agreement between the transient's drift and this figure cannot be shown at tt as the bench
  stands.
- When isolate rises and the bias stops, vctrl falls from 337 to 258 mV within 130 ns and the
  follower brings it back to within 0.1 mV of c1 after about 0.7 us. c1 moved by +0.06 mV
  (0.09 LSB) across the isolation.
