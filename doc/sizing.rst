=========================================
lectern-flip sizing of the biasflip cells
=========================================

1. Design
=========

``lectern-flip size`` sweeps its own gm/ID tables of nfet_g5v0d10v5 and
pfet_g5v0d10v5 from the kit (L from 0.5 um to 8 um, the seven corners of
the specification), the forward law of the bridge diode and the two delay
passives, and sizes the flip switch, the zero-crossing comparator bias and
its replica diodes, the current-starved maximum pulse width and the
blanking delay. It writes
``design/biasflip/params.tcl`` (read by xschem and the Magic scripts) and
``design/biasflip/benches/sizes.spice`` (read by the benches), both from
jinja2 templates in ``lectern_flip/templates/``. ``lectern-flip predict``
gives the power of both rectifiers against VRECT, and ``lectern-flip
compare`` holds the prediction against ngspice. All three load the kit's
``libs.tech/ngspice`` library, because the combined library stalls the pw2nd
bridge (Bridge diode trap and stand-in, section 4). The one exception is the
off current of the switch, swept on the combined library that signoff uses
for the switch_leakage row.

2. Power model
==============

The power of each rectifier follows from the charge balance of one half
cycle between zero crossings of the source current: the source charge less
the swing of Cp and the charge lost in Rp. A full bridge swings Cp from
-Vc to +Vc, and a bias-flip rectifier from -gamma Vc to +Vc, with gamma the
flip efficiency of that half cycle's flip. A detection delay costs
(1 + gamma) A (1 - cos(w t)) of swing, with A the open-circuit amplitude.

Vc is the Cp voltage at the zero crossing, not at the peak. Past the peak
both conducting diodes keep drawing on Cp while the source current falls,
so Cp sags by several n Vt. The tool integrates that sag with the kit's
diode law (design review R10). At tt and Voc = 3 V the drop of each diode
at the zero crossing is 0.55 V at VRECT = 1.0 V.

The flip is modelled in each direction along the path of VN. The two
terminals carry the same diodes, so a change of VP - VN divides evenly
between them, which the single-flip runs confirm (VN moves 0.50 of the
swing in both directions at 3.3 V). When VN rises, VN is the lower end of
the switch and climbs toward its gate at VDD; the switch runs out of drive
near VDD - Vth and the ring ends early, which is the case of design review
R1. When VN falls, LX is the lower end and follows the gate until VN comes
down. The drop of the switch at each point of the ring comes from the
table's I-V at that gate drive, and gamma from the loss weighted over a half
sine of current.

Neither the schematic nor the extracted netlist carries the junctions of the
VLOW p-well to its deep n-well or of the upper diodes' deep n-wells to the
substrate, because Magic extracts no well diode. Those capacitances load VN
and LX in silicon and can shift the division of the terminals away from
the even split that every simulation here shows.

3. Sizes
========

The sizes below were written by ``lectern-flip size`` on the gm/ID tables of
format 3 (``build/sizing/report.txt``).

=====================  ====================  ====================================
Cell                   Size                  Figures behind the choice
=====================  ====================  ====================================
flip switch            2300/1.0 um,          Ron 2.37 Ohm at ss_hot, 1.68 Ohm at
                       92 fingers of 25 um   tt; leakage 7.97 nA at ff_hot
                                             against 0.8 x 10 nA; gate charge
                                             47.8 pC a flip
zero-crossing          10 nA a branch        delay 2.20 us at ss_cold into
comparator                                   10.2 fF, costs 0.0002 % of power
replica on VP          0.75 x 0.75 um pw2nd  trips at 12.95 uA at tt, 9.95 to
                       at 25 nA              17.09 uA over the corners; lag
                                             -43 to +67 us, with the
                                             sidewall folded (section 7)
replica on VN          0.55 x 0.55 um pw2nd  trips at 13.34 uA at tt, 10.25 to
                       at 25 nA              17.59 uA; lag -50 to +64 us,
                                             folded
flip pulse timeout     MIM 12 x 12 um,       23.3 us at ff_hot (above 1.3 x
                       25 nA                 15.6 us) to 52.6 us at ss_cold,
                                             spread 2.25
blanking               MIM 44 x 44 um,       314 us at ff_hot (above 300 us)
                       25 nA                 to 707 us at ss_cold, under a
                                             quarter period
=====================  ====================  ====================================

The replica current is the least of 10, 25 and 50 nA, from the comparator
bias up, at which a replica side holds the lag within 70 us at every corner
and both amplitudes (section 7). It sets the branch current of zc_comp, so
the 10 nA of the comparator bias is only its floor.

The switch is the candidate of greatest net power at VRECT = 3.3 V whose
estimated leakage stays within the bound. The estimate adds the off current
of the back-to-back pair to that of the body selector, both at ff_hot on
the combined library. For the former 1100/0.5 switch it gave 7.88 nA where
signoff printed 7.92 nA.

After the resize, ``signoff run signoff/biasflip.toml`` passes drc, lvs and
pex on every cell, and switch_leakage at all seven corners, at most
8.19 nA at ff_hot.

The merit of the switch takes a flip with constant on-resistance. It leaves
out the choke of design review R1, which at VRECT = 3.3 V holds the flip of
rising VN near 0.42 whatever the width, so the gain of the wider switch is
smaller than the merit shows.

The pulse timeout and the blanking each last the time that the reference
current takes to charge the MIM capacitor from VSS to the rising threshold
of the drawn reader. The tool reads that threshold at every corner from the
testbench ``benches/reader_trip.sp``, in which bias_ref biases one reader
whose input is ramped at 0.01 V/us, and keeps it in ``build/sizing/`` under
a digest of the testbench and the reader and bias_ref netlists. The reader
fires later on a faster ramp (3.23 V at 0.1 V/us and 2.90 V at 0.001 V/us,
at tt), so the ramp lies between the pulse timer's 0.06 to 0.13 V/us and
the blanking's 0.004 to 0.010 V/us. The blanking current is 25 nA from the
2/8 um source of the pulse timer, because the 0.8/8 um source drawn for
10 nA gave 19.3 nA in the cell. Both currents scale as absolute temperature
over the sheet resistance of res_xhigh_po, so each delay spreads by 2.25
over the corners, near the top of the 1.73 to 2.45 of design review R3. The
pulse ends at the zero of the switch current, and its delay is only its
maximum.

The thresholds and widths that the tool gives at each corner are listed
below.

=========  ============  ==================  =============
Corner     Reader trip   Pulse timeout (us)  Blanking (us)
=========  ============  ==================  =============
tt         3.033 V       35.5                477
tt_cold    3.086 V       46.1                619
tt_hot     2.971 V       26.9                362
ss_cold    3.072 V       52.6                707
ss_hot     2.950 V       30.7                413
ff_cold    3.098 V       39.8                535
ff_hot     2.990 V       23.3                314
=========  ============  ==================  =============

The testbench ``benches/pulse_timeout.sp`` kicks flip_pulse once, with its
blanking cell and bias_ref. The arm latches start reset and Z is held high,
so the zero-current reading never ends the pulse and only the timer does.
The test ``tests/test_pulse_timeout.py`` runs it at tt and holds both widths
within 25 % of the tool. The figures below came from that testbench with
``python3 -m lectern_flip.standin`` on the netlists of commit 3e69b28.

=========  ==========  ==========  =============  ==========
Corner     Pulse (us)  Tool (us)   Blanking (us)  Tool (us)
=========  ==========  ==========  =============  ==========
tt         36.6        35.5        424.7          477.4
ff_hot     24.4        23.3        298.7          313.8
ss_cold    51.7        52.6        575.0          707.3
=========  ==========  ==========  =============  ==========

The drawn blanking runs 5 to 19 % shorter than the tool, so at ff_hot it
ends 1.3 us before the 300 us floor that the tool sizes it for.

4. Predicted power
==================

The figures below were made by ``lectern-flip predict`` at tt, with the
sizes of section 3, on a grid of 0.1 V in VRECT and with no control power.

=====  ===================  ==============================  =====
Voc    Full bridge best     Bias-flip best                  Ratio
=====  ===================  ==============================  =====
3.0 V  20.94 uW at 0.9 V     148.56 uW at 3.3 V              7.10
2.0 V  4.78 uW at 0.5 V      79.13 uW at 2.5 V               16.55
=====  ===================  ==============================  =====

At 2 V the bias-flip optimum moves inside the range, because the rising flip
loses its drive as VRECT nears VDD. The referenced paper reports 4.48 and
6.40, so the control power, the detection delay and the corners still have
much to take from these ratios.

5. Proof against ngspice
========================

``lectern-flip compare`` runs the bridge cell alone at four values of
VRECT, one flip of the power stage in each direction at each bias-flip
point (``flip_once.sp``), and four periods of the power stage with an ideal
gate pulse (``compare.sp``), each pulse ending at the ring time of its
direction from the single flips. The power stage holds the bridge, the
switch with its body selector and ``lx_clamp``. The gate is driven to VDD
from ground, as the planned pull-up does. The stand-in folds each pw2nd
sidewall into its area (Bridge diode trap and stand-in, section 7). The
figures below are from that command at tt with the sizes of section 3, run
on the working tree of commit aaa7254 with the fold and the clamp added.

Power into VRECT, in uW, at Voc = 3 V:

===========  =====  =========  =========  =====  ======================
Rectifier    VRECT  Predicted  Simulated  Ratio  Verdict
===========  =====  =========  =========  =====  ======================
full bridge  0.50   16.36      16.75      1.024  within 15 %
full bridge  0.95   20.99      21.68      1.033  within 15 %, optimum
full bridge  1.00   20.92      21.64      1.035  within 15 %
full bridge  1.50   13.96      14.95      1.071  within 15 %
bias-flip    1.50   95.51      94.75      0.992  within 15 %
bias-flip    2.50   138.75     143.95     1.038  within 15 %
bias-flip    3.248  148.59     164.48     1.107  within 15 %, optimum
bias-flip    3.30   148.56     165.22     1.112  within 15 %
===========  =====  =========  =========  =====  ======================

Flip efficiency of each direction, from single flips:

=====  ========  =========  =========  ===========
VRECT  VN        Predicted  Simulated  Ring (us)
=====  ========  =========  =========  ===========
1.50   rising    0.869      0.877      15.58
1.50   falling   0.866      0.852      15.75
2.50   rising    0.693      0.843      15.13
2.50   falling   0.804      0.771      16.61
3.30   rising    0.515      0.710      14.39
3.30   falling   0.709      0.674      17.66
=====  ========  =========  =========  ===========

Bias-flip power, in uW, from the charge balance on the predicted and on the
simulated flips:

=====  =========  ===============  =====
VRECT  Predicted  Simulated flips  Ratio
=====  =========  ===============  =====
1.50   95.51      95.38            0.999
2.50   138.75     144.85           1.044
3.30   148.56     161.82           1.089
=====  =========  ===============  =====

Every point agrees within 15 %, so the proof of release 0.1 is made at tt.
The model understates the rising flip above 2 V. Once VN passes about
2.3 V the switch loses its overdrive and pinches off with current left in
the inductor. That current then flows through the upper clamp diode into
VRECT while VP goes on falling, so the flip goes further than the switch
alone allows and the residue is harvested. The model has no clamp path,
which is why the simulated power at 3.3 V is 11 % above the prediction.
Without the clamp, the same single flips give 0.427 at 3.3 V, LX rings on
the inductor after each pulse, and the periodic runs at 3.248 V and 3.3 V
stop with "Timestep too small".

6. Run time
===========

``benchmarks/size_speed.py`` times ``lectern-flip size`` against a brute
ngspice sweep of the switch over the same 164 candidates (41 finger counts
at four lengths, leakage at ff_hot on the combined library and on-resistance
at ss_hot), in one run on the 8-core machine. Both chose 92 fingers at
L = 1.0 um.

=============================  ========
Run                            Time (s)
=============================  ========
``lectern-flip size``, tables  0.76
cached
``lectern-flip size`` with a   6.13
fresh table sweep
brute ngspice sweep            5.30
=============================  ========

The brute sweep takes 6.9 times the sizing run on cached tables, and 0.86
times a run that sweeps its tables afresh. The tables serve every later
sizing, so the second ratio is paid once.

7. Replica diodes and the flip lag
==================================

Each comparator of ``zc_comp`` trips where its lower bridge junctions carry
the current density of its replica (Flip control of the biasflip rectifier,
section 2.4). The tool counts both terms of the kit's pw2nd law, js A + jsw
P, for the replica and for the junctions, so a 0.75 x 0.75 um replica acts
as 2.16 times its drawn area, a 0.55 x 0.55 um one as 2.59 times and a
20 x 20 um bridge diode as 1.04 times.
The reference current is the replica current scaled as absolute
temperature over the sheet resistance of res_xhigh_po. The sensing
transistor's body is on its source, as drawn; with it on the substrate the
tool divides the replica drop by the slope factor, which trips far lower
(``tests/test_sizing.py``).

The lag of a side at a corner and amplitude is the sum of two terms. The
first is ``power.trip_lag_s``, the time from the ideal end of conduction,
placed from the peak Cp voltage as on the flip bench, to where the bridge
current of the charge balance falls through the trip. The peak Cp voltage
comes from one integration of Cp through the peak and the end of
conduction (``power.peak_voltage``), which the power model of section 8
takes as well. The quasi-static estimate that the power model used before
lay within 0.03 mV of it at 1 V to 3.3 V and both amplitudes, under 0.01 us
of the end of conduction, so no lag moved. The second is the
response of the comparator's output node, sqrt(2 n Vt Q / (I r)), with r
the fall rate of the bridge drop at the trip, scaled by 1.68. The scale is
the mean ratio of the tail bench to the unscaled model, 1.58 to 1.81 over
tt, ss_cold and ff_hot at 70 and 140 nA/us; the reader firing near 2.9 V
instead of mid-supply and the node's 13.6 fF instead of 10.2 fF account for
1.34 of it. The side is the one of 0.45 to 2.0 um, in steps of 0.05 um,
whose largest lag over the seven corners and both amplitudes is least.

The lags below are the tool's, from ``lectern-flip size`` on the sizes of
section 3.

=========  ===========  ===========  ==========  ==========  ==========  ==========
Corner     Trip VP      Trip VN      VP, 3 V     VP, 2 V     VN, 3 V     VN, 2 V
           (uA)         (uA)         (us)        (us)        (us)        (us)
=========  ===========  ===========  ==========  ==========  ==========  ==========
tt         12.95        13.34        +41.4       +9.1        +37.5       +3.5
tt_cold    10.16        10.46        +63.7       +42.8       +60.4       +38.3
tt_hot     16.73        17.23        +10.9       -37.1       +6.0        -44.1
ss_cold    9.95         10.25        +66.9       +47.1       +63.7       +42.6
ss_hot     16.39        16.87        +15.0       -31.4       +10.2       -38.2
ff_cold    10.38        10.69        +60.5       +38.5       +57.2       +33.9
ff_hot     17.09        17.59        +6.6        -43.0       +1.7        -50.1
=========  ===========  ===========  ==========  ==========  ==========  ==========

The trip follows the reference current, which spreads by 1.7 over the
corners, so the cold corners flip late and the hot corners early, most of
all at Voc = 2 V, where the bridge current falls more slowly.

These trips and lags hold for the replica with its sidewall folded into
its area, as the stand-in draws it (Bridge diode trap and stand-in,
section 7). The replicas of 0.55 um and 0.75 um carry most of their
saturation current in the sidewall, and the fold keeps that current only
at the model's reference temperature. At 85 C the 0.55 um replica at 25 nA
drops 44 mV less with the kit's sidewall law than folded, and the DC trip
of the VN side at tt_hot is 5.3 uA with the sidewall kept against 14.0 uA
folded. With the kit's law the trip falls with temperature, and the lag at
the hot corners exceeds the 100 us of the own row flip_lag, which the
replicas therefore fail there.

The flip bench prints the lag of each side, the signed lag of greatest
magnitude over the flips in which that terminal rises. Its full form on
the netlist and bench of commit bc8cddc gave the lags below at tt,
ss_cold and ff_hot, beside the tool's (Flip control of the biasflip
rectifier, section 4.2, which lists all seven corners).

=========  ===  ================  ================
Corner     Voc  VP, bench, tool   VN, bench, tool
                (us)              (us)
=========  ===  ================  ================
tt         3    +46.4, +41.4      +41.9, +37.5
tt         2    +18.0, +9.1       +11.5, +3.5
ss_cold    3    +71.0, +66.9      +67.7, +63.7
ss_cold    2    +54.7, +47.1      +49.1, +42.6
ff_hot     3    +10.2, +6.6       +3.5, +1.7
ff_hot     2    -35.7, -43.0      -45.4, -50.1
=========  ===  ================  ================

Both sides come after the tool, by 1.8 us to 8.9 us here and at the other
cold corners and by up to 19.1 us at ss_hot, and the two sides stand within
4 us of each other in that distance. In two-period runs with the junction
currents saved, at tt, ff_hot and the cold corners, the trip itself lay
between 2.1 us ahead of and 3.4 us after the tool's time on both sides, so
the rest is the comparator's response, which the tool's scaled model sets
1.1 us to 7.7 us short, most at Voc = 2 V (same document, section 4.3).

On the netlist of commit c3c4715 VP's lags at the cold corners came 13 us
to 46 us earlier than the tool's while VN's agreed. The cause was in the
cell, not in the tool or the bench: the LX nfet of zero_current, whose
gate was held on VSS between pulses, conducted from VSS into LX while VP
conducted, 0.9 uA at tt and up to 3.8 uA at ff_cold at the trip, so the
bridge diode fell through the replica's trip while the terminal still
carried more. The bench's end of conduction agreed with the tool's within
0.6 us, and the clamp took 0.51 of the bridge diode's current at every
corner, as the tool takes it. The gate of that nfet is now held on VLOW
(same document, section 4.3).

8. Cost of the lag
==================

``power.point`` and ``power.half_cycle`` take the flip as a delay from the
zero crossing or as a lag from the ideal end of conduction, placed from
the peak Cp voltage as on the flip bench. ``benchmarks/lag_cost.py`` reads
the lag of greatest magnitude at Voc = 3 V from a stand-in report, or takes
it on the command line, and runs the ideal-gate bench ``compare.sp`` at
VRECT = 3.3 V with the flip at the zero crossing and at that lag, beside
the model at the same two points. The table below is from that command
with the lags of the full form on commit 17e5398 (tt, ss_cold and ff_hot
at Voc = 3 V).

=========  ========  =========  =========  =========  =====  =========  =========  =====
Corner     Lag (us)  Delay      Bench at   Bench at   Cost   Model at   Model at   Cost
                     from the   zero (uW)  lag (uW)          zero (uW)  lag (uW)
                     crossing
                     (us)
=========  ========  =========  =========  =========  =====  =========  =========  =====
tt         +40.6     -12.8      162.12     162.00     0.07%  148.56     148.44     0.08%
ss_cold    +66.6     +11.5      159.08     159.03     0.03%  142.37     142.36     0.01%
ff_hot     +9.3      -41.7      166.59     166.16     0.26%  156.00     155.39     0.39%
=========  ========  =========  =========  =========  =====  =========  =========  =====

The predicted power at the measured lag is therefore 148.44 uW at tt,
142.36 uW at ss_cold and 155.39 uW at ff_hot, before control power, and
the lag costs at most 0.26 % on the bench and 0.39 % in the model. The
same command with the first comparators' lags of 573, 597 and 547 us gave
costs of 23.90 %, 27.71 % and 20.14 % on the bench and 25.73 %, 28.76 %
and 22.71 % in the model, which agree within 3 points, so a factor of 2
in the model's delay term would show. At all three corners the flip at
the zero crossing gave more power than the flip at the measured lag, early
or late, on the bench and in the model.

