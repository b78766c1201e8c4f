Reference buffer and sampler
============================

The reference buffer squares the 250 MHz reference and makes the clocks of the
sub-sampling phase detector. The sampler samples the ring's p3/n3 pair on the
fall of ref_s, holds it, and a degenerated transconductance pump turns the
held differential voltage into a charge on vctrl during pulse. All figures
below are schematic, from ngspice on the PDK models.

Reference buffer
----------------

An always-on inverter pair squares ref into ref_clk. A NAND of ref_clk and en
gates everything else, so with en low only the squarer switches. The gated
edge g drives three paths:

* ref_s, an inverter of g, whose falling edge is the sampling instant. It
  rises again at the fall of ref, so the sampler tracks for the low half of
  the reference and holds for the high half.
* ref_sb, g through an always-on pass gate whose delay matches that inverter.
  It drives the main PMOS switches, the dummy NMOS switches and the second
  hold switches.
* ref_d, two 4-fin inverters with ``Cdelay`` on the node between them. This
  capacitor is the only trim of the delay from the fall of ref_s to the rise
  of ref_d (about 2.7 ps per fF). The inverters have 4 fins rather than 1 to
  halve the mismatch of that delay, because the PFD pump's charge in lock
  moves with sub-picosecond skew between ref_d and div.

pulse is the NOR of two delayed copies of the complement of ref_s. Each delay is a
long transmission gate (``Nrs_p``/``Nrs_n`` for the start, ``Nrl_p``/``Nrl_n``
for the end) charging the gates of an inverter of 8-fin, 100 nm devices. The
start is about 500 ps after ref rises at tt, because the pump's mirrors are
long devices for matching and need that long to settle on the held voltage.
Tp is the difference of the two delays.

The delay resistors are transistors on purpose. Their rvt PMOS carries the
rising edge that sets Tp, so its conductance falls at ss_hot and rises at
ff_cold like that of the sampler's degeneration (``Ndeg``, a slvt PMOS). Tp
then moves against the pump's gm, which holds the DC part of gm x Tp over
corners (see Holding the gain below). rvt was chosen over slvt because it
spreads more (Tp 1.35 times tt at ss_hot against 1.31). The capacitor
inverters drive dummy nodes (ac, bc). As MOS capacitors with drain, source
and bulk tied to a rail they left the operating point singular at -40 C.
The inverters draw a short crowbar current on the slow edges, which
with the larger ref_d stage more than doubled the refbuf's power with en
high (7.6 uW at tt against 3.5 uW before).

With en low, ref_s is high, ref_sb, ref_d and pulse are low, and the sampler
tracks with its pump idle.

.. list-table:: refbuf ports
   :header-rows: 1

   * - Port
     - Direction
     - Level and load
   * - vdd, vss
     - supply
     -
   * - en
     - input
     - 0/vdd, 1 enables ref_s, ref_sb, ref_d and pulse
   * - ref
     - input
     - 0/vdd through 200 Ohm, one 2-fin inverter (about 0.2 fF)
   * - ref_clk
     - output
     - squared ref for the logic, 2 fF in the testbench
   * - ref_s
     - output
     - sampling clock, falls after ref rises, drives the sampler's switches and the pulse delays
   * - ref_sb
     - output
     - complement of ref_s
   * - ref_d
     - output
     - PFD reference, 2 fF in the testbench
   * - pulse
     - output
     - pump enable of width Tp

The refbuf has 40 transistors and one capacitor (``Cdelay``).

Sampler
-------

Sampling switches and second hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each side has a transmission gate (slvt, 8 fins per device) onto a 5 fF hold
capacitor. The kT/C noise is under 0.9 mV rms on each hold node and 1.2 mV
rms differential, which is under 0.1 ps rms as phase at 16 mV/ps. A dummy
transmission gate on each ring node, driven with the opposite phase,
connects a matching capacitor (``Cdp``, ``Cdn``) while the main switch holds,
so the ring sees the same load in both halves of the reference cycle.

A 2-fin NMOS (``Ngp_s``, ``Ngn_s``, gate ref_sb) connects each hold node to
its pair gate only while the switches hold. The pump then sees one held value
after another and never the ring's full swing during tracking. Without this
second hold the slow mirrors started each pulse from the ring's swing, and
the charge curve was bent and asymmetric at low iss. The pair's gate takes
about a tenth of the held charge, so the held value reaches the pump with a
small memory of the previous sample, which is negligible in lock.

``Rdp``, ``Rdn``, ``Rgp`` and ``Rgn`` (20 MOhm) give the dummy nodes and the
pair gates a DC path while both of their switches are off at time zero.
Their time constant (about 100 ns) leaves the cycle alone.

Pump
~~~~

An rvt PMOS pair with split tails takes iss/6 per side from the iss mirror,
so its tail current is a third of iss. rvt lifts the sources s1 and s2, which
gives the degeneration room for its overdrive and keeps the pair over 100 mV
from its drains at ss_hot. Two long triode devices between the two sources
degenerate it, ``Ndeg`` (rvt) and ``Ndeg_l`` (lvt) in parallel. Their gate
(gd) sits one gate voltage of the slvt replica ``Nb`` and a drop of iss/48
times ``Rdeg`` below the common mode of s1 and s2, which ``Rcm1`` and ``Rcm2``
sense. ``Nrs`` sources the replica current iss/48 from the iss mirror, and
``Nir1`` and ``Nir2`` sink it as a sixteenth of each load's current, so the
sense resistors carry no DC. Because the replica is slvt, both degeneration
devices sit near their own threshold, where their conductance rises with
temperature (see Holding the gain). ``Cgd`` holds the gate over the cycle.

NMOS loads copy the two drain currents to the output. The current of the
side whose gate is lower (in_p below in_n when sampled, so the ring is late)
is sourced into vctrl and the other side's is sunk, so a late ring raises
vctrl. Every mirror device runs in weak inversion at these currents, where a
threshold offset moves the current most, so each has a source resistor of
about 50 mV at 15 uA. The mirrors must settle on each new held value before
the pulse starts. At iss/12 a side with 40 kOhm source resistors they kept
about half of the previous cycle's charge, so they now run at iss/6 with
20 kOhm, which keeps the same drop and halves their time constant. ``Noff``
adds iss/38 to the load of Np2. This sinks a current that cancels the zero
left by the tracking lag of the switches (about 5 ps) and sets the zero of
the whole path near 0 ps, which the relock needs (see Failures). Two switches pass the
output only during pulse. hold = 1 turns off ``Nhold``, which cuts the tails,
the replica and ``Noff``, so nothing is pumped.

.. list-table:: sampler ports
   :header-rows: 1

   * - Port
     - Direction
     - Level and load
   * - vdd, vss
     - supply
     -
   * - in_p, in_n
     - input
     - ring nodes p3 and n3, 6.2 fF each at 4 GHz, 0.225 V and tt, in both phases
   * - ref_s, ref_sb
     - input
     - from refbuf, 32 fins of gate on ref_s and 36 on ref_sb
   * - pulse
     - input
     - from refbuf, one inverter and one output switch
   * - iss
     - input
     - current sunk by the handover through a diode-connected PMOS, 7 to 45 uA in lock
   * - hold
     - input
     - 0/vdd, 1 stops the pump
   * - vctrl
     - output
     - pump current, on only during pulse

The sampler has 33 transistors.

Holding the gain
~~~~~~~~~~~~~~~~

Per unit of steered current the sampling path must give the same loop gain
as the PFD path, whose pump carries ipfd x N/16. The sampling path gives
gm x S x Tp per cycle, where S is the ring's differential slope at its
crossing (16.4, 15.7 and 17.0 mV/ps at tt, ss_hot and ff_cold, from the
oscillator bench) and Tp the pulse width. With gm = k x iss the balance at
N = 16 is k x S x Tp = 1, so k must be near 0.25 per volt. The tail (a third
of iss) is sized for the mirrors' settling and the linear range, and the
degeneration for k.

Of these factors k moves the most. With a slvt degeneration k at 15 uA was
0.55 of tt at ss_hot and 1.59 times tt at ff_cold, while S moves by under 4 %
and the PFD pump's current per unit of ipfd by under 3 %. The pulse delays
are rvt PMOS transmission gates, so Tp spreads the other way (1.35 times tt
at ss_hot, 0.75 at ff_cold). No resistor or capacitor spread enters Tp. The
rest of k's spread came from the charge that the slow mirrors carried over
from the previous cycle, which is larger when cold.

The degeneration now sits near its own threshold, one flavour step above the
slvt replica that sets its gate, so its conductance rises with temperature.
An rvt device alone overcorrects once the mirrors settle (0.83 of tt at
ff_cold) and an lvt device alone undercorrects (1.08 times tt), so the two
share the conductance about equally. The charge per cycle at 15 uA is then
0.97 of tt at ss_hot and 1.02 times tt at ff_cold in the sampler testbench.
At 30 uA ff_cold gives only 0.80 of tt, because there the gain still grows
more slowly than iss.

Key sizes
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Element
     - Size
     - Reason
   * - Chp, Chn
     - 5 fF x cscale
     - kT/C under 1 mV rms on each hold node
   * - Cdp, Cdn
     - 5.03 fF x cscale
     - the load on in_p at 4 GHz equal while tracking and holding
   * - Ngp_s, Ngn_s
     - slvt, 2 fins
     - passes the held value within the hold half, small charge injection
   * - Niss, Nt1, Nt2
     - lvt, l = 960 nm, 192 and 32 fins
     - tails of iss/6 each (a third of iss in all), mirrors settle before the pulse
   * - Np1, Np2
     - rvt, 16 fins
     - 6.2 mV sigma, sources high enough for the degeneration's overdrive
   * - Ndeg, Ndeg_l
     - rvt, l = 1.9 um, 1 fin, and lvt, l = 3.8 um, 1 fin
     - k near 0.25 per volt at 15 uA, each about half, balanced over temperature
   * - Nb
     - slvt, l = 3 um, 8 fins
     - replica one flavour step below the degeneration, so its conductance rises when hot
   * - Nrs, Nir1, Nir2
     - iss/48 and iss/96 each (Nir 2 fins, a sixteenth of the load)
     - replica current through Nb and Rdeg, sourced and sunk equally
   * - Rdeg
     - 25k x rscale
     - adds a drop proportional to iss to the overdrive of Ndeg
   * - Rcm1, Rcm2
     - 3M x rscale
     - common-mode sense, under a tenth of Ndeg's conductance
   * - Nl1, Nl2, Nm1, Nno
     - slvt, l = 120 nm, 32 fins, 20k x rscale at the source
     - 1.8 mV sigma, low gate drive for the pair's drain headroom
   * - Npd, Npo
     - lvt, l = 320 nm, 8 fins, 20k x rscale at the source
     - 2.2 mV sigma, the resistor costs compliance at vctrl 0.5 V
   * - Noff
     - lvt, l = 960 nm, 5 fins
     - iss/38, cancels the switches' tracking lag
   * - Nd1, Nd2 (refbuf)
     - lvt, 4 fins
     - 12.5 mV sigma on the ref_d delay
   * - Cdelay (refbuf)
     - 14 fF x cscale
     - ref_d 49 ps after the fall of ref_s at tt, as trimmed in the first loop run
   * - Nrs_p, Nrl_p (refbuf)
     - rvt, l = 670 nm and 980 nm
     - pulse about 500 ps after ref rises and Tp about 250 ps at tt

Testbenches
-----------

``benches/refbuf.py`` drives ref from a 0 to vdd source with 30 ps edges
through 200 Ohm, loads ref_s, ref_sb and pulse with the sampler and ref_clk
and ref_d with 2 fF each, and prints the delay of each output from the rise of
ref at the refbuf pin, the pulse width and the power with en high and low.

``benches/sampler.py`` stands in for the ring with a pair of sine waves
flattened by tanh, 0 to 0.45 V at 4 GHz through 200 Ohm, whose differential
slope at the crossing is 16 mV/ps like the ring's (a plain sine of that swing
gives 11.3 mV/ps). Its phase slips by 5 ps per reference cycle, and it feeds
the refbuf as above. vctrl is held at 0.35 V and iss is sunk by a bench
current source. The phase error of a cycle is the time from the fall of ref_s
through vdd/2 to the nearest rising crossing of in_p through in_n at the
sampler's pins, and the charge is the integral of the vctrl current over that
reference cycle. The bench runs iss at 45, 30, 15 and 7.5 uA and prints:

* the gain at zero error, a fit over ±12 ps (fC/ps), at each iss
* the ratios of the gain at 15 uA (half) and 7.5 uA (a quarter) to the gain
  at 30 uA, and at 45 uA to 30 uA
* the linear range, the half-width of the span within 10 % of a straight line
  through the zero crossing, at 30 and 15 uA
* the zero, the phase error at zero charge, at 30, 15 and 7.5 uA
* the change of gain and zero over vctrl 0.2 to 0.5 V at 15 uA
* the stand-in's slope and the pulse width measured in the same run, and
  from them k = gain / (iss x S x Tp) at 15 uA and S x Tp
* the load on in_p at 4 GHz with the switches tracking and holding (an AC
  run at 0.225 V)

It writes the curves to ``charge_curve.csv`` in its run folder. Run it with
``python3 benches/sampler.py --corner CORNER``. It takes 8 runs and took
about 10 minutes of wall time on a loaded machine. Its CPU time was not
recorded.

``benches/sampler_offset.py`` serves two command benches of signoff, ``zero``
(``--nominal``) and ``sampler``. Its deck holds the refbuf, sampler, PFD, PFD
pump and handover, with the same ring stand-in, itotal at 15 uA, N = 16,
vctrl and c1 held at 0.35 V and div driven from the stand-in's crossing,
retimed by the measured delay from the fall of ref_s to the rise of ref_d, so
the PFD sees the sampler's error. The PFD's reset is held for the first
0.2 ns, because its latches leave the operating point undefined otherwise.
Each run is one reference cycle at a constant phase error from the operating
point, and the zero of the charge into vctrl is found by the secant method.
Sweeping the error instead would carry the handover's 40 ns memory of earlier
errors into the zero.

Both benches first find the zero of the path without mismatch. The first
search retimes div by 50 ps, and the second starts at the stand-in phase
where the first found its zero and retimes div by the ref_d delay measured
there. Each search stops when its estimate of the zero lies within 0.3 ps of
its last run. The measured error lies a few ps below the stand-in phase that
gives it (3.3 to 4.6 ps at tt). A search therefore returns the stand-in phase
at which a run should land on its zero, and the next search starts there.

The ``zero`` bench prints its figures at this point. The ``sampler`` bench
goes on to seeds 1 to 20, each with a threshold shift ``delvtrand`` on every
transistor of the five blocks, drawn with sigma_vt_fin / sqrt(nfin x l /
20 nm). Every seed
starts at the stand-in phase of the nominal zero with the nominal slope and
stops within 3 ps of a run. Each block draws its shifts from a generator of
its own, seeded by the seed and the block, so a device gets the same shift
whatever order the netlist lists the blocks in (signoff writes them in the
bench's cell order) and whichever blocks are mismatched. Two seeds run at a
time (``--workers``). A search whose zero is not found within 12 runs stops
the bench, which prints the points it tried. A run that stops with timestep
too small, in its operating point or later, is run once more at a 1.5 ps
step. ``--mismatch pump`` limits the threshold shifts to the blocks given,
and such a run works in a folder of its own. ``--nominal`` takes neither
``--mismatch`` nor ``--devices``.

.. list-table:: figures of the two benches
   :header-rows: 1

   * - Figure
     - ``zero``
     - ``sampler``
     - Row
   * - ``nominal_offset_ps``, the zero without mismatch
     - yes
     - yes
     - ``sampler_zero`` (``zero`` bench)
   * - ``ref_d_after_ref_s_ps``, ref_d after the fall of ref_s
     - yes
     - yes
     - ``ref_d_delay`` (``zero`` bench)
   * - ``slope_fc_per_ps``, the local slope
     - yes
     - yes
     - none
   * - ``offset_ps``, three sigma of the seeds' zero shifts
     - no
     - yes
     - ``sampler_offset``
   * - ``offset_mean_ps``, their mean
     - no
     - yes
     - none
   * - ``ngspice_cpu_s`` and ``wall_s``
     - yes
     - yes
     - none

The planted fault ``sampler_offset_leg`` is judged on the ``zero`` bench,
because signoff runs a fault's bench at every corner. The slope is the
secant through the last two runs of a search. When the second search needs
one run it is the first search's slope, so it is not judged.

You run either bench with ``signoff sim signoff/hyarin.toml zero --corner
CORNER`` (or ``sampler``) and the project's virtual environment first on
PATH. The runs below are schematic, with ``signoff sim`` on the netlists as
they stand here. The runs under the fault were made on a copy of the
project with ``tests/faults/sampler_offset_leg.patch`` applied. CPU is the
bench's own ``ngspice_cpu_s`` on a shared machine, where one deck took 3.5
to 6.4 s of CPU from one run to the next.

.. list-table:: zero and sampler benches, schematic, ``signoff sim``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``zero``: nominal_offset_ps
     - −0.122
     - −3.562
     - −0.735
   * - ``zero``: ref_d_after_ref_s_ps
     - 39.26
     - 62.73
     - 23.38
   * - ``zero``: slope_fc_per_ps
     - 0.01609
     - 0.01786
     - 0.01351
   * - ``zero``: ngspice CPU (s)
     - 15.4
     - 19.7
     - 20.6
   * - ``zero`` under ``sampler_offset_leg``: nominal_offset_ps
     - −7.091
     - −12.362
     - −7.247
   * - ``zero`` under ``sampler_offset_leg``: ngspice CPU (s)
     - 23.3
     - 28.0
     - 32.3
   * - ``sampler``: offset_ps
     - 14.793
     - 14.983
     - 17.941
   * - ``sampler``: offset_mean_ps
     - 0.898
     - 0.049
     - 3.229
   * - ``sampler``: ngspice CPU (s)
     - 148.6
     - 204.3
     - 172.5

Under the fault the ``zero`` bench misses ``sampler_zero`` at every corner
and still meets ``ref_d_delay``. The ``sampler`` bench printed the same
nominal figures as the ``zero`` bench at each corner.

An earlier search started the second nominal search and every seed at a
stand-in phase equal to the nominal zero, which put their first runs about
3.3 ps below the zero at tt. With it the bench gave an offset_ps of 13.694 ps
and a nominal zero of −0.132 ps at tt (``signoff sim signoff/hyarin.toml
sampler --corner tt``, 188.1 s of CPU). Both searches were also run side by
side, to see the same load, with ``python3 benches/sampler_offset.py
--workers 1`` on signoff's tt header and netlist (schematic). The earlier one
took 42 runs and 181.9 s of CPU and the present one 36 runs and 158.6 s. The
present search with the seed tolerance set to 0.3 ps gave 15.092 ps in 64
runs in the same way. Both figures lie within the 3 ps seed tolerance of it,
and the present one is the closer.

The first nominal search cannot replace the second. It retimes div by 50 ps
against a measured 23.4 ps at ff_cold, and the zero there moved by 2.0 ps
between the two searches (4.6 ps under the fault).

The statistic, mismatch netlist, zero search, cycle measure and the
arguments of ``--nominal`` have tests in ``tests/test_sampler_offset.py``.

Results
-------

The tables give schematic figures. The refbuf figures come from ``python3
benches/refbuf.py --corner CORNER`` and the sampler figures from ``python3
benches/sampler.py --corner CORNER``, both on the netlists as committed here
(run folders ``build/sampling/refbuf_CORNER`` and
``build/sampling/sampler_CORNER``). Delays are from the rise of ref through
vdd/2 at the refbuf pin, with ref_clk and ref_d loaded by 2 fF and the other
outputs by the sampler. The sampler runs, and the offset runs with all five
blocks mismatched at ff_cold, were made before the ref_d stage
was widened to 4 fins. That change moved ref_s 0.7 ps later against ref and
left pulse and the skew of ref_sb to ref_s unchanged, so those figures
stand.

.. list-table:: refbuf, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ref_clk rise (ps)
     - 16.0
     - 21.3
     - 12.1
   * - ref_s fall (ps)
     - 37.0
     - 49.3
     - 28.6
   * - ref_s rise after the fall of ref (ps)
     - 48.5
     - 63.7
     - 37.9
   * - ref_sb rise (ps)
     - 35.8
     - 48.0
     - 27.4
   * - ref_d rise (ps)
     - 86.2
     - 127.5
     - 58.3
   * - ref_d after the fall of ref_s (ps)
     - 49.2
     - 78.2
     - 29.7
   * - pulse rise (ps)
     - 500
     - 671
     - 372
   * - Tp (ps)
     - 256.5
     - 347.0
     - 191.1
   * - power with en high (uW)
     - 7.55
     - 8.36
     - 8.11
   * - power with en low (uW)
     - 0.350
     - 0.407
     - 0.394

.. list-table:: sampler, schematic, 4 GHz stand-in at 15.8 mV/ps, vctrl at 0.35 V
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gain at zero error, iss 45 / 30 / 15 / 7.5 uA (fC/ps)
     - 0.0540 / 0.0359 / 0.0172 / 0.0095
     - 0.0496 / 0.0359 / 0.0167 / 0.0092
     - 0.0400 / 0.0287 / 0.0176 / 0.0107
   * - gain at 15 uA to tt
     - 1
     - 0.97
     - 1.02
   * - gain at 30 uA to tt
     - 1
     - 1.00
     - 0.80
   * - gain ratio, 15 to 30 uA (half)
     - 0.478
     - 0.465
     - 0.612
   * - gain ratio, 7.5 to 30 uA (a quarter)
     - 0.264
     - 0.256
     - 0.375
   * - gain ratio, 45 to 30 uA
     - 1.50
     - 1.38
     - 1.40
   * - linear range at 30 uA and 15 uA (ps)
     - 8.2, 15.0
     - 12.8, 20.8
     - 9.6, 8.2
   * - zero at 30, 15 and 7.5 uA (ps)
     - +5.0, +1.9, +6.7
     - +7.0, +0.8, +1.1
     - +5.5, +3.3, +8.4
   * - charge at +60 ps and −60 ps, 30 uA (fC)
     - 1.11, −1.67
     - 0.70, −1.55
     - 1.18, −1.52
   * - gain change over vctrl 0.2 to 0.5 V, 15 uA (%)
     - 10.6
     - 4.1
     - 4.2
   * - zero shift over vctrl 0.2 to 0.5 V, 15 uA (ps)
     - 13.2
     - 12.9
     - 10.6
   * - Tp in the same run (ps)
     - 256.3
     - 347.1
     - 191.0
   * - k at 15 uA (per volt)
     - 0.282
     - 0.203
     - 0.386
   * - S x Tp of the stand-in (V)
     - 4.06
     - 5.46
     - 3.03
   * - load on in_p, track and hold (fF)
     - 6.19, 6.19
     - 5.37, 5.37
     - 5.37, 5.37

These runs are on the present netlists (run folders ``build/benches/sampler``, one corner at a
time). The linear range is the half-width within 10 % of a straight line fitted over ±12 ps, and
the curve at 30 uA bends early enough to make it short, although the charge keeps growing well
past it. With the ring's own slope (16.4, 15.7 and 17.0 mV/ps) the balance k x S x Tp at
N = 16 and 15 uA is 1.19 at tt, 1.11 at ss_hot and 1.25 at ff_cold. The sampler's own supply current was not measured by these
testbenches. The load at ss_hot came out at 5.37 fF, the same as at ff_cold and against 6.97 fF
in the earlier table, and the switches were not changed, so one of the two figures is in doubt.

With the mirrors at iss/12 a side the charge per cycle was about 2.3 times what the DC
transconductance gives at tt, 1.8 times at ss_hot and 2.6 times at ff_cold, because the mirrors
still carried part of the previous cycle's charge when the pulse started. That share is smaller
with the faster mirrors, and the DC sweep was not repeated.

The offset figures below were made with the earlier sampler (tails of a sixth of iss and a slvt
degeneration) and were not run again.

Offset over mismatch
~~~~~~~~~~~~~~~~~~~~

The ``sampler`` bench of signoff gives the offset of the whole sampling path
in lock, with a threshold shift on every transistor of the refbuf, sampler,
PFD, PFD pump and handover. You can find the block that sets it by running
the bench with ``--mismatch BLOCK``, which shifts only that block's
transistors. Because each block draws its shifts from its own generator, a
device gets the same shift in such a run as in the run with all five blocks.

The split below was made at tt with seeds 1 to 20 (schematic, ``python3
benches/sampler_offset.py --corner tt --mismatch BLOCK``). The first column
is the netlist of the previous round, the second the netlist described here.

.. list-table:: three-sigma offset at tt, one block mismatched, schematic
   :header-rows: 1

   * - Block mismatched
     - Previous netlist (ps)
     - This netlist (ps)
   * - refbuf
     - 6.38
     - 0.82
   * - sampler
     - 5.68
     - not run again
   * - pump
     - 3.71
     - 2.24
   * - handover
     - 2.26
     - not run again
   * - PFD
     - 0.79
     - not run again

The refbuf's share came from Tp. Each pulse edge was the trip of a 1-fin
inverter on a ramp of 0.3 to 0.4 mV/ps, so a one-sigma threshold shift of
that inverter moved the edge by 40 to 95 ps. The end of the pulse was timed
from the fall of ref_s, so Tp carried the spread of both delays. In lock the
sampling pump works off its own zero, because its charge must cancel that of
the PFD side (−0.05 fC in the nominal ff_cold cycle), so a change of Tp moves
the path's zero. The inverter on each ramp is now also its capacitor (8 fins,
100 nm, 4 mV sigma), and the end ramp starts at the fall of a3, so it spans
Tp alone. With a one-sigma shift on each refbuf transistor in turn, the root
sum of the Tp changes at tt fell from 131 ps to 6.6 ps (refbuf testbench,
before the delays were trimmed again). The pulse delays keep their rvt
transmission gates, and Tp is 257, 355 and 190 ps at tt, ss_hot and ff_cold
(1.38 and 0.74 of tt). The refbuf has four transistors fewer and its power with
en high fell from 7.55 to 5.61 uW at tt. The load on the ring and the
drivers of the sampler's clocks are unchanged.

The pump's share came from the dump buffer's offset, which the source nodes
share with vctrl at each reset (4.5 aC a cycle per mV). The buffer's pair is
now 128 fins and its load 64 fins, all at 80 nm, which by the area rule
brings its sigma from about 4.4 to 2.7 mV. The tail current and the power
are unchanged. The pair adds 96 fins of 80 nm gate to vctrl, which carries
C2 of 2.4 pF. The larger buffer moved the pump testbench's nominal lock
charge at 0.35 V from −0.019 to −0.026 fC at tt, and the path's nominal zero
at tt by under 0.1 ps. A pair of 32 fins at 320 nm with a load of 32 fins at
160 nm gave about the same lock charge (−0.029 fC). At ss_hot the pump's
share is still 4.30 ps, and on its two largest seeds the buffer's pair, its
load and its tail each move the zero by similar amounts (up to 2.0, 0.9 and
0.7 ps), so a larger pair or load alone will not remove it. A load of 64
fins at 160 nm lowered the buffer's part by about 15 % and moved the
nominal zero by +0.5 ps, so it was not kept.

The sampler's share comes from its output mirrors. On the two largest seeds
at tt their shifts alone moved the zero by +3.7 and −2.6 ps, against under
1 ps for the pair, the tails, the degeneration or the switches. Mirrors of
four times the area at the same W/L moved the nominal zero from +3.5 to
+40 ps and did not lower the sampler's share (6.2 ps), so the sampler's
sizes are unchanged.

The three corners with all five blocks mismatched were run with ``signoff
sim signoff/hyarin.toml sampler --corner CORNER``. The seeds at tt come from
the same bench run by hand, which gave the same three sigma.

.. list-table:: offset testbench, all five blocks mismatched, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - offset_ps (three sigma)
     - 8.62
     - 10.50
     - 20.75
   * - offset_mean_ps
     - +0.19
     - −0.16
     - +0.40
   * - nominal zero of the path (ps)
     - +3.47
     - −5.63
     - +13.47
   * - local slope (fC/ps)
     - 0.0235
     - 0.0118
     - 0.0119
   * - ref_d after the fall of ref_s in the deck (ps)
     - 39.3
     - 62.8
     - 23.4
   * - largest seed offsets (ps)
     - +6.8 (seed 17), +5.2 (15), −5.0 (7)
     - −6.7 (seed 7), −6.3 (9), +5.4 (15)
     - +23.0 (seed 17), −9.7 (7), −9.0 (14)
   * - ngspice CPU time (s)
     - 198
     - 228
     - 191

The row's limit is met at tt only. The nominal zero adds to the loop's
static phase error. At ff_cold it lies near the edge of the sampling pump's
linear range, where the gain compresses, so a seed that adds to it (seed 17)
moves the zero much further than at the other corners.

Operating point at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of this deck needs gmin stepping at every corner and
for every seed. At ff_cold gmin and source stepping failed for about one
seed and phase in 30 ("trouble with node in_p"). The failure came and went
with a 0.3 % change of one resistor or a 1 ps change of the stand-in's
phase, and with any one block's shifts removed it converged, so no single
block's mismatch causes it. The PFD had three nodes
that only leakage fixed at time zero, the middles of its two input stacks
(upm, dnm) and of its reset pull-down (rs_b). Each now has 10 MOhm to
ground, which leaves the PFD testbench's figures within 0.2 ps. At one phase
the operating point then converged for all of seeds 1 to 60, against 58 of
60 without them, but the first full ff_cold run with them still lost seed 13
at its own phase. The runs in the table above converged on every seed, with
no run needing the 1.5 ps retry. The cause of the stepping failures is not
settled.

The PFD pump's dummies reach their drains through 10 kOhm rather than 1
Ohm. With 1 Ohm and the node's wire load the time constant was under a
femtosecond, and the PFD testbench stopped at tt with timestep too small.

Limitations
-----------

* At tt and ss_hot the gain now follows iss. The gain at 15 uA is 0.48
  and 0.47 of the gain at 30 uA, and 7.5 uA gives 0.26. At ff_cold the
  gain still grows more slowly (0.61 and 0.37), so at 30 uA it is 0.80 of
  tt while at 15 uA it is 1.02 times.
* The balance in the model bench does not follow the testbench. The
  sampler testbench gives the same charge per cycle at 15 uA within
  3 % at the three corners, while the model bench's blocks give a
  slope per unit of iss of 1.47, 1.17 and 1.48 at tt, ss_hot and ff_cold
  (``doc/model.rst``), fitted within 6 ps of the zero. Fitted within
  20 ps they give 1.15, 1.10 and 1.38. The samples near the zero still
  scatter, and the real ring at ff_cold is steeper than the stand-in.
* The pump still keeps part of the previous cycle's charge when its pulse
  starts. At ff_cold and 13.5 uA a run of the testbench's deck that jumps
  0.618 of a ring period each cycle differs from the slow sweep by 0.09 fC
  rms and 0.19 fC at most (0.26 and 0.46 fC with the mirrors at iss/12),
  measured before Noff was raised to iss/38.
  Tails of iss/3 a side with 10 kOhm took it to 0.064 fC rms, but moved the
  charge per cycle to 1.13 times tt at ss_hot and 0.71 at ff_cold, and
  that sizing was not taken.
* The zero moves by 13 ps at tt and 12.9 ps at ss_hot over vctrl 0.2 to
  0.5 V, and the gain by 11 % and 4.1 %, because so and si share charge with vctrl
  at each pulse start and the sourcing mirror's source resistor costs
  compliance near 0.5 V. In lock vctrl stays within 0.33 to 0.36 V at 4 GHz.
* A version that steers both output currents into a node held at vctrl by a
  follower (iss/3 of tail) removed the pulse-start charge. Its gain at 15 uA
  was within 2 % of tt at ss_hot (quick 9-cycle sweeps), but k fell to 0.16
  per volt at tt with a 1.4 um ``Ndeg`` and still fell with iss, so it was
  not taken. It is the next step, together with more headroom for the
  replica.
* ``Cdelay`` keeps the ref_d delay that the first loop run trimmed for a
  sampler whose zero was about −5 ps. The sampler's own zero is now within
  ±3.5 ps at 15 uA, so the PFD's alignment must be trimmed again in the loop
  run.
* The ring stand-in is a flattened sine. The real ring's waveform is
  steeper at the crossing and flatter beyond it, so the linear range in the
  loop can differ from the bench's.
* The DC mismatch sensitivity of the pump alone (one sigma on each device in
  turn, 15 uA, tt, 16 mV/ps) sums to 2.45 ps at one sigma (7.4 ps at three
  sigma), mostly the mirrors at 0.8 to 1.0 ps each and the tails at 0.5 to
  0.6 ps. The source resistors halved it in an earlier sizing with a shorter
  ``Ndeg``, whose higher DC gain referred the same currents to less voltage.
* Not run: the crossings (ss cold, ff hot) and the wire-load run with cwire
  doubled.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first charge curve had the wrong sign.
     - The testbench integrated the vctrl source current with the wrong sign.
     - The charge is the integral of i(vctrl), which is positive when the pump sources.
   * - Zero charge fell 27 ps before the fall of ref_s.
     - Two-fin lvt switches gave a tracking lag of about 20 ps on the hold capacitor.
     - Eight-fin slvt switches, lag about 4 ps.
   * - The pump compressed beyond 0.1 V and its gain ratio at half iss was 0.58 to 0.66.
     - Two subthreshold diodes from s1 and s2 sensed the common mode and dominated the degeneration.
     - The common mode is sensed through Rcm1 and Rcm2 into one diode.
   * - gm fell to 6.7 uS at a 0.15 V input common mode.
     - lvt loads held d1 at 0.34 V, which left the input pair in triode.
     - slvt loads, d1 near 0.22 V.
   * - The first pulse was 45 ps wide.
     - The gate capacitance of the width delay was about a quarter of the estimate.
     - Larger capacitor devices and the delay set from simulation.
   * - At ss_hot the gain fell to 0.37 of tt and the linear range to 8.5 ps.
     - The degeneration was biased by a 16-fin replica at about iss/107, deep in subthreshold, so its overdrive collapsed when hot, and the slvt pair had 41 mV of drain headroom.
     - A replica at iss/48 sourced by its own mirror, an rvt pair that lifts the sources, and loads of the same area with lower gate drive.
   * - The sampler testbench stopped at ff_cold (timestep too small in the operating point).
     - The dummy hold nodes had no DC path with both dummy switches off at time zero, and the refbuf's MOS capacitors, with drain, source and bulk tied to a rail, made the matrix singular at -40 C.
     - 20 MOhm paths to the ring nodes, and the capacitors are inverters driving dummy nodes.
   * - The replica's common-mode node rose 100 mV above s1 at 45 uA.
     - The replica current came through Rcm1 and Rcm2 and its sink saturated, so the sense resistors carried it.
     - Nrs sources exactly what Nir1 and Nir2 sink, and the degeneration's gate has 100 mV or more of headroom up to 30 uA.
   * - Three sigma of the DC offset was 8.7 ps.
     - Every mirror device runs in weak inversion at about 1 uA, where 1.8 mV of threshold offset is 5 % of current, and the tails were short.
     - Source resistors of 50 mV on the mirrors and 960 nm tails, 3.9 ps in DC.
   * - With 80 kOhm source resistors the pump's gain collapsed at 30 uA.
     - The loads' drains rose to 0.38 V and left the pair without drain headroom.
     - 40 kOhm and 32-fin, 120 nm loads of the same area with lower gate drive.
   * - The transient gain was twice the DC gain and the charge curve was bent and asymmetric.
     - The pair followed the ring's full swing while the switches tracked, and the slow mirrors started each pulse from that swing.
     - The second hold switches connect the pair's gates only while the switches hold.
   * - A current added to the sourcing output moved the zero from -6 to -19 ps.
     - The zero moves against the added charge, so the correction must sink.
     - Noff feeds the load of Np2, so the sinking output carries it.
   * - The gain per cycle at ss_hot was 0.72 of tt with resistor delays.
     - Tp followed rscale (1.2 at ss_hot) while gm followed the mobility of slvt PMOS (0.55 of tt in the transient).
     - The pulse delays are long rvt transmission gates, so Tp spreads with the transistors (1.35 times tt at ss_hot).
   * - Steering the output currents into a dump held at vctrl between pulses lowered k to 0.17 per volt and made it fall faster with iss.
     - The follower's own offset, which grows with the imbalance it absorbs, was shared with vctrl at each pulse start.
     - The switched outputs were kept, and the vctrl dependence is a limitation.
   * - The offset testbench's coarse sweep and its single cycles disagreed on the zero by 10 ps.
     - A slipping sweep carries the handover's 40 ns memory of earlier errors into the zero.
     - Every run is one cycle at a constant error from the operating point, searched by the secant method.
   * - The offset testbench's operating point failed with the PFD in it.
     - The PFD's latches have more than one DC state.
     - The PFD's reset is held for the first 0.2 ns.
   * - The offset testbench stopped with timestep too small at a 5 ps step.
     - The tanh ring stand-in stalls the step control near the sampling instant.
     - A 3 ps step, and one run again at 1.5 ps if it still stalls.
   * - In the model bench the sampler's charge curve scattered by up to 0.46 fC a cycle at ff_cold, and the loop's gain was negative at -25 ps.
     - The load and output mirrors settled with a time constant near 0.6 ns at about 1 uA and 40 kOhm, and the pulse starts about 460 ps after the sampling instant, so about half of the previous cycle's charge was still there.
     - Tails of iss/6 a side and 20 kOhm source resistors, the same drop at twice the current, 0.09 fC rms against a slow sweep.
   * - With the faster mirrors an rvt degeneration gave 0.83 of the tt gain at ff_cold and an lvt one 1.08 times.
     - The rvt device had been sized to offset the carried-over charge, which was larger when cold.
     - An rvt and an lvt device in parallel, each about half of k.
   * - Relock at tt took 459 ns in the model bench.
     - With the faster mirrors the path's zero moved to -4.4 ps, so the loop settled near -8 ps and crept into the 10 ps window along the filter's slow tail.
     - Noff raised from iss/96 to iss/38, which moves the zero by about +3.5 ps.
