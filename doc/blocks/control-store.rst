Filter, capacitor DAC and comparator
====================================

These three blocks keep the loop's control voltage through standby. The filter
holds the charge of C1 behind a switch, the capacitor DAC turns the stored
6-bit code into a voltage near c1, and the comparator tells the logic on which
side of that voltage c1 lies. All figures below are schematic, from ngspice on
the PDK models, and come from ``python3 benches/NAME.py --corner CORNER``.

Filter
------

R1 runs from vctrl to an inner node, and a single PMOS (``Nisolate``, lvt,
l = 20 nm, 440 fins) joins that node to c1. C1 sits on c1 and C2 on vctrl.
The gate of the PMOS is the isolate port itself, so there is no inverter and
the block has one transistor.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Load it presents
   * - vctrl
     - analog
     - 0.24 to 0.44 V in lock
     - C2 = 2.4 pF x cscale, R1 = 1.5 kOhm x rscale to C1
   * - c1
     - analog
     - 0.30 to 0.40 V in lock
     - C1 = 72 pF x cscale
   * - isolate
     - logic, 1 opens C1
     - 0 / vdd
     - 12 fF (gate of the switch)

A transmission gate was rejected because its NMOS leaks with zero gate drive
once vctrl falls to vss in standby (1.9 nA per lvt fin at ss_hot), while a
PMOS whose gate sits at vdd stays 0.2 to 0.3 V past off for any c1 below
0.45 V. The price is the on-resistance at low c1, where the PMOS gate drive is
only c1 itself. Because the band search presets c1 to the DAC's mid code and
the DAC spans only 48 mV, c1 in lock stays within about 0.30 to 0.40 V, and the
switch is sized for that window. Note that the switch adds to R1 in the loop.

.. list-table:: Switch on-resistance in ohms (benches/filter.py)
   :header-rows: 1

   * - c1 (V)
     - tt
     - ss_hot
     - ff_cold
   * - 0.15
     - 2430
     - 460
     - 21800
   * - 0.25
     - 150
     - 118
     - 264
   * - 0.30
     - 73
     - 79
     - 75
   * - 0.35
     - 47
     - 60
     - 38
   * - 0.45
     - 28
     - 40
     - 20
   * - 0.55
     - 21
     - 31
     - 15
   * - worst in 0.30 to 0.40 V, % of R1
     - 4.9
     - 4.4
     - 6.2

The same bench drives vctrl with a small-signal current while c1 sits at
0.34 V with the switch closed, and reads the filter's impedance from 1 to
100 MHz. The zero and pole follow from the peak of the phase lead, which lies
at their geometric mean. Less the sample's hold of half a reference period
(2 ns), the lead is the phase margin of a type-II loop that crosses over at
that frequency, before the regulator's pole and the handover take their part.
Its smallest value over 5 to 12 MHz, the window of the bandwidth rows, is the
own row ``filter_margin`` (at least 50 degrees) of the ``filter`` bench in
``signoff/hyarin.toml``.

.. list-table:: Impedance at vctrl, switch closed, c1 at 0.34 V (benches/filter.py, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - zero (MHz)
     - 1.43
     - 0.99
     - 2.23
   * - pole (MHz)
     - 44.2
     - 30.6
     - 69.3
   * - peak lead (degrees)
     - 69.6
     - 69.6
     - 69.6
   * - smallest margin over 5 to 12 MHz (degrees)
     - 59.4
     - 55.3
     - 58.3

The switch's on-resistance adds to R1, so the zero sits about 3 % below
1/(2 pi R1 C1). The planted fault ``filter_c2_decade`` (C2 = C1/10) brings the
margin over the window to 37.2, 28.8 and 44.7 degrees at tt, ss_hot and
ff_cold.

.. list-table:: Standby, c1 at 0.34 V, vctrl at vss, 100 us (benches/filter.py)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - leakage (nA)
     - 0.005
     - 0.18
     - 0.003
   * - drift of c1 (LSB)
     - 0.010
     - 0.28
     - 0.007
   * - injection when isolate opens (LSB)
     - +0.10
     - +0.09
     - +0.13
   * - net after open and close (LSB)
     - -0.001
     - -0.000
     - -0.004
   * - leakage with vctrl at vdd (nA)
     - 52
     - 1860
     - 1.0
   * - drift with vctrl at vdd (LSB)
     - 92
     - 433
     - 2.4

The injection rows come from a vctrl held through 1 MOhm, so the charge
shares between C1 and C2 as it will when the pumps are held.

Capacitor DAC
-------------

The array holds 64 units of 10 fF x cscale (bits of 1 to 32 units and one
dummy unit to vss), so one LSB is (vhi - vlo)/64. Each bottom plate has a
complementary pair whose common gate is its data bit: an slvt NMOS to vhi that
conducts when the bit is 1 and an slvt PMOS to vlo that conducts when it is 0.
Both devices see 0.3 V of gate drive at the references and at least 0.3 V of
reverse drive when off, so no inverters are needed. An slvt NMOS resets the top
plate (vdac) to vlo while rst is high. The block has 13 transistors.

The 10 fF unit is set by kT/C: the top plate is sampled once at reset, with
sqrt(kT/640 fF) = 80 uV rms at 25 C and 85 uV at 125 C with cscale 1.2, about
0.11 LSB. The capacitors are ideal here. A unit mismatch of 1 % would give a
mid-code DNL of about 0.08 LSB (sqrt(63) units), so matching does not set the
size.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Load it presents
   * - d0 to d5
     - logic
     - 0 / vdd
     - 0.06 fF (d0) rising to 0.24 fF (d5)
   * - rst
     - logic, 1 resets
     - 0 / vdd
     - 0.06 fF
   * - vlo, vhi
     - reference
     - about 0.316 and 0.364 V
     - capacitive only, under 0.03 nA DC, up to 640 fF switched
   * - vdac
     - analog out
     - vlo to vhi
     - drives the comparator's inn (0.2 fF)

You must hold d0 to d5 low while rst is high. The bottom plates then sit at
vlo during reset, as the transfer below assumes, because the array has no
gating of its own.

.. list-table:: Transfer, vlo 0.316 V and vhi 0.364 V through 10 kOhm each (benches/cdac.py)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - vdac at code 0 (mV)
     - 315.96
     - 315.98
     - 315.94
   * - code 1 (mV)
     - 316.71
     - 316.72
     - 316.69
   * - code 31 (mV)
     - 339.21
     - 339.22
     - 339.18
   * - code 32 (mV)
     - 339.97
     - 340.01
     - 339.93
   * - code 63 (mV)
     - 363.20
     - 363.21
     - 363.17
   * - LSB (mV)
     - 0.7498
     - 0.7498
     - 0.7496
   * - DNL, worst (LSB)
     - 0.038
     - 0.162
     - 0.005
   * - INL, worst (LSB)
     - 0.039
     - 0.168
     - 0.004
   * - settling to 0.5 LSB, 0 to 1 (ns)
     - 1.5
     - 2.0
     - 1.1
   * - settling, 31 to 32 (ns)
     - 6.4
     - 7.1
     - 4.8
   * - settling, 63 to 0 (ns)
     - 42.5
     - 43.4
     - 41.9

Settling is set by the reference resistance and not by the switches. It scales
with that resistance, and a full-scale step takes about 4.5 time constants of
10 kOhm with the 0.64 pF array. The ss_hot DNL and INL include droop of the
floating top plate at 125 C over the 1.3 us ramp, so the logic should pulse rst
before each save or restore and not hold a code for long.

Comparator
----------

A StrongARM latch precharges its outputs high while clk is low and resolves
during the high half. The input pair is slvt with 8 fins, so it still works at
a 0.25 V common mode at ss_hot. Integration capacitors of 10 fF x cscale on the
outputs set the noise bandwidth. A ratioed set-reset stage follows, in which
the PMOS on the winning side overpowers a weak 40 nm keeper, so out holds its
value until the next decision. out goes high when inp is above inn. The
comparator is dynamic and needs no bias current, so icmp is not used. It has
15 transistors, one over its budget of 14, which the filter's and DAC's
savings cover (29 for the three blocks against 33).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Load it presents
   * - clk
     - logic
     - 0 / vdd, up to 250 MHz
     - 0.3 to 0.4 fF
   * - inp (c1)
     - analog
     - 0.25 to 0.5 V
     - 0.18 to 0.25 fF
   * - inn (vdac)
     - analog
     - 0.25 to 0.5 V
     - 0.18 to 0.25 fF
   * - out
     - logic out
     - 0 / vdd, decided within 1.2 ns of the rising clk edge
     - tested into 2 fF

.. list-table:: Comparator at 250 MHz, 0.25 mV steps (benches/comparator.py)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - cases resolved, of 6 (0.25, 0.35, 0.5 V, both signs)
     - 6
     - 6
     - 6
   * - decision time, worst (ps)
     - 847
     - 1193
     - 587
   * - kickback on vdac, peak in the cycle (LSB)
     - 0.40
     - 0.31
     - 0.57
   * - kickback on vdac, left after each decision (LSB)
     - 0.0013
     - 0.0009
     - 0.0025
   * - kickback on c1, peak (LSB)
     - 0.003
     - 0.003
     - 0.005
   * - noise, input referred, at 0.25 / 0.35 / 0.5 V (uV rms)
     - 396 / 484 / 540
     - 476 / 553 / 586
     - 349 / 445 / 519
   * - power (uW)
     - 3.6
     - 4.5
     - 3.0

The noise is estimated, because the devices are silent in a transient. The
bench runs .noise on the tail and input pair at the start of integration,
weights the input-referred density by the integration window measured in the
transient (until the outputs have fallen 0.2 V), and adds the kT/C of the two
output nodes referred through the integration gain. The noise exceeds a third
of an LSB (250 uV), so the logic must take the majority of eight decisions for
every comparison that it acts on.

The kickback on vdac peaks while the outputs fall and returns when they
precharge, so what stays on the floating top plate after each decision is
under 0.003 LSB. The peak acts as an offset at the decision instant. It
depends on the common mode only, so it cancels between save and restore like
the comparator's own offset.

Requirements on the logic and the standby sequence
--------------------------------------------------

In standby only C1 is isolated, and C2 stays on vctrl and leaks away. If vctrl
has fallen, closing the switch shares charge from C1 into C2 (C2 is C1/30, so a
0.35 V fall costs 11 mV, about 15 LSB). The wake must therefore precharge vctrl
to the stored voltage before isolate goes low, and make the final comparison
and correction with C1 connected.

vctrl must fall or stay put in standby and never be pulled toward vdd. With
vctrl at vdd the switch leaks 1.9 uA at ss_hot (433 LSB in 100 us), because its
gate is then no higher than its source.

The logic must hold d0 to d5 low while rst is high, pulse rst before each save
or restore, allow settling after each code change (7.1 ns for the mid-code
step and 43 ns for a full-scale step at ss_hot with a 10 kOhm reference), and take the
majority of eight comparator decisions.

Failures
--------

* A transmission gate scaled from the single-fin runs needs about 130 lvt fin
  pairs for 90 ohm at ss_hot, and would then leak about 250 nA once vctrl falls
  to vss. At 125 C the ratio of on-conductance to off-current at zero gate
  drive is a few hundred times short for every flavour and length. The switch
  was changed to a single PMOS whose off gate is above both of its terminals.
* Integration capacitors of 50 fF (for lower noise) left the latch unresolved
  at the end of the 2 ns half cycle at a 0.25 V common mode at tt. They were
  cut to 10 fF with 2-fin precharge devices, and the noise is handled by the
  majority vote.
* The first cut (4-fin pair, 15 fF) estimated 0.37 to 0.57 mV of noise at tt,
  above a third of an LSB, which is why the majority vote stands.
* With lvt latch devices, the decision at a 0.25 V common mode took longer
  than the half cycle at ss_hot. The latch was changed to slvt.
* The DAC bench aborted with a time step too small at tt with a 20 ps maximum
  step. It runs with 10 ps.
