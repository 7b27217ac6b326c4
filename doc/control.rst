..
   ---------------------------------------------------------------------------
   control.rst  Flip control of biasflip at transistor level
   ---------------------------------------------------------------------------

======================================
Flip control of the biasflip rectifier
======================================

1. Design
=========

The control closes the flip switch for one half period of the inductor with
the transducer capacitance at every zero crossing of the source current. A
common-gate comparator on each terminal reports the terminal below ground,
which is the bridge conducting. Once a terminal has conducted for the arm
delay, its side is armed. When the source current reverses, the terminal
rises through the comparator threshold, and the falling comparator output
fires the flip pulse if EN is high and blanking is off. The pulse drives
the switch gate to VDD and ends when the switch current crosses zero, or at
the current-starved maximum width. Each pulse discharges the blanking
capacitor, which masks the arming of both comparators until it has charged
again.

Every cell is drawn in xschem from nfet_g5v0d10v5, pfet_g5v0d10v5,
res_xhigh_po_0p35 and cap_mim_m3_1, and netlisted by ``make netlist``. The
sizes that ``lectern-flip size`` owns (the comparator current, both delay
capacitors and their currents) come from ``design/biasflip/params.tcl``.

The cells are listed below.

============  ===============================================================
Cell          Function
============  ===============================================================
bias_ref      subthreshold beta multiplier, 8:1 nfet pair over a 635 um
              res_xhigh_po_0p35, with a start-up of two stacked diode-connected
              nfets from VDD to VBN that only conduct while VBP sits near VDD,
              and a 32 x 32 um MIM capacitor from VBN to VSS and from VBP to
              VDD
zc_comp       two zc_side cells, on VP and on VN
zc_side       common-gate nfet with its source on the terminal against a
              diode-connected replica on VSS, 10 nA each, read by ``reader``
reader        current-starved inverting Schmitt stage, 10 nA pull-up and
              40 nA pull-down mirrored from bias_ref, then an L = 8 um inverter
              and a buffer
flip_pulse    arm latches behind arm delays, fire gate, pulse latch, maximum
              width ramp (23 um MIM at 25 nA), least width delay and a 0.4 us
              deglitch on the zero-current reading, held until the pulse
              latch has reset
sr_hold       set-reset latch, Q = NOR(R, QB), whose held node QB is driven
              strongly only by S and R and otherwise by two keepers of
              about 10 nA from VBN and VBP on a 5 x 5 um MIM
zero_current  two common-gate pairs across LX and VN, nfet for VN below
              mid-supply and pfet (wells on their sources) above it, 0.5 uA a
              branch, biased only while the pulse is high, and a selector on VN
blanking      56 um MIM charged at 10 nA, held discharged while the pulse is
              high, read by ``reader``
gate_driver   0.3 us turn-on delay, 40/0.5 um pull-up from VDD driven in the
              VSS..VDD domain, 20/0.5 um pull-down on VLOW driven by a level
              shifter with pfet inputs and a cross-coupled nfet latch, 2 MOhm
              from the gate to VLOW
biasflip      the power stage cells, the control cells and an EN buffer
============  ===============================================================

2. Operation
============

2.1 Arming and firing
---------------------

A zc_side output goes high while its terminal sits below ground by more
than the comparator offset. The arm delay (a 10 um MIM discharged at 10 nA)
must see that output high for about 63 us at tt before the side arms, so
the onset of conduction, where the terminal crosses ground slowly, cannot
fire a pulse. An armed side fires
when its comparator output falls. The fire signal stays high until blanking
reads high, which is a microsecond or more after the pulse latch has set.

2.2 End of the pulse
--------------------

The direction of the flip is the armed side. With VN armed, VN rises and
the pulse ends once V(VN) exceeds V(LX), and the other way round with VP
armed. The zero-current reading is ignored for the least width (a 4 um MIM
at 25 nA, about 6 us at tt), because the current starts at zero and the
switch charge moves VN by several hundred millivolts as the gate rises. The
reading must then hold for about 0.4 us (a 3 um MIM at 100 nA) before it
ends the pulse, so the hand-over between the two comparator pairs cannot
end it.

The common-gate nfet pair stops working once its gate, LX plus one gate
voltage, nears VDD, and the pfet pair needs LX above one gate voltage. A
long-channel inverter on VN picks the pfet pair above about mid-supply.

The deglitch is reset through the zero-current reading only while the pulse
runs (a pfet on PB in series). Once the pulse latch drops P, the reading
collapses, because the zero-current comparators lose their bias; the
deglitch node is then pulled up only when the latch's held node PBL is high.
The end signal E therefore holds until the latch has reset whole. Before
this, E lasted about 0.5 ns, and only a latch of a few femtofarads won the
race (section 3.4).

2.3 Blanking and EN
-------------------

The blanking capacitor is discharged while the pulse is high and charges
at 10 nA afterwards, so blanking holds for about 0.5 ms after every pulse.
The capacitor is the state, so no latch can be left set by a pulse that was
never drawn. EN only enters the fire gate, so a pulse that is running ends
on its own terms.

3. Simulation
=============

The benches run on the schematic netlist ``build/netlist/biasflip.spice``
with the kit's ngspice library through the stand-in, with the pw2nd
sidewalls folded into their areas (Bridge diode trap and stand-in,
section 7). The flip bench sets the options below.

================  ==========  ===============================================
Option            Value       Reason
================  ==========  ===============================================
trtol             1           the step must follow each logic edge and the
                              3.5 ns gate droop of section 3.5
step hold         1 us        sections 3.4 and 3.5
klu                           the same solution in 13 % less time
method            gear
reltol            1e-3
================  ==========  ===============================================

3.1 Latches that changed state with no input
--------------------------------------------

The flip bench at tt and Voc = 3 V was run on the netlist of commit 91208d7
at several step holds, with the logic nodes written out and nothing else
changed. The runs are listed below. Pulses give the fewest and the most in
any half cycle after the first period.

==========  ======  ========  ========  =====================================
Hold        trtol   Pulses    Control   Extra gate rises
                              (uA)
==========  ======  ========  ========  =====================================
50 ns       7       1, 1      0.2167    none
100 ns      7       1, 1      0.2180    none
150 ns      7       0, 2      0.1781    6.4255 ms
250 ns      7       0, 1      0.1696    3.9243 ms, 4.8326 ms
250 ns      1       1, 1      0.2177    none
500 ns      1       1, 1      0.2177    none
1 us        1       1, 2      3.3207    13.9244 ms
2 us        1       1, 1      0.2177    none
==========  ======  ========  ========  =====================================

Every extra rise starts at the pulse latch of ``flip_pulse`` (nets P and
PBL). P goes high within one accepted step of 1.4 ns to 119 ns while F, its
only set input, stays at 0 V. Each time the blanking ramp is at 2.68 V to
2.70 V, where the Schmitt stage of the blanking reader snaps at the end of
blanking. The pulse that follows discharges the blanking capacitor again,
so BLANK never falls. The remaining pulses of those runs were shifted by it,
which gave the half cycles with no pulse, and the wrong-way flips of 3.6 us
behind the flip efficiency of -0.79. More capacitance on the latch nodes
did not help, because 100 fF on each of P, PBL, AN, ANB, AP and APB left an
extra rise at 250 ns (8.9253 ms).

Two of the first run's mismatch samples (section 5) showed the same kind of
event at the 50 ns hold. In sample 16 the pulse latch was set at 3.8488 ms,
again with F at 0 V at the end of blanking, and the pulse of 21 us that
followed pushed the next flip out of the half cycle from 5 ms. In sample 8
the arm latch of VN (AN and ANB) cleared at 8.0399 ms and 13.0395 ms, in the
middle of a pulse, while its reset RA stayed at 0 V, at the instant the
reader of the VP comparator snapped as VP rang below ground. The pulse then
missed its end at the current zero, which compares Z with AN, ran for 36 us
and undid its flip (a flip efficiency of -0.38).

Each event coincides with a reader's Schmitt stage snapping. Every reader
hangs its current sources on the bias lines VBN and VBP, which carried
only the gates of the mirrors, and the pulse moved them far. In sample 8
VBN spanned 0.68 V to 0.84 V against 0.73 V at rest, which in weak inversion
is a factor of about 10 in every starved current while it lasts. At a
fine step no latch node moved by more than 0.26 mV at those instants, so no
device current in the schematic sets a latch there. The events are the
solver taking the snap, the bias kick and a latch into one step, which the
size of the kick on the bias lines makes possible. Two changes remove them.

* ``bias_ref`` decouples VBN to VSS and VBP to VDD with a 32 x 32 um MIM
  capacitor each, about 2 pF. At a 250 ns hold (trtol = 7) VBN then stayed
  within 0.7375 V to 0.7386 V at the end of blanking and moved by at most
  40 mV in a pulse, against 111 mV without, and the run gave one pulse in
  every half cycle (0.2148 uA).
* trtol = 1 holds the step to each logic edge. With the decoupling in place
  and the default trtol, going from a 250 ns to a 500 ns hold moved the
  falling flip from 0.645 to 0.674, the narrowest pulse from 15.6 us to
  13.9 us and the control current by 4 %. With trtol = 1 the same two holds
  agreed within 0.2 %.

3.2 Step hold on the nominal corners, NOR latches
-------------------------------------------------

This section and the next record the latches of NOR pairs, before
section 3.4.

``benchmarks/step_hold.py`` runs the flip bench at each hold and sets every
figure beside that of the first run. The tables below come from it on the
netlist of commit 8901700 (the bias lines decoupled) with the bench of
commit 8085b65 (chgtol = 1e-16, trtol = 1), at Voc = 3 V. Run times are wall times with up to sixteen
runs sharing eight cores, so they rank the holds but do not price them.

The run at a 10 ns hold is the reference at tt. The last two columns are the
short form of section 4 (two periods, counted over the second).

==================  =======  =======  =======  =======  =======  =======  =======  =======
Figure              10 ns    50 ns    100 ns   250 ns   500 ns   1 us     250 ns   500 ns
                    long     long     long     long     long     long     short    short
==================  =======  =======  =======  =======  =======  =======  =======  =======
Pulses, fewest      1        1        1        1        1        1        1        1
Pulses, most        1        1        1        1        1        1        1        1
Control (uA)        0.2158   0.2158   0.2158   0.2159   0.2159   0.2138   0.2159   0.2158
Flip, VN rising     0.8291   0.8288   0.8288   0.8285   0.8286   0.8288   0.8288   0.8288
Flip, VN falling    0.6377   0.6367   0.6371   0.6368   0.6377   0.6370   0.6404   0.6400
Widest pulse (us)   19.55    19.55    19.55    19.55    19.56    19.69    19.55    19.56
Narrowest (us)      15.65    15.66    15.65    15.66    15.66    15.66    15.66    15.66
Current off (mA)    11.92    11.92    11.93    11.91    11.93    11.92    11.91    11.92
Gate droop (mV)     66.7     66.7     66.7     66.7     66.7     66.7     66.7     66.7
LX max (V)          4.159    4.159    4.159    4.159    4.159    4.159    4.159    4.159
LX min (V)          -0.754   -0.754   -0.754   -0.754   -0.754   -0.754   -0.754   -0.754
Run time (s)        2311     729      554      429      399      355      317      264
==================  =======  =======  =======  =======  =======  =======  =======  =======

Every hold holds the counts and every figure within 2 % of the 10 ns run,
and so does each short form.

At ss_cold and ff_hot the 50 ns run is the reference.

==================  =======  =======  =======  =======  =======  =======  =======  =======
Figure              ss_cold                             ff_hot
                    50 ns    250 ns   500 ns   1 us     50 ns    250 ns   500 ns   1 us
==================  =======  =======  =======  =======  =======  =======  =======  =======
Pulses, fewest      1        1        1        1        1        1        1        1
Pulses, most        1        1        1        1        1        1        1        1
Control (uA)        0.1874   0.1850   0.1873   0.1873   0.2763   0.2763   0.2762   0.2756
Flip, VN rising     0.8153   0.8149   0.8153   0.8153   0.7887   0.7886   0.7879   0.7871
Flip, VN falling    0.5323   0.5318   0.5337   0.5338   0.7045   0.7044   0.7056   0.7043
Widest pulse (us)   20.42    20.43    20.44    20.44    18.83    18.83    18.92    18.92
Narrowest (us)      15.80    15.79    15.81    15.81    16.42    16.42    16.42    16.42
Current off (mA)    14.35    14.34    14.35    14.36    9.425    9.420    9.436    9.430
Gate droop (mV)     73.80    73.85    73.84    73.82    0.895    0.895    1.153    0.895
LX max (V)          4.221    4.221    4.221    4.222    4.080    4.080    4.080    4.080
LX min (V)          -0.825   -0.825   -0.825   -0.825   -0.704   -0.704   -0.704   -0.704
Run time (s)        724      421      399      362      733      413      374      326
==================  =======  =======  =======  =======  =======  =======  =======  =======

Only the gate droop at ff_hot moved, by 29 % at 500 ns, where it is about
1 mV.

On the nominal corners alone a 250 ns hold would serve, the longest hold
below which every tested hold keeps every count and every figure within
2 %. The 1 us runs passed as well.

3.3 Step hold on the samples, NOR latches
-----------------------------------------

The first full form (section 4) ran on commit 8085b65 at a 250 ns hold and
chgtol = 1e-16. Nine of the 40 samples (1, 2, 5, 11, 12, 18, 23, 36 and 37)
and tt_cold at Voc = 2 V missed a pulse row, sample 12 with no pulse at
all. Every one traced so far is the event of section 3.1 at the end of
blanking. At tt_cold and Voc = 2 V the pulse latch was set at 6.5754 ms
with neither side armed, both comparators low and F at 0 V, in one step of
29.5 ns, while the blanking ramp passed the reader's threshold (2.58 V at
that corner). In sample 2 both arm latches and the pulse latch changed
together at 6.4815 ms, in a step of the same 29.5 ns, although only the VN
side had its delayed comparator high.

The same decks were run again with only the solver settings changed, as
below. Pulses give the fewest and the most in any half cycle.

==============================  ======  =======  =======  =======  =======
Case                            250 ns  50 ns    250 ns   100 ns   150 ns
                                1e-16   1e-16    1e-18    1e-18    1e-18
==============================  ======  =======  =======  =======  =======
tt_cold, Voc 2 V                0, 2    1, 1     0, 2     1, 1     1, 1
sample 2                        0, 2    1, 1     1, 1
sample 12                       0, 0    1, 1     1, 1
samples 1, 5, 11, 18, 23, 36,   missed           1, 1
37
==============================  ======  =======  =======  =======  =======

These settings were then tried on the CI form and the full form, on
commit ca5cd36 (150 ns, chgtol = 1e-18). The CI form, in the
two-core run of ``.ci/run`` on a clean clone, missed the pulse rows at tt
(no pulse in a half cycle) and at ss_cold (two), both at Voc = 3 V. The full
form was stopped after 34 of its 54 runs, of which 10 had missed a pulse
row: tt and ss_cold at Voc = 3 V and samples 10, 11, 13, 14, 17, 18, 20
and 27. Tighter tolerances at a longer hold moved the events to other runs
rather than removing them.

The bench therefore held the step at 50 ns with chgtol = 1e-16 and
trtol = 1, the one setting under which every traced case and every nominal
corner gave one pulse in every half cycle, until the held latches of
section 3.4. That was evidence from a few dozen runs, not a bound.

No latch in this design has been shown to change state in a physical way.
The events need a step of tens of nanoseconds across a snapping reader, and
at fine steps no latch moved. The latches were strong static NOR pairs of a
few femtofarads, so any solver step of that size could carry one to its
other stable state, and the tolerances only made such steps rarer.

3.4 Held latches
----------------

The three latches of ``flip_pulse`` (the arm latch of each side and the
pulse latch) are ``sr_hold`` cells since commit 820aaa6. The output Q is
NOR(R, QB) as before. The held node QB is pulled low by S through a
0.84/0.5 um nfet and high by R, with S low, through two 1.68/0.5 um pfets
in series, so both inputs act at once. With S and R low, only two keepers
drive QB: a pfet and an nfet on Q, each in series with a mirror of about
10 nA from VBN or VBP. QB sits on a 5 x 5 um MIM capacitor.

A step of length h can then move QB by at most I h / C, whatever the solver
does with the rest of the block, and Q cannot change until QB has crossed
the threshold of its NOR gate near mid-supply. ``benches/sr_hold.sp``
checks the truth table of the cell and measures the keepers and the held
node. Its figures are listed below (``tests/test_sr_hold.py``, netlist of
commit 820aaa6).

==========  =============  ===============  ===========  ==============
Corner      Keeper, sink   Keeper, source   QB (fF)      QB move in one
            (nA)           (nA)                          1 us step (mV)
==========  =============  ===============  ===========  ==============
tt          9.8            17.7             65.1         271
ss_cold     5.6            15.2             72.2         210
ff_hot      16.8           20.1             58.4         344
==========  =============  ===============  ===========  ==============

The held node's capacitance is read from 0.2 uA for 100 ns into QB. The
hand value is 50 fF of MIM at 2 fF/um2 plus the NOR input and the drains,
and the test holds the reading between 50 fF and 80 fF. Even at ff_hot a
1 us step moves QB by about a quarter of the way to the threshold.

The first netlist with the held latches (a 10 x 10 um MIM) ran the flip
bench with a gate that rose 26 times in two periods at tt, against 6. The
pulses that ended at the current zero failed to reset the pulse latch. The
end signal E comes from the deglitch of the zero-current reading, and the
reading collapses as soon as P falls, because the comparators lose their
bias with the pulse. E therefore lasted about 0.5 ns (3038.3895 us to
3038.3897 us in the trace). The NOR pair of a few femtofarads had raised
PBL within 0.2 ns and won that race; the held node reached 1.1 V and P set
again. The race was in the circuit, and the held latch only exposed it.
The deglitch now holds E until PBL is high (section 2.2), and the held
node was cut to 5 x 5 um. With both changes the block gave one pulse in
every half cycle, and the tt figures moved from those of the NOR latches at
a 10 ns hold by at most 0.9 % (control current 0.2177 uA against
0.2158 uA, flips 0.8287 and 0.6378 against 0.8291 and 0.6377).

A first version held the deglitch node up with a 10 nA source after the
pulse instead of with PBL. E then lasted about 30 ns, but the node crossed
the threshold of its inverter so slowly that the inverter conducted for
microseconds, which added up to 60 nA of control current in some half
cycles. Pulling up on PBL does not.

3.5 Step hold with the held latches
-----------------------------------

The flip bench ran at tt and Voc = 3 V in the long form on the netlist of
commit 820aaa6 at holds from 10 ns to 2 us, with trtol = 1 and, as the
NOR latches had needed, chgtol = 1e-16. Run times are wall times with six
to eight runs sharing eight cores.

==================  =======  =======  =======  =======  =======  =======
Figure              10 ns    50 ns    250 ns   500 ns   1 us     2 us
==================  =======  =======  =======  =======  =======  =======
Pulses, fewest      1        1        1        1        1        1
Pulses, most        1        1        1        1        1        1
Control (uA)        0.2177   0.2177   0.2177   0.2177   0.2177   0.2177
Flip, VN rising     0.8287   0.8286   0.8285   0.8286   0.8286   0.8284
Flip, VN falling    0.6378   0.6367   0.6372   0.6379   0.6387   0.6390
Widest pulse (us)   19.55    19.55    19.56    19.56    19.57    19.57
Narrowest (us)      15.67    15.67    15.68    15.67    15.67    15.68
Current off (mA)    11.93    11.91    11.92    11.93    11.95    11.94
Gate droop (mV)     66.8     66.7     66.7     66.7     66.7     66.7
LX max (V)          4.159    4.159    4.159    4.159    4.159    4.159
LX min (V)          -0.755   -0.755   -0.755   -0.755   -0.755   -0.755
Run time (s)        2685     584      236      210      169      175
==================  =======  =======  =======  =======  =======  =======

Every hold keeps the counts and every figure within 0.2 % of the 10 ns run.
The bench holds the step at 1 us: 2 us saves no time, and at 1 us a held
latch moves by at most 0.35 V in one step. At a 250 ns hold the cases that
missed with the NOR latches (tt_cold at Voc = 2 V, samples 2 and 12)
gave one pulse in every half cycle, and so did ss_cold and ff_hot.

trtol stays at 1. With the default trtol the runs were about twice as fast
(71 s against 169 s at 1 us) with the same counts and the other figures
within 0.7 %, but the gate droop read 4.8 mV to 17 mV against 66.7 mV.
The droop is a dip of about 3.5 ns while the bridge diode takes VP below
ground during a rising flip, and the longer steps cross it.

Two solver settings were then set beside the bench of commit 820aaa6 in
the short form at tt, each run on a core of its own. KLU gave the same
figures within 0.14 % in 83 s against 95 s. The default chgtol gave them
within 0.8 % (the least VDD - VLOW, 0.1536 V against 0.1524 V) in 75 s, and
both together within 0.8 % in 67 s. The bench takes both, and the study
was run again on it (section 3.6).

At a 1 us hold most of the steps are spent on the circuit, not the hold. In
two periods at tt the run took 41366 steps, 9729 of them at the hold, and
about 30000 within some 65 us around each flip. Most of those follow LX,
which rings at about 1 MHz on the inductor and the pin capacitance for
tens of microseconds after the switch opens with about 12 mA left in the
inductor.

3.6 Step hold and cost on the final settings
--------------------------------------------

``benchmarks/step_hold.py`` ran the bench of commit babce0a (KLU, default
chgtol, trtol = 1) at tt and Voc = 3 V on two workers confined to two
cores, the 10 ns long run as the reference. Run times are wall times of a
run on a core of its own.

==================  =======  =======  =======  =======  =======
Figure              10 ns    250 ns   1 us     2 us     1 us
                    long     long     long     long     short
==================  =======  =======  =======  =======  =======
Pulses, fewest      1        1        1        1        1
Pulses, most        1        1        1        1        1
Control (uA)        0.2178   0.2182   0.2181   0.2180   0.2181
Flip, VN rising     0.8286   0.8286   0.8285   0.8294   0.8285
Flip, VN falling    0.6373   0.6358   0.6370   0.6383   0.6386
Widest pulse (us)   19.55    19.56    19.61    19.60    19.60
Narrowest (us)      15.67    15.62    15.63    15.63    15.68
Current off (mA)    11.92    11.93    11.98    11.96    11.95
Gate droop (mV)     67.0     66.7     66.9     66.8     66.9
LX max (V)          4.159    4.159    4.159    4.159    4.159
LX min (V)          -0.755   -0.755   -0.755   -0.755   -0.755
Run time (s)        2328     175      142      110      77
==================  =======  =======  =======  =======  =======

Every hold keeps the counts and every figure within 0.5 % of the 10 ns
run, and the short form at 1 us agrees with it as closely. A short run of
10 ms took 77 s here and about 90 s to 110 s in the two-core run of
``.ci/run`` (section 4.1), and a long run of 15 ms 142 s here and about
140 s on average in the full form (54 runs in 1240 s on six cores). One simulated millisecond of the block with a flip
in every half cycle therefore costs about 0.13 to 0.16 core-minutes,
against 0.53 at the former 50 ns hold. A half cycle without a flip costs
much less, because the steps at the hold are about a quarter of a run's
steps; the flips and the LX ring after them cost the rest.

4. Flip bench on the schematic
==============================

``benches/flip.sp`` runs from Cp preset where the bridge conducts at a zero
crossing, with VRECT held at 3.3 V, and counts over the half cycles after
``settle`` periods. A pulse still high at the end of the run is counted and
printed as ``pulses_open``, and only the pulses that ended are measured.
The stand-in runs it in the forms below from one list of runs
(``python -m lectern_flip.rows``).

==========  =====================  ==========  =========  ===================
Form        Corners                Amplitude   Samples    Length
==========  =====================  ==========  =========  ===================
CI          tt, ss_cold, ff_hot    2 V, 3 V    1 to 8     2 periods, 2 half
                                                          cycles counted
full        all seven              2 V, 3 V    1 to 40    3 periods, 4 half
                                                          cycles counted
fault       tt                     3 V         none       1 period, the half
                                                          cycle from 2.5 ms
==========  =====================  ==========  =========  ===================

The fault form counts the half cycle of the first flip after the preset
(3.02 ms at tt), so a fault entry needs one period of the block, as the
budget table of the plan (section 9.4) gives.

``make standin`` runs the CI form, which ``make test`` and CI call, and
``make standin-full`` runs the full form, which is met before a release.
Each fails on a run that does not complete and on a missed row that
``signoff/pending`` does not list as a stand-in miss. A worker is started
for each CPU the process may use, and a run is bounded by its periods and
step hold, with a guard of 180 minutes only against a hung ngspice.

4.1 CI form
-----------

The CI form ran in the two-core run of ``.ci/run`` on a clean clone of
commit babce0a (netlist of commit 820aaa6, 1 us hold, KLU) and met every
locked row of the bench. Pulses give the fewest and the most in any half
cycle, and the flip columns the least flip of each direction.

==========  ===  ======  ========  =======  =======  =====  =======  ==============  ======
Corner      Voc  Pulses  Control   Flip     Flip     Width  Current  LX              Droop
                         current   VN       VN       max    at off   min, max (V)    (mV)
                         (uA)      rising   falling  (us)   (mA)
==========  ===  ======  ========  =======  =======  =====  =======  ==============  ======
tt          3    1, 1    0.2181    0.828    0.639    19.6   12.0     -0.76, 4.16     66.9
tt          2    1, 1    0.2166    0.828    0.638    19.6   11.9     -0.76, 4.16     67.0
ss_cold     3    1, 1    0.1893    0.817    0.538    20.5   14.4     -0.82, 4.22     74.2
ss_cold     2    1, 1    0.1870    0.813    0.536    20.5   14.4     -0.83, 4.22     73.9
ff_hot      3    1, 1    0.2808    0.789    0.707    18.9   9.4      -0.70, 4.08     0.9
ff_hot      2    1, 1    0.2795    0.798    0.707    18.9   9.4      -0.70, 4.08     0.9
==========  ===  ======  ========  =======  =======  =====  =======  ==============  ======

Seeds 1 to 8 at tt and Voc = 3 V gave one pulse in every half cycle,
0.2089 uA to 0.2268 uA, a least flip of 0.479 to 0.680 with VN falling and
0.828 to 0.831 with VN rising. The least VDD - VLOW was 0.153 V over the
fourteen runs. The stretch row flip_efficiency is missed, 0.536 at ss_cold
against 0.8, because flips with VN falling start with VN above VDD and end
at the maximum width with current left (design review R1).

Each short run was set beside the long run of the same corner or seed in
the full form of section 4.2. The counts were the same in all fourteen,
and no figure moved by more than 1.7 % (the falling flip of sample 7); at
tt and Voc = 3 V by at most 0.3 %.

4.2 Full form
-------------

The full form ran on the netlist and bench of commit babce0a with
``make standin-full``, six workers on six cores, in 1240 s. All 54 runs
gave one pulse in every half cycle and every locked row of the bench was
met. The corners are listed below; the samples are in section 5.

==========  ===  ======  ========  =======  =======  ==============  ======
Corner      Voc  Pulses  Control   Flip     Flip     LX              Droop
                         current   VN       VN       min, max (V)    (mV)
                         (uA)      rising   falling
==========  ===  ======  ========  =======  =======  ==============  ======
tt          3    1, 1    0.2181    0.828    0.637    -0.76, 4.16     66.9
tt          2    1, 1    0.2166    0.828    0.638    -0.76, 4.16     67.1
tt_cold     3    1, 1    0.1981    0.826    0.543    -0.82, 4.22     77.1
tt_cold     2    1, 1    0.1958    0.824    0.540    -0.82, 4.22     77.1
tt_hot      3    1, 1    0.2454    0.775    0.697    -0.71, 4.08     1.7
tt_hot      2    1, 1    0.2441    0.773    0.699    -0.71, 4.08     1.7
ss_cold     3    1, 1    0.1893    0.816    0.536    -0.83, 4.22     74.2
ss_cold     2    1, 1    0.1871    0.813    0.534    -0.83, 4.22     74.3
ss_hot      3    1, 1    0.2318    0.760    0.686    -0.71, 4.08     2.3
ss_hot      2    1, 1    0.2305    0.758    0.684    -0.71, 4.08     2.3
ff_cold     3    1, 1    0.2117    0.838    0.564    -0.82, 4.22     80.2
ff_cold     2    1, 1    0.2095    0.835    0.567    -0.82, 4.22     80.1
ff_hot      3    1, 1    0.2809    0.787    0.706    -0.70, 4.08     0.9
ff_hot      2    1, 1    0.2795    0.797    0.707    -0.70, 4.08     0.9
==========  ===  ======  ========  =======  =======  ==============  ======

Over all corners the control current is at most 0.2809 uA (ff_hot), LX
spans -0.825 V to 4.222 V, and the least VDD - VLOW is 0.130 V (ff_cold).
The same form on commit 820aaa6 (chgtol = 1e-16, no KLU, 1604 s) gave the
same counts and figures within 2.1 % (the narrowest pulse at ff_hot and
Voc = 2 V; five figures of the 54 runs moved by more than 1 %), except
the gate droop of samples 19 and 22, which read 21.9 mV and 25.2 mV
against 60.7 mV and 61.7 mV. The droop is the 3.5 ns dip of section 3.5, which a step can still cross in
some runs, so its largest reading over a form is the figure to quote.

5. Mismatch samples
===================

Each sample is a run of the kit's tt_mm section with ``.option seed=N`` in
its deck, N from 1 to 40. ngspice 45 draws agauss from a generator that
only this option seeds, so the ``set rndseed`` of earlier runs gave a new
mismatch at every run (design review L2). A sample now repeats: the deck of
sample 16 run again printed the same figures to the last digit, and the
sample's operating point gave the same VBN (0.7475 V) whatever else the deck
held.

In the full form of section 4.2 (commit babce0a, held latches, 1 us hold)
all 40 samples gave one pulse in every half cycle at tt and Voc = 3 V.
The control current was 0.2089 uA (sample 8) to 0.2333 uA (sample 16).
The least flip with VN rising was 0.806 to 0.831, and with VN falling
0.457 (sample 26) to 0.761. The falling flips below 0.55 (samples 1, 7,
26, 27 and 39) are the widest pulses of the run, 20.6 us to 21.1 us, with
14 mA to 15 mA left in the inductor at switch-off, the flips of design
review R1.

The samples ran twice before, on the NOR latches. The first run (netlist of
commit 91208d7, before the bias lines were decoupled, 50 ns hold, default
trtol) gave 0.205 uA to 0.236 uA. Sample 16 gave a half cycle with no
pulse, and samples 8, 24, 26 and 28 gave flip efficiencies of -0.38,
-0.61, -0.40 and -0.33, pulses that undid their flip. Samples 16 and 8 were
traced on their seeds to the latch events of section 3.1; sample 16 run
once more on its seed with the logic nodes saved gave one pulse in every
half cycle, so the event hung on the solver's steps and not on the draw.
The second run, at a 250 ns hold, is section 3.3.

6. Faults
=========

The two fault patches of the flip rows are ``[[fault]]`` entries of
``signoff/biasflip.toml``. signoff plants each patch in a copy of the
project, rebuilds the netlists there (``make netlist``) and runs
``python3 -m lectern_flip.rows --fault ROW``, which runs the flip bench in
its fault form at tt and Voc = 3 V on that copy and prints ``ROW missed``
where the row fails. signoff runs the same command on a clean copy too.
signoff's fault check in the two-core run of ``.ci/run`` on a clean clone
of commit babce0a gave the figures below, and the same command on commit
820aaa6 (chgtol = 1e-16, no KLU) the figures in brackets.

=================  ===================  ==================  ==================  ===========
Fault              Row                  Clean               Patched             Verdict
=================  ===================  ==================  ==================  ===========
no_blanking        flip_pulses_most     1 (1)               8 (44)              caught
mirror_times_four  control_current      0.2153 (0.2148) uA  0.2449 (0.2447) uA  survives
=================  ===================  ==================  ==================  ===========

Without blanking the arm latches are never reset (their reset is BLANK with
P low), so an armed side fires again as soon as each pulse ends. On commit
820aaa6 the patched block gave 21 pulses from 3.02 ms to 3.91 ms, about
one every 20 us. How many follow in a half cycle depends on the solver
settings (8 against 44), because each new pulse starts from wherever the
last one left the LC ring; both are far past the limit of 1. Its run is
the costliest of the faults, about four minutes of one core against one
for a clean run, because every pulse brings its LX ring (section 3.5). The two-core run of ``.ci/run`` on a clean clone of
commit b87e3c0, on the NOR latches, had found no_blanking surviving with no
pulse counted at all. That run was not traced further; with the held
latches and the held end signal the fault is caught.

mirror_times_four survives, as design review R8 predicts, because the two
comparators of two branches draw about 40 nA, and four times that stays far
under 1.5 uA. It is listed in ``signoff/pending`` under its signoff item.

7. Cases
========

``benches/en_cut.sp`` is the flip bench with EN dropped 5 us after the gate
rises in every pulse and raised again after the pulse. On the netlist and
bench of commit 2406c18 at tt and Voc = 3 V its pulses were 15.68 us to
19.60 us wide, against 15.68 us to 19.6 us in the flip bench of the full
form, with the same flips (0.828 and 0.638 against 0.828 and 0.637) and
12.0 mA at switch-off, so EN ends no pulse. Its droop window ends at the
pulse latch as the flip bench's does since commit 2406c18, and it read
66.9 mV, as in the flip bench; it had read 151 mV with the window ending
at the gate's own turn-off edge.

``benches/level_shift.sp`` holds VLOW at -0.7 V with the pull-down on and
then the pull-up on.

=========  =====================  ===============  ===============
Corner     Idle supply (nA)       Gate, idle (V)   Pulse supply
                                                   (uA)
=========  =====================  ===============  ===============
tt         0.044                  -0.70            2.01
ss_cold    0.028                  -0.70            1.72
ff_hot     1.65                   -0.70            2.37
=========  =====================  ===============  ===============

The pulse supply is the 2 MOhm gate resistor, which draws only while a pulse
is high, about 13 nA averaged at 400 flips a second.

8. Second readings
==================

The counters and flip figures of ``benches/flip.sp`` are checked in
``tests/test_rows.py`` on a stub of the block with known pulses: two in one
half cycle, none in the next, flips of 0.75, 0.8, 0.5 and 0.9, and a dip
of 0.25 V on the gate in one pulse. The bench must read 0 and 2 pulses, the
least flips 0.5 and 0.8, a gate droop of 0.25 V and LX at 2 V times
1000/1010 on the stub's divider. Two more pulses before 5 ms are counted
only by the fault form, which must read 2 there. A second stub,
``tests/cases/flip_stub_open.spice``, ends two periods with a pulse still
high: the bench must count it, print ``pulses_open = 1`` and measure only
the pulse that ended (a flip of 0.75, 15 us wide). The droop window ends 0.1 us before the
pulse latch falls, because the gate starts to fall about 0.4 us before it
crosses 0.85 VDD, and a window that ended 0.2 us before that crossing read
the start of the fall (0.15 V at tt) as droop. As a second simulation, the
flips of the block are set beside the single flips of ``lectern-flip
compare``, which drive the gate of the power stage from an ideal source, at
tt and VRECT = 3.3 V: 0.825 against 0.710 with VN rising and 0.606 against
0.674 with VN falling. The two agree in sign and within 0.12, well inside a
factor of 2. The cause of the difference, which puts the block's rising
flip ahead of the ideal gate, has not been traced.

9. Open points
==============

The restart timer and ov_detect are not built, so the control current above
leaves out their 50 nA of budget. The power bench is not built, so the power
rows, the cold-start row and the quarter-width fault are open. The flip
still starts about 0.5 ms after the zero crossing of the source current,
which the flip at the end of conduction will mend. The readers' Schmitt
stages are bistable too, on small nodes driven by starved currents; no
event of theirs was seen, but no step bound was measured for them as for
the latches. The
control cells have no layout yet.
