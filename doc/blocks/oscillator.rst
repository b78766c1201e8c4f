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

An NMOS slvt input pair (1920 fins a side, 40 nm, weak inversion) with a PMOS
mirror load (slvt, 240 fins, 20 nm) drives the gate of an 800-fin PMOS pass
device. The tail is 100 times ireg, 2 mA at tt. The feedback divider is
2.5 MOhm over 10 MOhm (x rscale), bypassed by 16 pF over 4 pF (x cscale), so
its ratio is 0.8 at every frequency. A 7 pF capacitor from the pass gate to
vdd sets the dominant pole. With en low the pass gate is pulled to vdd and the
tail is opened.

The noise on vreg comes from three places: the pair's thermal noise, the
load's, and the bias block's current noise, which the tail copies 100 times
and which reaches vreg because the two halves of the amplifier sit at
different drain voltages. The tail current and the pair's width set the first,
so both were raised until ss_hot met 3 nV/rtHz. The load is wide and short,
because its low Vsg leaves the pair about 0.15 V of drain headroom at ss_hot
and that headroom keeps the bias noise from coupling in. The larger devices
load the mirror node, so the compensation capacitor was raised from 2 pF to
7 pF to keep about 50 degrees of margin.

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - vdd, vss
     -
     -
   * - vctrl
     - 0.1 V to vdd - 0.1 V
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

The pair loses its tail below vctrl of about 0.22 V. vreg then falls more
slowly than vctrl and stops near 0.13 to 0.15 V at vctrl 0.1 V, where the ring
still runs at 10 to 440 MHz (see Results).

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

Input capacitance at tt, from an AC run at 100 MHz with the block biased. The
regulator's rows were run again with the present regulator at the 4 GHz lock
point (vctrl 0.3459 V), and the earlier regulator gave 6.6 fF and 6.8 fF in
the same run.

.. list-table::
   :header-rows: 1

   * - Input
     - Capacitance
   * - ring band0 (switch on)
     - 0.8 fF
   * - ring band3 (switch off)
     - 2.2 fF
   * - regulator vctrl
     - 38.6 fF
   * - regulator en
     - 26.9 fF
   * - bias en
     - 0.27 fF
   * - bias t0, t2
     - 0.02 fF, 0.05 fF

Product code
------------

``hyarin.oscillator`` runs the ring with its regulator and bias at the run's
corner, with the ring loaded as in the core. The sampler itself sits on p3 and
n3 (held with ref_s high and its pump stopped), 0.35 fF stands for each of the
divider's and the output buffer's inputs, the dummy capacitors are copied from
``circuits/hyarin.sp``, and every ring node carries cwire. Where the netlist
has no sampler, 6.4 fF x cscale stands in for it. vctrl is driven through
10 Ohm and stepped through its levels in one transient a band, with 2 ns to
settle and a 3 ns window a level. A level that gives fewer than three cycles
(0.2 V, near 0.6 GHz) is run again from rest in a deck of its own with a 10 ns
window, at a 5 ps largest step, which still gives over 300 steps a cycle there
and reads the same frequency as 2 ps to 0.002 % (band 0 at tt). Frequency is
the mean period between rising differential crossings of p3/n3 in the window.
``lock_point(target_hz)`` bisects the bands at mid-range (vctrl 0.35 V), finds
where the two neighbouring bands reach the target, and returns the one nearest
mid-range with its Kvco from vctrl and from vreg. The usable control range is
the constant ``CONTROL_RANGE`` (0.20 to 0.50 V).

``run_band(..., strict=False)`` returns None for a level at which the ring
does not run, where the default raises. ``starts(folder, band, vctrl)`` starts
the ring from rest at a low vctrl with a 500 ns window and a 100 ps step, and
returns None unless it makes three cycles whose last one still swings over
half of the full swing. The run ends at the fifth rising crossing in the window
(a ``.meas`` with ``autostop``), so the swing is read on the fourth cycle. At
0.1 V that is 55 to 99 ns at tt and 14 to 30 ns at ss_hot, where the ring runs
at 43 to 94 and 178 to 435 MHz, but 390 to 440 ns at ff_cold, where it runs
near 10 MHz. A ring that does not start leaves the measure unmet, which ngspice
prints as an error, and ``starts`` takes that line alone as the answer None.

``hyarin.noise`` gives the sources of the jitter estimate (see Noise sources).

Results
-------

Oscillator bench
~~~~~~~~~~~~~~~~

The CI runs the oscillator bench as ``signoff sim signoff/hyarin.toml osc
--corner CORNER``, which runs ``python3 benches/osc.py`` on the schematics.
The bench measures every band at the two ends of the control range, vctrl
0.20 and 0.50 V. The tuning curves rise with vctrl, so the two ends bound each
band. Each end is started from rest in a deck of its own and measured as
described in Product code, and an end that gives fewer than three cycles in
its 3 ns window is run again with the 10 ns window (the 0.20 V end of most
bands). f_low_ghz and f_high_ghz are the lowest and
highest end of any band, band_overlap_pct is the smallest overlap of two
adjacent bands in % of the lower band's centre, and run_failures counts the
ends at which a band did not run. The ends are written to ends.csv in the run
folder and to the bench's log. The CPU time is that of ngspice, summed over
both workers.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - f_low_ghz
     - 0.6123
     - 0.6527
     - 0.6164
     - at most 3.5
   * - f_high_ghz
     - 9.1517
     - 5.6379
     - 14.3370
     - at least 4.5
   * - band_overlap_pct
     - 146.44
     - 113.88
     - 164.73
     - at least 4
   * - run_failures
     - 0
     - 0
     - 0
     - 0 (bench)
   * - ngspice CPU (s)
     - 457
     - 362
     - 420
     -

Each end is started from rest because a level that the ring reaches by a step
from another level reads off. After a step down to 0.20 V, vreg is still
settling when the window opens (below its final value at tt and ff_cold, above
it at ss_hot). At 0.50 V vreg is within 2 mV of its value from rest after the
2 ns, but the frequency keeps drifting for some 50 ns, by up to 2.5 % after a
step up from 0.20 V and by up to 0.5 % after a start from rest. That matches
the time constant of the bank plates (200 kOhm x rscale with 10 to 80 fF).

The four-level bench that the CI ran before, now the starts run below, started
each band at vdd - 0.1 V and stepped it down to 0.20 V and up through 0.30 and
0.40 V to 0.50 V, 5 ns a level. The table compares its readings at tt with a
start from rest and with the same level held from rest for 40 to 60 ns. The
held runs are the bench's deck (``oscillator.deck``) with one level repeated
over twelve 5 ns slots, run by hand at tt on the schematics.

.. list-table::
   :header-rows: 1

   * - Band, vctrl
     - Stepped, four-level bench (GHz)
     - From rest, CI bench (GHz)
     - Held from rest (GHz)
   * - 0, 0.50 V
     - 4.7025
     - 4.7484
     - 4.7588 at 60 ns
   * - 15, 0.50 V
     - 9.1545
     - 9.1517
     - 9.1125 at 60 ns
   * - 13, 0.20 V
     - 1.0466
     - 1.2029
     - 1.2011 at 40 ns
   * - 15, 0.20 V
     - 1.1900
     - 1.4061
     - 1.4066 at 60 ns

The start from rest is closer to the held value at every point, by 0.2 % or
better at 0.20 V and 0.5 % or better at 0.50 V, where the stepped levels were
off by up to 15 %. Against the four-level bench (the starts runs below, which
give the sign-off run's figures to within 0.01 point), f_low_ghz is the same to
the printed digit at every corner, because it is band 0's 0.20 V end, which
both benches run again from rest. f_high_ghz moves by -0.03 % at tt, -0.07 %
at ss_hot and -0.04 % at ff_cold. The overlap moves from 148.60 to 146.44 % at
tt, from 109.14 to 113.88 % at ss_hot and from 165.90 to 164.73 % at ff_cold.
In the CI bench the smallest overlap is that of bands 14 and 15 at every
corner. At tt the four-level bench read band 15's 0.20 V end after the step
down at 1.190 GHz, below band 14's, against 1.406 GHz from rest, and at
ff_cold it read the same end 8 % low (1.273 against 1.384 GHz). At ss_hot it
read the 0.20 V ends of bands 9 to 15 between 2 and 16 % high instead, because
vreg was still 2 to 18 mV above its value from rest, and its smallest overlap
fell to bands 13 and 14. Every other 0.20 V end was run again from rest in
both benches and reads the same.

The four-level bench took 797 s of ngspice CPU at tt through ``signoff sim``
and 651 s in the starts run below, which runs the same simulations, so the CPU
time moves by about 20 % with the machine's load. Against the starts runs the
CI bench takes 70 % of the CPU at tt (457 against 651 s, and 390 s in a second
run), 60 % at ss_hot (362 against 605 s) and 40 % at ff_cold (420 against
1,041 s), where the starts from rest at 0.1 V last longest. Of the CI bench's
time points, 31 % at tt and 29 % at ss_hot are spent in 3 ns windows at
0.20 V that turn out too short and are run again.

Starts and load step
~~~~~~~~~~~~~~~~~~~~

The checks that have no row run outside the sign-off. You run them with
``build/venv/bin/python3 benches/osc.py --starts --corner CORNER``, which works
in ``build/benches/osc_starts``. This is the four-level bench. Each band is
started at vdd - 0.1 V and stepped through 0.20, 0.30, 0.40 and 0.50 V in one
deck, then started again from rest at vctrl 0.100 V in a separate run, and at
0.125, 0.150, 0.175 and 0.200 V in turn while it does not start.
start_vctrl_max_v is the highest, over the bands, of the lowest vctrl from
which a band starts, and run_failures counts the levels at which a band did
not run, the start at vdd - 0.1 V included. The load step is the shift of
band 8's frequency at vctrl 0.35 V between the sampler's ref_s held high and
held low, with the same core loads. The curves are written to tuning.csv and
each band's start levels to the log. The run also prints the three figures of
the CI bench from its stepped curves, which differ from the CI bench's for the
reasons above.

``build/venv/bin/python3 benches/osc.py --starts --corner CORNER``, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Target
   * - f_low_ghz
     - 0.6123
     - 0.6527
     - 0.6164
     - from the CI bench
   * - f_high_ghz
     - 9.1545
     - 5.6420
     - 14.3432
     - from the CI bench
   * - band_overlap_pct
     - 148.60
     - 109.14
     - 165.90
     - from the CI bench
   * - start_vctrl_max_v
     - 0.100
     - 0.100
     - 0.100
     - at most 0.1
   * - run_failures
     - 0
     - 0
     - 0
     - 0
   * - load_step_pct
     - 0.0015
     - 0.0029
     - 0.0003
     - at most 0.1
   * - ngspice CPU (s)
     - 651
     - 605
     - 1,041
     -

The ring starts from rest at both ends of the reach at every corner. At vctrl
0.1 V the regulator has lost its tail, vreg sits near 0.13 to 0.15 V and the
ring runs slowly but with its full swing. From the same runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ring at vctrl 0.1 V, slowest and fastest band (MHz)
     - 43.6, 93.8
     - 179, 448
     - 9.8, 10.9
   * - vreg at vctrl 0.1 V (V)
     - 0.132 to 0.133
     - 0.153 to 0.154
     - 0.129
   * - ring at vctrl vdd - 0.1 V, slowest and fastest band (GHz)
     - 4.83, 9.29
     - 2.84, 5.68
     - 8.33, 14.8

At ss_hot the top of the control range is set by the regulator's dropout:
above vctrl of about 0.45 V vreg cannot follow 1.25 x vctrl, so the tuning
curves flatten (band 15 gives 5.64 GHz at 0.50 V and 5.68 GHz at 0.565 V).

``python3 doc/plots/tuning.py`` (``make tuning``) draws the tt curves at five
levels into ``doc/tuning_tt.png``, which was redrawn with the present
regulator and loads.

Lock point against the core, ``python3 benches/osc.py --core --corner
CORNER``. You run it by hand, outside the sign-off, because it needs every
block of the core. It finds the 4 GHz lock point as the model and the loop bench do,
then runs the loop bench's open run (the whole core with its loop held) at
that band and vctrl, and compares the two frequencies.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point
     - Core frequency
     - Error of the lock point
   * - tt
     - band 9, 0.3459 V
     - 4.00085 GHz
     - -0.021 %
   * - ss_hot
     - band 15, 0.3475 V
     - 3.99962 GHz
     - 0.010 %
   * - ff_cold
     - band 0, 0.3381 V
     - not run
     -

The tt row was run with a 5 ns window a level, before the window was cut to
3 ns, which moves its lock point by 0.1 mV. A later tt run stopped with
"Timestep too small" at a reference edge of the core, and at ff_cold the
core's operating point does not converge, so those rows have no newer figure.

Lock point and regulator, ``python3 benches/regulator.py --corner CORNER``.
The loop gain, bandwidth and noise are taken with the ring replaced by its
incremental resistance at the 4 GHz lock point (from the same run) and an
assumed 1 pF. The step is a 10 mV vctrl step with the ring itself as the load,
vreg averaged over each ring cycle. Dropout is vdd minus vreg with vctrl at
0.6 V and the top band's current drawn, which the bench measures at vctrl
0.5 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Target
   * - lock band
     - 9
     - 15
     - 0
     -
   * - lock vctrl (V)
     - 0.3458
     - 0.3475
     - 0.3381
     -
   * - lock vreg (V)
     - 0.4326
     - 0.4353
     - 0.4229
     -
   * - Kvco from vctrl (GHz/V)
     - 23.11
     - 16.77
     - 27.64
     -
   * - Kvco from vreg (GHz/V)
     - 18.85
     - 13.95
     - 22.42
     -
   * - ring current (mA)
     - 2.107
     - 1.712
     - 2.551
     -
   * - ring current x vdd (mW)
     - 1.475
     - 1.139
     - 1.875
     - at most 2.5 at tt
   * - slope at the p3/n3 crossing (mV/ps)
     - 16.38
     - 15.81
     - 17.13
     -
   * - top band's current at vctrl 0.5 V (mA)
     - 4.967
     - 3.262
     - 7.410
     -
   * - dc loop gain
     - 42.51
     - 21.40
     - 54.61
     -
   * - loop crossover (MHz)
     - 542.4
     - 270.1
     - 1015.6
     -
   * - phase margin (deg)
     - 51.0
     - 58.3
     - 47.2
     -
   * - closed-loop bandwidth (MHz)
     - 892.7
     - 447.3
     - 1681.8
     - at least 200
   * - peaking (dB)
     - 1.55
     - 0.74
     - 2.10
     -
   * - vreg/vctrl
     - 1.2263
     - 1.2022
     - 1.2324
     - 1 to 1.5
   * - noise at 1 MHz (nV/rtHz)
     - 1.837
     - 2.693
     - 1.587
     - at most 3
   * - noise averaged over 100 kHz to 100 MHz (nV/rtHz)
     - 1.509
     - 2.482
     - 1.110
     - at most 3
   * - quiescent power (mW)
     - 0.9638
     - 0.7605
     - 1.2336
     -
   * - dropout at the top band's current (mV)
     - 92.9
     - 97.8
     - 90.3
     -
   * - vreg with en low (mV)
     - 0.32
     - 7.17
     - 0.01
     -
   * - supply with en low (uA)
     - 1.594
     - 28.935
     - 0.095
     -
   * - step overshoot (%)
     - 13.30
     - 8.26
     - 14.17
     -
   * - step 10-90 % rise (ps)
     - 482
     - 731
     - 237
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

The bias figures were run before the boost input was added to the bias block.

Noise sources
-------------

``hyarin.noise.sources(folder, band, vctrl, divide=16)`` measures the sources
of the jitter estimate at the run's corner and at one lock point, with the
run's header and netlist. Each entry holds one-sided spectra over 100 kHz to
100 MHz at ten points a decade, and its docstring gives the units. The model
shapes each source by its closed-loop transfer and adds the filter resistor's
4kT R1 itself. You can print the levels with ``python3 -m hyarin.noise
--corner CORNER``, which finds the 4 GHz lock point first unless you give
``--band`` and ``--vctrl``. The sources take about a minute of ngspice CPU a
corner.

.. list-table::
   :header-rows: 1

   * - Entry
     - Quantity
     - How it is measured
   * - ring
     - phase noise S_phi (rad^2/Hz) at the ring frequency
     - ISF from charge kicks, device noise from .noise at 24 points of the cycle
   * - regulator
     - noise voltage on vreg (V^2/Hz), and Kvco from vreg (Hz/V)
     - .noise with vctrl held and the ring as its incremental resistance and 1 pF
   * - sampler
     - noise current into vctrl (A^2/Hz), averaged over a reference period
     - .noise with the pump on, scaled by its duty
   * - pump
     - noise current into vctrl (A^2/Hz), averaged over a reference period
     - .noise with up and dn both on, scaled by its duty
   * - refbuf
     - timing noise of the sampling edge (s^2/Hz), and its rms an edge
     - .noise of each node of the ref_s path at its own crossing, over the current that slews it

The ring runs free on an ideal vreg at the lock point's level, with its core
loads (6.4 fF x cscale for the sampler). A current source puts 40 triangular
kicks of 2 fC (2 ps wide) into p1, one every five cycles and a fortieth of a
cycle later each time, in one transient at a 1 ps step. One time offset for
each stretch between kicks and a common period with a slow cubic drift are
fitted to the rising crossings of p3/n3, leaving out the two cycles after each
kick. Each offset step over the charge is the ISF at the kick's place in the
cycle (rad/C). The drift term is needed because the period still drifts by
about 0.5 % over the run at ss_hot.

ngspice has no periodic noise analysis, so the device noise is taken at 24
evenly spaced points of one unkicked cycle, each a separate operating point:
every ring node is held at its voltage at that moment through a noiseless
1 Ohm, and .noise gives the current noise into p1 up to 10 GHz. The minimum of
each spectrum is its white level and the excess is its 1/f part. The white
part enters as the cycle mean of ISF^2 times the white level, and the 1/f part
as the square of the cycle mean of ISF times its square root. The six nodes
differ only in their place in the cycle, so S_phi is six times that of p1,
over (2 pi f)^2. The bank switches' own noise is not included. Two earlier tt
runs with 24 kicks and no drift term, one at a 0.5 ps step with the sampler
itself as the load, gave S_phi within 1.2 dB of each other.

The sampler is held as in lock: in_p and in_n at vreg/2 (the crossing that
it samples), pulse high, hold low, iss 40 uA, and vctrl held through a
noiseless 1 Ohm. Its pump is on for 250 ps of each 4 ns, so the white part of
its noise is scaled by the duty (1/16) and the 1/f part by its square. The PFD
pump is taken the same way with up and dn both high, as during the reset
overlap in lock, ipfd at 4 uA (the PFD's share in lock) and N = 16, on for
56 ps of each 4 ns (the up and dn width at zero offset at tt).

For the reference buffer, one rising reference edge with 30 ps edges gives the
crossing time and slope of each node of the ref_s path (rb, ref_clk, gb, g and
ref_s, loaded by the sampler). At each node's crossing the whole path is held
and .noise gives that node's noise current and the current that slews it. The
charge that the noise adds from the start of the node's swing to its crossing
(vdd/2 over the slope) over that current is the node's time error. The white
parts are new at every edge, so they are spread over 0 to 125 MHz, and the 1/f
parts are kept as spectra.

``python3 -m hyarin.noise --corner CORNER --band BAND --vctrl VCTRL`` at the
4 GHz lock points from the regulator bench (build/noise_CORNER):

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - lock point (band, vctrl)
     - 9, 0.3458 V
     - 15, 0.3475 V
     - 0, 0.3381 V
   * - free ring on the lock point's vreg (GHz)
     - 3.9970
     - 3.9805
     - 4.0039
   * - Kvco from vreg, regulator in place (GHz/V)
     - 18.82
     - 13.62
     - 22.44
   * - ring, 1 MHz (dBc/Hz)
     - -92.3
     - -89.9
     - -94.5
   * - ring, 10 MHz (dBc/Hz)
     - -112.4
     - -110.4
     - -114.6
   * - regulator, 1 MHz (nV/rtHz)
     - 1.84
     - 2.70
     - 1.59
   * - regulator, averaged over 100 kHz to 100 MHz (nV/rtHz)
     - 1.51
     - 2.49
     - 1.11
   * - sampler, averaged, 1 MHz (pA/rtHz)
     - 0.305
     - 0.289
     - 0.321
   * - pump, averaged, 1 MHz (pA/rtHz)
     - 0.221
     - 0.229
     - 0.220
   * - refbuf, white part an edge (fs rms)
     - 137
     - 219
     - 92
   * - refbuf, 1 MHz (fs/rtHz)
     - 0.0123
     - 0.0197
     - 0.0083
   * - ngspice CPU (s)
     - 65
     - 60
     - 67

The ring rows are L(f) = S_phi/2. The sampler and pump rows are averaged over
the reference period.

Failures
--------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Under ``uic`` the bank looked a quarter of its size.
     - The bank plates started at 0 V, so the on switches had no gate drive.
     - The decks take an operating point and release only p1.
   * - The 4 GHz lock point at ff_cold fell well below mid-range.
     - The first bank (8 fF unit, 90 fF fixed) was too small against the fixed load.
     - The unit was raised to 10 fF and the fixed load lowered to 80 fF.
   * - At ss_hot vreg stopped at 0.52 V.
     - The amplifier output cannot go below the pair's source.
     - The pass device was doubled to 800 fins.
   * - The bench's 4 GHz lock point read 3.7 % fast against the core.
     - Each ring node carried 0.5 fF for its consumer, against about 6.9 fF in the core.
     - The tuning deck carries the sampler, the divider's and output buffer's inputs, the
       core's dummies and the wires. The lock point now meets the core's open run within
       0.03 %.
   * - The oscillator bench stopped at the first level where a band made fewer than three
       cycles in 10 ns.
     - Near vctrl 0.1 V the ring runs at 10 to 100 MHz, and the bench took that for a ring
       that did not run.
     - The tuning runs count such levels, and each band is started from rest at 0.1 V with
       a 500 ns window.
   * - The four-level bench read some 0.20 V ends up to 16 % off, and its smallest overlap
       came out 1 to 5 points away from the settled one.
     - A level reached by a step was read while vreg and the bank plates were still
       settling.
     - The CI bench starts each end of the control range from rest in a deck of its own.
   * - The regulator's noise at 1 MHz was 5.5 nV/rtHz at ss_hot (3.3 at tt).
     - The 500 uA tail left the pair's and load's thermal noise high, and a third of the noise
       power was the bias current's noise through the 25 x tail.
     - The tail is 100 x ireg, the pair 1920 fins and the load 240 fins at 20 nm. A 60 nm pair
       or an 80 nm load made it worse, because the load then ate the pair's drain headroom.
       The noise is now 2.69 nV/rtHz at ss_hot.
   * - With the larger amplifier and 2 pF of compensation the phase margin at ff_cold fell by
       about 16 degrees.
     - The wider pair and load put more capacitance on the mirror node, and the higher gm
       raised the crossover.
     - The compensation is 7 pF, which gives 47 degrees at ff_cold and 447 MHz of bandwidth
       at ss_hot.
   * - The first step analysis reported 30 % overshoot.
     - The per-cycle average dropped a partial step at each end of the cycle.
     - The ends are interpolated.
   * - The bias core relaxed with a 100 ns period.
     - The taps carried 1 pF each.
     - The capacitors were removed and the loop is compensated at the sense node.
   * - The bias stopped with "timestep too small" at the enable edge at tt and 0.665 V.
     - The mirror gate moved too fast.
     - A 50 fF capacitor from the mirror gate to vdd and an enable fed through 200 Ohm.
   * - NMOS trim switches in series with itotal lost up to a third of the top codes' current.
     - They had only 0.2 V of gate drive above the consumer's diode.
     - They now switch the legs' gates.
   * - With the sampler attached and ref_s held, the operating point failed at ff_cold.
     - The sampler's open switches leave its hold and dummy capacitors floating.
     - Every node gets 10 GOhm to ground in the decks that carry the sampler.
   * - The ring's ISF came out with a large constant part at ss_hot, and S_phi 12 dB worse than
       at tt.
     - The ring's period drifted by 0.5 % over the kicked run, and a fit with one fixed period
       read the drift as phase steps.
     - The fit has a common cubic drift of the period.
   * - The reference buffer's jitter read 6.6 fs at tt and 11.5 ps at ss_hot.
     - .noise at the dc switching point of the whole chain either missed the trip point or
       carried the chain's full dc gain, which a real edge never sees.
     - Each node of the path is taken at its own crossing and its noise charge is divided by
       the current that slews it.

Open points
-----------

- At ss_hot 4 GHz now needs band 15 (vctrl 0.3475 V). The heavier core loads
  took about 3 % off every band, so 4.5 GHz at ss_hot needs band 15 near
  vctrl 0.38 V, and no band is left above it.
- The regulator's phase margin is 47 degrees at ff_cold and 51 at tt, with 13
  to 14 % overshoot on a 10 mV step.
- Kvco from vctrl is 16.8 to 27.6 GHz/V over the corners, against a planned 10
  to 15 GHz/V. The ring's frequency rises about as vreg squared near 0.43 V.
- The regulator's vctrl input and en input are larger than before because of
  the 1920-fin pair and the 400-fin tail switch (see Input loads).
- The ring's ISF is sampled by 40 kicks, which resolve its narrow peak only
  coarsely, and the bank switches' noise is left out.
