Divider and output buffer
=========================

The divider and the output buffer take the ring's clock off p1/n1 and p2/n2.
Both restore the 0 to vreg swing with the same first stage, so the four ring
nodes that they load see the same capacitance as each other. All figures below
are schematic, from ngspice on the PDK models, and were made with
``python3 benches/divider.py --corner CORNER`` and
``python3 benches/outbuf.py --corner CORNER`` at a ring swing of 0.45 V.

Input stage
-----------

Each ring node drives an 8 fF coupling capacitor (x cscale) into a one-fin lvt
inverter on vdd that a 500 kOhm resistor (x rscale) biases at its own trip
point. The stage works from any swing between 0.3 and 0.55 V, and its output
is centred on the trip point whatever the ring's common mode, which keeps the
duty cycle near 50 %. The resistor must not be raised much: the gate current
of the inverter (tens of nA at ss_hot) drops across it and moves the bias
point (5 MOhm gave 165 mV). The high-pass corner is about 0.3 GHz, far below
the ring. A PMOS on each coupled gate (en in the output buffer, tied off in the
divider) parks the stage. The vreg port is not used by either block.

The load that each ring node sees, taken as the charge drawn from the source
over a rising edge of the 4 GHz bench waveform, divided by the swing:

.. list-table::
   :header-rows: 1

   * - Corner
     - Load per ring node (in_p, in_n)
   * - tt
     - 0.34 fF
   * - ss_hot
     - 0.30 fF
   * - ff_cold
     - 0.41 fF

Divider
-------

The restored in_p clock (``clk``, one 2-fin inverter after the input stage)
clocks a prescaler by 4 or 5 and a retiming flip-flop. The prescaler output
clocks a counter by 3 or 4, and a static gate sets how many of the counter's
states run the prescaler by 5 (pulse swallowing), so that N = 4 M + S. Every
flip-flop is a 9-transistor TSPC cell with the logic folded into its first
stage. The in_n side ends in a dummy inverter of the same size so that both
ring nodes carry the same Miller load.

.. list-table::
   :header-rows: 1

   * - N
     - n4..n0
     - Counter M (n3 = 1 gives 3)
     - Swallows S = 2 n1 + n0
   * - 14
     - 01110
     - 3
     - 2
   * - 15
     - 01111
     - 3
     - 3
   * - 16
     - 10000
     - 4
     - 0
   * - 17
     - 10001
     - 4
     - 1
   * - 18
     - 10010
     - 4
     - 2

Only n0, n1 and n3 are decoded, so a value outside 14 to 18 gives a wrong
ratio. The logic refuses such values before they reach the port.

div is the output of the retiming flip-flop, which samples the counter on the
ring clock. The delay from the rising differential crossing of in_p and in_n to
the rising edge of div is therefore one input stage, one inverter and one
clock-to-output delay, and it does not depend on N. The reference path of the
PFD must copy it (see Delay below).

rst = 1 forces the prescaler's first stage and the retiming stage low on each
ring edge and clears the two counter flip-flops directly, so div is low and the
state is fixed while the ring runs. The ring must be running during reset.
After rst falls, the first rising edge of div comes on the third rising ring
crossing, when rst has fallen at least half a ring period before the first of
them. Later edges follow every N ring cycles.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Load it presents
   * - vdd, vss
     - supply
     - 0.665 to 0.735 V
     -
   * - vreg
     - not used
     -
     -
   * - in_p, in_n
     - ring p1, n1
     - 0 to vreg
     - see the input stage table
   * - n0 to n4
     - logic, binary N
     - 0 / vdd, static
     - one to three gates each (n2, n4 unused)
   * - rst
     - logic, 1 resets
     - 0 / vdd
     - three gates
   * - div
     - output to the PFD
     - 0 / vdd, rising edge every N ring cycles
     - benches load it with 1 fF

Delay
-----

The delay from the ring's differential crossing to div's rising edge, averaged
over 3.5, 4.0, 4.5 and 5.5 GHz and N = 14, 16 and 18. The spread is the
largest minus the smallest of those twelve runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ps
     - Spread over frequency and N
   * - tt
     - 43.9
     - 2.4 ps
   * - ss_hot
     - 57.0
     - 3.3 ps
   * - ff_cold
     - 33.7
     - 1.0 ps

Output buffer
-------------

After the shared input stage, a 2-fin inverter and a 4-fin driver on each side
drive clk_p (in phase with in_p) and clk_n into 10 fF each. A pair of one-fin
NMOS cross-coupled between the outputs pulls each output down as the other
rises, which aligns the crossings. With en low the coupled gates are pulled to
vdd, the first stage stops drawing its self-bias current and both outputs rest
low. The cross-coupled pair conducts nothing in that state. Only the leak of
the bias resistors (about 1.4 uA a side) remains.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Load it presents
   * - in_p, in_n
     - ring p2, n2
     - 0 to vreg
     - see the input stage table
   * - en
     - logic, 1 runs
     - 0 / vdd
     - two PMOS gates
   * - clk_p, clk_n
     - output
     - 0 / vdd, both low with en low
     - 10 fF each

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - divider div_ok (3.5 to 5.5 GHz, N = 14, 16, 18)
     - 1
     - 1
     - 1
   * - divider release_cycles
     - 3
     - 3
     - 3
   * - divider power_mw (4 GHz, N = 16)
     - 0.011
     - 0.010
     - 0.013
   * - outbuf duty_pct at 3.5 GHz
     - 49.4
     - 48.6
     - 49.0
   * - outbuf duty_pct at 4.5 GHz
     - 49.0
     - 47.1
     - 48.9
   * - outbuf skew_ps
     - 3.9
     - 8.1
     - 4.1
   * - outbuf power_mw (4 GHz)
     - 0.049
     - 0.042
     - 0.054
   * - outbuf power with en low
     - 2.0 uW
     - 1.9 uW
     - 2.6 uW

The divider has 96 transistors and the output buffer 16. The divider is over
its plan of 55, because a programmable count from 14 to 18 needs five state
flip-flops and a retiming one, and a TSPC flip-flop has nine transistors.

The benches start from zero volts (``uic``) and settle for 3 ns before they
measure, because ngspice's operating point of the dynamic logic did not
converge for every setting of n0 to n4. Decks that include the divider also
need ``.options rshunt=1e10`` for the same reason. Only the ring swing of
0.45 V was run. The crossings of the corners were not run.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Prescaler divided by 3 instead of 4
     - The clocked PMOS of the first stage sat at vdd, so the node between it
       and the data PMOS shared its charge onto the output once the data fell
       with the clock high
     - The clocked PMOS now sits next to the stage output in every flip-flop
   * - Input stage biased 165 mV off its trip point
     - Gate current through a 5 MOhm bias resistor
     - 500 kOhm with an 8 fF coupling capacitor
   * - Operating point failed (NaN, singular matrix)
     - Dynamic TSPC nodes with the self-biased clock at mid-rail
     - rshunt=1e10 and a start from zero in the benches
   * - Output buffer drew 48 uW with en low
     - Cross-coupled inverters fought the drivers with both outputs equal
     - en now parks the gates of the first stage, and the cross-coupling is
       NMOS only, which is idle with both outputs low
   * - Output buffer skew read 214 ps at ss_hot
     - The bench paired the last clk_p edge with a clk_n edge one period away
     - Pairs further apart than a quarter period are dropped
