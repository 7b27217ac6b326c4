..
   ---------------------------------------------------------------------------
   power.rst  Power of the biasflip rectifier
   ---------------------------------------------------------------------------

===============================
Power of the biasflip rectifier
===============================

1. Design
=========

The power bench measures what the block delivers into a held VRECT and
divides it by what the ``bridge`` cell alone delivers from the same
transducer. Each rectifier is searched over five VRECT points, and the
rows take the best of each. The bias-flip points run from 1.3 V to 3.3 V in
steps of 0.5 V, so that 3.3 V, the VDD limit of VRECT, is always one of
them. The bridge points sit around (Voc - 2 Vd) / 2, where a bridge on a
capacitive source delivers most, from 0.5 V to 1.3 V at Voc = 3 V and from
0.2 V to 0.6 V at Voc = 2 V.

The net power of the block is its VRECT power less its VDD power. The
bridge cell carries no control, and its VRECT power is the divisor of both
ratios (design review S4). The peak of a parabola through the best point
and its two neighbours replaces the best point only where that point is
interior and the peak lies between the neighbours (design review S5).

The rows read from the bench are listed below.

====================  =========  =====  ======================================
Row                   Limit      Gate   Figure
====================  =========  =====  ======================================
power_ratio_3v        >= 3.0     yes    best net power of the block over the
                                        best power of the bridge alone, Voc
                                        3 V
power_ratio_2v        >= 4.0     no     the same at Voc 2 V (stretch row)
coldstart_fraction    >= 0.9     yes    best power of the block with VDD at
                                        0 V over that with EN low and VDD at
                                        3.3 V, Voc 3 V
====================  =========  =====  ======================================

2. Bench
========

``benches/power.sp`` runs every point of a corner in one ngspice process
(design review R9). Each transient carries the block on one transducer and
the bridge cell alone on a second, each with its own VRECT source, and
``alterparam`` with ``reset`` moves both to their next point. The six
series and their points are listed below.

==============================  =====  =======================  ==========
Series                          Voc    VRECT points (V)         Step hold
==============================  =====  =======================  ==========
block, EN high                  3 V    1.3, 1.8, 2.3, 2.8, 3.3  1 us
block, EN high                  2 V    1.3, 1.8, 2.3, 2.8, 3.3  1 us
bridge alone                    3 V    0.5, 0.7, 0.9, 1.1, 1.3  with the
                                                                block
bridge alone                    2 V    0.2, 0.3, 0.4, 0.5, 0.6  with the
                                                                block
block, EN low, VDD 3.3 V        3 V    0.5, 0.7, 0.9, 1.1, 1.3  10 us
block, VDD 0 V                  3 V    0.5, 0.7, 0.9, 1.1, 1.3  10 us
==============================  =====  =======================  ==========

The source current crosses zero 0.5 ms after the start, and Cp starts in
conduction with 0.5 V across each conducting diode. The bridge is then
conducting again within about 0.15 ms, and the diode current falls through
the comparator's trip only at the end of conduction, so the first flip
comes at the first zero crossing. Each point is measured over the last
whole source period of its run, which starts 0.2 ms before that zero
crossing. The bench prints the power of each point, the best VRECT and
power of each series, the three ratios, the fraction of the cold-start
power over the bridge alone beside ``coldstart_fraction``, the fewest and
the most gate rises in a measured period and the largest VDD power.

3. Hand check
=============

A full bridge on a capacitive source must swing Cp through 2 (V + 2 Vd) in
each half cycle before it conducts, so it delivers
P = 4 f Cp V (Voc - V - 2 Vd), best at V = (Voc - 2 Vd) / 2. With Vd =
0.55 V, the drop at the bridge's current (design review R10), this gives
21.7 uW at 0.95 V for Voc = 3 V. The bench found 21.68 uW at 0.959 V for
the bridge cell alone at tt (schematic netlist of commit 8073443, one
period). ``tests/test_power_bench.py`` runs the bench with the drawn bridge
cell beside a stub block and holds both figures to the hand value.

After a flip with efficiency gamma the source only has to carry Cp from
gamma (V + 2 Vd) to V + 2 Vd, so the block delivers
P = 2 f V Cp (2 Voc - (1 - gamma)(V + 2 Vd)) less its control power. At
3.3 V, with the gamma of 0.71 and 0.61 of the two flip directions at tt,
this gives about 178 uW before the losses in Rp. The bench found 163.4 uW.

4. Short and long form at tt
============================

The CI form runs every point over one period after its preset and the
full form over two, measured over the last. Since commit 74af059 the CI
form runs the 3 V series alone and leaves the 2 V series, which feeds only
the stretch row power_ratio_2v, to the full form (Restart timer and
overvoltage block of biasflip, section 6). Both ran at tt on the schematic
netlist of commit 8073443, at the same time and each on its own core of the
8-core machine. The figures read by the rows are compared below.

=========================  ===========  ===========  ==========
Figure                     1 period     2 periods    Difference
=========================  ===========  ===========  ==========
block, 3 V, best (uW)      163.41       163.45       -0.02 %
bridge, 3 V, best (uW)     21.675       21.680       -0.02 %
ratio_3v                   7.539        7.539        0.00 %
block, 2 V, best (uW)      84.71        84.96        -0.28 %
bridge, 2 V, best (uW)     5.169        5.183        -0.28 %
ratio_2v                   16.39        16.39        -0.01 %
EN low, best (uW)          21.995       22.011       -0.07 %
VDD at 0 V, best (uW)      21.994       21.994       0.00 %
coldstart_fraction         0.9999       0.9992       +0.07 %
gate rises a period        2, 2         2, 2
wall time                  339 s        637 s
=========================  ===========  ===========  ==========

Every point of every series moved by less than 0.3 %, and every
measured period held two flips. Both block series are best at 3.3 V, the
VDD limit of VRECT, and the bridge series peak between points, at 0.959 V
and 0.471 V.

The EN-low and cold-start series hold their step at 10 us, because no
flip happens in them. The same run with a 1 us hold on those series, at tt
over one period, gave 22.008 uW and 21.997 uW at their best against 21.995
uW and 21.994 uW, and a coldstart_fraction of 0.9995 against 0.9999.

5. Full form
============

The full form ran with ``make standin-full`` on the netlist and benches of
commit 8073443, six workers of the 8-core machine, two periods a point.
The best power of each series, the two ratios and both cold-start
fractions are listed below.

==========  =======  ======  ======  =======  ======  =======  =======  =======
Corner      Block    Bridge  Ratio   Block    Bridge  Ratio    Cold     Cold
            3 V      3 V     3 V     2 V      2 V     2 V      start    over
            (uW)     (uW)            (uW)     (uW)             frac.    bridge
==========  =======  ======  ======  =======  ======  =======  =======  =======
tt            163.4   21.68   7.539    84.96   5.183   16.390   0.9992   1.0145
tt_cold       149.2   17.97   8.301    -0.30   3.445   -0.087   1.0002   1.0134
tt_hot        160.9   26.81   6.002    84.85   7.844   10.817   0.9990   1.0161
ss_cold       154.0   17.97   8.572    -0.36   3.444   -0.106   0.9998   1.0132
ss_hot        158.1   26.80   5.897    83.85   7.844   10.690   0.9988   1.0160
ff_cold       157.8   17.97   8.781    -0.39   3.444   -0.114   1.0005   1.0138
ff_hot        162.5   26.81   6.061    85.76   7.844   10.932   0.9991   1.0161
==========  =======  ======  ======  =======  ======  =======  =======  =======

power_ratio_3v is met at every corner, least at ss_hot, and
coldstart_fraction at every corner, least 0.9988 at ss_hot. At Voc = 3 V
the block is best at 3.3 V at every corner but tt_cold, where the
parabola's peak lies at 2.62 V; why tt_cold alone peaks inside the range
was not traced. At Voc = 2 V the hot corners
and tt give 10.7 to 16.4, but at the three cold corners the block gives no
net power: the preset of 0.5 V across each diode lies below the cold drop,
the bridge does not conduct past the comparator's trip in the first half
cycle, and no flip starts (the fewest gate rises in a measured period is
0). A stalled block is started only by the restart timer, which is not
built, so the stretch row power_ratio_2v is listed as missed with this
cause. Each power run took 506 s to 628 s there, 517 s at ss_cold, while
the other five workers ran flip runs.

6. Faults
=========

quarter_switch cuts each of the two switch transistors to a quarter of its
width, 575 um in 23 fingers. signoff runs the stand-in's power bench on a
clean and on a patched copy at tt, with the block and bridge series at
Voc = 3 V alone over one period (112 s for the patched copy on the 8-core
machine). It survives, as design review R8 predicts, and is listed in
``signoff/pending``. The patched copy's figures on commit 8073443 are
compared below with the clean block.

==========================  ===========  ===========
Figure                      clean        patched
==========================  ===========  ===========
block, 3 V, 1.3 V (uW)      71.40        77.19
block, 3 V, 2.3 V (uW)      123.77       112.55
block, 3 V, 2.8 V (uW)      146.77       118.25
block, 3 V, 3.3 V (uW)      163.41       116.64
block, 3 V, best (uW)       163.41       118.53
best VRECT (V)              3.3          2.94
ratio_3v                    7.539        5.469
VDD power, most (uW)        0.936        0.979
==========================  ===========  ===========

The narrower switch loses most at high VRECT, where the flip starts from
the largest Cp voltage, and gains a little at 1.3 V; why it gains there
was not traced. The best point moves inside the range, where the
parabola's peak is taken. A block whose flips gave nothing back would
still score about 2.95 with VRECT held at VDD (design review R8), so the
row at 3 cannot tell a quarter-width switch from a full one.

7. Open points
==============

The limits file defines coldstart_fraction as the block's power with VDD
at 0 V over its power with EN low and VDD at 3.3 V, while the plan's row
table divides by the bridge cell alone. The bench prints the limits file's
figure as ``coldstart_fraction`` and the plan's as
``coldstart_over_bridge``. At tt they read 0.9995 and 1.0147, and both must
hold 0.9.

The rows run on the schematic. The extracted power run, its wall time at
ss_cold and the CI form on the extracted block wait for the top layout.
