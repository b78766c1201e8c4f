Loop model
==========

The loop model (``hyarin/model.py``) advances the PLL one reference period at a time. At each
reference edge it samples the ring's phase, adds the charge of both pumps to the filter, and then
moves the filter and the regulator exactly to the next edge with a matrix exponential. Every
parameter comes from block measurements in ngspice at the corner of the run
(``hyarin/characterise.py``), so the model follows the circuits as they are when you run it.
The logic's cocotb bench and the ``model`` bench both drive it through the same interface.

Using the model
---------------

You load one corner's measured blocks and step the loop with the logic's outputs:

.. code-block:: python

   from hyarin import model

   blocks = model.Blocks.load("tests/cases/blocks_tt.json", "tt")
   loop = model.Loop(blocks, seed=1)
   observation = loop.cycle(controls)   # controls: the RTL's outputs at this edge
   loop.step_reference(50e-12)          # every later reference edge 50 ps late

``controls`` is a mapping with the RTL's output names as keys. Each value holds for the period
that follows the edge. ``Blocks.load`` refuses a file whose parameters are missing, not finite,
of the wrong sign or for another corner than the one you name.

.. list-table:: Observation of one period
   :header-rows: 1

   * - Attribute
     - Meaning
   * - ``div_edges``
     - rising edges of div_clk in the period, seconds after the edge (0 to 4 ns)
   * - ``pe_large``
     - the handover's flag, 1 while its integrator is past the flag's measured threshold at the
       loop's current
   * - ``cmp``
     - the comparator's decision on c1 against the DAC, new at each edge with cmp_clk high
   * - ``phase_error``
     - ring crossing minus sampling instant, NaN while the loop is open or the divider in reset
   * - ``vctrl``, ``c1``, ``frequency``
     - filter voltages at the end of the period and the ring's frequency at the edge

Equations
---------

The state holds vctrl (on C2), c1 (on C1), vreg and the integral of vreg over the period. Between
edges it follows

.. math::

   C_2 \dot v_{ctrl} = (c_1 - v_{ctrl})/R_1 + i_{f}, \qquad
   C_1 \dot c_1 = (v_{ctrl} - c_1)/R_1 + i_{force}, \qquad
   \dot v_{reg} = \omega_p (G v_{ctrl} - v_{reg})

while C1 is connected. :math:`i_f` is the follower's measured leakage onto vctrl with its enable
low (``follower.leakage_vctrl``). While ``isolate`` is high, the follower holds vctrl at
:math:`c_1 + V_{os}` with its measured offset (``follower.offset``) and takes every charge put on
vctrl, so only C1 integrates, :math:`C_1 \dot c_1 = i_{force}`. The follower's hold is taken as
immediate, because vctrl already sits at c1 when C1 is isolated and the follower has only to keep
it there. :math:`i_{force}` is C1's measured leakage while ``isolate`` is high, plus
the restore current while ``en_bias`` is high: ``force.up_fine`` or ``force.up_coarse`` with
``force_up``, less the ``dn`` pair with ``force_dn``, the weight chosen by ``coarse``. With
``en_reg`` low the regulator's target is 0. The currents are constant over a period, so the step
is exact.

The comparator compares c1 with the DAC's level at the code in the window that the logic selects,
:math:`v_{lo,w} + (v_{hi,w} - v_{lo,w})\,k/64`, with each window's measured pair from
``dac.windows``. Band search presets c1 in window 4, and the model takes that window's mid code for
the bands that band search can keep.

At the edge the pumps' charges are added to vctrl as :math:`\Delta v_{ctrl} = (Q_s + Q_p)/C_2`:

.. math::

   Q_s = \frac{i_{ss}}{i_{ss,meas}} Q_{meas}(e), \qquad
   Q_p = i_{pfd} (k_{up}(v_{ctrl}, N)\, t_{up} - k_{dn}(v_{ctrl}, N)\, t_{dn}), \qquad
   i_{pfd} = h(x)\, i_{total}, \quad i_{ss} = (1 - h(x))\, i_{total}

:math:`Q_{meas}(e)` is the sampling pump's measured charge against phase error :math:`e`, extended
beyond its sweep by :math:`Q(e) = -Q(e - T_{ring}/2)`, because the ring's differential waveform
is odd over half a period. :math:`k_{up}` and :math:`k_{dn}` are the PFD pump's currents per unit
of ipfd. :math:`t_{up}` and :math:`t_{dn}` come from a tri-state PFD that sees the divider's edges
and the reference edge at :math:`d_{div} - \delta_{pfd}`, so that it reads :math:`e + \delta_{pfd}`
in lock. A PFD released after an edge misses that edge's reference. The handover's integrator
:math:`x` follows the XOR width :math:`w = t_{up} + t_{dn}` with the time constant measured at a
static error of :math:`w_k`, :math:`x_{k+1} = x_k e^{-T/\tau(w_k)} + w_k (1 - e^{-T/\tau(w_k)})`,
and :math:`h(x)` is the measured law. ``pe_large`` rises in the period in which :math:`x` passes the
measured rising threshold and falls when it drops below the falling one. The law, the time
constant and both thresholds are those at the loop's :math:`i_{total}`.
``boost`` multiplies :math:`i_{total}` by the bias block's measured factor.

The ring runs at :math:`f = F_{band}(v_{reg}/G)`, where :math:`F_{band}` is the band's tuning curve
against vctrl at DC, so the regulator's gain cancels in lock and only its pole acts. The ring's
phase is taken quadratic in time over the period, from the frequency at the edge and the mean vreg
of the exact step. The divider counts the ring's rising crossings. After div_rst falls (160 ps
after the edge), the first crossing is crossing zero and the first div edge comes
:math:`N - 1` crossings later, plus the measured delay, then one every N crossings.

The linear loop used for bandwidth, phase margin and jitter is

.. math::

   L(s) = \frac{K_d}{T} \, \frac{1 + s R_1 C_1}{s (C_1 + C_2)(1 + s R_1 C_1 C_2 / (C_1 + C_2))}
          \, \frac{1}{1 + s/\omega_p} \, \frac{K_{vco}}{N f_{ref}\, s} \, e^{-sT/2}

where :math:`K_d` is the incremental charge per second of error of both paths at a given error,
with the handover's share taken at that error, and :math:`K_{vco}` the tuning curve's slope at the
lock point. The bandwidth is the last -3 dB point of :math:`|L/(1 + L)|`. Each noise source is
shaped by its own closed-loop transfer: reference-side timing by :math:`L/(1+L)`, current on vctrl
and R1's series voltage through the filter, the regulator and :math:`K_{vco}/s`, noise on vreg by
:math:`K_{vco}/(G s)`, and the ring's own phase noise by :math:`1/(1+L)`. The filter resistor adds
:math:`4kTR_1`.

Parameters
----------

``python3 -m hyarin.characterise --corner CORNER --output FILE`` measures every parameter through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` when signoff gives them. Every block is loaded as in
the core: the ring carries the core's 6.74 fF on each node, the sampler's and divider's runs see the
ring as it is loaded in ``circuits/hyarin.sp``, and every bench net carries cwire.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - tuning curves, regulator gain
     - ring, regulator and bias at bands 0, 5, 10 and 15, vctrl 0.25 to 0.5 V in 50 mV steps,
       2 ns windows, 2 ps step; a level at which the ring does not run is left out, and the other
       bands are interpolated with the period quadratic in the band code
   * - itotal against code, boost factor, the DAC's span in each of its eight windows
     - bias at each code into the handover's input, transient from the enable, read at 20 ns
   * - PFD pump per unit of ipfd against vctrl and N, fine and coarse force currents onto c1
     - pump with ipfd = 13.5 uA, DC sweep of vctrl for up and dn at N = 14 to 18; the force
       currents with irest at the bias's measured value
   * - sampling pump charge against error
     - ring at the 4 GHz lock point with refbuf and sampler, iss = 13.5 uA, two runs of 24 reference
       edges. In the first the reference slips by 0.618 of a ring period each cycle. Its ring
       crossings place the edges of the second at errors from -80 to +80 ps, 3 ps apart near the
       crossing. The charge into vctrl in each period is read from the clamp, and the gain is a line
       fitted within 6 ps of each error. Both runs take a 5 ps step, and the second ends 2 ns
       after its last sample
   * - divider delay, release rule, PFD offset
     - ring with refbuf, divider and PFD, released 160 ps after an edge at N = 16
   * - handover law, time constant, pe_large's thresholds
     - PFD and handover at itrim codes 0, 4 and 7 with div late by 0, 15, 30, 45 and 60 ps, each
       integrator preset near its settled level (see `Handover law`_); pe_large's trip level from
       a DC sweep of the integrator
   * - regulator pole
     - AC from vctrl to vreg with the ring's measured current and slope as its load
   * - R1, C1, C2, C1's leakage
     - AC impedance of the filter from vctrl, fitted; operating point with ``isolate`` high
   * - follower offset and leakage onto vctrl
     - the follower's offset from c1 to vctrl (nominal), and its output's leakage into vctrl in
       lock with its enable low
   * - comparator offset and noise
     - slow ramp on inp over 24 decisions; input pair ``.noise`` through the measured integration
       window

The files ``tests/cases/blocks_CORNER.json`` are generated by ``make model-blocks`` and say so in
their ``generated_by`` key.

Handover law
------------

The handover's integrator (vint) is the only slow node of the PFD and handover, so its level at
one reference edge sets its level at the next. Near a settled point this step is a line in the
level, whose fixed point is the settled level and whose slope gives the time constant
(:math:`\tau = -T/\ln(1 + \text{slope})`). ``characterise.handover()`` runs every code and every
error as copies side by side in one deck, twice:

1. Each copy starts with vint preset 0.1 V below or above pe_large's trip level and runs for one
   reference period at a 5 ps step. The line through a law point's two copies gives a first
   estimate of its settled level.
2. Each copy starts again 5 mV below or above that estimate and runs for one period. The line
   through the two copies gives the settled level and the time constant. The share of the
   steered current in ipfd over the period, taken on a line in the level, gives the law.

pe_large's trip level comes from a DC sweep of vint, up and then down, with up and dn low. The
threshold is the static error at which the settled level at the reference edge, where the logic
samples the flag, reaches the trip level. The second run adds a law point at the first estimate
of each threshold, placed 15 % further out where that estimate lies past 60 ps, because the
settled level bends over there. The threshold is interpolated between the settled levels, and 0
means that the flag is high at every error. No corner shows a difference between the rising and
the falling trip level.

The transistor models give ngspice no truncation error, so every step is the largest step unless
a breakpoint shortens it. At a 5 ps step a law point moved by up to 0.045 of share with the other
copies in its deck (code 7 at 30 ps, tt), because the XOR's pulses fall differently on the steps.
The second run therefore has breakpoints every 2 ps from 20 ps before each rising edge until
150 ps after the latest div edge, and from 20 ps before each falling edge until 40 ps after the
latest, where a 5 ps step can stall on the PFD's reset at ff_cold. With them code 7's points at
0 and 30 ps at tt lie within 0.001 of share of a run at a 1 ps step, with or without three other
errors in the deck. The decks take KLU, which gives the same waveforms as the default solver
within 1e-7 V in about two thirds of the CPU time.

Each entry of ``handover.laws`` in the blocks data holds the following. The file's own
``handover.share`` and ``handover.time_constant`` are code 4's law and its time constant at zero
error.

.. list-table:: Handover law entry
   :header-rows: 1

   * - Key
     - Meaning
   * - ``itotal``
     - the code's loop current, A
   * - ``share``
     - share of the steered current in ipfd at each error of ``handover.phase_error``
   * - ``time_constant``
     - the integrator's time constant settled at each error, s
   * - ``vint``
     - the integrator's settled level at the reference edge at each error, V
   * - ``pe_large_rise``, ``pe_large_fall``
     - PFD error above which pe_large rises and below which it falls, s

At zero error the time constant is about 36 ns at tt, 50 ns at ss_hot and 24 ns at ff_cold. It
falls as the error grows, to 0.36 to 0.57 of that at 60 ps, because the charge that each XOR
pulse delivers falls as vint rises.

Checking the laws
~~~~~~~~~~~~~~~~~

``python3 -m hyarin.characterise --corner CORNER --handover-check --output FILE`` measures the
bias, runs ``handover()`` at codes 0, 4 and 7 (``--codes`` takes others) and then runs every code
from rest for 400 ns, at least 7.5 time constants at every corner, with copies 1 ps either side of
each threshold. It prints both and writes them to FILE with their ngspice CPU time. It takes about
2,000 s of CPU a corner and is not part of CI. The table gives its figures on the schematic, each
settled law point with the 400 ns run's in parentheses. The 400 ns run's time constant is that of
its last approach, from 20 mV to 0.5 mV off its final level.

.. list-table:: Settled laws against 400 ns runs (schematic)
   :header-rows: 1

   * - Corner
     - Code
     - Largest share difference
     - pe_large threshold, ps
     - Time constant at 0 ps, ns
   * - tt
     - 0
     - 0.002
     - 0.0 (0.0)
     - 37.0 (37.6)
   * - tt
     - 4
     - 0.002
     - 31.2 (31.1)
     - 36.5 (36.6)
   * - tt
     - 7
     - 0.002
     - 75.7 (74.2)
     - 36.3 (36.4)
   * - ss_hot
     - 0
     - 0.001
     - 0.0 (0.0)
     - 51.4 (51.6)
   * - ss_hot
     - 4
     - 0.001
     - 37.7 (37.5)
     - 50.4 (50.5)
   * - ss_hot
     - 7
     - 0.002
     - 104.7 (105.0)
     - 49.9 (50.2)

The ff_cold check was not run to its end for this table. Every law point at tt and ss_hot lies
within 0.002 of share of the 400 ns run, against the 0.05 that the laws need.

In the 400 ns runs pe_large is low at every reference edge 1 ps below each threshold and high
1 ps above it, except at code 7 at tt and ss_hot, where the threshold lies past 60 ps, beyond the law's last
point, and the flag was already high 1 ps below it. At code 0 the flag is high at every error at
tt and ss_hot.

The settled laws take less ngspice CPU time than the 60 ns segments that they replace. The table
gives both for ``handover_laws()`` at each corner, run one after the other on one core, for all
three codes and for codes 0 and 4, the loop bench's set at loop codes 1 to 3.

.. list-table:: ngspice CPU time of the handover laws, seconds (schematic)
   :header-rows: 1

   * - Codes
     - tt
     - ss_hot
     - ff_cold
   * - 0, 4 and 7, 60 ns segments
     - 122.1
     - 110.9
     - 103.5
   * - 0, 4 and 7, settled
     - 104.3
     - 90.2
     - 80.1
   * - 0 and 4, 60 ns segments
     - 86.0
     - 68.2
     - 64.0
   * - 0 and 4, settled
     - 51.3
     - 44.6
     - 49.2

The model interpolates the laws in itotal between codes 0, 4 and 7, which is coarse at the codes
that ``rtl/itrim_table.svh`` uses. Settled at code 2 at tt, the share at zero error is 0.229 and
pe_large's threshold 19.4 ps, against 0.337 and 15.6 ps interpolated between codes 0 and 4. At
code 1 at ff_cold they are 0.344 and 11.8 ps, against 0.447 and 6.4 ps (``characterise.handover()``
at that code alone, schematic).

Model bench
-----------

The ``model`` bench of ``signoff/hyarin.toml`` runs ``benches/model.py``. You can run it yourself
with ``signoff sim signoff/hyarin.toml model --corner CORNER`` (with ``build/venv/bin`` first on
PATH) or with ``make model CORNER=CORNER``. It measures the blocks as above, then evaluates every
band and N that band search can keep at that corner, each at the itrim code that
``rtl/itrim_table.svh`` gives. Band search can keep the two bands whose frequencies at the DAC's
mid code bracket N times 250 MHz, or an end band, and only where the band's lock point lies inside
the control range (0.2 to 0.5 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``bandwidth_min_mhz``, ``bandwidth_max_mhz``
     - closed-loop -3 dB frequency of the phase transfer in lock, over bands and N
   * - ``phase_margin_deg``
     - smallest margin of the linearised loop at phase errors from -80 to +80 ps about the
       sampler's zero (17 points through the handover), with the table's current and with it doubled
   * - ``gain_ratio_min``, ``gain_ratio_max``
     - sampling pump's charge per second of error per unit of iss, over the PFD pump's current per
       unit of ipfd, at the lock point
   * - ``jitter_ps`` and ``jitter_SOURCE_ps``
     - rms jitter from 100 kHz to 100 MHz at 4 GHz, in the band that band search keeps, with the
       sources of ``hyarin/noise.py`` and R1's thermal noise
   * - ``cold_start_ns``
     - the logic's RTL in Icarus driving the model from rst_n's release (``hyarin/cosim.py``),
       with vctrl and c1 starting at the middle of the control range, the worst of N = 14 to 18
   * - ``relock_ns``, ``relock_best_ns``
     - the worst and the best over every wake of `Relock`_ of the time from the standby pin's fall
       to the first reference edge after which the phase error stays within 10 ps for 25 edges
   * - ``relock_pin_ns``, ``relock_pin_best_ns``
     - the worst and the best over the same wakes of the time from the standby pin's fall to the
       lock pin's rise
   * - ``relock_pin_error_ps``, ``relock_pin_error_best_ps``
     - the worst and the best absolute phase error at the lock pin's rise
   * - ``relock_worst_wake``, ``relock_pin_worst_wake``, ``relock_pin_error_worst_wake``
     - the number of the wake that gave each worst figure, as the bench's log and ``wakes.csv``
       number them
   * - ``relock_wakes``
     - the number of wakes that ran
   * - ``characterise_cpu_s``, ``cosim_cpu_s``, ``ngspice_cpu_s``
     - ngspice CPU time of the block measurements, CPU time of the Icarus sessions (their build
       included), and the CPU time of every child process of the bench

A part that cannot run is reported as failed, never as a zero. The bench prints every figure that
could be computed and then exits non-zero if any part failed. A wake that does not settle, whose
lock pin does not rise within 1,000 cycles of the wake, or after which band search runs fails the
relock part, and so does a blocks file without the follower's figures.

With ``--loop`` the bench measures only the blocks that the loop run needs at its band (no noise,
no other bands), runs the loop bench's transistor deck through ``loop.run`` and prints the loop's
figures with ``model_error_pct``. The model's trajectory after the 50 ps reference step at N = 16
starts from the transistor loop's state at the step (``model.step_from_state``). The model takes
the run's phase error at the last sampling instant before the step, its own lock voltage on vctrl
with c1 offset from it as the run's c1 is from its vctrl, and its handover integrator from the
run's errors before the step. It cannot take the run's vctrl itself, because its tuning curve
differs from the ring's by more than the slow tail's share of vctrl (about 0.05 mV).
``model_error_pct`` is the larger of the relative
error of the fitted settling time constant (one exponential fitted to each trajectory over the
150 ns after the step) and the largest difference of the two trajectories, each taken about its
own fitted final value, as a percentage of the step.

Relock
------

The logic runs one Icarus session at each N. Each session makes the cold start that gives
``cold_start_ns``, and the sessions at N = 14, 16 and 18 then make their wakes one after another.
Before each wake the loop must hold lock with a valid stored code, and it then runs 250 more
reference cycles. The standby pin is high for 100 us and falls, and the session runs until the
phase error has settled and the lock pin has risen.

.. list-table:: Wakes of the model bench
   :header-rows: 1

   * - N
     - Wakes
     - Ring phase at the wake
     - c1 at the wake
   * - 14, 18
     - 8 each
     - k/8 of a ring cycle, k = 0 to 7
     - as 100 us of the measured leakage leave it
   * - 16
     - 16
     - k/16, k = 0 to 15
     - as 100 us of the measured leakage leave it
   * - 16
     - 8
     - k/4, k = 0 to 3
     - 1.5 LSB above, or 1.5 LSB below, the stored code's level

The ring is stopped in standby. The bench adds the wake's phase to the stopped ring, so the released
divider's first edge falls anywhere within one ring cycle of the reference and the phase error at
the release covers a whole ring period. The last eight wakes stand for a long standby whose drift
the restore must correct. The logic forces c1 only when nine comparisons at the code agree and a
majority then places c1 beyond the next code's level, so c1 is put half an LSB beyond that level.

The standby costs the same CPU time at any length. The logic runs 64 reference cycles into
standby, and every output and the sequencer's registers (state, timers, vote, restore and codes)
must then stay unchanged for 8 more cycles. The model then advances the parked loop over the rest of
the 100 us in one exact step (``Loop.idle``), in which c1 moves by the measured leakage over C1,
vctrl follows it with the follower's offset, vreg decays, and the handover's integrator decays with
its own time constant. This is exact because nothing in the logic counts the length of a standby:

- The sequencer waits in STANDBY for the synchronised pin and changes no register there, apart from
  the DAC's reset, which it sets on entry. Its timer (at most 32 cycles when it enters) and the
  boost timer (at most 50) run down to zero and stop.
- The restore sequencer drops to idle at once, because a restore is allowed only in PRESET and WAKE,
  and a vote under way ends within 13 cycles. The lock detector is held in its reset state, because
  it runs only in ACQUIRE and LOCKED.
- The divider's counter and the reference check's idle counter run on div_clk, which stops with the
  ring. The reference check's toggle flips on every fall of ref_clk, so its value depends on the
  length's parity, but the check only looks for a change and is disarmed outside LOCKED.
- The register block changes only on a write.

The wake itself starts the bias timer, so its timing does not depend on the standby's length.
``tests/test_model_standby.py`` checks the exact step against single periods and C1's drift over
100 us against a hand value.

The bench writes every wake's figures to ``wakes.csv`` in its run folder and its trajectory to
``logic_N/relock_N_1_wakeK.csv``. The log gives for each wake the divider's release, the phase error
there, the time until pe_large last fell, the settling, the lock pin, and the restore cycles.

itrim table
-----------

``make itrim-table`` writes ``rtl/itrim_table.svh`` from ``tests/cases/blocks_{tt,ss_hot,ff_cold}.json``
(``python3 -m hyarin.model``). Each entry (band, N) holds the code whose closed-loop bandwidth,
at every corner where band search can keep that band for that N, lies nearest the 7 to 10 MHz
window and inside 5 to 12 MHz where any code does. An entry that no corner can keep is 4. The
command prints each entry with its bandwidth at each corner. The model bench and the logic read the
same file, so you must run ``make model-blocks`` and then ``make itrim-table`` after a change to
the loop's blocks, and commit both.

What is not modelled
--------------------

The model takes the follower's nominal offset only, not its spread over mismatch, and holds vctrl
at once, although the follower takes about 1 us to bring vctrl in from far off. Blocks measured before the standby path was built
(one span in all eight windows and one force current for both weights, as in the files of
``tests/cases/``) carry no follower. They are read with vctrl held at c1 exactly and no leakage,
and the model bench refuses them for its relock. Note also the following simplifications:

- The sampling pump's charge curve is measured once, at the 4 GHz lock point, and scaled with iss.
  Its shape does not follow the ring's slope in other bands.
- The handover law, its time constants and pe_large's thresholds are interpolated by itotal
  between codes 0, 4 and 7, and a boosted current above code 7's takes code 7's. The integrator's
  time constant is taken at the period's XOR width, although in the circuit it also depends on how
  far the integrator is from its settled level. A blocks file whose laws carry no time constants or
  thresholds is read with its one time constant and with each law's midpoint as both thresholds.
- The bias starts and the ring runs in the period in which ``en_bias`` and ``en_reg`` are both
  high. Band switching is immediate.
- Bands other than 0, 5, 10 and 15 come from the fit of the period against the band code. The
  fit's residual at the measured bands is in the blocks file (``tuning.fit_residual``).
- The pump currents scale linearly with ipfd from their measurement at 13.5 uA.
- The model reports its sampling instants at the reference edge, so div_clk's edges carry the
  refbuf's delay to ref_s (about 35 to 55 ps) as an offset.

Results
-------

The figures below come from the sign-off run of this commit's circuits (``.ci/run`` on a clean
clone, bench ``model``; model, with the blocks measured on the schematic in the same run). The
sampler has tails of a third of iss and a degeneration of an rvt and an lvt device
(``doc/attempts/pump_balance-3.rst``), the refbuf is that of ``doc/attempts/sampler_offset-3.rst``,
and the handover's law is measured at codes 0, 4 and 7.

.. list-table:: Model figures (sign-off run)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - bandwidth_min_mhz, bandwidth_max_mhz
     - 8.293, 9.502
     - 7.770, 9.224
     - 7.688, 8.139
     - 5 to 12
   * - phase_margin_deg
     - 57.29
     - 53.50
     - 56.17
     - at least 50
   * - gain_ratio_min, gain_ratio_max
     - 1.1810, 1.5080
     - 0.9890, 1.2611
     - 1.2477, 1.5953
     - 0.8 to 1.25
   * - cold_start_ns
     - 1911
     - 2511
     - 1563
     - at most 4000
   * - relock_ns (the earlier bench's one wake, N = 16, phase 0)
     - 279
     - 179
     - 255
     - at most 400
   * - jitter_ps (resistor's share)
     - 2.881 (2.638)
     - 2.983 (2.559)
     - 2.843 (2.653)
     - at most 5 (stretch 3.5)
   * - ngspice CPU, s
     - 575.0
     - 552.2
     - 539.7
     -

The sampling path's charge per second of error per unit of iss at its zero is 1.47, 1.17 and
1.48 at tt, ss_hot and ff_cold, against 1.06 to 1.09 for the PFD pump per unit of ipfd at N = 16.
That slope is a line fitted within 6 ps of the zero. Fitted within 12 ps it is 1.24, 1.17 and
1.47, and within 20 ps 1.15, 1.10 and 1.38. The samples of the run that jumps through the errors
still scatter about those of the slow run by up to 0.1 fC, which moves the 6 ps fit by up to 20 %.

Before the sampler was changed, the sign-off run of the first loop's circuits (``.ci/run`` on a
clean clone) gave bandwidths of 7.4 to 9.1 MHz, phase margins of 59.9, 54.4 and 48.7 degrees,
gain ratios of 0.98 to 1.254, 0.681 to 0.868 and 1.279 to 1.636, cold starts of 1923, 2567 and
1519 ns, relocks of 283, 179 and 263 ns and 2.96, 2.92 and 2.83 ps of jitter at tt, ss_hot and
ff_cold.

.. list-table:: Jitter by source, ps rms at 4 GHz (model, sign-off run)
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - resistor
     - 2.6382
     - 2.5585
     - 2.6525
   * - regulator
     - 0.6802
     - 0.8737
     - 0.6225
   * - ring
     - 0.8246
     - 1.1932
     - 0.6587
   * - sampler
     - 0.3817
     - 0.3447
     - 0.4003
   * - pump
     - 0.2263
     - 0.2095
     - 0.2479
   * - refbuf
     - 0.0421
     - 0.0643
     - 0.0283

The bandwidth rows, the phase margin, cold start, relock and jitter are met at all three
corners. ``pump_balance_low`` is met at all three and ``pump_balance_high`` at none. At tt and
ff_cold the ratio reaches 1.51 and 1.60 at N = 14 (``doc/attempts/pump_balance-3.rst``).

Bandwidths of 7 to 10 MHz need 0.62 to 0.90 of the nominal loop current at tt, 0.90 to 1.50 at
ss_hot and 0.53 to 0.76 at ff_cold (``make itrim-table`` prints these). One entry of the table,
band 14 at N = 18, gives 4.9 MHz at ss_hot, where band search does not keep it.

The jitter is dominated by R1's thermal noise, which peaks near the loop's bandwidth. The plot
below is the tt estimate from ``doc/plots/phase_noise.py`` (``make phase-noise``), made with the
present blocks (``tests/cases/blocks_tt.json``) and the noise sources measured at band 9 with
itrim 2 (2.88 ps).

.. image:: phase_noise_tt.png

Relock over the wakes
~~~~~~~~~~~~~~~~~~~~~

The table gives the model bench's runs on the circuits with the standby path (follower, irest with
its fine and coarse weights, eight DAC windows), one ``signoff sim signoff/hyarin.toml model
--corner CORNER`` at each corner, before these circuits were committed (model, with the blocks
measured on the schematic in the same run). In those runs ``hyarin/oscillator.py`` and
``hyarin/noise.py`` instantiated the bias and the pump on their new ports. The wakes after 100 us
and the wakes after a long standby are given apart, each as worst and best over its wakes.

.. list-table:: Relock over the wakes (model, runs on the standby path's circuits)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - relock_ns, 32 wakes after 100 us
     - 659 (167)
     - 287 (167)
     - 303 (167)
     - at most 400
   * - relock_pin_ns, 32 wakes after 100 us
     - 719 (327)
     - 391 (327)
     - 403 (327)
     - at most 400
   * - relock_pin_error_ps, 32 wakes after 100 us
     - 6.94 (0.63)
     - 5.20 (0.07)
     - 6.08 (0.88)
     - at most 10
   * - relock_ns, 8 wakes after a long standby
     - 1027 (519)
     - 1319 (515)
     - 959 (523)
     - at most 400
   * - relock_pin_ns, 8 wakes after a long standby
     - 1159 (639)
     - 1095 (327)
     - 1143 (655)
     - at most 400
   * - relock_pin_error_ps, 8 wakes after a long standby
     - 9.72 (2.12)
     - 25.38 (1.23)
     - 6.95 (0.94)
     - at most 10
   * - fine restore current up and down, uA
     - 3.8, 3.8
     - 3.3, 3.2
     - 4.8, 4.7
     -
   * - follower offset, mV, and its leakage onto vctrl in lock, pA
     - -0.019, +3.24
     - -0.139, +5.00
     - -0.010, +1.77
     -

The bench prints the worst over all 40 wakes, so it gives 1027, 1319 and 959 ns for
``relock_ns``. C1's leakage (5.5, 11.0 and 3.2 pA) moves c1 by 7.6, 12.7 and 5.5 uV in 100 us,
one or two hundredths of an LSB, and the follower's offset shares at most 4.5 uV into C1 at the
reconnection, so the wakes after 100 us differ by the ring's phase and by where c1 sits against
its stored code.

A wake after 100 us is released 167 ns after the standby pin falls when the first majority
decision is not unanimous, and 231 ns after it when that decision is unanimous and the one at the
next code does not confirm it. The lock pin rises no earlier than 160 ns after the release, so it
rises at 327 ns after the first kind and at 391 ns or later after the second. The ff_cold wake
whose pin rose at 403 ns (N = 14, phase 0.5) is of the second kind, with pe_large high for 28 ns
after the release. The tt wake at 659 ns (N = 16, phase 0.6875) started with c1 0.98 LSB above its
code, which tracking had left there, because it moves the code only on nine equal decisions. The
wake's check took that for a drift and ran the restore, and its five single-cycle bursts with a
decision of about 16 cycles before each released the loop at 559 ns.

Every wake after a long standby misses the row. Where the restore runs (18 of the 24 wakes), it
makes 4 to 25 bursts of one or two cycles, each after a decision of about 16 reference cycles,
and releases the loop at 495 to 999 ns. The fine step (0.21, 0.15 and 0.33 mV a cycle at tt,
ss_hot and ff_cold) is smaller than the comparator's noise (0.43, 0.48 and 0.40 mV rms), so the
decisions near the code's level wander. Where the check's decisions are not unanimous and no
restore runs, c1 is released 0.76 to 1.14 mV from its lock value, and the loop takes 350 to 380 ns
after the release to bring the error within 10 ps. That tail is the closed loop's slow pole near
the filter's zero (R1·C1 is 119 ns at tt). The lock
pin can rise while the error is still above 10 ps (25.4 ps at ss_hot), because the pin's rule
sees the error only through pe_large.

CPU time
--------

The logic sessions (``cosim_cpu_s``) took 26.4, 29.4 and 20.0 s of CPU at tt, ss_hot and ff_cold
in the runs of `Relock over the wakes`_, against 592.4, 579.0 and 490.5 s of ngspice CPU for the
block measurements (``characterise_cpu_s``), and the whole bench took 732, 683 and 572 s of CPU
(user and system time of ``signoff sim``). The bench builds rtl/ once for its five sessions. On
``tests/cases/blocks_tt.json`` the earlier bench's five cold starts and its one wake, which ran
every cycle of the 100 us standby in Icarus, took 29.2 s, and the present five sessions with
their 40 wakes take 25.2 s, so the wakes cost no CPU time on balance.

The block measurements run two ngspice at a time: the handover laws and then the regulator,
pump, divider, filter and comparator beside the tuning and the sampler. Their CPU time is
unchanged, and their wall time falls by about a third (263 s for 391 s of CPU in
``signoff sim signoff/hyarin.toml model --corner tt``, schematic, with the same figures as
before). This matters where a planted fault reruns the bench, because signoff gives each fault's
rerun one core slot and runs its corners one after another.

Every transient of the block measurements runs at its largest time step for nearly all of its
span, so its CPU time follows the simulated time over that step. The time points below do not
depend on the machine's load, which moves the seconds by up to half.

.. list-table:: Transients of the block measurements, time points at tt
   :header-rows: 1

   * - Run
     - Simulated time
     - Largest step
     - Time points
   * - tuning, each of bands 0, 5, 10 and 15
     - 27 ns
     - 2 ps
     - 13,538
   * - bias at every code
     - 22 ns, read at 20 ns
     - 10 ps
     - (not kept)
   * - sampler, spread run
     - 101 ns
     - 5 ps
     - 20,504
   * - sampler, placed run
     - to 2 ns after its last sample (97 ns, 101 ns before)
     - 5 ps
     - 20,507 for 101 ns
   * - divider
     - 11.5 ns
     - 2 ps
     - 5,793
   * - handover, first estimate, 30 copies
     - 4.5 ns
     - 5 ps
     - 956
   * - handover, settled points, 34 copies
     - 4.5 ns
     - 5 ps, and 2 ps through the edges
     - 1,811
   * - comparator
     - 100 ns
     - 5 ps
     - 20,302

The bias run stops at 22 ns and the placed sampler run 2 ns after its last sample, which moves no
block figure by more than 1e-4. Coarser steps were also tried against finer runs at tt on the same
blocks, and only the bias and the sampler's stop were kept:

- Tuning (kept at 2 ps). Under trapezoidal integration the ring runs slow by an amount that grows with the
  square of the step times the frequency. Against a 1 ps run, a 2 ps step reads band 10 at
  0.35 V (4.32 GHz) 0.02 % low and a 4 ps step 0.10 % low, and band 15 at 0.5 V (9.17 GHz)
  0.10 % and 0.48 % low. At 4 ps every entry of the frequency table between 3.5 and 4.5 GHz is
  0.05 to 0.09 % below the 2 ps one at each corner, and Kvco at the lock point is 0.17 % lower.
  The step still gives 50 steps a cycle up to 4.5 GHz.
- Bias. The currents read at 20 ns are within 8e-5 of those at 38 ns at ss_hot, where the bias
  starts slowest, and within 7e-6 at tt and 4e-6 at ff_cold. The DAC span moves by less than
  3 uV.
- Handover (kept at 5 ps, with 2 ps through the edges in the settled runs). In the earlier 60 ns
  segments at code 4 at tt the share at 30 ps was 0.705 at 5 ps, 0.678 at 2.5 ps and 0.551 at
  7.5 ps, and a largest step of 10 ps or more stops with ``Timestep too small`` on ref_d.
  `Handover law`_ gives the breakpoints that settle the share at a 5 ps step.
- Sampler (kept at 5 ps). The slope at the sampler's zero is a line through the few samples that fall within
  6 ps of it, so it does not settle with the step. At tt it is 0.0160, 0.0190 and 0.0177 fC/ps at
  4, 5 and 6.25 ps. At 5 ps, moving the lock point by -0.1 and +0.1 mV gives 0.0206 and
  0.0166 fC/ps against 0.0190, and at ff_cold 0.0292 and 0.0163 against 0.0201. The 6.25 ps run
  lies no further from the 4 ps run than the 5 ps run does.

A 4 ps tuning step moves the lock point by 0.1 to 0.2 mV, and with it the phase of every
spread sample, so the sampler's slope moves by as much as that shift alone moves it. Every other
block parameter (Kvco, divider delay and PFD offset, handover shares, bias currents, regulator,
filter, comparator) moved by less than 0.2 % (0.03 ps for the PFD offset). The model's figures
follow the slope, as the table shows for the runs ``signoff sim signoff/hyarin.toml model
--corner CORNER`` on the schematic with a 4 ps tuning step and a 6.25 ps sampler step against the
sign-off run. Because those moves come from the sampler's scatter and not from the blocks (listed
as model_sampler_scatter), the steps stay at 2 and 5 ps until the sampler's slope is measured in a
way that settles.

.. list-table:: Model figures, sign-off run against the runs with the coarser steps (not kept)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - sampler slope at its zero, fC/ps
     - 0.0190, 0.0159
     - 0.0162, 0.0162
     - 0.0201, 0.0242
   * - sampler zero, ps
     - 1.00, 1.44
     - 1.49, 0.29
     - 2.39, 2.82
   * - bandwidth_min_mhz, bandwidth_max_mhz
     - 8.293, 9.502 and 7.364, 8.478
     - 7.770, 9.224 and 7.727, 9.159
     - 7.688, 8.139 and 8.167, 8.648
   * - phase_margin_deg
     - 57.29, 55.23
     - 53.50, 51.43
     - 56.17, 57.40
   * - gain_ratio_min, gain_ratio_max
     - 1.181, 1.508 and 0.984, 1.257
     - 0.989, 1.261 and 0.987, 1.258
     - 1.248, 1.595 and 1.502, 1.921
   * - cold_start_ns, relock_ns
     - 1911, 279 and 1907, 267
     - 2511, 179 and 2507, 179
     - 1563, 255 and 1559, 255
   * - jitter_ps
     - 2.881, 3.111
     - 2.983, 2.974
     - 2.843, 2.751

.. list-table:: CPU time of the model bench with the coarser steps (not kept), seconds
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
     - ff_cold
   * - bias
     - 8
     - 13
     - 15
   * - tuning
     - 61
     - 68
     - 80
   * - pump, regulator, filter
     - 1
     - 2
     - 3
   * - sampler
     - 160
     - 121
     - 104
   * - divider
     - 32
     - 26
     - 27
   * - handover, three codes
     - 112
     - 146
     - 146
   * - comparator
     - 4
     - 5
     - 6
   * - ``characterise_cpu_s``
     - 378.9
     - 381.3
     - 380.4
   * - ``ngspice_cpu_s``
     - 480.3
     - 472.9
     - 503.9
   * - the bench's own Python, at most
     - 9.0
     - 8.5
     - 9.4

``ngspice_cpu_s`` counts the user time of every child process of the bench, so it also holds the
Icarus runs. The bench's own Python time is at most the user and system time of ``signoff sim``
(``/usr/bin/time -v``) less ``ngspice_cpu_s``. Counted in time points, the coarser steps took half
of the tuning's and 79 % of the sampler's, and the bias run simulates 55 % of its former 40 ns.

What was not run
----------------

The model bench was not run at the crossings of ``doc/corners.rst``, because the block
measurements name their corner from the run's header and cannot name a crossing (listed as
model_crossings). Its runs with the wire load doubled are those of ``make wireload``
(``doc/wire_load.rst``).

