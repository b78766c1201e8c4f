Design failures
===============

Each failure met while closing the loop is kept here with its cause and its fix. Failures met
inside one block are kept in that block's design note, in its "Failures" section:
`doc/blocks/oscillator.rst` (ring, regulator, bias), `doc/blocks/sampling.rst` (refbuf, sampler),
`doc/blocks/frequency-path.rst` (PFD, pump, handover), `doc/blocks/clock-path.rst` (divider,
output buffer) and `doc/blocks/control-store.rst` (filter, DAC, comparator).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The behavioural loop's PFD saw a false error of almost a whole reference cycle at the
       first edge.
     - The behavioural divider gave its first edge on the first ring crossing after release.
     - The behavioural divider's count starts so that its first edge comes N crossings after
       release.
   * - With a 100 ps initial error the behavioural loop slipped a ring cycle before locking.
     - The divider's release fell next to the crossing that it should count, so it counted one
       ring edge early, and the PFD saw -150 ps while the sampler saw +100 ps.
     - The release is placed half a ring period before the crossing that the divider counts
       in lock.
   * - The transistor divider's first edge came three ring crossings after release.
     - Its retiming flip-flop passed a counter level that the reset state let through.
     - The divider parks one step before the state that follows an output edge
       (`doc/blocks/clock-path.rst`).
   * - The PFD's zero sat 67 ps from the sampler's crossing, and the offset changed with
       frequency.
     - The divider was clocked from p1/n1 and the sampler watched p3/n3, two phases 2/3 of a
       ring period apart. A fixed replica delay cannot follow a fraction of the ring period.
     - The divider taps p3/n3 like the sampler, the other ring nodes carry dummy loads, and
       ref_d is trimmed to the divider's own retiming delay.
   * - The loop stopped with "timestep too small" at a node of the tie sources.
     - The logic codes were ideal sources straight on transistor gates.
     - Every logic output drives its gates through 1 kOhm, as a gate output would.
   * - The replica-referenced handover stopped the whole core's transient with "Timestep too
       small" at the first divider edge at tt (closed run) and ff_cold (open run), while its
       own bench passed at three corners.
     - Not found. The run goes through when any one of refbuf, pump or handover is behavioural,
       or with the first handover. Tighter tolerances, gear integration and extra node
       capacitance did not help, and the model's own handover deck needs a 2 ps step with it.
       With a 2.5 ps largest step one tt closed deck ran through 30 ns, so it may be the same
       numerical stop as the ff_cold one below.
     - The core keeps the first handover, scaled to the 15 uA nominal
       (doc/attempts/handover_law-2.rst).
   * - With the first handover at 15 uA the law's midpoint fell to 2.3 ps at tt, so 44 % of the
       current sat in the PFD pump at zero error (72 % at ff_cold).
     - Its itotal diode and the bias mirrors were sized for 44 uA, so the charge current and
       the reference offset fell with the current while the switch-node pedestal did not.
     - itotal diode and tail cut from 16 to 6 fins, which gives the block about its 44 uA
       currents at 15 uA (midpoint 22.8 ps at tt).
   * - The PFD side put up to 0.26 fC a cycle on vctrl in lock, and in the offset bench one
       seed in 20 at each corner had no zero in +-120 ps.
     - The pump's dump buffer took its tail only from the N/16 diode, which carries ipfd, near
       zero in lock, so the dump node sat 6 to 70 mV from vctrl and each reset shared the
       source nodes' charge onto vctrl.
     - A fixed 4.5 uA tail from a 100 kOhm leg, a larger buffer pair, and dummies on the source
       nodes (doc/blocks/frequency-path.rst). Up to 0.1 fC remains at ss_hot.
   * - At ss_hot the loop slipped a cycle before it locked at 336 ns, and the open run showed the
       divider's first edge one ring period late (the PFD saw 234 ps).
     - The band capacitors' plates rest at vdd through 200 kOhm and the operating point charges
       them against the kicked ring, so the ring fell from 4.000 to 3.985 GHz over some 50 ns
       after the preset was trimmed, and the error grew past half a ring period. In the open run
       the ring crossed 108 ps before the sampling instant, so the divider's reset fell after
       the next clock edge; the closed run's first edge paired correctly.
     - The loop bench starts every plate at its running charge, taken from a first open run, and
       reads the PFD offset at the closed run's first divider edge (lock at 120 ns).
   * - The whole core's open run at ff_cold stopped with "Timestep too small" at a divider or
       PFD edge.
     - Numerical: Newton fails at every step below a 5 ps trapezoidal step across such an edge
       on the FF models. The failing edge moves with a 50 uV change of the preset, and no node
       or device was found at fault.
     - The loop bench runs the FF models at a 2.5 ps largest step (5 of 5 presets ran through,
       against 2 of 5 at 5 ps). The loop locks at ff_cold at 140 ns.
   * - The whole core had no operating point at ff_cold even after refbuf and the sampler had
       DC paths on every node.
     - The divider's TSPC nodes reach the rails only through deep-subthreshold devices at -40
       C, and no single node is the cause.
     - The loop bench finds those nodes' voltages from an operating point with 1 GOhm aids and
       holds them with .ic for the start. The divider still needs DC paths (divider_dc_path).
   * - The sampling pump's charge curve fell near -25 ps at ff_cold, so the model's detector
       gain came out negative there and the phase margin read -180 degrees.
     - The sampler's output mirrors settled with a time constant near 0.6 ns at about 1 uA
       behind 40 kOhm, so each pulse carried about half of the previous cycle's charge.
     - The mirrors run at iss/6 with 20 kOhm (the same 50 mV), and an rvt and an lvt
       degeneration in parallel hold the gain over corners (doc/attempts/pump_balance-3.rst).
   * - With the faster mirrors the loop at tt settled near -8 ps and relocked in 459 ns in the
       model.
     - The sampling path's zero had moved to -4.4 ps.
     - The offset leg Noff was raised from 2 to 5 fins (iss/38).
   * - The refbuf's Tp spread by 131 ps (one sigma) over mismatch, the largest share of the
       sampler offset.
     - Each pulse edge was the trip of a 1-fin inverter on a slow ramp, and the end delay was
       timed from ref_s, so one sigma of threshold moved an edge by 40 to 95 ps.
     - 8-fin, 100 nm inverters that are also the delay capacitors, and the end ramp started from
       a3, so it spans Tp alone (spread 6.6 ps, doc/attempts/sampler_offset-3.rst).
   * - The PFD bench stopped at tt with "Timestep too small".
     - The pump's dummies joined source and drain through 1 Ohm beside about 0.15 fF, a time
       constant under a femtosecond.
     - 10 kOhm in place of the 1 Ohm.
   * - The first handover put 0.66 to 0.86 of the current in the PFD pump at zero error at itrim
       code 0, at every corner, and its law moved with the code.
     - The XOR charge current and the midpoint reference follow itotal, while the steering
       pair's transition width and the switches' pedestal on vint do not.
     - The model measures the law at codes 0, 4 and 7. A handover with a local reference meets
       the law at every code (doc/attempts/handover_law-3.rst) but is not in the core yet.
   * - The pump bench stopped at the ss_cold crossing, and at ff_hot it would have taken
       ss_hot's PFD reset width and handover share.
     - It picked its lock settings from the locked corner's name.
     - Each crossing takes the reset width and share that the PFD and handover benches measure
       there (doc/corners.rst).
   * - The auto-zeroed sampling pump of sampler_offset-4 lost its trim (the trim node fell
       106 mV when si fell after tracking), and without a short across the pair's gates the trim
       took out most of the signal (0.0123 fC/ps at tt).
     - The trim node had only the trim device's gate capacitance, and the pair saw the ring's
       difference while the trim settled.
     - 8 fF on the trim node (under 6 mV of droop) and a switch across the pair's gates while
       tracking. That sampler is not in the core (its ff_cold zero is +10.8 ps).
   * - The offset bench's operating point with the auto-zeroed sampler failed at ff_cold
       ("trouble with node in_p", every node NaN).
     - No solution was found from zero for the trim loop at -40 C on the FF models.
     - A nodeset that starts the trim node at vctrl, kept with that sampler's patch.
   * - The PFD pump's charge deck with an ideal clamp on vctrl stopped with "Timestep too small"
       at the first pulse.
     - An ideal source straight on the pump's output.
     - 100 Ohm and 2.4 pF between the clamp and vctrl (model_agreement-4, not in the project's
       measurements yet).
   * - The osc bench read the 0.20 V end of some bands up to 16 % off (band 15 at tt read
       1.190 GHz against 1.406 GHz), so its band overlap was 148.6 % at tt where the ends
       started from rest give 146.4 %.
     - Each band's levels were reached by steps from the top of the reach, and vreg and the
       bank plates were still settling in the 2 ns before each window.
     - The osc bench starts each end of the control range from rest in a deck of its own
       (``doc/blocks/oscillator.rst``).
   * - Two loop runs made by hand side by side (N = 14 at ff_cold and N = 18 at ss_hot) took
       band 1 for 4.5 GHz at ss_hot, whose open run then gave 1.96 GHz.
     - Both runs found their lock points in the one folder ``build/benches/lock``, so each read
       the other's decks, written on the other corner's models.
     - The loop bench finds its lock point in a folder named after its own run
       (``NAME_lock``). Runs under signoff were not affected, because each has a folder of its
       own.
   * - The stock flow's synthesis stopped at its final check on an unmapped flop
       (``loss_of_lock$_ALDFFE_PPP_``).
     - loss_of_lock is loaded asynchronously by the reference check, and the kit has no flop with
       an asynchronous load.
     - ``flow/async_load.tcl``, hooked in as the flow's canonicalisation step, rewrites it as a
       flop with asynchronous set and reset, which maps to DFFASRHQNx1.
   * - With ideal clocks, pfd_rst reached its port 31 ps before the 100 ps minimum of the release
       window.
     - The release outputs leave their flops through very short paths.
     - The flow repairs hold at both corners, and after routing the early side holds 22 ps of
       slack at the fast corner (``doc/logic.rst``).
   * - The model chose bands by the lock point's place in DAC window 0.
     - ``Blocks.choosable`` read window 0, while the logic presets c1 in window 4. The two were
       the same until the bias gave eight different windows.
     - The model takes window 4, as the logic does.
   * - In the model, vctrl floated on C2 through standby.
     - Isolation only removed R1's conductance from the filter's state.
     - While isolate is high the model holds vctrl at c1 plus the follower's measured offset.
   * - A wake after 100 us at tt ran five fine correction bursts and released the divider at
       559 ns, although c1 had not drifted (model with the RTL).
     - Tracking moves the code only on nine equal decisions, so in lock c1 sat 0.98 LSB from its
       code's level, and the wake's second check, a majority one LSB out, called that a drift.
     - The wake's second check needs nine equal decisions too (``rtl/hyarin_ctrl.sv``).
   * - With the fault ``sampler_offset_leg`` applied, the zero bench at ff_cold found no operating
       point ("trouble with node in_p") once the pump had its irest port.
     - The bench fed irest from an ideal 3.75 uA source. The clean deck ran, but the faulted one
       failed at its first time point, and the fault then counted as an error rather than a
       failed row.
     - The bench leaves irest to the pump's own diode, because both force switches stay open
       there. The faulted deck then runs at every corner (-7.1, -12.4 and -7.3 ps against the
       5 ps row).
   * - With irest left to the pump's diode, the sampler bench's seed 20 at tt stopped with the
       time step too small, even at 1.5 ps.
     - Not traced. The pump's irest node has no current there, and the deck is the one whose
       irest source stopped the faulted zero bench at ff_cold.
     - Not fixed (listed as sampler_bench_irest).
