Filter, follower, capacitor DAC and comparator
==============================================

These blocks keep the loop's control voltage through standby. The filter
holds the charge of C1 behind a switch, the follower holds vctrl at c1 while
the switch is open, the capacitor DAC turns the stored 6-bit code into a
voltage near c1 within one of eight windows that the bias block places, and
the comparator tells the logic on which side of that voltage c1 lies. All figures below are schematic, from ngspice on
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
(2 ns), the phase lead is the phase margin of a type-II loop that crosses over at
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

Follower
--------

The follower is a two-stage amplifier in unity feedback from c1 to its own
output node (out). It runs whenever vdd is up, in lock as well as in standby,
and its en port only closes an output switch from out onto vctrl. The core
drives en with isolate, so vctrl is held at c1 through the whole standby and
through the first step of the wake. Because out already sits at c1 plus the
offset when isolate rises, vctrl sees only the small difference between the
two nodes and not an amplifier starting from off. Reconnecting C1 then shares
only the offset onto c1, as offset x C2/(C1 + C2), one 31st of it. The bias
block is off in standby, so the follower takes its current from a resistor of
its own (400 kOhm x rscale from vdd into a 2-fin diode, about 1 uA at tt).
The follower draws 3.5 to 5.6 uA in lock and in standby alike.

The input pair is slvt, 64 fins at l = 1.28 um, and sees c1 on a gate only.
The mirror load is as large as the pair because it adds as much offset. The
second stage is a PMOS four times a load device into an NMOS sink twice the
tail, so it adds no systematic offset when both load nodes sit at one level.
Cc (4 pF x cscale) runs from the first stage's output to out. A Cc of 1 pF
would do for out alone, but C2 (2.4 pF) joins the loop when the switch closes,
and the larger Cc keeps the loop's margin with that load. The switch is a
2-fin slvt PMOS driven from en through one inverter. While en is low its gate
is at vdd, at least 0.24 V past off, and both of its terminals sit at c1
within the offset, so it passes a fraction of a pA into vctrl. An NMOS beside
it is left out because its drain leakage with the gate at vss would add about
2 pA at 0.46 V.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Load it presents
   * - en
     - logic, 1 closes the output switch
     - 0 / vdd
     - one minimum inverter
   * - c1
     - analog in
     - 0.2 to 0.46 V
     - a gate, up to 4 pA of gate current
   * - vctrl
     - analog out
     - c1 plus the offset while en is high
     - drives C2 and the regulator's input

.. list-table:: Follower, C2 through the filter with isolate high and the regulator off (benches/follower.py, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - offset, no mismatch, worst over 0.2 to 0.46 V (mV)
     - 0.17
     - 0.22
     - 0.18
   * - offset at c1 = 0.2 / 0.34 / 0.46 V (mV)
     - -0.17 / -0.01 / -0.03
     - -0.11 / +0.22 / +0.13
     - -0.18 / -0.01 / -0.02
   * - offset over 20 seeds, mean (mV)
     - -0.04
     - +0.40
     - -0.05
   * - offset over 20 seeds, 3 sigma (mV)
     - 2.02
     - 2.63
     - 2.01
   * - share at reconnection, worst (LSB)
     - 0.094
     - 0.122
     - 0.094
   * - supply current at c1 = 0.34 V, en low / high (uA)
     - 4.22 / 4.29
     - 3.46 / 3.74
     - 5.50 / 5.55
   * - into c1, 0.2 / 0.34 / 0.46 V (pA)
     - +1.6 / -0.3 / -1.2
     - +4.0 / +0.3 / -1.5
     - +0.9 / -0.2 / -0.7
   * - into vctrl, en low, 0.2 / 0.34 / 0.46 V (pA)
     - 0.00 / -0.06 / +0.06
     - +0.11 / +0.11 / +0.57
     - -0.03 / +0.06 / -0.06
   * - vctrl shift for 1 nA drawn from vctrl (mV)
     - -0.008
     - -0.012
     - -0.006
   * - step at en, vctrl at c1, 0.2 / 0.34 / 0.46 V (mV)
     - 0.007 / 0.002 / 0.000
     - 0.003 / 0.028 / 0.019
     - 0.003 / 0.009 / 0.008
   * - largest move from c1 at en, offset included, 0.2 / 0.34 / 0.46 V (mV)
     - 0.17 / 0.01 / 0.03
     - 0.11 / 0.24 / 0.15
     - 0.18 / 0.02 / 0.03
   * - step at en, vctrl 1 mV below c1, 0.2 / 0.34 / 0.46 V (mV)
     - 0.049 / 0.120 / 0.132
     - 0.072 / 0.137 / 0.136
     - 0.018 / 0.118 / 0.134
   * - step at en, vctrl 1 mV above c1, 0.2 / 0.34 / 0.46 V (mV)
     - 0.064 / 0.118 / 0.133
     - 0.075 / 0.081 / 0.099
     - 0.024 / 0.116 / 0.132
   * - to 0.2 mV of its final level from 1 mV off, worst (ns)
     - 170
     - 233
     - 161
   * - change of vctrl - c1 over 100 us of standby (uV)
     - -0.003
     - -0.007
     - -0.002
   * - change of c1 over the same 100 us (uV)
     - +7.1
     - +14.2
     - +5.0
   * - to 0.2 mV of its final level from 0 V, c1 = 0.34 V (ns)
     - 774
     - 1583
     - 540
   * - highest vctrl from 0 V, c1 = 0.34 V (V)
     - 0.358
     - 0.358
     - 0.357
   * - bench CPU time (s)
     - 14.8
     - 14.8
     - 14.7

The offset is the worst over c1 at 0.2, 0.34 and 0.46 V with no mismatch.
The mismatch rows draw a delvtrand on every device of the follower for 20
fixed seeds, with sigma_vt_fin / sqrt(nfin x l / 20 nm), at c1 = 0.34 V. The
charge shared at reconnection is the offset's magnitude plus 3 sigma, over 31, in LSB of 0.75 mV.
The leakage rows hold vctrl and c1 at the same level with the follower alone,
and a current into the node is positive. The operating point resolves the
current into vctrl in steps of 0.057 pA, so the tt and ff_cold rows only say
that it is below about 0.1 pA.

The step rows start vctrl at c1 or 1 mV to either side, with the follower
settled at its operating point, and raise en at 1 ns. A step is how far vctrl
goes past the span between its level before en and its final level (c1 plus
the offset). The move row also counts the offset, which vctrl takes on as it
joins out. The hold run leaves c1 on C1 from 0.34 V and measures from 5 us
to 105 us after en, once the last few uV of the entry have settled at ss_hot.
The drive row draws 1 nA from vctrl with en high, about six times the pump's
leakage into vctrl at ss_hot.

A standby of any length now reconnects C1 to a C2 within the offset and
0.14 mV of c1. The share at reconnection is 0.12 LSB at ss_hot, against a
tenth of an LSB, and 0.09 LSB at tt and ff_cold. Only a vctrl far from c1
still takes 0.5 to 1.6 us to settle, because the second stage slews Cc and
C2 at a few uA.

The first follower powered its amplifier from en. With the output device
held off while en was low, its gate fell to the operating level when en rose
and coupled through Cc into vctrl, which dipped 65 to 90 mV below c1 and took
0.6 to 1.8 us to come back, so a standby shorter than about 1.5 us would
reconnect C1 to a C2 tens of mV off. The amplifier now runs from vdd with its
own bias and closes its loop on out, and en drives only the output switch.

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
     - 0.313 and 0.361 V in window 4 at tt, 0.209 to 0.459 V over the eight windows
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

DAC window
----------

The bias block places the DAC's span (vlo, vhi) in one of eight windows, set
by w0 to w2 (binary, w0 the least significant bit). Every window is a pair of
taps of the bias block's own reference string, so the windows do not follow
vdd and each spans the same 5.29 kOhm, which keeps the span and the LSB equal
between windows. Window 4 is the band search's preset and keeps the taps of
the old three-resistor string. The windows step by 26 mV below window 4 and
by 33 mV above it, because window 4 sits low in the 0.22 to 0.44 V that the
eight must cover at every corner. A uniform step would have to be at least
31 mV. The string goes on above the tap that feeds the reference transistor
to reach the upper windows, and a resistor of the same value in the drain of
the reference's other mirror keeps the two mirror devices at one drain
voltage, so the current and window 4 stay as they were. A static CMOS decoder
(three inverters and eight NAND3 with an inverter each) drives one pair of
lvt transmission gates a window. The logic steps the window when the tracked
code reaches 0 or 63 and then searches the code again, so the code does not
have to line up between windows.

.. list-table:: Windows at tt (benches/bias.py, schematic)
   :header-rows: 1

   * - Window
     - vlo (V)
     - vhi (V)
   * - 0
     - 0.2091
     - 0.2566
   * - 1
     - 0.2351
     - 0.2826
   * - 2
     - 0.2611
     - 0.3086
   * - 3
     - 0.2870
     - 0.3346
   * - 4
     - 0.3130
     - 0.3605
   * - 5
     - 0.3460
     - 0.3935
   * - 6
     - 0.3790
     - 0.4265
   * - 7
     - 0.4119
     - 0.4595

.. list-table:: Windows over the corners (benches/bias.py, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lowest vlo, window 0 (V)
     - 0.2091
     - 0.2027
     - 0.2119
   * - highest vhi, window 7 (V)
     - 0.4595
     - 0.4453
     - 0.4657
   * - window 4, vlo / vhi (V)
     - 0.3130 / 0.3605
     - 0.3033 / 0.3494
     - 0.3172 / 0.3654
   * - covers 0.22 to 0.44 V with every pair overlapping
     - yes
     - yes
     - yes
   * - step, smallest / largest (mV)
     - 26.0 / 33.0
     - 25.2 / 32.0
     - 26.3 / 33.4
   * - smallest overlap of adjacent windows (mV)
     - 14.6
     - 14.1
     - 14.8
   * - span of window 4 (mV)
     - 47.54
     - 46.08
     - 48.19
   * - span spread over the windows (%)
     - 0.015
     - 0.015
     - 0.012
   * - supply shift, 0.665 to 0.735 V (mV)
     - 0.36
     - 0.44
     - 0.16
   * - settling, window 4 to 5 (ns)
     - 18.6
     - 15.8
     - 19.0
   * - settling, window 5 to 0 (ns)
     - 10.5
     - 11.1
     - 10.2
   * - irest into a 4-fin diode (uA)
     - 3.75
     - 3.09
     - 4.69
   * - irest, supply shift 0.665 to 0.735 V (%)
     - -1.58
     - -2.01
     - -1.23

The supply shift is the largest move of vlo or vhi of windows 0, 4 and 7 when
vdd steps from 0.665 to 0.735 V. The settling rows step the window into the
DAC at code 32 with the comparator as its load, and read the later of vlo and
vhi to half an LSB of the new window.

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

In standby only C1 is isolated, and C2 stays on vctrl. If vctrl had fallen,
closing the switch would share charge from C1 into C2 (C2 is C1/30, so a
0.35 V fall costs 11 mV, about 15 LSB). The follower holds vctrl at c1 for as
long as isolate is high, so the logic must keep isolate high from the start of
standby until the bias is up, and make the final comparison and correction
with C1 connected.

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
* A single-stage follower (five transistors) sat 5.7 mV above c1 at tt and
  32 mV at ss_hot, because its output runs at c1 while its mirror's diode sits
  near vdd minus a threshold, and its gain is low. A second stage ratioed to
  the load and the tail took the offset under 0.2 mV.
* With slvt devices of 64 to 256 fins at l = 80 nm the follower's currents of
  0.5 to 2 uA were no larger than the devices' own leakage at 125 C, so the
  output device could not turn off and vctrl stopped at 0.53 to 0.57 V at
  ss_hot. The pair, the loads and the output device are 1.28 um long.
* 16-fin, 320 nm pair and loads gave 7.9 mV of offset at three sigma, a share
  of 0.35 LSB at reconnection. 64 fins at 1.28 um give 2.0 to 2.6 mV.
* A start boost of about 15 times the bias for 100 ns after en rises, first
  switched and then decaying from a capacitor kick, left vctrl 45 mV below c1
  and then 40 to 100 mV above it as the boost ended, because the output
  device's gate slews at the standby current. It was removed, and the
  follower's settling from a far vctrl stays listed.
* Extending the reference string above Nref's gate tap lowered Nptop's drain
  voltage by 63 mV against Npref's and moved window 4 up by 1.3 mV at tt and
  2.5 mV at ss_hot. A resistor of the string's upper value in Npref's drain
  brought window 4 back to within 0.25 mV of its old taps.
* In the bias bench a measure named vlo4 shadowed the node vlo4, so a later
  measure of v(vlo4) read the scalar and failed as out of interval. The window
  measures have names that no node has.
