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
(design review R9). The block sits on one transducer and the bridge cell
alone on a second, each with its own VRECT source, and ``alterparam`` with
``reset`` moves both to their next point. Each point of the block and each
point of the bridge alone runs in a transient of its own, with the other
rectifier idle: its source off, its terminals preset to 0 V and, for the
block, VRECT and VDD at 0 V (section 5.1). The six series and their points
are listed below.

==============================  =====  =======================  ==========
Series                          Voc    VRECT points (V)         Step hold
==============================  =====  =======================  ==========
block, EN high                  3 V    1.3, 1.8, 2.3, 2.8, 3.3  2 us
block, EN high                  2 V    1.3, 1.8, 2.3, 2.8, 3.3  2 us
bridge alone                    3 V    0.5, 0.7, 0.9, 1.1, 1.3  10 us
bridge alone                    2 V    0.2, 0.3, 0.4, 0.5, 0.6  10 us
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

The block series with EN high hold their step at 2 us, as the flip bench
does. The CI form at tt, ss_cold and ff_hot (one period, the 3 V series)
gave every point at 2 us within 0.07 % of the same run at 1 us, and
power_ratio_3v of 8.152, 9.702 and 6.359 against 8.153, 9.708 and 6.358,
in 321 s, 345 s and 304 s against 343 s, 396 s and 374 s on the 8-core
machine with other runs beside them (stand-in on commit 996492b, the hold
set by the deck's parameter). The full form of section 5 ran at 1 us.

The EN-low and cold-start series hold their step at 10 us, because no
flip happens in them. The same run with a 1 us hold on those series, at tt
over one period, gave 22.008 uW and 21.997 uW at their best against 21.995
uW and 21.994 uW, and a coldstart_fraction of 0.9995 against 0.9999.

5. Full form
============

The full form ran with ``python3 -m lectern_flip.rows --full`` on a clean
clone of commit 9adb48b, eight workers of the 8-core machine, two periods
a point. The best power of each series, the two ratios and both
cold-start fractions are listed below.

==========  =======  ======  ======  =======  ======  =======  =======  =======
Corner      Block    Bridge  Ratio   Block    Bridge  Ratio    Cold     Cold
            3 V      3 V     3 V     2 V      2 V     2 V      start    over
            (uW)     (uW)            (uW)     (uW)             frac.    bridge
==========  =======  ======  ======  =======  ======  =======  =======  =======
tt            163.4   21.67   7.538    84.94   5.180   16.398   0.9997   1.0147
tt_cold       155.5   17.96   8.655    14.11   3.442    4.098   0.9998   1.0131
tt_hot        160.8   26.80   6.001    84.80   7.840   10.816   0.9991   1.0164
ss_cold       154.1   17.96   8.580    40.49   3.442   11.764   0.9999   1.0135
ss_hot        158.6   26.80   5.918    83.75   7.840   10.682   0.9990   1.0162
ff_cold       157.9   17.96   8.790    18.65   3.442    5.417   1.0002   1.0139
ff_hot        162.4   26.80   6.059    85.70   7.840   10.931   0.9992   1.0162
==========  =======  ======  ======  =======  ======  =======  =======  =======

Every power run gave its figures. power_ratio_3v is met at every corner,
least 5.918 at ss_hot, and coldstart_fraction at every corner, least
0.9990 at ss_hot. At Voc = 3 V the block is best at 3.3 V at every corner.
At Voc = 2 V the stretch row power_ratio_2v is met at every corner, least
4.098 at tt_cold. At tt_cold and ff_cold the block flips in the measured
period only at 1.3 V, where it gives 14.1 uW and 18.7 uW, and at the four
points from 1.8 V to 3.3 V it gives -0.97 uW to +0.75 uW, about the
control's own draw (the fewest gate rises in a measured period is 1 at
the three cold corners). The preset of 0.5 V across each diode lies below the cold
drop, so the first half cycle does not reach the comparator's trip, and
the restart timer's first kick, at 4.45 ms and 3.61 ms, fails as the kicks
of the restart row do (Restart timer and overvoltage block of biasflip,
section 3.1). ss_cold gives 18.2 uW to 39.6 uW at all five points and is
best at 2.17 V, between its points. Each power
run took 715 s to 824 s while the other seven workers ran restart runs.

5.1 Stall of a shared transient
------------------------------

With the restart timer in the block, the full-form job stopped at tt_cold
and ff_cold with "Timestep too small" on ``vbrg#branch``, the source of the
bridge alone, at 4.4458 ms and 3.6145 ms, on the block points of 2.3 V and
2.8 V at Voc = 2 V (design review L1). The stall was traced at tt_cold on
that point alone, with the waveforms written out, on the schematic netlist
of commit 97cb6fe. The block did not conduct there (VP 2.31 V, VN 0.54 V
against a VRECT of 2.3 V), so the timer's first kick started a flip from
rest at 4.4458 ms. The switch's gate charge then lifted both floating
terminals by 0.8 V within about 1 ns, VP went from 2.31 V to 3.12 V, and
5.5 mA ran into VRECT through the upper diode. The step fell to about
10 ps. The bridge alone lay idle in the same transient with VPB at 0.659 V
and VNB at -0.259 V, its conducting-side diodes 0.26 V forward and 0.25 nA
in its source, across 30 nF. At such steps its source current no longer
converged, and the step fell to 1.25e-18 s.

The three suspects of the review were run apart. The block alone on that
point, without the second transducer, ran the whole 10.3 ms. The same
shared deck with the sidewalls kept, not folded, stopped sooner, at
1.19 ms, on the same node, which is kit trap P2 (Bridge diode trap and
stand-in, section 7), so the fold is not the cause. The kick's edge is the
trigger, and the shared time steps are the cause.

The bench therefore runs each rectifier in a transient of its own, with
the other idle, and takes the bridge alone at the 10 us hold of the
passive series, since it does not flip. With the block's VRECT still held
at its point, the idle block took 9,996 time points over the bridge's
5.3 ms against 538 with VRECT at 0 V, so the idle block has its VRECT, VDD
and source at 0 V. Beside that idle block the bridge alone at tt, Voc =
3 V and 0.9 V delivered the same 23.989 uA into its VRECT source over one
period as the bridge cell with no block in the deck, against 23.981 uA
beside the idle block with VRECT held.
``tests/cases/power_stub_edge.spice`` puts a fast edge at 4.4458 ms into
the stub block, with no breakpoint and off while the block's VDD is off.
Beside the drawn bridge cell it stopped the bench of commit 97cb6fe on
``vbrg#branch`` at tt, tt_cold and ff_cold over two periods, and the
mended bench ends at all three. ``tests/test_power_bench.py`` runs it at
tt and holds the bridge to the hand value of section 3.

The mended bench ran the full form of section 5 to the end at every
corner. At tt the CI form's 3 V series with the cold-start series gave
163.35 uW for the block and 21.67 uW for the bridge, ratio_3v 7.538,
against 163.35 uW, 21.675 uW and 7.536 with the shared transient of commit
97cb6fe. Both ran side by side on the 8-core machine on one netlist, that
of the timer attempt with a 67.8 um ramp capacitor (Restart timer and
overvoltage block of biasflip, section 3.1), and the mended run took 229 s
against 221 s, 4 % more, for its five bridge transients.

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
