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
