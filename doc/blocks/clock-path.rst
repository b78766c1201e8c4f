Divider and output buffer
=========================

The divider and the output buffer take the ring's clock off p3/n3 and p2/n2.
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
the ring. In the output buffer a PMOS on each coupled gate (en) parks the
stage. The vreg port is not used by either block.

The divider has no enable devices, and its in_n side drives nothing. Three
small capacitors stand in for the loads that the output buffer has there
(0.012 fF on each coupled gate and 0.2 fF on the in_n inverter's output, all
x cscale), so the four ring nodes still see the same load within 0.01 fF.

The load that each ring node sees, taken as the charge drawn from the 4 GHz
bench source over a rising edge of that node, divided by the swing and
averaged over eight cycles (load_in_p_ff and load_in_n_ff of the divider
bench). The output buffer's figures come from a separate run with the same
method, not from its bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - Divider in_p
     - Divider in_n
     - Output buffer in_p, in_n
   * - tt
     - 0.352 fF
     - 0.355 fF
     - 0.353 fF, 0.354 fF
   * - ss_hot
     - 0.314 fF
     - 0.313 fF
     - 0.312 fF, 0.313 fF
   * - ff_cold
     - 0.410 fF
     - 0.419 fF
     - 0.414 fF, 0.415 fF

The same method gives 0.353 fF on both nodes at tt for the earlier divider.
The 0.34 fF quoted before came from a shorter window.

Divider
-------

The restored in_p clock (``clk``, one 2-fin inverter after the input stage)
clocks a prescaler by 4 or 5 and a retiming flip-flop. The prescaler output
(``q2``) clocks a counter by 3 or 4, and the counter state sets how many
prescaler cycles run by 5 (pulse swallowing), so that N = 4 M + S. Every
flip-flop is a 9-transistor TSPC cell with its logic folded into the first
stage, and the swallow decode is folded into the prescaler's first flip-flop.
The divider has 88 transistors in its count and four more in the div_clk
buffer.

.. list-table::
   :header-rows: 1

   * - N
     - n4..n0
     - Counter M (n4 = 0 gives 3)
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

Only n0, n1 and n4 are decoded. Any other value divides by
12 + 4 n4 + 2 n1 + n0, so 12 to 19, and n2 and n3 are ignored. The logic
refuses values outside 14 to 18 before they reach the port.

The retiming flip-flop fires once in each N ring cycles, on the crossing that
ends the first ring cycle after q2 rises in the counter state u = v = 1. It
finds that cycle from the counter's precharged nodes (``bu``, ``bv``), which are low only
while q2 is high in that state, and from ``o3``, which is still low in the
first cycle after q2 rises. div is therefore high for one ring cycle. The
delay from the rising differential crossing of in_p and in_n to the rising
edge of div is one input stage, one inverter and one clock-to-output delay,
and it does not depend on N. The reference path of the PFD must copy it (see
Delay below).

Reset and release
-----------------

rst = 1 parks the prescaler with o1 low, q2 and o3 high and the counter at
u = v = 1, which is the state the divider has one ring cycle after an output
edge. rst also holds the retiming flip-flop's input low, so div is low. The
ring must be running during reset. The first ring crossing after rst falls
drops q2, and the first rising edge of div comes exactly N - 1 ring cycles
after that crossing, plus the usual delay. Later edges follow every N ring
cycles.

The loop needs N - 1 rather than N. The divider taps the sampler's ring pair
(p3/n3), so in lock the crossing that the sampler holds sits about 40 ps after
the reference edge. rst can be released no earlier than about 160 ps after the
reference edge (a flip-flop on ref_clk and a buffer), so the first crossing
that the divider counts is the one after the sampler's, one ring cycle later.
The PFD is released at the same moment, and the first div edge then pairs with
the next ref_d edge.

The reset device is one NMOS that pulls the first-stage node of the
prescaler's second flip-flop (``a2``) low, which holds q2 high. o1 and o3 then
settle to 0 and 1 through the running clock. While rst is high, the two
stacked pull-ups of that stage fight the reset device whenever the clock is
low. This current flows only in reset and was not measured. In a start from
zero volts, div can pulse once in the first 0.6 ns, before the clock runs, so
the bench checks the hold from 1 ns on.

An 18 kOhm resistor and a 2 fF capacitor (x rscale, x cscale) delay the
release of the parked state. Before this delay was added, with the reset on
the first flip-flop, a crossing up to 27 ps before rst fell was counted. The
set-up below is the smallest time from rst's fall (at vdd/2 on the port) to
the first crossing that is counted, found by bisection at 4 GHz. When rst
falls closer to a crossing than this, the count starts one ring cycle later.

Note that the released node drives q2, which clocks the counter and feeds two
flip-flops. A fall of rst right at the set-up point can leave q2 at a mid
level for half a ring cycle, and the count can then start wrong. This was
seen at ss_hot with 20 kOhm, whose set-up lay between 13.7 and 15.6 ps. A
fall 15.6 ps ahead of a crossing gave a first div edge 4 ring cycles (N = 14)
or 8 ring cycles (N = 16, 18) after that crossing. In the loop rst falls about
100 to 170 ps ahead of the counted crossing, far from the set-up point. If
you move the release of rst, keep it that far from the ring crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set-up of the release
   * - tt
     - 5.7 ps
   * - ss_hot
     - 11.6 ps
   * - ff_cold
     - 3.8 ps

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
     - ring p3, n3 (the sampler's pair)
     - 0 to vreg
     - see the input stage table
   * - n0, n1, n4
     - logic, binary N
     - 0 / vdd, static
     - two to four gates each
   * - n2, n3
     - not used
     -
     -
   * - rst
     - logic, 1 resets
     - 0 / vdd
     - one gate and 18 kOhm into 2 fF
   * - div
     - output to the PFD
     - 0 / vdd, high for one ring cycle every N
     - benches load it with 1 fF
   * - div_clk
     - output to the logic
     - 0 / vdd, a buffered copy of div
     - a flip-flop clock pin, benches load it with 2 fF plus cwire

Delay
-----

The delay from the ring's differential crossing to div's rising edge, averaged
over 3.5, 4.0, 4.5 and 5.5 GHz and N = 14, 16 and 18. The spread is the
largest minus the smallest edge of those runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ps
     - Spread over frequency and N
   * - tt
     - 44.5
     - 3.3 ps
   * - ss_hot
     - 58.3
     - 5.6 ps
   * - ff_cold
     - 34.0
     - 1.2 ps

The div_clk buffer's gate on div added 0.5 ps (tt), 0.6 ps (ss_hot) and
0.5 ps (ff_cold) to the earlier 44.0, 57.7 and 33.5 ps. The reference
buffer's replica was trimmed against the earlier figures. The spread covers
every div edge of the runs.

div_clk
-------

div drives the PFD alone. A minimum inverter on div and a 2-fin inverter after
it give div_clk, which clocks the logic's synthesised flip-flops (about 2 fF
with its wire), so the logic's load never reaches the PFD's input. The buffer
adds one minimum gate to div's load. Band search must keep the ring below the
highest input frequency at which div and div_clk still count right. The
divider bench finds it for N = 14 and 18 by steps of 2 GHz from 8 GHz and
three bisections, with the bench's trapezoidal 0.45 V input.

.. list-table::
   :header-rows: 1

   * - Corner
     - div_clk after div
     - Crossing to div_clk
     - Highest input, N = 14
     - Highest input, N = 18
   * - tt
     - 21.5 ps
     - 66.0 ps
     - 14.25 GHz
     - 14.25 GHz
   * - ss_hot
     - 30.8 ps
     - 89.1 ps
     - 10.25 GHz
     - 10.5 GHz
   * - ff_cold
     - 15.4 ps
     - 49.4 ps
     - 19.25 GHz
     - 19.25 GHz

The highest input is the highest frequency of the search at which div counts N
for two periods, stays low in reset and has exactly one div_clk edge after
each div edge. At ss_hot the N = 14 search failed at 10.5 GHz after passing
10.25 GHz, so the limit is the last frequency that passed, not a proven
edge. The logic's band search must keep the ring under 10.25 GHz, which every
band at every corner is, because the bands top out near 5.5 GHz at tt. These
figures come from the divider bench at each corner
(``python3 benches/divider.py --corner CORNER``, 9.1 to 9.8 minutes of CPU).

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
   * - divider release_ok (N = 14, 16, 18, eight phases of rst at 4 GHz)
     - 1
     - 1
     - 1
   * - divider setup_ps
     - 5.7
     - 11.6
     - 3.8
   * - divider power_mw (4 GHz, N = 16, div_clk into 2 fF)
     - 0.0099
     - 0.0088
     - 0.0119
   * - divider div_clk_delay_ps (after div)
     - 21.5
     - 30.8
     - 15.4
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

div_ok also requires one div_clk edge after every div edge, and that div
stays low while rst is high, both after the start and when rst is raised six
times at spread points of a running div period. release_ok requires that, for every fall of rst, the first div edge
comes N - 1 ring cycles after the first crossing that follows the fall. N = 15
and 17 were checked the same way only at tt, outside the bench, with two
falls (87.5 and 225 ps ahead of a crossing) and two div periods each. The eight
falls are spaced an eighth of a period apart, starting a sixteenth of a period
before a crossing, so none of them lands inside the set-up window.

The power is the supply charge over two whole div periods times vdd. It was
checked at tt against ngspice's own integral of the supply current over 4 ns, with
the time step cut from 2 ps to 0.25 ps, and the two agree within 0.1 %. The
current is a pulse of 35 to 50 uA at each ring crossing on a floor of about
1.2 uA, about 3.4 fC a ring cycle. That is what the small node capacitances
of the PDK give at 0.7 V, so the figure stands. The earlier divider's
0.011 mW was right as well.

The divider has 92 transistors (88 in the count, four in the div_clk buffer)
and the output buffer 16. The divider is over its plan of 55. A count from 14
to 18 with one output edge per period needs five state flip-flops (three at
the ring's rate, two in the counter) and a retiming one, and a TSPC flip-flop
has nine transistors, which is 54 before any logic or the 6 transistors of the
input stage and clock driver. The retiming flip-flop cannot be dropped,
because the release needs a state bit that gates the output but does not
steer the count.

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
   * - First div edge came on the third ring crossing after rst fell, not N
       cycles later
     - The retiming flip-flop sampled a counter level, which the reset state
       let through on the third crossing. With a level, no reset state could
       hold div low and still fire exactly N cycles after the first crossing
     - Reset parked the prescaler one step before the state that follows an
       output edge, with o3 high so that the parked state could not fire the
       output, and the retiming flip-flop now fires on a single ring cycle
   * - A crossing up to 27 ps before rst fell was counted
     - rst acted on the prescaler directly, while the clock reaches it about
       25 ps after the ring crossing
     - An RC of 20 kOhm and 2 fF delays the release
   * - Raising rst let one more div edge through
     - The counter is parked in the state that fires the output
     - rst also pulls the retiming flip-flop's input low
   * - 96 transistors against a plan of 55
     - Four devices that only copied the output buffer's loads, a separate
       swallow gate of 14 transistors, and resets of two devices each
     - The copies became three capacitors, the swallow decode went into the
       prescaler's first stage, the retiming flip-flop reads the counter's
       precharged nodes, each reset is one NMOS, and N is decoded from n0, n1
       and n4 only (88)
   * - First div edge came N ring cycles after the counted crossing, one
       cycle late for a release 160 ps after the reference edge
     - Reset parked the prescaler at o1 = q2 = o3 = 1, one step before the
       state that follows an output edge. A release that late counts the
       crossing after the sampler's, so the first div period must be one
       ring cycle short
     - The reset device moved from the first flip-flop's b1 to the second
       flip-flop's a2. It holds q2 high and parks the prescaler one step
       later, at o1 = 0 and q2 = o3 = 1. The count stays at 88
   * - release_ok = 0 at ss_hot, with the first div edge 4 to 8 ring cycles
       after a fall 15.6 ps ahead of a crossing
     - With 20 kOhm the set-up at ss_hot lay within 2 ps of that fall, so
       a2 was released as the clock rose. A probe run 0.1 ps away left q2 at
       0.59 V for half a ring cycle, and q2 clocks the counter
     - 18 kOhm moves the set-up at ss_hot to 11.6 ps
   * - The divider's highest input at tt read 12 GHz, the top of the search
     - The first search stepped from 6 to 12 GHz, and the divider still
       counted right at 12 GHz, so the figure was only a lower bound
     - The search steps from 8 to 20 GHz (14.25 GHz at tt), and the bench
       prints whether each limit is bounded
