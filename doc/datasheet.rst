hyarin datasheet
================

hyarin is an integer-N sub-sampling ring PLL for the PHY of a wide stacked-memory interface. It
multiplies a 250 MHz reference by N = 14 to 18 and gives a differential clock of 3.5 to 4.5 GHz.
A sub-sampling phase detector and a tri-state PFD share one second-order passive filter, and a
handover stage moves a fixed bias current from the sampling pump toward the PFD pump as the phase
error grows, so the loop gain holds while control passes from the frequency loop to the sampling
loop. The ring is a three-stage pseudo-differential inverter ring with a 4-bit capacitor bank,
supplied by a two-stage regulator whose reference is the filter voltage. A 6-bit capacitor DAC
with a clocked comparator digitises the filter voltage for standby, so a wake with valid codes
restores the loop without a band search.

It is a pre-layout design for the ASAP7 PDK at 0.7 V. Every analog block is a hand-written SPICE
subcircuit run in ngspice on the PDK's predictive models, and the control logic is synthesisable
SystemVerilog that goes through the PDK's stock OpenROAD flow.

Each figure below is tagged with its source:

* schematic: ngspice on the PDK models, with ideal passives at the corner's spread and 0.15 fF
  on every local net;
* model: the loop model (``hyarin/model.py``), built from block measurements that the same bench
  makes at the same corner;
* model with the RTL: the loop model driven by the control logic's RTL in Icarus;
* routed logic: the OpenROAD flow on the ASAP7 standard cells.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 0.665
     - 0.70
     - 0.735
     - V
   * - Junction temperature
     - -40
     - 25
     - 125
     - C
   * - Reference frequency
     -
     - 250
     -
     - MHz
   * - Divide ratio N
     - 14
     -
     - 18
     -
   * - Output frequency (N times the reference)
     - 3.5
     - 4.0
     - 4.5
     - GHz
   * - Load on clk_p and clk_n
     -
     - 10
     -
     - fF a side
   * - Resistor and capacitor spread
     - -20
     -
     - +20
     - %

The three sign-off corners are tt (tt models, 0.70 V, 25 C, nominal passives), ss_hot (ss, 0.665
V, 125 C, passives 20 % high) and ff_cold (ff, 0.735 V, -40 C, passives 20 % low).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference, full swing, through its source resistance
   * - vdd, vss
     - supply
     - 0.7 V supply and ground of the core and the logic
   * - standby
     - in
     - 1 parks the PLL and keeps its band, N, itrim, code and window, with C1 isolated
   * - rst_n
     - in
     - asynchronous reset, released through a two-flop synchroniser; a cold start
   * - reg_addr[3:0], reg_wdata[7:0], reg_write
     - in
     - register port, synchronous to ref_clk
   * - reg_rdata[7:0]
     - out
     - register read data
   * - clk_p, clk_n
     - out
     - differential output clock at N times the reference
   * - lock
     - out
     - high while the sequencer is locked
   * - loss_of_lock
     - out
     - sticky, set on a wrong count, 8 cycles of pe_large or a stopped reference; cleared through
       CTRL
   * - cal_done, cal_fail
     - out
     - band search finished, and band search found no band for N

Registers
---------

A write is taken from the third rising edge of ref_clk after rst_n rises; an earlier write is
lost and does not set STATUS[5]. Writes are accepted only at a writable register, with no reserved
bit set and, for NDIV, with N from 14 to 18. Any other write changes nothing and sets STATUS[5].

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - After reset
   * - 0
     - CTRL
     - [0] enable, [1] recalibrate (write 1), [2] clear loss_of_lock (write 1), [3] band
       override, [7:4] reserved
     - 0x01
   * - 1
     - NDIV
     - [4:0] N, 14 to 18
     - 0x10
   * - 2
     - BAND
     - [3:0] selected band (read) or override value (write), [7:4] override value (read)
     - 0x00
   * - 3
     - CODE
     - [5:0] stored control code, read only
     - 0x20
   * - 4
     - ITRIM
     - [2:0] loop current entry for the band and N, [6:4] DAC window, read only
     - 0x41
   * - 5
     - STATUS
     - [0] lock, [1] loss_of_lock, [2] cal_done, [3] cal_fail, [4] codes valid, [5] refused
       write, [7:6] phase (0 off or failed, 1 start-up, 2 loop, 3 standby), read only
     - 0x40
   * - 6
     - STATE
     - [3:0] sequencer state, read only
     - 0x01

Operation
---------

After reset the sequencer powers the bias and regulator, presets c1 to the DAC's mid code, runs
a binary band search with counts of 32 divider cycles, closes the loop with the loop current
doubled for 200 ns and declares lock after two exact count windows and 64 cycles without
pe_large. After band search the loop starts from the DAC's mid code, off frequency, and the
cold start row below covers that case. In lock the comparator tracks c1 into the code and steps
the DAC window when the code reaches an end of its span. A write to NDIV or a recalibrate clears
the stored codes and runs band search again.

A standby request isolates C1, keeps the codes and powers down everything but the reference
squarer, the register block and the standby synchroniser, while a follower holds vctrl at c1. On
the release of standby with valid codes the bias starts, c1 is compared with the stored code and
corrected with the fine restore current only if it has drifted beyond one LSB, and the divider
and PFD are released between 100 ps and 1 ns after a reference edge. The lock pin then rises 40
reference cycles after that release, once the count since the release is exact and pe_large has
been low for 32 cycles. A wake never reruns band search.

Jitter
------

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter
figure is an estimate. The model bench takes the ring's impulse sensitivity from charge kicks in
a transient, the device noise of each block from ``.noise`` at its bias, and integrates the
closed loop's phase noise from 100 kHz to 100 MHz (``hyarin/noise.py``). No noiseless transient is
read as random jitter.

Performance
-----------

Every figure below comes from one sign-off run, ``.ci/run`` on a clean clone of commit 66e82b7,
which added this datasheet (``signoff run signoff/hyarin.toml``), bench by bench. The same run on
commit 529ee33, which changed documents only, gave every figure below again to the digits shown.
The margin is the worst corner's distance to the limit, negative where the row is missed. Rows
that are missed, and parts that are not built, are listed in ``signoff/pending`` with their
reasons, and the rows missed after recorded attempts have their files in ``doc/attempts/``.

Binding rows
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 10 16

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Margin
     - Source, bench
   * - Lowest frequency of any band
     - at most 3.5 GHz
     - 0.612 GHz
     - 0.653 GHz
     - 0.617 GHz
     - 2.85 GHz
     - schematic, osc
   * - Highest frequency of any band
     - at least 4.5 GHz
     - 9.15 GHz
     - 5.64 GHz
     - 14.3 GHz
     - 1.14 GHz
     - schematic, osc
   * - Smallest overlap of adjacent bands
     - at least 4 %
     - 146 %
     - 114 %
     - 165 %
     - 110 %
     - schematic, osc
   * - Static phase error in lock, worse side of a 50 ps step, settled
     - at most 10 ps
     - 1.14 ps
     - 4.37 ps
     - 5.31 ps
     - 4.69 ps
     - schematic, loop (ff_cold: settling run)
   * - Sampler and pump offset over mismatch, three sigma over 20 seeds
     - at most 10 ps
     - no figure (the run stopped at seed 20, listed as sampler_bench_irest)
     - 15.0 ps
     - 16.4 ps
     - -6.4 ps
     - schematic, sampler
   * - Static phase error plus sampler offset (goal)
     - at most 10 ps
     - no figure (at least 21.7 ps from ss_hot and ff_cold)
     -
     -
     - at most -11.7 ps
     - schematic, loop and sampler
   * - Reference spur at 4 GHz
     - at most -32 dBc
     - -54.6 dBc
     - -50.7 dBc
     - -63.9 dBc (settling run, which reads about 11 dB below the whole transistor run;
       two_run_figures in ``signoff/pending``)
     - 18.7 dB
     - schematic, loop (ff_cold: settling run)
   * - Locked power at 4 GHz, regulator and buffer included
     - at most 12 mW
     - 2.60 mW
     - 2.05 mW
     - 3.30 mW
     - 9.40 mW (judged at tt)
     - schematic, loop
   * - Lock reached and held, transistor loop, from a preset within 0.2 % of 4 GHz and a 100 ps
       phase error
     - at most 500 ns
     - 76 ns
     - 124 ns
     - 216 ns
     - 284 ns
     - schematic, loop (ff_cold: settling run)
   * - Model against the transistor loop after a 50 ps step
     - at most 20 %
     - 12.1 %
     - 37.4 %
     - 21.8 %
     - -17.4 %
     - model and schematic, loop
   * - Loop bandwidth, smallest over bands and N
     - at least 5 MHz
     - 7.95 MHz
     - 7.85 MHz
     - 7.85 MHz
     - 2.85 MHz
     - model, model
   * - Loop bandwidth, largest over bands and N
     - at most 12 MHz
     - 8.93 MHz
     - 9.30 MHz
     - 8.39 MHz
     - 2.70 MHz
     - model, model
   * - Phase margin at every phase error through the handover
     - at least 50 deg
     - 56.1 deg
     - 53.1 deg
     - 55.2 deg
     - 3.1 deg
     - model, model
   * - Sampling over PFD path loop gain, smallest
     - at least 0.8
     - 1.03
     - 0.96
     - 1.16
     - 0.16
     - model, model
   * - Sampling over PFD path loop gain, largest
     - at most 1.25
     - 1.32
     - 1.23
     - 1.49
     - -0.24
     - model, model
   * - Relock from standby to within 10 ps, worst of 40 wakes
     - at most 400 ns
     - 995 ns
     - 743 ns
     - 515 ns
     - -595 ns
     - model with the RTL, model
   * - Relock, the 32 wakes after 100 us of standby alone
     - (at most 400 ns)
     - 307 ns
     - 251 ns
     - 303 ns
     - 93 ns
     - model with the RTL, model
   * - Cold start with band search, worst N, from c1 at mid range; a discharged C1 at power-up
       adds the preset's coarse bursts
     - at most 4 us
     - 1.84 us
     - 2.36 us
     - 1.26 us
     - 1.64 us
     - model with the RTL, model
   * - Integrated jitter, 100 kHz to 100 MHz, estimate
     - at most 5 ps
     - 2.94 ps
     - 2.97 ps
     - 2.81 ps
     - 2.03 ps
     - model, model
   * - Control voltage restored from the stored code
     - at most 1 LSB
     - not measured
     - not measured
     - not measured
     -
     - schematic, standby (does not run to its end yet)
   * - Logic bench failures around the model
     - 0
     - 0
     -
     -
     - 0
     - Icarus with the model, logic
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     - 0
     - Icarus, logic
   * - Worst setup slack, slow library, 5 % derate
     - at least 0 ps
     - 613 ps
     -
     -
     - 613 ps
     - routed logic, flow
   * - Worst hold slack, fast library, 5 % derate
     - at least 0 ps
     - 19.5 ps
     -
     -
     - 19.5 ps
     - routed logic, flow
   * - Routing and DRC violations
     - 0
     - 0
     -
     -
     - 0
     - routed logic, flow

The rows are given at the three sign-off corners. The loop and model rows are not run at the
other combinations of process, supply and temperature that the operating conditions allow, and
at some of them rows fail: the static phase error in lock on fast transistors at 125 C, the
sampling over PFD path loop gain, low, at 125 C on typical and fast transistors, and the bandwidth
and phase margin at ss_cold, by the design review's estimate (CR-16). Each is listed in
``signoff/pending``.

Stretch rows
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 10 16

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Margin
     - Source, bench
   * - Integrated jitter, estimate
     - at most 3.5 ps
     - 2.94 ps
     - 2.97 ps
     - 2.81 ps
     - 0.53 ps
     - model, model
   * - Standby power
     - at most 0.2 mW
     - not measured
     -
     -
     -
     - schematic, standby (does not run to its end yet)

The project's own rows
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 10 16

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Margin
     - Source, bench
   * - Sampling path's zero with no mismatch
     - -5 to 5 ps
     - -0.14 ps
     - -3.56 ps
     - -0.53 ps
     - 1.44 ps
     - schematic, zero
   * - ref_d after the fall of ref_s
     - 10 to 100 ps
     - 39.3 ps
     - 62.7 ps
     - 23.4 ps
     - 13.4 ps
     - schematic, zero
   * - Filter's phase lead less the sample's hold, worst over 5 to 12 MHz
     - at least 50 deg
     - 59.4 deg
     - 55.3 deg
     - 58.3 deg
     - 5.3 deg
     - schematic, filter
   * - pe_large high over the hold before the step
     - 0 %
     - 18.1 %
     - 0 %
     - 9.0 %
     - -18.1 %
     - schematic, loop (ff_cold: settling run)
   * - pe_large high over the last ten cycles
     - 0 %
     - 0 %
     - 0 %
     - 100 %
     - -100 %
     - schematic, loop (ff_cold: settling run)
   * - Ten transistor cycles from lock: wrong counts, sign of the correction
     - 0, and 1
     -
     -
     - 0, and 1
     - met
     - schematic, loop (transistor run)
   * - Lock pin after a wake, worst of 40 wakes
     - at most 400 ns
     - 863 ns
     - 715 ns
     - 703 ns
     - -463 ns
     - model with the RTL, model
   * - Phase error at the lock pin's rise, worst of 40 wakes
     - at most 10 ps
     - 22.4 ps
     - 39.0 ps
     - 6.1 ps
     - -29.0 ps
     - model with the RTL, model

Plots
-----

.. image:: tuning_tt.png

Tuning curves of every band at tt (schematic, ``make tuning``, generator ``doc/plots/tuning.py``).
The plot was made on the circuits before the standby path, whose bias gives the regulator 2 %
more current at tt, and it was not made again.

.. image:: lock_tt.png

Lock transient and a 50 ps reference step at tt (schematic, the loop bench of the sign-off run
above, redrawn with ``python3 benches/loop.py --redraw FOLDER --plot doc/lock_tt.png``).

.. image:: phase_noise_tt.png

Phase noise by source at tt, the model's estimate (``make phase-noise``, generator
``doc/plots/phase_noise.py``, on ``tests/cases/blocks_tt.json``, which holds the blocks measured
before the standby path; the sign-off run's estimate at tt is 2.94 ps).

.. image:: routed_logic.png

The routed control logic, 348 um2 at 46 % utilisation (routed logic, ``make flow``, generator
``doc/plots/routed_logic.py``).
