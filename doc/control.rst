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
              deglitch on the zero-current reading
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
chgtol            1e-16 C     the logic nodes hold about 10 fC
trtol             1           the step must follow each logic edge
step hold         50 ns       sections 3.2 and 3.3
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

3.2 Step hold on the nominal corners
------------------------------------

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

3.3 Step hold on the samples
----------------------------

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

The bench therefore holds the step at 50 ns with chgtol = 1e-16 and
trtol = 1, the one setting under which every traced case and every nominal
corner gave one pulse in every half cycle. That is still evidence from a
few dozen runs, not a bound. The CI form at this setting is recorded in
section 4.

No latch in this design has been shown to change state in a physical way.
The events need a step of tens of nanoseconds across a snapping reader, and
at fine steps no latch moved. The latches are strong static NOR pairs of a
few femtofarads, so any solver step of that size can carry one to its other
stable state, and the tolerances only make such steps rarer. A latch whose
state cannot move within one step of the hold, such as a weak pair held on
a capacitor, would remove the dependence, and is listed in section 9.

3.4 Cost of a run
-----------------

A short flip run (10 ms) took 315 s to 329 s in the two-core run of
``.ci/run`` on a clean clone of commit b87e3c0, two runs at a time, and a
long run (15 ms) took 460 s to 525 s with six runs on six cores. One
simulated millisecond of the whole block therefore costs about 0.53
core-minutes at the 50 ns hold with trtol = 1, against 0.49 at the former
50 ns hold with the default trtol. The CI form (140 ms) and the two flip
faults, each run by signoff on a clean and a patched copy (40 ms), take
about 96 core-minutes, which is nearly all of the two-core budget. The
remaining benches of the budget table (power, restart, vrect_bound and
their faults, about 520 ms) do not fit at this cost, and the step
dependence has to be removed in the circuit before they can be added.
This is listed in ``signoff/pending``.

4. Flip bench on the schematic
==============================

``benches/flip.sp`` runs from Cp preset where the bridge conducts at a zero
crossing, with VRECT held at 3.3 V, and counts over the half cycles after
the first period. The stand-in runs it in two forms from one list of runs
(``python -m lectern_flip.rows``), as below.

==========  =====================  ==========  =========  ===================
Form        Corners                Amplitude   Samples    Length
==========  =====================  ==========  =========  ===================
CI          tt, ss_cold, ff_hot    2 V, 3 V    1 to 8     2 periods, 2 half
                                                          cycles counted
full        all seven              2 V, 3 V    1 to 40    3 periods, 4 half
                                                          cycles counted
==========  =====================  ==========  =========  ===================

``make standin`` runs the CI form, which ``make test`` and CI call, and
``make standin-full`` runs the full form, which is met before a release.
Each fails on a run that does not complete and on a missed row that
``signoff/pending`` does not list as a stand-in miss. A worker is started
for each CPU the process may use, and a run is bounded by its periods and
step hold, with a guard of 180 minutes only against a hung ngspice.

The full form has not been run whole on the present bench. Its runs that
the CI form does not hold were run on the bench of commit b87e3c0, six at
a time on six cores, in the long form, as below. Each took 460 s to 525 s.

==========  ===  ======  ========  =======  ==============
Corner      Voc  Pulses  Control   Least    LX
                         current   flip     min, max (V)
                         (uA)
==========  ===  ======  ========  =======  ==============
tt_cold     3    1, 1    0.1959    0.540    -0.82, 4.22
tt_cold     2    1, 1    0.1936    0.542    -0.82, 4.22
tt_hot      3    1, 1    0.2429    0.700    -0.71, 4.08
tt_hot      2    1, 1    0.2415    0.697    -0.71, 4.08
ss_hot      3    1, 1    0.2297    0.688    -0.71, 4.08
ss_hot      2    1, 1    0.2285    0.683    -0.71, 4.08
ff_cold     3    1, 1    0.2089    0.571    -0.82, 4.22
ff_cold     2    1, 1    0.2068    0.564    -0.82, 4.22
==========  ===  ======  ========  =======  ==============

Together with the CI form, every corner and both amplitudes give one pulse
in every half cycle, at most 0.2763 uA (ff_hot), and LX from -0.82 V to
4.22 V.

The CI form ran on the working tree of commit ca5cd36 with the bench at
the 50 ns hold (the bench of commit b87e3c0), on eight cores, and met every
locked row of the bench. Each run took about 325 s with eight runs sharing
the eight cores. Pulses give the fewest and the most in any half cycle, and
the flip columns the least flip of each direction.

==========  ===  ======  ========  =======  =======  =====  =======  ==============  ======
Corner      Voc  Pulses  Control   Flip     Flip     Width  Current  LX              Droop
                         current   VN       VN       max    at off   min, max (V)    (mV)
                         (uA)      rising   falling  (us)   (mA)
==========  ===  ======  ========  =======  =======  =====  =======  ==============  ======
tt          3    1, 1    0.2158    0.829    0.640    19.5   11.9     -0.75, 4.16     66.7
tt          2    1, 1    0.2144    0.828    0.640    19.6   11.9     -0.75, 4.16     66.9
ss_cold     3    1, 1    0.1874    0.815    0.537    20.4   14.3     -0.82, 4.22     73.8
ss_cold     2    1, 1    0.1852    0.814    0.537    20.4   14.3     -0.82, 4.22     73.9
ff_hot      3    1, 1    0.2763    0.789    0.707    18.8   9.4      -0.70, 4.08     0.9
ff_hot      2    1, 1    0.2749    0.789    0.707    18.8   9.4      -0.70, 4.08     0.9
==========  ===  ======  ========  =======  =======  =====  =======  ==============  ======

The first 8 seeds at tt and Voc = 3 V gave one pulse in every half cycle,
0.207 uA to 0.225 uA of control current, a least flip of 0.608 to 0.744
with VN falling and 0.827 to 0.832 with VN rising, and LX from -0.76 V to
4.16 V. The least VDD - VLOW was 0.150 V to 0.172 V over all fourteen runs.
The stretch row flip_efficiency is missed, 0.537 at ss_cold against 0.8,
because flips with VN falling start with VN above VDD and end at the
maximum width with current left (design review R1).

5. Mismatch samples
===================

Each sample is a run of the kit's tt_mm section with ``.option seed=N`` in
its deck, N from 1 to 40. ngspice 45 draws agauss from a generator that
only this option seeds, so the ``set rndseed`` of earlier runs gave a new
mismatch at every run (design review L2). A sample now repeats: the deck of
sample 16 run again printed the same figures to the last digit, and the
sample's operating point gave the same VBN (0.7475 V) whatever else the deck
held.

The 40 samples ran first at tt and Voc = 3 V on the netlist of commit
91208d7, before the bias lines were decoupled, with the long bench at a
50 ns hold and the default trtol. The control current was 0.205 uA to
0.236 uA. Sample 16 gave a half cycle with no pulse, so
flip_pulses_least_mc was missed on 1 of 40, and samples 8, 24, 26 and 28
gave flip efficiencies of -0.38, -0.61, -0.40 and -0.33, which are pulses
that undid their flip. Every other sample gave one pulse in every half
cycle. Samples 16 and 8 were traced on their seeds, and both are latch
events of section 3.1. Run once more on the same seed with the logic nodes
saved in ``.save`` lines, and nothing else changed, sample 16 gave one
pulse in every half cycle, so the event hung on the solver's steps and not
on the draw.

On the present bench (commit b87e3c0, bias lines decoupled, 50 ns hold,
trtol = 1), seeds 1 to 8 in the CI form (section 4) and seeds 9 to 18 in
the long form gave one pulse in every half cycle, 0.207 uA to 0.230 uA of
control current and a least flip of 0.590 to 0.744. These include
samples 10, 11, 13, 14, 17 and 18, which missed a pulse row at the 150 ns
hold. Seeds 19 to 24 in the long form also gave one pulse in every half cycle (0.213 uA to 0.225 uA); seeds 25 to 40 and the long runs of the CI corners and seeds 1 to 8 were not run. The 250 ns and 150 ns runs of section 3.3 are the
reason the 40 seeds are not yet a met row on any longer hold.

6. Faults
=========

The two fault patches of the flip rows are ``[[fault]]`` entries of
``signoff/biasflip.toml``. signoff plants each patch in a copy of the
project, rebuilds the netlists there (``make netlist``) and runs
``python3 -m lectern_flip.rows --fault ROW``, which runs the short flip bench
at tt and Voc = 3 V on that copy and prints ``ROW missed`` where the row
fails. signoff runs the same command on a clean copy too. ``signoff run
signoff/biasflip.toml --only faults`` on the working tree of commit 9d2f644
(flip bench at a 50 ns hold) gave the figures below.

=================  ===================  ==========  ==========  ===========
Fault              Row                  Clean       Patched     Verdict
=================  ===================  ==========  ==========  ===========
no_blanking        flip_pulses_most     1           15          caught
mirror_times_four  control_current      0.215 uA    0.2464 uA   survives
=================  ===================  ==========  ==========  ===========

On the present bench (b87e3c0, 50 ns, trtol = 1, bias lines decoupled) the
two-core ``.ci/run`` found no_blanking surviving: the patched block gave no
pulse at all in the counted half cycles, so flip_pulses_most reads 0. It is
listed in ``signoff/pending`` and its cause is not traced.

mirror_times_four survives, as design review R8 predicts, because the two
comparators of two branches draw about 40 nA, and four times that stays far
under 1.5 uA. It is listed in ``signoff/pending`` under its signoff item.

7. Cases
========

``benches/en_cut.sp`` is the flip bench with EN dropped 5 us after the gate
rises in every pulse and raised again after the pulse. The figures below
predate the bias decoupling and the present solver settings, which the deck
now carries. At tt and Voc = 3 V
its pulses were 15.8 us to 19.8 us wide against 15.7 us to 19.9 us in the
flip bench, with the same flips (0.824 and 0.606) and 12.7 mA at switch-off,
so EN ends no pulse.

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
1000/1010 on the stub's divider. The droop window ends 0.1 us before the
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
which the flip at the end of conduction will mend. The latches of
``flip_pulse`` are strong static NOR pairs, and the step dependence of
section 3 is held off by the solver settings, not removed by the circuit. A
latch that cannot change state within one step of the hold would remove
it. The control cells have no layout yet.
