Corner crossings
================

The three sign-off corners pair slow transistors with a hot die, a low supply and large passives,
and fast transistors with a cold die, a high supply and small passives. The specification allows
every combination of its ranges (0.665 to 0.735 V, -40 to 125 C, resistors and capacitors 0.8 to
1.2 of nominal), so four crossings that the sign-off corners miss are run as well. Each crossing
is a sign-off corner with some of its conditions moved.

========  ======  =======  ===============  ======  ======  ==========
Crossing  Models  vdd (V)  Temperature (C)  rscale  cscale  Built from
========  ======  =======  ===============  ======  ======  ==========
ss_cold   SS      0.665    -40              1.2     1.2     ss_hot
ff_hot    FF      0.665    125              0.8     0.8     ff_cold
tt_rlow   TT      0.70     25               0.8     1.2     tt
tt_rhigh  TT      0.70     25               1.2     0.8     tt
========  ======  =======  ===============  ======  ======  ==========

Every figure below is from the schematic. The crossings are run by hand, outside CI, and no row of
``signoff/hyarin.toml`` runs them.

Running a crossing
------------------

The block benches know the crossings by name. ``hyarin/spice.py`` builds each one from its
sign-off corner (``CROSSINGS``), so the header carries the moved ``.temp`` and ``.param`` lines
and ``corner_value`` returns the moved values::

    HYARIN_CORNER=ss_cold python3 benches/pfd.py

The pump bench's lock cycle needs the PFD's reset width and the handover's share at zero error
at the same conditions. For each crossing they are the pfd and handover benches' figures at that
crossing (``LOCK_WIDTH`` and ``LOCK_IPFD`` in ``benches/pump.py``), so rerun those two benches
and update the entries if you change the PFD or the handover.

Set ``SIGNOFF_DIR`` to a folder of the crossing's own if you run several benches side by side,
because every block bench otherwise works in ``build/benches/BLOCK``.

A signoff bench takes the crossing as a sign-off corner with ``--at``. Give each moved value its
own ``--at``, because a comma inside one ``--at`` makes a sweep of that value, and
``--at temp=125,vdd=0.665`` would sweep the temperature over 125 and a string::

    signoff sim signoff/hyarin.toml osc --corner ff_cold --at temp=125 --at vdd=0.665 \
        --out build/signoff/osc_ff_hot

The header that signoff writes names the sign-off corner and the moved values on its first line
(``* ss_hot temp=-40.0``). Check it in the run folder's ``header.spice`` before you read the
figures.

Note that the model and loop benches cannot run at a crossing. ``hyarin/characterise.py`` finds
the model's corner from the header's first line, or else from the temperature and supply alone,
so a signoff run at ss_cold stops there and a run at ff_hot (125 C, 0.665 V) is taken for ss_hot.

Oscillator
----------

``signoff sim signoff/hyarin.toml osc`` at each crossing, with the bench as it was before it was
cut to its three rows, so these runs include the starts and the load step that ``benches/osc.py
--starts`` now runs outside CI (``doc/blocks/oscillator.rst``). The sign-off corners' columns are
from the CI run of the present netlists. The CPU time is that of ngspice over both workers.

osc bench, schematic

=================  ======  ======  =======  =======  =======  =======  ========  ============
Figure             tt      ss_hot  ff_cold  ss_cold  ff_hot   tt_rlow  tt_rhigh  Limit
=================  ======  ======  =======  =======  =======  =======  ========  ============
f_low_ghz          0.6123  0.6527  0.6164   0.3531   1.5599   0.5209   0.7437    at most 3.5
f_high_ghz         9.1545  5.6420  14.3432  7.0077   10.7218  8.1205   10.5080   at least 4.5
band_overlap_pct   148.59  109.14  165.89   90.06    105.82   147.25   148.81    at least 4
start_vctrl_max_v  0.100   0.100   0.100    0.125    0.100    0.100    0.100     0.1 (bench)
run_failures       0       0       0        8        0        0        0         0 (bench)
load_step_pct      0.0015  0.0029  0.0003   0.0025   0.0003   0.0024   0.0004
ngspice CPU (s)    1259    1160    1318     1202     760      983      652
=================  ======  ======  =======  =======  =======  =======  ========  ============

The three rows are met at every crossing. ss_cold gives the smallest band overlap of all (90 %).
The tt_rhigh column comes from the bench with the shorter start and slow-level runs of
``doc/blocks/oscillator.rst`` (commit 0a613ab), which gave the sign-off corners' figures within
0.01 %. The other crossings were run with the bench before that change.

At ss_cold the bench counts eight levels at which a band did not run (bands 0 to 7 at vctrl
0.20 V), and no band starts from rest at vctrl 0.100 V. The waveforms show that the ring runs at
both points, only more slowly than the bench's windows can count. At 0.20 V, band 0 runs at about
0.24 GHz and band 7 at about 0.33 GHz, so the 10 ns slow window holds only two or three rising
crossings against the four that it needs. At 0.100 V every band runs from rest with its full
differential swing (about 0.25 V with vreg at 0.13 V) at about 3.6 MHz, so the 500 ns start window
holds two crossings against four. The windows (``SLOW_WINDOW`` and ``BOTTOM_WINDOW`` in
``hyarin/oscillator.py``) were sized at the sign-off corners, where the slowest ring at 0.100 V
runs at 9.8 MHz (ff_cold). Both figures at ss_cold are therefore limits of the bench and not of
the ring.

The ff_hot crossing puts 4 GHz in band 0 at vctrl 0.34 V, the bottom band, as ff_cold does.

Sampler offset
--------------

``signoff sim signoff/hyarin.toml sampler`` at each crossing. The bench draws mismatch on every
device of the refbuf, sampler, PFD, pump and handover over its fixed seeds
(``doc/blocks/sampling.rst``). The sign-off corners' columns are from the CI run.

sampler bench, schematic

=======================  =======  =======  =======  =======  =======  =======  ========  ==============
Figure                   tt       ss_hot   ff_cold  ss_cold  ff_hot   tt_rlow  tt_rhigh  Limit
=======================  =======  =======  =======  =======  =======  =======  ========  ==============
offset_ps (three sigma)  13.694   15.091   16.715   4.175    11.915   17.230   13.752    at most 10
offset_mean_ps           1.074    0.280    2.827    0.618    1.228    1.895    1.307
nominal_offset_ps        -0.132   -3.773   -0.469   1.405    -14.622  -3.425   2.391     -5 to 5 (own)
slope_fc_per_ps          0.01778  0.01366  0.02025  0.05074  0.02789  0.01167  0.02786
ref_d_after_ref_s_ps     39.26    62.76    23.35    57.28    28.87    45.91    32.46     10 to 100 (own)
ngspice CPU (s)          318      424      324      403      211      176      133
=======================  =======  =======  =======  =======  =======  =======  ========  ==============

The row stays missed at ff_hot and at both crossed-passive points, and is met at ss_cold, where
the local slope of the sampling path is 2.9 times that at tt and divides the same mismatch charge
into fewer picoseconds. The project's own rows on the path's zero (``sampler_zero``) and on the
order of ref_s and ref_d (``ref_d_delay``) are met at every crossing but ff_hot, where the
path's zero lies at -14.6 ps. That zero is listed in ``signoff/pending`` (``crossing_ff_hot_zero``).
Its cause was not traced; the handover's share at 15 ps and the PFD pump's lock charge also miss
their targets there (below).
The tt_rlow and tt_rhigh columns were run with the offset bench of commit 342ee78, whose
default runs are those of the sign-off run.

Block benches
-------------

Each block bench ran once at each crossing on the netlists in ``circuits/``, for example
``HYARIN_CORNER=ff_hot python3 benches/handover.py``. Every block has one bench and it has no
shorter mode, so the whole bench was run. The
sign-off corners' columns are quoted from the block notes in ``doc/blocks/`` and come from the
netlists that those notes describe, so read small differences against them with care. An empty cell
has no figure in the notes. The comparator's and the pump's sign-off columns come from runs of the
present netlists made with the crossings. The CPU time is the user and system time of the bench
with its ngspice runs.

The sampler's columns at tt_rlow and tt_rhigh stand in for tt, because the block note's tt
figures predate the present sampler.

``benches/refbuf.py``

==================================  ====  ======  =======  =======  ======  =======  ========
Figure (schematic)                  tt    ss_hot  ff_cold  ss_cold  ff_hot  tt_rlow  tt_rhigh
==================================  ====  ======  =======  =======  ======  =======  ========
ref_clk rise (ps)                   16    21.3    12.1     19.3     14.9    16       16
ref_s fall (ps)                     37    49.3    28.6     43.5     35.5    36.8     36.8
ref_d rise (ps)                     86.2  128     58.3     116      72.5    93.5     78.7
ref_d after the fall of ref_s (ps)  49.2  78.2    29.7     72.7     37      56.7     41.9
Tp (ps)                             257   355     190      278      295     257      257
power with en high (uW)                                    4.22     6.81    5.96     5.25
bench CPU time (s)                                         21       16      18       15
==================================  ====  ======  =======  =======  ======  =======  ========

``benches/sampler.py``

=======================================  ==  ======  =======  =======  ======  =======  ========
Figure (schematic)                       tt  ss_hot  ff_cold  ss_cold  ff_hot  tt_rlow  tt_rhigh
=======================================  ==  ======  =======  =======  ======  =======  ========
gain at 30 uA (fC/ps)                                         0.0761   0.0264  0.0331   0.0357
gain at 15 uA (fC/ps)                                         0.0381   0.017   0.0158   0.0182
gain ratio, 15 to 30 uA                                       0.5      0.645   0.477    0.51
gain ratio, 7.5 to 30 uA                                      0.215    0.456   0.281    0.288
linear range at 30 uA (ps)                                    12.8     20.8    10.1     8.5
linear range at 15 uA (ps)                                    9        9.1     16.1     13.2
zero at 15 uA (ps)                                            -0.57    -1.04   1.26     3.75
charge at +60 ps, 30 uA (fC)                                  1.14     0.933   1.11     1.08
charge at -60 ps, 30 uA (fC)                                  -2.23    -1.25   -1.57    -1.81
gain change over vctrl 0.2 to 0.5 V (%)                       7.93     20.3    9.66     12.7
zero shift over vctrl 0.2 to 0.5 V (ps)                       5.34     28.9    13.2     13.4
k at 15 uA (per volt)                                         0.578    0.242   0.259    0.298
load on in_p, track (fF)                                      6.96     5.38    7.15     5.21
bench CPU time (s)                                            512      435     451      454
=======================================  ==  ======  =======  =======  ======  =======  ========

``benches/pfd.py``

========================  ====  ======  =======  =======  ======  =======  ========
Figure (schematic)        tt    ss_hot  ff_cold  ss_cold  ff_hot  tt_rlow  tt_rhigh
========================  ====  ======  =======  =======  ======  =======  ========
reset pulse (ps)          44.3  59.2    33.3     54.7     41.5    45.1     43.3
up width at 0 ps (ps)                            73       57.5    62.5     57.8
delay edge to up (ps)                            16.8     13.1    14.2     14.2
slope within 5 ps                                0.986    0.995   0.993    0.982
offset of (up - dn) (ps)                         -1.44    -2.34   -1.85    -1.83
power (uW)                                       0.69     1.07    0.911    0.881
bench CPU time (s)                               66       56      66       70
========================  ====  ======  =======  =======  ======  =======  ========

``benches/pump.py``

=================================================  ========  =======  ========  ========  ========  ========  ========
Figure (schematic)                                 tt        ss_hot   ff_cold   ss_cold   ff_hot    tt_rlow   tt_rhigh
=================================================  ========  =======  ========  ========  ========  ========  ========
up at N = 16, 45 uA (uA)                           45.3      45.2     45.7      42.4      47.2      45.3      45.3
dn at N = 16, 45 uA (uA)                           46        45.4     46.2      44.3      46.8      46        46
worst up/dn mismatch at 45 uA (%)                  1.7       0.967    1.19      4.72      1.31      1.7       1.7
compliance at 45 uA, low end (V)                   0.15      0.17     0.13      0.14      0.16      0.15      0.15
compliance at 45 uA, high end (V)                  0.56      0.49     0.6       0.54      0.51      0.56      0.56
gain error at 4 uA (%)                             11.8      17.4     11.7      5.37      22.4      11.8      11.8
into c1, force off (nA)                            -0.00574  -0.0054  -0.00728  -0.00392  -0.00898  -0.00574  -0.00574
force_up into c1 (uA)                              87.1      66.6     96.2      76.4      85.8      87.1      87.1
lock charge, worst over vctrl 0.25 to 0.45 V (fC)  0.0739    0.137    0.057     0.0835    0.19      0.0693    0.0678
power (uW)                                         140       132      149       128       137       141       139
bench CPU time (s)                                 74        67       74        91        73        64        68
=================================================  ========  =======  ========  ========  ========  ========  ========

``benches/handover.py``

========================  ==  ======  =======  ========  ======  =======  ========
Figure (schematic)        tt  ss_hot  ff_cold  ss_cold   ff_hot  tt_rlow  tt_rhigh
========================  ==  ======  =======  ========  ======  =======  ========
share at 15 ps                                 0.0506    0.401   0.275    0.188
share at 60 ps                                 0.898     0.959   0.978    0.959
midpoint (ps)                                  35.8      18.3    22.3     24.7
share at 0 ps                                  0.000711  0.199   0.0405   0.0195
pe_large switches (ps)                         42.4      19.1    25       30.8
share at 15 ps, 7.5 uA                         0.554     0.769   0.737    0.799
share at 60 ps, 45 uA                          0.406     0.484   0.425    0.436
settling of vint (ns)                          41.6      19.3    29.9     25.1
iss + ipfd at 15 uA (uA)                       14.3      14.5    14.1     14.6
bench CPU time (s)                             204       191     155      154
========================  ==  ======  =======  ========  ======  =======  ========

``benches/filter.py``

=======================================  =====  ======  =======  =======  ======  =======  ========
Figure (schematic)                       tt     ss_hot  ff_cold  ss_cold  ff_hot  tt_rlow  tt_rhigh
=======================================  =====  ======  =======  =======  ======  =======  ========
switch on-resistance at c1 0.30 V (Ohm)  73     79      75       119      48.6    73.1     73.1
switch on-resistance at c1 0.35 V (Ohm)  47     60      38       60.5     36.4    46.9     46.9
worst in 0.30 to 0.40 V (% of R1)        4.9    4.4     6.2      6.6      4.05    6.09     4.06
standby leakage (nA)                     0.005  0.18    0.003    0.00239  0.296   0.00523  0.00523
drift of c1 in 100 us (LSB)              0.01   0.28    0.007    0.0036   0.679   0.008    0.012
injection when isolate opens (LSB)       0.1    0.09    0.13     0.0665   0.164   0.0841   0.128
drift with vctrl at vdd (LSB)            92     433     2.4      0.85     433     77.1     114
bench CPU time (s)                                               27       34      25       31
=======================================  =====  ======  =======  =======  ======  =======  ========

``benches/regulator.py``

======================================  =====  ======  =======  =======  ======  =======  ========
Figure (schematic)                      tt     ss_hot  ff_cold  ss_cold  ff_hot  tt_rlow  tt_rhigh
======================================  =====  ======  =======  =======  ======  =======  ========
lock band                               9      15      0        14       0       11       5
lock vctrl (V)                          0.346  0.347   0.338    0.351    0.341   0.351    0.349
Kvco from vctrl (GHz/V)                 23.1   16.8    27.6     25.1     18.2    22.4     22.5
ring current x vdd (mW)                 1.48   1.14    1.88     1.13     1.84    1.54     1.51
phase margin (deg)                      51     58.3    47.2     45.4     60.7    48.4     52.1
closed-loop bandwidth (MHz)             893    447     1682     796      946     893      1002
vreg/vctrl                              1.23   1.2     1.23     1.23     1.2     1.23     1.23
noise, 100 kHz to 100 MHz (nV/rtHz)     1.51   2.48    1.11     1.26     2.12    1.4      1.62
dropout at the top band's current (mV)  92.9   97.8    90.3     76.2     103     90.7     94.6
supply with en low (uA)                 1.59   28.9    0.095    0.041    51.6    1.59     1.59
bench CPU time (s)                                              118      57      118      124
======================================  =====  ======  =======  =======  ======  =======  ========

``benches/bias.py``

==================================  ====  ======  =======  =======  ======  =======  ========
Figure (schematic)                  tt    ss_hot  ff_cold  ss_cold  ff_hot  tt_rlow  tt_rhigh
==================================  ====  ======  =======  =======  ======  =======  ========
itotal nominal, codes 0 and 7 (uA)  15.2  12.5    19.1     13.5     17.7    20.1     12.2
smallest trim step (% of nominal)   12    12      12       12       11.9    12       12
largest trim step (% of nominal)    18    18      18       18.1     18      18.1     18.1
boost ratio, least                  1.96  1.95    1.96     1.96     1.95    1.96     1.96
vlo (V)                                                    0.331    0.288   0.328    0.302
vhi (V)                                                    0.382    0.332   0.378    0.348
span (mV)                                                  50.3     43.7    49.8     45.9
itotal spread 0.2 to 0.45 V (%)     5.2   6.4     4.5      4.73     5.98    5.73     4.91
start-up from en to 1 % (ns)        4.7   9.4     9.6      22.8     4.49    5.03     5.32
power at code 4 (mW)                                       0.0403   0.0532  0.06     0.0369
bench CPU time (s)                                         105      90      83       88
==================================  ====  ======  =======  =======  ======  =======  ========

``benches/divider.py``

=====================================  ======  ======  =======  =======  ======  =======  ========
Figure (schematic)                     tt      ss_hot  ff_cold  ss_cold  ff_hot  tt_rlow  tt_rhigh
=====================================  ======  ======  =======  =======  ======  =======  ========
div_ok                                 1       1       1        1        1       1        1
release_ok                             1       1       1        1        1       1        1
setup (ps)                             5.7     11.6    3.8      5.8      1.8     3.8      5.8
div_clk after div (ps)                 21.5    30.8    15.4     26.1     19.9    21.5     21.5
highest count frequency, N = 14 (GHz)                           11.8     15.2    14.25    14.25
power (mW)                             0.0099  0.0088  0.0119   0.0076   0.011   0.0101   0.0097
bench CPU time (s)                                              658      627     508      581
=====================================  ======  ======  =======  =======  ======  =======  ========

``benches/outbuf.py``

=========================  =====  ======  =======  =======  ======  =======  ========
Figure (schematic)         tt     ss_hot  ff_cold  ss_cold  ff_hot  tt_rlow  tt_rhigh
=========================  =====  ======  =======  =======  ======  =======  ========
duty cycle at 3.5 GHz (%)  49.4   48.6    49       50.2     48.2    49.3     49.3
duty cycle at 4.5 GHz (%)  49     47.1    48.9     49.6     47.8    48.8     48.9
skew (ps)                  3.9    8.1     4.1      4.4      6.02    4.15     4.16
power at 4 GHz (mW)        0.049  0.042   0.054    0.0423   0.0453  0.0485   0.0483
power with en low (uW)     2      1.9     2.6      1.34     2.6     2.42     1.63
bench CPU time (s)                                 4        5       5        5
=========================  =====  ======  =======  =======  ======  =======  ========

``benches/cdac.py``

=======================  =====  ======  =======  =======  =======  =======  ========
Figure (schematic)       tt     ss_hot  ff_cold  ss_cold  ff_hot   tt_rlow  tt_rhigh
=======================  =====  ======  =======  =======  =======  =======  ========
LSB (mV)                 0.75   0.75    0.75     0.75     0.75     0.75     0.75
DNL, worst (LSB)         0.038  0.162   0.005    0.143    0.00714  0.104    0.00853
INL, worst (LSB)         0.039  0.168   0.004    0.148    0.00904  0.108    0.00885
settling, 31 to 32 (ns)  6.4    7.1     4.8      5.58     0.205    7.38     5.25
settling, 63 to 0 (ns)   42.5   43.4    41.9     43.3     42       43       42
bench CPU time (s)                               56       49       53       48
=======================  =====  ======  =======  =======  =======  =======  ========

``benches/comparator.py``

=====================================  =====  ======  =======  =======  ======  =======  ========
Figure (schematic)                     tt     ss_hot  ff_cold  ss_cold  ff_hot  tt_rlow  tt_rhigh
=====================================  =====  ======  =======  =======  ======  =======  ========
cases resolved, of 6                   6      6       6        6        6       6        6
decision time, worst (ps)              847    1192    587      1386     527     994      701
kickback on vdac, peak (LSB)           0.399  0.306   0.566    0.267    0.6     0.332    0.498
noise, input referred, worst (uV rms)  540    586     519      394      728     501      591
power (uW)                             3.58   4.47    2.99     3.42     3.52    4.17     2.93
bench CPU time (s)                     14     17      16       19       19      13       13
=====================================  =====  ======  =======  =======  ======  =======  ========

What the crossings showed
-------------------------

Every block keeps working at every crossing. The divider counts 14 to 18 and releases right up to 5.5 GHz, the PFD's reset pulse stays above its
30 ps, the regulator holds vreg/vctrl within 1 to 1.5 with its noise under 3 nV/rtHz, and the
bias, DAC, filter and output buffer stay close to their sign-off figures. The cases below depart
from a block's own design target or move a figure well past the sign-off corners.

Sampler gain at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~

The sampling pump's gain at zero error is 0.038 fC/ps at 15 uA at ss_cold, against 0.016 and
0.018 fC/ps at tt_rlow and tt_rhigh and 0.017 fC/ps at ff_hot, so it is 2.2 times that of the
typical process and far outside the 25 % window that the sampler was designed to hold over corners.
These gains come from the sampler bench's fixed-swing stand-in for the ring. With the ring itself
at its lock point, the path's gain at 125 C on typical and fast transistors falls well below tt's,
so the sampling over PFD path loop gain misses 0.8 there.
The sampler bench through signoff agrees, with a local slope of 0.051 fC/ps at ss_cold against
0.018 at tt. The degeneration (``Ndeg`` and ``Ndeg_l``, rvt and lvt triode devices biased from an
slvt replica) was balanced so that the threshold shifts of process and temperature cancel at
ss_hot and ff_cold, where slow goes with hot and fast with cold. At ss_cold both shifts act in the
same direction. The mechanism inside the sampler that raises the gain was not traced. A higher
sampling gain moves the loop's gain balance between the two paths up by the same factor, and the
model bench, which takes that balance and the phase margin, cannot run at a crossing (see
`Running a crossing`_). The loop at ss_cold is therefore not checked.

Handover law and lock charge at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot the handover puts 0.40 of the current in the PFD pump at 15 ps (at most 0.2 is the law)
and its midpoint falls to 18.3 ps (within 30 % of 30 ps is the law). This is the fast-process miss
of the present handover, which is smaller here than at ff_cold (0.61 and 11.9 ps). With 0.20 of a
15 uA loop current left in the PFD pump at zero error, the pump bench's lock cycle puts 0.19 fC a
cycle on vctrl at vctrl 0.25 V, against at most 0.14 fC at the sign-off corners, and the sampler
bench gives the path a nominal zero of -14.6 ps. The loop's static phase error on fast
transistors at 125 C misses 10 ps, on the side of that zero.

Handover law at tt_rlow
~~~~~~~~~~~~~~~~~~~~~~~

With resistors 0.8 and capacitors 1.2 of nominal on the typical process, the handover puts 0.275
of the current in the PFD pump at 15 ps, against the law's 0.2 and 0.188 at tt_rhigh. Its
midpoint (22.3 ps) and its share at 60 ps (0.978) stay inside the law. The handover's threshold
vref is a current times Roff (35 kOhm x rscale), so it falls to 0.427 V at tt_rlow against
0.487 V at tt_rhigh, and the integrator (Rleak and Cint) crosses it at a smaller error.

Sampler across the control range at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Over vctrl 0.2 to 0.5 V the sampler's zero moves 28.9 ps and its gain 20 % at ff_hot, against
13.2 and 13.4 ps and 9.7 and 12.7 % at tt_rlow and tt_rhigh.

Delays that follow the passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The refbuf's ref_d comes 56.7 ps after the fall of ref_s at tt_rlow and 41.9 ps at tt_rhigh,
against 49.2 ps at tt, because its delay capacitor follows cscale. The PFD's zero is trimmed to
the sampler's crossing at tt only, so the passives alone move it by about 7 ps either way. The
filter's isolate switch reaches 6.6 % of R1 in the lock window at ss_cold and 6.1 % at tt_rlow,
where R1 is smallest.

DAC linearity with large capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC's worst DNL is 0.143 LSB at ss_cold and 0.104 LSB at tt_rlow, against 0.009 LSB at
tt_rhigh and 0.007 LSB at ff_hot. Every case with cscale 1.2 (ss_hot, ss_cold, tt_rlow) is near
0.1 to 0.16 LSB whatever its temperature, so the ss_hot figure, which the block note puts down to
droop at 125 C, follows the capacitor corner rather than the leakage. The 31 to 32 settling at
ff_hot reads 0.2 ns against 5 to 7 ns elsewhere, and its waveform was not examined.

Standby drift at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~

With vctrl at vss, C1 drifts 0.68 LSB in 100 us at ff_hot (0.30 nA through the isolate switch),
against 0.28 LSB at ss_hot. The relock row takes the drift of 100 us of standby from the standby
bench, which is not built, so ff_hot must be one of the corners at which that bench runs.

References at ff_hot
~~~~~~~~~~~~~~~~~~~~

The bias block's vlo and vhi are 0.288 and 0.332 V at ff_hot (0.331 and 0.382 V at ss_cold), while
the regulator bench finds the 4 GHz lock point at vctrl 0.341 V in band 0. The lock point then
lies above the DAC's span, so the stored code at N = 16 cannot be valid there until the DAC's
window is built.

Comparator at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the worst decision (0.25 mV at a 0.25 V common mode) takes 1.39 ns, against the
1.2 ns given for the out port in ``doc/blocks/control-store.rst``. It still falls inside the 2 ns
high half of cmp_clk, and the logic takes the result at the next ref_clk edge, 4 ns after the
comparison starts. At ff_hot the estimated input noise is 0.73 mV rms at 0.5 V, about one LSB of
the DAC, against 0.59 mV at ss_hot, which the majority vote over nine decisions must absorb.

Oscillator bench windows at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench's run_failures and start_vctrl_max_v at ss_cold come from its windows, not from
the ring (see `Oscillator`_).

