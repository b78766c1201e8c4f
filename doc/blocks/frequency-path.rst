Frequency path: PFD, pump and handover
======================================

The frequency path compares the divider with the delayed reference in a tri-state PFD, turns the
difference into charge on vctrl through a current-steering pump, and moves the steered current
(itotal) from the sampling pump to the PFD pump as the phase error grows. Every figure below is
schematic, from ngspice with the kit's compact models and cwire on every local net.

PFD
---

Each input clocks a dynamic true-single-phase flip-flop with its data tied high. A precharged node
(``x_up``, ``x_dn``) arms a two-high NMOS stack, so the rising input edge pulls ``upb`` low and an
inverter drives ``up``. Reset pulls the precharged node low, which lifts ``upb`` whatever the clock
is doing. Reset is an AOI gate (``rst`` or ``up`` and ``dn``) followed by one slow inverter with
0.5 fF, which sets the reset pulse to 35 ps at tt. Keepers are not used: the precharge PMOS is rvt,
so that its leakage cannot lift a cleared node against the NMOS leakage.

=========  =========  ===================================================================
Port       Direction  Use
=========  =========  ===================================================================
ref_d      in         delayed reference, rising edge sets ``up``
div        in         divider output, rising edge sets ``dn``
up, dn     out        0/vdd; ``up`` is asserted when ref_d leads div
rst        in         1 clears both flip-flops and holds them cleared
=========  =========  ===================================================================

Note that the PFD has no DC operating point with ``rst`` low and both inputs low, because
``upb`` and ``dnb`` are then floating dynamic nodes. You must hold ``rst`` high at time zero and
release it between reference edges, as the benches do.

Pump
----

The steered current enters a diode-connected PMOS (32 fins, two a unit of 1/16). A PMOS bank of
24 + 8 + 4 + 2 fins, the last three passed by NMOS switches on ``n4``, ``n1`` and ``n0``, feeds an
NMOS diode with ipfd x N/16. This decode uses N = 12 + 4 n4 + 2 n1 + n0, which is exact for
N = 14 to 18 only, so ``n2`` and ``n3`` are not connected. The dn source mirrors that diode
directly, and the up source through one more NMOS and PMOS mirror pair. All mirror devices are
lvt at l = 40n, where their output resistance holds the current within 10 % down to about 0.15 V
of drain voltage.

Each source is steered by a pair of slvt switches between vctrl and a dump node. A five-transistor
unity-gain buffer holds the dump node at vctrl, so the source drains do not move when the switches
change. ``hold`` grounds the source gates through 200 kOhm, which stops both currents while the
NMOS diode keeps its bias for the restore path.

``force_up`` and ``force_dn`` pass a restore current onto ``c1``: 72-fin mirrors give 2.25 x ipfd
up and 2.25 x ipfd x N/16 down, 98 uA each at ipfd = 44 uA and N = 16. The restore current exists
only while the handover steers current into ipfd. With ``up`` and ``dn`` both low the handover
leaves about 5 % of itotal there, so the restore current falls to about 5 uA. Release the PFD from
reset with the divider stopped while you force ``c1``: ``up`` then stays asserted, and the
handover moves itotal into ipfd within about 100 ns.

=============  =========  ============================================================
Port           Direction  Use
=============  =========  ============================================================
up, dn         in         from the PFD
ipfd           in         steered current, sunk by the handover through the diode
n0 to n4       in         binary N, 14 to 18
force_up/dn    in         restore current onto c1
hold           in         1 stops both pump currents
vctrl          out        filter node
c1             out        C1 node of the filter
=============  =========  ============================================================

Handover
--------

A PMOS source of 50 uA (mirrored from itotal through a 5.5 uA PMOS bias) charges the integrator
node ``vint`` through two series PMOS switch paths, one conducting while only ``up`` is high and
one while only ``dn`` is high. ``vint`` has 40 fF to ground and 1 MOhm to ``vb``, an NMOS diode
at 5.5 uA near 0.3 V. The steering pair (24 fins each) compares ``vint`` with ``vref``, which sits
190 mV above ``vb`` across a resistor carrying the same 5.5 uA, so the law does not move with the
resistor spread or with itotal. The intermediate switch nodes charge to vdd while both paths are
open and share that charge with ``vint`` once a cycle. This pedestal is worth about 9 ps of error
and is absorbed into ``vref`` (40 mV of the 190 mV). ``pe_large`` comes from a replica of the
reference branch whose NMOS gate is ``vint``, followed by an inverter.

=========  =========  ===================================================================
Port       Direction  Use
=========  =========  ===================================================================
up, dn     in         from the PFD
itotal     in         44 uA sourced by the bias block into a 16-fin NMOS diode
iss        out        sinks the sampler's share
ipfd       out        sinks the PFD pump's share
pe_large   out        0/vdd, high while the error is past the midpoint (25 ps at tt)
=========  =========  ===================================================================

Results
-------

The figures come from ``python3 benches/NAME.py --corner CORNER``. The PFD bench loads ``up`` and
``dn`` with the pump and the handover. The pump bench sinks 44 uA from ``ipfd`` with a bench
source. The handover bench drives the PFD with static offsets, loads ``iss`` with a 32-fin PMOS
diode in place of the sampler, and writes the law to ``handover_law.csv`` in its run folder.

PFD (``benches/pfd.py``), with the offset swept over -100 to +100 ps:

=======================  ======  ======  =======
Figure (schematic)       tt      ss_hot  ff_cold
=======================  ======  ======  =======
reset pulse, ps          35.1    47.1    26.6
up / dn width at 0, ps   56/57   82/84   40/41
delay edge to up, ps     13.1    15.6    10.7
delay edge to dn, ps     12.4    14.6    10.3
(up - dn) slope          1.002   1.002   1.004
slope within 5 ps        0.977   0.984   0.982
offset of (up - dn), ps  -1.0    -1.2    -0.9
input ref_d / div, fF    0.134   0.123   0.151
input rst, fF            0.116   0.104   0.136
power, uW                0.79    0.79    0.89
=======================  ======  ======  =======

Note that the reset pulse is 27 ps at ff_cold, under the 30 ps asked for, while the up and dn
pulses are still 40 ps there.

Pump (``benches/pump.py``), ipfd = 44 uA. Compliance is the vctrl range, around 0.35 V, in which
both currents stay within 10 % of their value at 0.35 V, taken at the worst N:

=============================  ===========  ===========  ===========
Figure (schematic)             tt           ss_hot       ff_cold
=============================  ===========  ===========  ===========
up / dn at N = 16, uA          45.6 / 44.9  44.1 / 44.4  46.8 / 45.5
compliance, V                  0.17-0.51    0.20-0.44    0.15-0.57
worst mismatch at 0.35 V, %    2.0          1.9          3.2
force_up / force_dn, uA        98 / 98      91 / 99      100 / 99
leakage onto vctrl in hold, nA 3.6          106          0.4
power at ipfd = 44 uA, uW      133          126          141
input up / dn, fF              0.38 / 0.30  0.37 / 0.27  0.41 / 0.35
=============================  ===========  ===========  ===========

Handover (``benches/handover.py``), share of the steered current in ipfd after 160 ns at each
static offset, with the rvt switches of the committed netlist:

==========================  ======  ======  =======
Figure (schematic)          tt      ss_hot  ff_cold
==========================  ======  ======  =======
share at 0 ps               0.085   0.124   0.100
share at 15 ps (<= 0.2)     0.205   0.154   0.484
share at 30 ps (0.5)        0.636   0.383   0.937
share at 60 ps (>= 0.8)     0.933   0.718   0.998
fitted settling, ns         26.9    42.2    17.4
pe_large switches, ps       25      61      22
iss + ipfd, uA              41.6    41.7    41.1
power from vdd, uW          10.1    9.1     11.2
==========================  ======  ======  =======

The law is not met at any corner yet: it is 0.5 % over at 15 ps at tt, too soft at ss_hot and
shifted to about 15 ps at ff_cold. The charge per picosecond of error depends on the switch edges,
and the pedestal that ``vref`` offsets changes with process and temperature.

Failures
--------

============================================  ==============================================  ==========================================
Failure                                       Cause                                           Fix
============================================  ==============================================  ==========================================
PFD gave no output pulses                     keeper on the precharged node was on in the     keepers removed, precharge PMOS made rvt
                                              idle state and held it at 0.46 V
PFD operating point failed (NaN)              floating dynamic nodes with rst low             benches hold rst for the operating point
Up pulse 79 ps at zero error                  2 fF on the reset node                          0.5 fF, 56 ps at tt
Time step too small in the benches            ideal sources on gates and on c1                1 kOhm on static levels, filter stand-in
Up current fell 13 % at vctrl = 0.5 V         16-fin sources in moderate inversion            32-fin sources, wider switches
Law too soft (27 % at 15 ps, 71 % at 60 ps)   8-fin pair in moderate inversion                24-fin pair, integrator gain raised 2.5x
Share 17 % at zero error                      switch-node charge sharing into vint            reference raised by 40 mV
Share 40 % at zero error at ss_hot            slvt switch leakage into vint at 125 C          open-at-rest switches made rvt
============================================  ==============================================  ==========================================

Skewing the handover's inverters was tried against the pedestal and reverted, because it added a
dead zone of about 10 ps and left the pedestal, whose cause is charge sharing and not the race.
