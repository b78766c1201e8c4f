Ring, regulator and bias
========================

The oscillator is a three-stage pseudo-differential inverter ring that runs on
vreg. The regulator makes vreg from the filter voltage with a gain of 1.25, so
vctrl tunes the ring through its supply, and a 4-bit capacitor bank sets the
band. The bias block gives the currents of the whole IP and the capacitor
DAC's references. All figures below are schematic, from ngspice on the PDK
models, and each table names the command that made it.

Ring
----

Each stage is two inverters, one a half, and a cross-coupled pair of weaker
inverters (0.3 of the main size) between the two outputs of the stage holds
the halves in antiphase. Every device is slvt at 40 nm (twice the minimum) to
lower the flicker noise while the top band still reaches 4.5 GHz at ss_hot.
The stages are not starved. A shared foot device was tried and flattened the
tuning curve by only about 10 % for the speed it cost.

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - vdd
     - 0.7 V
     - bank plate bias and switch bodies only
   * - vreg
     - 0.25 to 0.6 V
     - ring supply, from the regulator
   * - vss
     - 0 V
     -
   * - band0 to band3
     - 0/vdd
     - binary band code, frequency rises with the code
   * - p1 n1
     - 0 to vreg
     - stage 1 outputs, to the divider
   * - p2 n2
     - 0 to vreg
     - stage 2 outputs, to the output buffer
   * - p3 n3
     - 0 to vreg
     - stage 3 outputs, to the sampler

.. list-table:: Key sizes
   :header-rows: 1

   * - Item
     - Size
     - Reason
   * - main inverter
     - n 120 fins, p 180 fins, slvt, l = 40 nm
     - 4 GHz near vreg 0.43 V into about 250 fF a node at tt
   * - latch inverter
     - n 36 fins, p 54 fins
     - holds antiphase without slowing the ring much
   * - fixed load
     - 80 fF x cscale a node
     - sets the top band
   * - bank unit
     - 10 fF x cscale, weights 1, 2, 4, 8
     - bank ratio about 2.2 at tt, so that every corner has a band at 4 GHz near mid-range
   * - bank switch
     - pmos_rvt, 4 to 32 fins
     - about 7 ps of RC with its capacitor, low leakage when the plate swings above vdd

Each bank bit puts a pair of capacitors between the two outputs of a stage
with a PMOS switch between them, so one switch serves two nodes and the ring
keeps to 36 transistors. The switch conducts while its band bit is low. The
capacitor plates rest at vdd through 200 kOhm (x rscale), which gives the
switch its full gate drive. Those resistors make a 2 to 16 ns time constant
with the plates, so a deck must take a real operating point (no ``uic``),
or the bank starts half switched.

The ring has a stable symmetric state in a noiseless simulation. A deck must
kick it with ``.ic v(p1)=0`` (released after the operating point), as the
benches and the loop deck do.

Regulator
---------

An NMOS slvt input pair (320 fins, 40 nm, weak inversion) with a PMOS mirror
load (slvt, 40 fins) drives the gate of an 800-fin PMOS pass device. The
tail is 25 times ireg. The feedback divider is 2.5 MOhm over 10 MOhm
(x rscale), bypassed by 16 pF over 4 pF (x cscale), so its ratio is 0.8 at
every frequency and its resistors add little noise at 1 MHz. A 2 pF capacitor from the pass gate
to vdd sets the dominant pole. With en low the pass gate is pulled to vdd and
the tail is opened.

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - vdd, vss
     -
     -
   * - vctrl
     - 0.2 to 0.5 V
     - reference, from the filter (gate input)
   * - vreg
     - 1.25 x vctrl
     - ring supply
   * - en
     - 0/vdd
     - 1 is on
   * - ibias
     - about 0.3 V
     - sinks ireg (20 uA) through a diode-connected NMOS

The pair loses its tail below vctrl of about 0.22 V. vreg then falls
further, so the tuning stays monotonic down to the end of the control range.

Bias
----

A PMOS mirror feeds a resistor string and an rvt NMOS (Nref) from the same
gate. An NMOS (Namp) closes the loop onto the mirror's master, so the string
voltage equals the gate voltage of Nref at the string current. Nref runs near
its zero-temperature-coefficient point (about 0.4 V), so the current is about
0.4 V over the string resistance (44 kOhm x rscale), which holds pump current
times R1 over the passive spread. The string taps are vlo and vhi. Because
the tap voltages are fractions of the same gate voltage, they do not follow
vdd. A weak sram PMOS fed from en lifts a start-up node while the string
carries no current, and it lets go once the loop runs. With en low the mirror
gate is held at vdd and the loop is opened.

The band search's preset of c1 is the centre of vlo and vhi, 0.337 V at tt.

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - en
     - 0/vdd
     - 1 is on, also supplies the start-up device (under 1 uA)
   * - t0 to t2
     - 0/vdd
     - itotal trim, binary, code 4 gives 44 uA
   * - itotal
     - 30 to 52 uA
     - sourced into the consumer's diode
   * - ireg
     - 20 uA
     - to the regulator's ibias
   * - icmp
     - 1.9 uA
     - to the comparator
   * - vlo, vhi
     - 0.313 V, 0.361 V at tt
     - DAC references, about 7 kOhm (vlo) and 4 kOhm (vhi) source resistance, no decoupling

Each trim leg takes the mirror gate through an NMOS pass device and is
turned off by 10 MOhm (x rscale) to vdd when its bit is low. No switch sits in
the itotal path, so the output keeps its headroom into the consumer's diode.
The taps carry no decoupling capacitor, because 1 pF there made a slow pole
that turned the core into a relaxation oscillator.

Input loads
-----------

Input capacitance at tt, from an AC run at 100 MHz with the block biased:

.. list-table::
   :header-rows: 1

   * - Input
     - Capacitance
   * - ring band0 (switch on)
     - 0.8 fF
   * - ring band3 (switch off)
     - 2.2 fF
   * - regulator vctrl
     - 5.1 fF
   * - regulator en
     - 6.7 fF
   * - bias en
     - 0.27 fF
   * - bias t0, t2
     - 0.02 fF, 0.05 fF

Product code
------------

``hyarin.oscillator`` runs the ring with its regulator and bias at the run's
corner. vctrl is driven through 10 Ohm and stepped through its levels in one
transient a band, with 2.5 ns to settle and a 5 ns window a level (10 ns
for levels that give fewer than three cycles). Each of the six ring nodes
carries 0.5 fF for its consumer. Frequency is the mean period between rising
differential crossings of p3/n3 in the window. ``lock_point(target_hz)``
bisects the bands at mid-range (vctrl 0.35 V), finds where the two
neighbouring bands reach the target, and returns the one nearest mid-range
with its Kvco from vctrl and from vreg. The usable control range is the
constant ``CONTROL_RANGE`` (0.20 to 0.50 V).

Results
-------

Oscillator bench, ``python3 benches/osc.py --corner CORNER`` (schematic). A
band's range is taken over vctrl 0.20 to 0.50 V, and the overlap is taken in %
of the lower band's centre. The load step is at band 8 and vctrl 0.35 V
(4.03 GHz at tt, 2.87 GHz at ss_hot). The tt and ss_hot load steps were run
before the 10 GOhm shunt was added to the load-step deck, ff_cold after it. The
tuning curves are written to tuning.csv in the run folder, and
``python3 doc/plots/tuning.py`` draws them at tt into doc/tuning_tt.png.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - f_low_ghz
     - 0.632
     - 0.690
     - 0.636
     - at most 3.5
   * - f_high_ghz
     - 9.68
     - 6.08
     - 15.1
     - at least 4.5
   * - band_overlap_pct
     - 146
     - 113
     - 164
     - at least 4
   * - load_step_pct
     - 0.041
     - 0.048
     - 0.0002
     - at most 0.1

Lock point and regulator, ``python3 benches/regulator.py --corner CORNER``
(schematic). The loop gain, bandwidth and noise are taken with the ring
replaced by its incremental resistance at the 4 GHz lock point (from the same
run) and an assumed 1 pF. The step is a 10 mV vctrl step with the ring itself
as the load, vreg averaged over each ring cycle. Dropout is vdd minus vreg
with vctrl at 0.6 V and 3.2 mA drawn (the top band at vreg 0.55 V draws
3.0 mA at ss_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Target
   * - lock band
     - 8
     - 13
     - 0
     - 
   * - lock vctrl (V)
     - 0.3460
     - 0.3563
     - 0.3335
     - 
   * - lock vreg (V)
     - 0.4356
     - 0.4531
     - 0.4186
     - 
   * - Kvco from vctrl (GHz/V)
     - 23.17
     - 17.06
     - 28.53
     - 10 to 15
   * - Kvco from vreg (GHz/V)
     - 18.79
     - 14.00
     - 23.02
     - 
   * - ring current (mA)
     - 2.158
     - 1.946
     - 2.461
     - 
   * - ring current x vdd (mW)
     - 1.510
     - 1.294
     - 1.809
     - at most 2.5 at tt
   * - slope at the p3/n3 crossing (mV/ps)
     - 16.36
     - 15.66
     - 17.03
     - about 12
   * - dc loop gain
     - 40.62
     - 15.57
     - 67.19
     - 
   * - loop crossover (MHz)
     - 442.9
     - 202.2
     - 824.3
     - 
   * - phase margin (deg)
     - 57.2
     - 68.8
     - 53.2
     - 
   * - closed-loop bandwidth (MHz)
     - 751.1
     - 335.4
     - 1415.0
     - at least 200
   * - peaking (dB)
     - 0.71
     - 0.01
     - 1.15
     - 
   * - vreg/vctrl
     - 1.2330
     - 1.2216
     - 1.2390
     - 1 to 1.5
   * - output noise at 1 MHz (nV/rtHz)
     - 3.340
     - 5.520
     - 2.535
     - at most 5
   * - quiescent power (mW)
     - 0.2373
     - 0.1889
     - 0.3009
     - at most 0.4
   * - dropout at 3.2 mA (mV)
     - 56.2
     - 85.7
     - 38.5
     - 
   * - supply with en low (uA)
     - 1.548
     - 27.684
     - 0.075
     - 
   * - step overshoot (%)
     - 7.78
     - 1.17
     - 9.05
     - 
   * - step 10-90 % rise (ps)
     - 477
     - 1218
     - 238
     - 

Bias bench, ``python3 benches/bias.py --corner CORNER`` (schematic). Every
output feeds an nmos_lvt diode (2 fins, 20 nm). The compliance is the spread
of itotal at code 4 with its output held from 0.2 to 0.45 V, and the supply
shift is that of vlo and vhi between vdd 0.665 and 0.70 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Target
   * - itotal, code 0 (uA)
     - 30.954
     - 24.564
     - 39.496
     - 
   * - itotal, code 4 (uA)
     - 43.725
     - 33.487
     - 56.513
     - 44 at tt
   * - itotal, code 7 (uA)
     - 52.254
     - 38.563
     - 68.675
     - 
   * - smallest trim step (%)
     - 6.19
     - 4.56
     - 7.04
     - about 8
   * - largest trim step (%)
     - 7.54
     - 7.24
     - 7.64
     - about 8
   * - ireg (uA)
     - 19.792
     - 15.942
     - 25.092
     - 
   * - icmp (uA)
     - 1.850
     - 1.516
     - 2.326
     - about 2
   * - vlo (V)
     - 0.31307
     - 0.30356
     - 0.31727
     - 
   * - vhi (V)
     - 0.36062
     - 0.34967
     - 0.36545
     - 
   * - centre (V)
     - 0.33685
     - 0.32661
     - 0.34136
     - about 0.34
   * - span (mV)
     - 47.549
     - 46.105
     - 48.187
     - about 48
   * - supply shift, 0.665 to 0.70 V (mV)
     - 0.0896
     - 0.1281
     - 0.0640
     - under 0.2
   * - power at code 4, 0.70 V (mW)
     - 0.0647
     - 0.0515
     - 0.0826
     - at most 0.15
   * - itotal spread, 0.2 to 0.45 V (%)
     - 5.24
     - 6.49
     - 4.53
     - 
   * - start-up from en to 1 % (ns)
     - 4.93
     - 7.84
     - 9.70
     - within 50

Failures
--------

- Under ``uic`` the bank plates started at 0 V, so the on switches had no gate
  drive and the bank looked a quarter of its size. The decks now take an
  operating point and release only p1.
- The first bank (8 fF unit, 90 fF fixed) put the 4 GHz lock point at ff_cold
  well below mid-range. The unit was raised to 10 fF and the fixed load
  lowered to 80 fF.
- At ss_hot vreg stopped at 0.52 V because the amplifier output cannot go
  below the pair's source. The pass device was doubled to 800 fins.
- With 2 pF of compensation the regulator's bandwidth at ss_hot was 149 MHz.
  It was lowered to 1 pF, then set to 2 pF again once the tail current rose.
- The regulator's noise at 1 MHz was 5.05 nV/rtHz at tt and 6.4 nV/rtHz at
  ss_hot with a 200 to 300 uA tail. The tail was raised to 25 times ireg,
  the divider's capacitors doubled and the input pair doubled to 320 fins
  for its flicker noise. An 80 nm pair or an 80 nm lvt mirror load made it
  worse (7 to 18 nV/rtHz at ss_hot) because the load then ate the pair's
  drain headroom, and the load is slvt for the same reason.
- The first step analysis reported 30 % overshoot. The per-cycle average
  divided a trapezoid over the samples inside each cycle by the whole cycle,
  which dropped a partial step at each end. The ends are now interpolated, and
  the response has no overshoot.
- The bias core relaxed with a 100 ns period while the taps had 1 pF each. The
  capacitors were removed and the loop is compensated at the sense node.
- The bias stopped with "timestep too small" at the enable edge at tt and
  0.665 V. A 50 fF capacitor from the mirror gate to vdd and an enable fed
  through 200 Ohm cured it.
- NMOS trim switches in series with itotal had only 0.2 V of gate drive above
  the consumer's diode and lost up to a third of the top codes' current. They
  now switch the legs' gates.
- The vctrl level at 0.20 V gives under 1 GHz, too few cycles for a 5 ns
  window. Such levels are run again with a 10 ns window.
- With the sampler attached and ref_s held, the operating point failed at
  ff_cold, because the sampler's open switches leave its hold and dummy
  capacitors floating. The load-step deck gives every node 10 GOhm to ground.

Open points
-----------

- The regulator's output noise at 1 MHz is 5.5 nV/rtHz at ss_hot, over the
  5 nV/rtHz line (3.3 at tt, 2.5 at ff_cold). The bench includes the bias
  block's noise through ireg.
- The oscillator bench figures were made with an earlier regulator (tail 10 to
  15 times ireg, 1 to 1.3 pF of compensation, a 160-fin pair), whose dc
  transfer is the same within a few mV. They were not run again with the
  final regulator. The tt plot was made with the final one.
- The regulator's phase margin is 57 deg at tt and 53 deg at ff_cold, with
  8 to 9 % overshoot on a 10 mV step. There is no ringing, but a larger
  compensation capacitor (about 3 pF) would buy margin at ff_cold at the cost
  of ss_hot bandwidth (335 MHz now). That was not run.
- Kvco from vctrl is about 23 GHz/V at tt (17 at ss_hot, 29 at ff_cold)
  against a planned 10 to 15 GHz/V. The ring's frequency rises about as
  vreg squared near 0.43 V, and no change of device, latch or
  starving tried here flattened it by more than about 10 %.
- At tt the bands span 0.63 to 9.7 GHz over the control range, far wider than
  the planned 3.0 to 5.5 GHz, because each band covers vreg 0.25 to 0.6 V. The
  range and overlap rows are met with wide margins.
- The differential slope at the p3/n3 crossing at 4 GHz is 15.5 to 17 mV/ps,
  against about 12 mV/ps in the plan.
- Phase noise at 1 MHz was not simulated.
