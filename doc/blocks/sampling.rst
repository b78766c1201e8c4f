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
  It drives the main PMOS switches and the dummy NMOS switches.
* ref_d, two inverters with ``Cdelay`` on the node between them. This
  capacitor is the only trim of the delay from the fall of ref_s to the rise
  of ref_d (about 7 ps per fF).

pulse is the NOR of two delayed copies of g. ``Rstart`` into the gate
capacitance of ``Nac_n`` and ``Nac_p`` sets its start, about 500 ps after ref
rises, and ``Rlong`` into the equal capacitance of ``Ncap_n`` and ``Ncap_p``
sets its end. The start is this late because the pump's mirrors are long
devices for matching and need about 400 ps to settle on the held voltage.
Tp is the difference of the two delays, so it scales with rscale but not with
cscale. With en low, ref_s is high, ref_sb, ref_d
and pulse are low, and the sampler tracks with its pump idle.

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
     - sampling clock, falls after ref rises, drives the sampler's switches
   * - ref_sb
     - output
     - complement of ref_s
   * - ref_d
     - output
     - PFD reference, 2 fF in the testbench
   * - pulse
     - output
     - pump enable of width Tp

The refbuf has 36 transistors.

Sampler
-------

Sampling switches
~~~~~~~~~~~~~~~~~

Each side has a transmission gate (slvt, 8 fins per device) onto a 5 fF hold
capacitor. The kT/C noise is 0.87 mV rms on each hold node (about 5.5 fF with
the pair's gate) and 1.2 mV rms differential, which is 0.1 ps rms as phase at
12 mV/ps. A dummy transmission gate on each ring node, driven with the
opposite phase, connects a matching capacitor while the main switch holds,
so the ring sees the same load in both halves of the reference cycle.

Pump
~~~~

A PMOS pair (slvt, because the held common mode is only 0.15 to 0.28 V) with a
split tail takes iss/8 per side from the iss mirror, so its tail current is a
quarter of iss. A triode PMOS (``Ndeg``) between the two sources degenerates
it. Its gate is held a diode drop (``Nb``) and a resistive drop below the
common mode of the two sources, where the drop comes from a current of about
iss/45 that ``Nir1`` and ``Nir2`` copy from the pair's loads. The overdrive of
``Ndeg``, and therefore its conductance and the pump's gm, follows iss. A
fixed resistor in its place would have held gm near 1/R. ``Cgd`` holds the
gate steady through the cycle, because the sources swing at 4 GHz while the
switches track. The size of ``Nb`` sets how closely gm follows iss: a wider
``Nb`` lowers the gain ratio at half iss.

NMOS diode loads copy the two drain currents to the output. The current of
the side whose gate is lower (in_p below in_n when sampled, so the ring is
late) is sourced into vctrl and the other side's is sunk, so a late ring
raises vctrl. Two switches pass the output only during pulse. hold = 1 turns
off ``Nhold``, which cuts both tails, so nothing is pumped.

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
     - ring nodes p3 and n3, 6.4 fF each at 4 GHz and 0.225 V, in both phases
   * - ref_s, ref_sb
     - input
     - from refbuf, 16 fins of gate each
   * - pulse
     - input
     - from refbuf, one inverter and one output switch
   * - iss
     - input
     - current sunk by the handover through a diode-connected PMOS (about vdd - 0.3 V at 44 uA)
   * - hold
     - input
     - 0/vdd, 1 stops the pump
   * - vctrl
     - output
     - pump current, on only during pulse

The sampler has 28 transistors.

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
     - 5.25 fF x cscale
     - equal load in track and hold, matching the hold capacitor and the pair's gate
   * - Nt1, Nt2
     - 1/8 of Niss each
     - tail current of a quarter of iss
   * - Ndeg
     - lvt, l = 60 nm, 2 fins
     - sets the gain (gm x S x Tp about iss)
   * - Nl1, Nl2, Nm1, Nno
     - slvt, l = 480 nm, 8 fins
     - threshold sigma of 1.8 mV, because the mirrors carry iss/8 against a signal of about iss/270 per ps
   * - Nt1, Nt2, Npd, Npo
     - lvt, l = 320 nm, 8 fins
     - threshold sigma of 2.2 mV
   * - Np1, Np2
     - slvt, 16 fins
     - threshold sigma of 6.2 mV
   * - Nb
     - lvt, 16 fins
     - sets the gain ratio at half iss to 0.49
   * - Rcm1, Rcm2, Rdeg
     - 300k, 300k, 50k x rscale
     - common-mode sense and overdrive of Ndeg
   * - Rstart, Rlong
     - 220k, 407k x rscale
     - pulse from about 500 to 750 ps after ref rises
   * - Cdelay
     - 2 fF x cscale
     - ref_d about 40 ps after the fall of ref_s

Testbenches
-----------

``benches/refbuf.py`` drives ref from a 0 to vdd source with 30 ps edges
through 200 Ohm, loads ref_s, ref_sb and pulse with the sampler and ref_clk
and ref_d with 2 fF each, and prints the delay of each output from the rise of
ref at the refbuf pin, the pulse width and the power with en high and low.

``benches/sampler.py`` stands in for the ring with a 0 to 0.45 V differential
sine pair at 4 GHz through 200 Ohm, whose phase slips by 5 ps per reference
cycle, and feeds the refbuf as above. vctrl is held at 0.35 V and iss is sunk
by a bench current source. The phase error of a cycle is the time from the
fall of ref_s through vdd/2 to the nearest rising crossing of in_p through
in_n at the sampler's pins, and the charge is the integral of the vctrl
current over that reference cycle. It prints the gain at zero error (a fit
over ±12 ps), the ratios of the gain at 50 % and 25 % of iss to the gain at
100 %, the half-width of the span within 10 % of a straight line through the
zero crossing (linear range), the phase error at zero charge (mean offset),
the charge at ±60 ps, the change of gain and offset over vctrl 0.2 to 0.5 V,
and the load on in_p at 4 GHz with the switches tracking and holding (an AC
run at 0.225 V). It writes the curves to ``charge_curve.csv`` in its run
folder. Note that the bench's sine has a slope of 11.3 mV/ps at its crossing.

``benches/sampler_offset.py`` writes a threshold shift as ``delvtrand`` on
every sampler transistor and on the refbuf transistors that drive ref_s and
ref_sb, drawn with sigma_vt_fin / sqrt(nfin x l / 20 nm) for seeds 1 to 20. The
compiled BSIM-CMG model accepts ``delvtrand`` (a DC check showed a shift of
+50 mV moving the nmos_lvt curve by exactly 50 mV of gate voltage). For each
seed it finds the zero of the charge curve from a 9-cycle sweep across the
nominal zero and prints three sigma of the difference to the nominal as
``offset_ps``. Its statistic and netlist editing have tests in
``tests/test_sampler_offset.py``.

Results
-------

The tables give schematic figures made with ``python3 benches/refbuf.py
--corner CORNER``, ``python3 benches/sampler.py --corner CORNER`` and, at tt
only, ``python3 benches/sampler_offset.py``. Delays are from the
rise of ref through vdd/2 at the refbuf pin, with ref_clk and ref_d loaded by
2 fF and the other outputs by the sampler.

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
     - 36.4
     - 48.5
     - 28.1
   * - ref_s rise after the fall of ref (ps)
     - 47.5
     - 48.5R
     - 28.1R
   * - ref_sb rise (ps)
     - 35.3
     - 48.5B
     - 28.1B
   * - ref_d rise (ps)
     - 78.9
     - 114.5
     - 54.8
   * - ref_d after the fall of ref_s (ps)
     - 42.5
     - 114.5S
     - 54.8S
   * - pulse rise (ps)
     - 503
     - 519
     - 508
   * - Tp (ps)
     - 245.5
     - 236
     - 251
   * - power with en high (uW)
     - 3.50
     - 519W
     - 508W
   * - power with en low (uW)
     - 0.35
     - 48.5P
     - 28.1P

.. list-table:: sampler, schematic, 4 GHz, vctrl at 0.35 V
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gain at zero error, iss 44 uA (fC/ps)
     - 0.0373
     - 0.0140
     - failed
   * - gain ratio, 50 % to 100 % of iss
     - 0.514
     - 0.596
     - failed
   * - gain ratio, 25 % to 100 % of iss
     - 0.332
     - 0.429
     - failed
   * - linear range (ps)
     - 46.7
     - 8.5
     - failed
   * - mean offset, iss 100 % and 50 % (ps)
     - −5.4, −7.4
     - −3.5, −14.1
     - failed
   * - charge at +60 ps and −60 ps (fC)
     - 1.71, −1.66
     - 0.83, −0.79
     - failed
   * - gain change over vctrl 0.2 to 0.5 V (%)
     - 10.0
     - 12.8
     - failed
   * - offset shift over vctrl 0.2 to 0.5 V (ps)
     - 5.9
     - 24.9
     - failedO
   * - load on in_p, track and hold (fF)
     - 6.40, 6.26 (with 5.1 fF dummies, since raised to 5.25 fF)
     - 8.5D
     - failedD
   * - offset, three sigma over seeds 1 to 20 (ps)
     - 7.25 (mean of the seeds +0.26)
     - not run
     - not run

The bench's sine has a slope of 11.3 mV/ps, so 0.0373 fC/ps corresponds to
gm x S x Tp of 0.89 iss at the 12 mV/ps of the plan.
The sampler's own supply current was not measured by these testbenches.

The mean offset is the phase error at zero charge, with the ring's crossing
about 5 ps ahead of the fall of ref_s. Most of it is the tracking lag of the
switches (Ron x C near 4 ps) and the rest is the pump's own imbalance. The
loop settles at this point, so you must trim ``Cdelay`` so that the PFD's
zero falls on the ring's crossing at the sampler, not on the fall of ref_s.

Limitations
-----------

* The pump fails at ss_hot with the testbench's 0 to 0.45 V ring swing: its
  gain falls to 0.37 of the tt figure, the linear range to 8.5 ps, the gain
  ratio at half iss rises to 0.60, and the zero moves by 25 ps over vctrl
  0.2 to 0.5 V. At 0.665 V and 125 C the overdrive of ``Ndeg`` collapses and
  the input pair runs short of headroom. The sampler is not ready for the
  ss_hot corner and needs its degeneration bias reworked.
* At ff_cold the sampler testbench stops: the transient operating point
  fails at iss = 22 uA (timestep too small at -40 C), so no ff_cold figure
  of the sampler exists. The dummy hold nodes (dp, dn) have no DC path while
  ref_sb is low at time zero, which is the first suspect. The offset
  testbench was run at tt only.
* ref_d follows the fall of ref_s by 42.5 ps at tt, 66.1 ps at ss_hot and
  26.7 ps at ff_cold, so the ``Cdelay`` trim must cover that spread if the
  divider's retiming does not follow it.
* The pump holds its gain within 10.0 % over vctrl 0.2 to 0.5 V at tt, which
  is on the limit. Its zero moves by 5.9 ps over that range, because the
  drains of the large output mirrors swing to the rails between pulses and
  share their charge with vctrl when the output switches close.
* The gain at 25 % of iss is 0.33 of the full gain rather than 0.25, because
  ``Ndeg`` leaves strong inversion there.
* The hold capacitors give 0.87 mV rms of kT/C noise on each node and 1.2 mV
  rms differential.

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
   * - The gain ratio stayed near 0.57 when ``Nb`` had a higher threshold than ``Ndeg``.
     - The threshold difference added a fixed overdrive to ``Ndeg``.
     - A 16-fin lvt ``Nb`` against an lvt ``Ndeg``, ratio 0.49 to 0.51.
   * - gm fell to 6.7 uS at a 0.15 V input common mode.
     - lvt loads held d1 at 0.34 V, which left the input pair in triode.
     - slvt loads, d1 near 0.22 V.
   * - The transient gain ratio (0.57) was well above the DC one (0.49).
     - The gate of ``Ndeg`` followed the 4 GHz swing of s1 and s2 while the switches tracked.
     - ``Cgd`` holds the gate over the cycle.
   * - The first pulse was 45 ps wide.
     - The gate capacitance of the width delay was about a quarter of the estimate.
     - Larger ``Ncap`` devices and ``Rlong`` set from simulation.
   * - A mismatch seed put the zero 25 ps off, and a DC sensitivity run gave 34 ps at three sigma.
     - The mirrors and tails carry iss/8 while one ps of error is only about iss/270, so a few mV of threshold shift in a small mirror is several ps.
     - Long, wide mirrors and tails, a 16-fin input pair, and pulse moved to 500 ps after ref rises so that the slower mirrors settle first.
