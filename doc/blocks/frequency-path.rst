Frequency path: loop current, PFD, pump and handover
====================================================

The frequency path compares the divider with the delayed reference in a tri-state PFD, turns the
difference into charge on vctrl through a current-steering pump, and moves the loop current
(itotal) from the sampling pump to the PFD pump as the phase error grows. The bias block sets
itotal. Every figure below is schematic, from ngspice with the PDK's compact models and cwire on
every local net, and names the bench run that made it.

Loop current
------------

The bias block sources itotal into the handover's NMOS diode from a PMOS mirror of its
resistor-referenced master (about 0.92 uA a fin into the consumer). An 8-fin base leg and legs of
2, 5 and 10 fins switched by t0, t1 and t2 give 8 to 25 fins, so the eight codes run from 0.49 to
1.51 of the 15.2 uA mid-code current in alternate steps of 2 and 3 fins. The nominal current was
44 uA. It is now 15 uA because the measured Kvco of 17 to 28 GHz/V puts the loop near 27 MHz at
44 uA, against the specification's 5 to 12 MHz.

While ``boost`` is high a second copy of every leg is connected, so itotal doubles at every code
(1.95 to 1.99 times, because the output's own conductance takes a little).
The logic raises boost for 200 ns after it releases the divider, so that a relock settles in time.
Each trim and boost leg takes the mirror gate through an NMOS pass device and rests at vdd through
10 MOhm, so no switch sits in the output path.

The start-up device is fed from vdd, so every supply current of the block shows in the supply
pin. A series NMOS on en opens the start-up pull-down while the block is off, because the mirror
gate is then held at vdd and the two would otherwise fight.

========  =========  =====================================================================
Port      Direction  Use
========  =========  =====================================================================
en        in         1 runs the block, a gate load only
t0..t2    in         itotal code, binary, code 0 = 0.5 and code 7 = 1.5 of nominal
boost     in         1 doubles itotal
w0..w2    in         window of the DAC references, binary, window 4 is the band search's preset
itotal    out        7.6 to 23.5 uA at tt, twice that with boost, into the handover's diode
irest     out        3.8 uA at tt into the pump's restore diode, on whenever en is high
========  =========  =====================================================================

ireg and icmp are described with the oscillator (``doc/blocks/oscillator.rst``), and vlo, vhi
and their windows with the capacitor DAC (``doc/blocks/control-store.rst``, DAC window).

PFD
---

Each input clocks a dynamic true-single-phase flip-flop with its data tied high. A precharged node
(``x_up``, ``x_dn``) arms a two-high NMOS stack, so the rising input edge pulls ``upb`` low and an
inverter drives ``up``. Reset pulls the precharged node low, which lifts ``upb`` whatever the clock
is doing. Reset is an AOI gate (``rst`` or ``up`` and ``dn``) followed by one inverter. Its pull-up
is a long PMOS into 0.7 fF and its pull-down a weak NMOS (one fin, 40 nm). The pulse width is set
by the loop from reset through the cleared flip-flops back to the falling edge of reset, so the
weak pull-down, not the capacitor, sets it. Keepers are not used, and the precharge PMOS is rvt so
that its leakage cannot lift a cleared node against the NMOS leakage.

=========  =========  ===================================================================
Port       Direction  Use
=========  =========  ===================================================================
ref_d      in         delayed reference, rising edge sets ``up``
div        in         divider output, rising edge sets ``dn``
up, dn     out        0/vdd, ``up`` is asserted when ref_d leads div
rst        in         1 clears both flip-flops and holds them cleared
=========  =========  ===================================================================

Note that the PFD has no DC operating point with ``rst`` low and both inputs low, because
``upb`` and ``dnb`` are then floating dynamic nodes. You must hold ``rst`` high at time zero and
release it between reference edges, as the benches do.

Pump
----

The steered current enters a diode-connected PMOS (32 fins, two a unit of 1/16). A PMOS bank of
24 + 8 + 4 + 2 fins, the last three passed by NMOS switches on ``n4``, ``n1`` and ``n0``, feeds a
64-fin NMOS diode with ipfd x N/16. This decode uses N = 12 + 4 n4 + 2 n1 + n0, which is exact for
N = 14 to 18 only, so ``n2`` and ``n3`` are not connected. The dn source mirrors that diode
directly, and the up source through one more NMOS and PMOS mirror pair, whose NMOS has 61 fins
against 64 because its drain sits about 0.1 V higher. The current ranges from a
few uA to about 50 uA (ipfd up to 45 uA with trim and boost, times 18/16). Every mirror device is
lvt at 80 nm, because at 40 nm the drain-voltage difference between diodes and sources gave a gain
error of 15 % at 15 uA and 26 % at 4 uA at ss_hot, where the mirrors run in subthreshold. The up source and its diode have 128 fins
and the steering PMOS 16, which keeps the up current within 10 % to 0.49 V of vctrl at ss_hot with
the largest current.

Each source is steered by a pair of slvt switches between vctrl and a dump node. A five-transistor
unity-gain buffer holds the dump node at vctrl, so the source drains do not move when the switches
change. Its pair is 128 fins and its load 64 fins at 80 nm, because in lock every millivolt between the dump
node and vctrl is shared onto vctrl at each reset pulse (about 4.5 aC a cycle at tt). The buffer
has two tails. One is mirrored from the N/16 diode and scales with the pump current. The other
is a fixed leg of its own (100 kOhm into a diode, about 4.5 uA at tt), which keeps the buffer
running when the handover leaves almost nothing in ipfd, as it does in lock. Both keep running
through ``hold``. ``hold`` grounds the source gates through 200 kOhm, which stops both currents
while the NMOS diode keeps its bias for the restore path. The dn switches have 16 fins like the up
ones, which brings the load of ``dn`` on the PFD close to that of ``up``.

The switch next to vctrl on the up side and the switch next to the dump node on the dn side are
driven through an inverter, one gate later than the other switch of their pair. Each of them
takes its gate charge out of vctrl at one edge and returns it to the dump node at the other, about
0.15 fC a cycle when ``up`` and ``dn`` pulse together. A dummy on each source node (4 fins on the
up side, 2 on the dn side), driven one inverter later again, gives that charge back to vctrl.

``force_up`` and ``force_dn`` pass a restore current onto ``c1``. It comes from ``irest``, a
mirror output of the bias block's master that flows whenever the bias runs, so it no longer depends
on what the handover steers into ipfd or on ``hold``. ``irest`` enters a 4-fin NMOS diode. The fine
legs copy it one to one, down directly and up through a 4-fin NMOS mirror into a 4-fin PMOS diode.
While ``coarse`` is high a 116-fin leg on each side adds 29 times that. Each coarse leg takes its
diode's gate through an NMOS pass device and is clamped to its off rail while ``coarse`` is low,
so a fine burst that follows a coarse one carries no coarse current. The fine weight is about 0.3
LSB of the DAC a reference cycle onto C1 at tt (0.75 mV on 72 pF x cscale in 4 ns) and stays under
half an LSB at every corner. The coarse weight is 7.3 LSB a cycle at tt.

Each force path has two switches in series, rvt on the source side and sram next to c1. While the
path is off its middle node is parked on the dump node by a one-fin NMOS, so the switch next to c1
sees only the dump buffer's offset and leaks almost nothing. The PFD side (mirrors, switches,
dummies, dump buffer) is as it was, and the bench below shows its figures unchanged. The old force
sources hung a 72-fin gate on ipfd and a 144-fin gate on nref, which the new path no longer loads.

=============  =========  ============================================================
Port           Direction  Use
=============  =========  ============================================================
up, dn         in         from the PFD, 0.62 fF and 0.59 fF at tt
ipfd           in         steered current, sunk by the handover through the diode
n0 to n4       in         binary N, 14 to 18
irest          in         restore current, sourced by the bias into a 4-fin NMOS diode
coarse         in         1 adds the coarse weight to both force paths
force_up/dn    in         restore current onto c1
hold           in         1 stops both pump currents
vctrl          out        filter node
c1             out        C1 node of the filter
=============  =========  ============================================================

Handover
--------

The core holds the first loop's handover, with its itotal diode and tail cut from 16 to 6 fins so
that the 15 uA nominal gives it about the currents that 44 uA gave before. A PMOS source,
mirrored from itotal through a PMOS bias of about a third of itotal, charges the integrator node
``vint`` through two series PMOS switch paths, one conducting while only ``up`` is high and one
while only ``dn`` is high. ``vint`` has 40 fF to ground and 1 MOhm to ``vb``, an NMOS diode near
0.3 V. The steering pair (24 fins each) compares ``vint`` with ``vref``, which sits above ``vb``
across a resistor carrying the bias current. The intermediate switch nodes charge to vdd while
both paths are open and share that charge with ``vint`` once a cycle, and ``vref`` absorbs that
pedestal. ``pe_large`` comes from a replica of the reference branch whose NMOS gate is ``vint``,
followed by an inverter.

Because every current of the block follows itotal, the law moves with the itotal code and with
the corner, so it misses the 30 % window over corners (``handover_law`` in ``signoff/pending``).
A handover whose midpoint is referenced to a replica pulse met the law at three corners and at
both ends of the itotal range in this bench, but it stopped the whole core's transient at the
first divider edge at tt and ff_cold. It is recorded in ``doc/attempts/handover_law-2.rst``
and is not in the core.

=========  =========  ===================================================================
Port       Direction  Use
=========  =========  ===================================================================
up, dn     in         from the PFD
itotal     in         sourced by the bias block into a 6-fin NMOS diode
iss        out        sinks the sampler's share
ipfd       out        sinks the PFD pump's share
pe_large   out        0/vdd, high while the error is past the midpoint
=========  =========  ===================================================================

Results
-------

Loop current (``python3 benches/bias.py --corner CORNER``). One copy of the bias block per code,
each into a 96-fin, 80 nm NMOS diode like the handover's, first plain and then with boost high.
The nominal current is the mean of codes 0 and 7. Compliance is the spread of itotal at code 7
with boost, its output held from 0.2 to 0.45 V. The enable current is what the en pin draws with
the block running.

====================================  =========  =========  =========
Figure (schematic)                    tt         ss_hot     ff_cold
====================================  =========  =========  =========
itotal, code 0, uA                    7.59       6.36       9.48
itotal, code 3, uA                    14.15      11.78      17.67
itotal, code 4, uA                    16.95      14.10      21.17
itotal, code 7, uA                    23.48      19.49      29.34
nominal (codes 0 and 7), uA           15.54      12.93      19.41
code 0 / nominal                      0.489      0.492      0.488
code 7 / nominal                      1.511      1.508      1.512
smallest / largest step, % of nom.    12 / 18    12 / 18    12 / 18
itotal, code 0, boost, uA             15.08      12.56      18.84
itotal, code 7, boost, uA             45.99      38.04      57.49
boost ratio over the codes            1.96-1.99  1.95-1.97  1.96-1.99
itotal spread 0.2 to 0.45 V, %        5.2        6.5        4.5
irest, uA                             3.75       3.09       4.69
start-up from en to 1 %, ns           6.1        9.3        12.0
power at code 4, 0.70 V, mW           0.049      0.040      0.062
en pin current, running, nA           0.08       0.09       0.07
bench CPU time, s                     778        785        888
====================================  =========  =========  =========

itotal follows 1/rscale over the corners, which holds itotal x R1 as the filter needs. The table
is from the runs of the present netlist, in which the reference string goes on above Nref's gate
to reach the upper DAC windows (``doc/blocks/control-store.rst``, DAC window). The two mirror
devices of the reference loop now sit at a lower drain voltage than the output legs, so every
output (itotal, ireg, icmp) is 2.0 % higher at tt, 3.2 % at ss_hot and 1.4 % at ff_cold than with
the three-resistor string (code 4 gave 16.61, 13.67 and 20.87 uA). The trim ratios and steps are
unchanged. irest comes from a 4-fin leg of the same mirror and is loaded here by a 4-fin, 80 nm
NMOS diode like the pump's.

PFD (``python3 benches/pfd.py --corner CORNER``). The PFD drives the pump at N = 16 and the
handover at 15 uA, and the offset of div behind ref_d is swept from -100 to +100 ps. The reset
pulse must be at least 30 ps.

=======================  ======  ======  =======
Figure (schematic)       tt      ss_hot  ff_cold
=======================  ======  ======  =======
reset pulse, ps          47.3    63.1    35.7
up / dn width at 0, ps   64/65   93/96   45/47
delay edge to up, ps     15.7    19.2    12.8
delay edge to dn, ps     14.9    17.9    12.2
(up - dn) slope          1.000   0.998   1.000
slope within 5 ps        0.967   0.966   0.970
offset of (up - dn), ps  -2.0    -2.5    -1.7
input ref_d / div, fF    0.134   0.123   0.151
input rst, fF            0.116   0.104   0.136
power, uW                1.00    0.94    1.16
bench CPU time, s        101     98      97
=======================  ======  ======  =======

The wider reset pulse makes both pumps' overlap about 8 ps longer at tt than before, which adds
its share of the pumps' up/dn mismatch to the static phase error.

Pump (``python3 benches/pump.py --corner CORNER``). A bench source sinks ipfd, another pushes
irest into the restore diode at the level the bias bench gives at that corner (3.78, 3.15 and
4.72 uA), vctrl is swept from 0.1 to 0.6 V and c1 is held at 0.35 V. Compliance is the vctrl range
around 0.35 V in which both currents stay within 10 % of their value at 0.35 V, at the worst N.
Leakage and force currents are the current into c1 and into vctrl at vctrl = c1 = 0.35 V, with
``up`` and ``dn`` low, in each force, coarse and hold state. A current into the node is positive.
An LSB a cycle is 0.75 mV on 72 pF x cscale in 4 ns. The table is from the runs of the present
netlist at all three corners. The PFD side's rows match the runs made before the restore path
changed to the digit given here, except the idle power, which carries the restore path's own
3.8 uA at tt.

======================================  ===========  ===========  ===========
Figure (schematic)                      tt           ss_hot       ff_cold
======================================  ===========  ===========  ===========
up / dn at N = 16, 45 uA, uA            45.3 / 46.0  45.2 / 45.4  45.7 / 46.2
up / dn, code 0 (7.44 uA), uA           8.18 / 8.02  8.58 / 8.09  8.19 / 8.00
up / dn, code 4 (16.61 uA), uA          17.6 / 17.5  18.1 / 17.6  17.6 / 17.5
up / dn, code 7 (23.01 uA), uA          24.0 / 24.1  24.5 / 24.1  24.1 / 24.0
compliance at 45 uA, V                  0.15-0.56    0.17-0.49    0.13-0.60
compliance at 15 uA, V                  0.13-0.59    0.15-0.53    0.12-0.60
compliance at 4 uA, V                   0.12-0.59    0.14-0.55    0.12-0.60
worst up/dn mismatch at 45 uA, %        1.7          1.0          1.2
gain error at 15 uA, %                  6.0          8.0          6.0
up/dn mismatch at 15 uA, %              0.6          3.2          1.0
gain error at 4 uA, %                   11.8         17.4         11.7
up/dn mismatch at 4 uA, %               3.3          7.4          3.7
into c1, force off, hold 0 or 1, nA     -0.006       -0.005       -0.007
drift of c1 in 100 us, force off, LSB   0.011        0.008        0.017
into vctrl, hold 0, any force, nA       -0.004       0.152        -0.007
into vctrl, hold 1, any force, nA       -0.004       0.007        -0.006
force_up fine into c1, uA               3.86         3.36         4.83
force_dn fine out of c1, uA             3.79         3.22         4.74
fine, LSB a cycle (up / dn)             0.29 / 0.28  0.21 / 0.20  0.45 / 0.44
force_up coarse into c1, uA             99.2         69.2         134.3
force_dn coarse out of c1, uA           97.8         71.1         129.5
coarse, LSB a cycle (up / dn)           7.3 / 7.2    4.3 / 4.4    12.4 / 12.0
power at 45 uA, uW                      143          134          153
input up / dn, fF                       0.62 / 0.59  0.61 / 0.54  0.65 / 0.69
lock charge, vctrl 0.25 V, fC           +0.008       +0.137       -0.035
lock charge, vctrl 0.35 V, fC           -0.026       +0.069       -0.013
lock charge, vctrl 0.45 V, fC           -0.074       +0.017       -0.057
bench CPU time, s                       88.5         74.6         74.5
======================================  ===========  ===========  ===========

The leakage into c1 with either force input low is under 8 pA at every corner, which moves c1 by
under 0.02 LSB in 100 us of standby, against a quarter LSB. The force paths add nothing to vctrl in
any state. The fine weight stays under half an LSB a cycle at every corner. The coarse weight falls
to 4.3 LSB a cycle at ss_hot, where the two series switches and the mirror's lower drain voltage
take about a quarter of the 29 times irest. At ss_hot the pump holds its current within 10 % from
0.17 to 0.49 V of vctrl with the largest current (code 7, boost, N = 18), and from 0.15 to 0.53 V
at 15 uA. The gain error is the mean of up and dn against ipfd x N/16, and grows at small currents.
The code rows take the tt itotal of each code, all of it steered into the pump, at N = 16.

The lock rows give the net charge that the pump puts on vctrl in one 4 ns reference cycle while
``up`` and ``dn`` pulse together for the PFD's reset width (47, 63 and 36 ps at tt, ss_hot and
ff_cold). ipfd is set to the handover's share at zero error with a 15 uA loop current (30 nA,
1.08 uA and 0.51 uA), N = 16, and c1 follows vctrl. Each run lasts 25 ns and integrates the current
over the sixth cycle, which differs from the fifth by under 0.0001 fC. At ss_hot the dump node sits
15 mV above vctrl at 0.25 V, about 9 mV of it the buffer's own offset in hot subthreshold and the
rest the up/dn source mismatch that the buffer absorbs between pulses, so that corner carries the
largest charge. With the sampler's gain of about 0.02 fC/ps the worst row (0.100 fC) is worth
about 5 ps of static phase error. The lock runs take about 30 s of the bench's CPU time.

The sampling path's offset over mismatch, with this pump and the larger dump buffer, is given in
``doc/blocks/sampling.rst`` (Offset over mismatch) and in ``doc/attempts/sampler_offset-3.rst``.
The PFD table above was run before the PFD got 10 MOhm from upm, dnm and rs_b to ground, which
give those nodes a DC path and move the reset pulse by under 0.1 ps. The PFD bench on the present
netlist gives reset pulses of 44.3, 59.2 and 33.3 ps at tt, ss_hot and ff_cold.

Handover (``python3 benches/handover.py --corner CORNER``). The bench drives the PFD with a static
offset between ref_d and div, loads ``up`` and ``dn`` with the pump's measured gate charge (0.64 fF
and 0.60 fF, within 0.02 fF of the pump bench's figures), and takes ``iss`` and ``ipfd`` into
32-fin PMOS diodes like the sampler's and the pump's. Each offset runs 80 ns with both integrators
started near their final levels, and the share of itotal in ipfd is the final value of an
exponential fitted to the last 16 reference cycles. The law is written to ``handover_law.csv`` in
the run folder, for the model. The share at 15 ps must be at most 0.2, the share at 60 ps at least
0.8, and the midpoint within 30 % of 30 ps.

==============================  ======  ======  =======
Figure (schematic)              tt      ss_hot  ff_cold
==============================  ======  ======  =======
share at 0 ps                   0.026   0.026   0.073
share at 15 ps                  0.180   0.193   0.613
share at 30 ps                  0.699   0.326   0.974
share at 45 ps                  0.937   0.695   0.998
share at 60 ps                  0.975   0.810   0.999
error at 20 % share, ps         15.4    15.4    3.5
midpoint (50 %), ps             22.8    35.6    11.9
error at 80 % share, ps         34.8    58.8    19.2
pe_large switches, ps           25.1    46.7    8.3
share at 15 ps, 7.5 uA          0.713   0.618   0.948
share at 60 ps, 7.5 uA          0.999   0.979   1.000
share at 15 ps, 45 uA           0.010   0.071   0.004
share at 60 ps, 45 uA           0.435   0.422   0.516
iss + ipfd at 15 uA, uA         14.39   14.54   14.18
fitted settling of vint, ns     28.5    43.4    18.2
power from vdd at 0 ps, uW      8.9     7.9     10.2
==============================  ======  ======  =======

With the first handover at the 15 uA nominal the law holds at tt and ss_hot (at most 0.2 at 15 ps,
at least 0.8 at 60 ps), but at ff_cold its midpoint is 11.9 ps, and at 7.5 and 45 uA it moves far
from 30 ps at every corner, because the integrator's charge current and the reference follow
itotal. The table's codes run ff_cold near 0.5 of nominal and ss_hot near 1.5, which moves the law
further in the directions shown (``handover_law`` in ``signoff/pending``). iss plus ipfd is 3 to
5 % under itotal at 15 uA. Each corner's run took about 4 to 5 minutes of ngspice CPU.


Failures
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The force switch leaked 17 nA (tt) and 172 nA (ss_hot) from c1 with force low
     - A 16-fin slvt switch at zero gate drive with the whole c1 voltage across it
     - Two switches in series (rvt, then sram next to c1) with the middle node parked on the
       dump buffer while off, on both force paths (5 pA at ss_hot)
   * - The parked node of the force_up path sat at 0.64 V
     - The park device was driven by the wrong polarity and was off while force_up was low
     - Its gate is the inverted force_up that also drives the PMOS switches
   * - 6 nA still reached c1 at ss_hot with the parked paths
     - The dump buffer's 13 mV offset across the switch next to c1
     - 40 nm pair and load in the dump buffer, sram switch next to c1
   * - The PFD side put up to 0.26 fC a cycle on vctrl in lock (ss_hot), and with mismatch one
       seed in 20 found no zero in the sampler offset bench
     - The dump buffer's only tail came from nref, which follows ipfd. In lock ipfd is near zero, so
       the dump node sat 6 to 70 mV above vctrl and each reset shared the source nodes' charge
       onto vctrl. With the buffer biased, the gate charge of the late switches remained
       (-0.15 fC a cycle)
     - A fixed 4.5 uA tail from a 100 kOhm leg, 32-fin, 80 nm pair and load, and a dummy on each
       source node driven one inverter after the late switch
   * - The sampler offset bench's operating point failed at ff_cold (singular matrix at the dn
       dummy)
     - The dummy had its source and drain on the same node
     - The source reaches the drain through 10 kOhm on both dummies (1 Ohm at first, which stopped
       the PFD bench with a sub-femtosecond time constant)
   * - Parked nodes would float in hold
     - The dump buffer's tail came from the gated source bias, which hold grounds
     - The tail is mirrored from the N/16 diode, which hold leaves running
   * - The pump gave 15 % too much current at 15 uA and 26 % at 4 uA (ss_hot)
     - At 40 nm the drain voltage of each mirror output differs from its diode's, which
       subthreshold turns into large current errors
     - All mirror devices at 80 nm (9 % and 16 % remain at ss_hot)
   * - The up current was 5 % above the dn current at the middle codes
     - The up side's NMOS mirror works into the PMOS diode, about 0.1 V above the dn source's drain
     - 61 fins against 64 on the up side's NMOS mirror (0.3 % at code 4, tt)
   * - The PFD's reset pulse stayed at 27.7 ps at ff_cold with 0.7 fF on the reset node
     - The width is set by the falling edge of reset, driven by a strong NMOS, not by the rising
       edge that the capacitor slows
     - One-fin, 40 nm pull-down on the reset node (31.5 ps at ff_cold with 0.5 fF)
   * - The handover's midpoint followed the process through a six-gate replica pulse (chain
       delay 30, 40 and 23.5 ps at tt, ss_hot and ff_cold)
     - Gate delays spread by 1.7 to 1 between ss_hot and ff_cold
     - A two-gate replica pulse for the switch effects, and an I x Rm offset for the rest of
       the midpoint, which is a ratio of currents and resistors times the reference period
   * - vint gained about 11 mV at every reset with no error, worth 18 ps
     - The switch nodes charged to vdd while up and dn were both high and dumped onto vint when
       they fell
     - An idle path carries the charge current to an NMOS diode while up and dn agree
   * - The PMOS-only switch paths conducted for one gate delay at every reset
     - One switch of each path was driven through an inverter and the other directly
     - Each path is a PMOS and an NMOS switch, both driven by matched complements
   * - The law stuck at 26 % of the current in ipfd at small errors
     - The control pair's drain, on the diode of the translinear stage, left it 10 mV of
       drain-source voltage
     - slvt control pair, lvt diodes and a slvt steering pair, integrators returned to the
       diodes' common node
   * - iss plus ipfd was 8 % under itotal at 15 uA and 16 % at 45 uA
     - The tail's drain sits near 0.1 V against the diode's 0.27 V, which subthreshold turns into
       a current loss
     - 96-fin, 80 nm diode and tail, 192-fin steering pair. 5 % and 11 % remain at tt (see
       Results)
   * - The handover bench's operating point failed at ff_cold
     - Two nodes between open switches had no DC path
     - 10 MOhm from each to the idle diode
   * - dn fell up to 8 ps before up, so the up-alone path conducted at every reset
     - up carried the pump's wider switch and the handover's replica gates, dn neither
     - dn switches in the pump widened to 16 fins, dummy gates on dn in the handover
   * - The bias bench stopped with "timestep too small" at the enable edge with a 10 ps step
     - The enable edge needs a short step
     - The bench keeps a 5 ps step and runs 40 ns
