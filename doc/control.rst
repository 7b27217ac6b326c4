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
common-gate comparator on each terminal reports the lower bridge diode on
that terminal conducting more than a threshold current of about 12 uA, set
by a replica diode (section 2.4). Once a terminal has conducted for the arm
delay, its side is armed. When the bridge current falls through the
threshold at the end of conduction, the falling comparator output fires
the flip pulse if EN is high and blanking is off. The pulse drives
the switch gate to VDD and ends when the switch current crosses zero, or at
the current-starved maximum width. Each pulse discharges the blanking
capacitor, which masks the arming of both comparators until it has charged
again.

Every cell is drawn in xschem from nfet_g5v0d10v5, pfet_g5v0d10v5,
res_xhigh_po_0p35, res_generic_po and cap_mim_m3_1, and netlisted by
``make netlist``. The
sizes that ``lectern-flip size`` owns (the comparator current, the sensing
pair, both replica diodes, both delay capacitors and their currents) come
from ``design/biasflip/params.tcl``.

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
zc_side       common-gate 4/8 um nfet in an isolated p-well on the terminal,
              body on its source, its gate one replica pw2nd drop below
              the gate of a 4/8 um nfet on VSS; replica 0.75 x 0.75 um on
              VP and 0.55 x 0.55 um on VN, 25 nA in each branch from two
              series pairs in parallel of the bias_ref unit; a 2/1 um
              cascode with its gate on VDD; read by ``reader``
reader        current-starved inverting Schmitt stage, 10 nA pull-up and
              40 nA pull-down mirrored from bias_ref, then an L = 8 um inverter
              and a buffer
flip_pulse    arm latches behind arm delays, fire gate, pulse latch, maximum
              width ramp (12 um MIM at 25 nA), least width delay, an
              end-sense latch that holds the zero-current reading from the
              end of the least width, and a 0.4 us deglitch on the change of
              that reading, held until the pulse latch has reset
sr_hold       set-reset latch, Q = NOR(R, QB), whose held node QB is driven
              strongly only by S and R and otherwise by two keepers of
              about 10 nA from VBN and VBP on a 5 x 5 um MIM
zero_current  two common-gate pairs across LX and VN, nfet for VN below
              mid-supply and pfet (wells on their sources) above it, 0.5 uA a
              branch, each compared against a reference branch of its own,
              all biased only while the pulse is high, the nfet gates held
              on VLOW between pulses, and a selector on VN
blanking      44 um MIM charged at 25 nA, held discharged while the pulse is
              high, read by ``reader``
gate_driver   0.3 us turn-on delay, 40/0.5 um pull-up from VDD driven in the
              VSS..VDD domain, 20/0.5 um pull-down on VLOW driven by a level
              shifter with pfet inputs and a cross-coupled nfet latch, 2 MOhm
              from the gate to VLOW
lx_damp       0.8/82 um res_generic_po of about 5.3 kOhm in series with
              16 MIM squares of 30 um, about 29 pF, from LX to VP, which
              damps the LX ring after each opening (section 2.6)
biasflip      the power stage cells, the control cells, lx_damp and an EN
              buffer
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

The pulse ends when the zero-current reading Z changes after the least
width, whichever way the flip runs. The reading is ignored for the least
width (a 4 um MIM at 25 nA, about 6 us at tt), because the current starts
at zero and the switch charge moves VN by several hundred millivolts as the
gate rises. While the least width runs, an end-sense latch (``sr_hold``,
set by NOR(Z, PW) and reset by NOR(NOT Z, PW)) follows the inverse of Z,
and it holds that value from the end of the least width. The pulse then
ends once Z equals the latch, that is once the current has reversed. A
pulse of the restart timer arms no side and ends at the reversal as a
comparator flip does. The reading must hold for about 0.4 us (a 3 um MIM
at 100 nA) before it ends the pulse, so the hand-over between the two
comparator pairs cannot end it.

The common-gate nfet pair stops working once its gate, LX plus one gate
voltage, nears VDD, and the pfet pair needs LX above one gate voltage. A
long-channel inverter on VN picks the pfet pair above about mid-supply.
Each pair compares its mirrored current against a branch of its own
reference, mirrored from the same bias line and switched on with the
pulse: MPSC into the diode MNDC gives the gate NREF of the nfet pair's
sink MNSK, and MNSC into the diode MPDC gives the gate PREF of the pfet
pair's source MPSP. The trip therefore sits at V(LX) = V(VN) up to
mismatch and the drain voltages, whatever the ratio of VBN's to VBP's
current at the corner. MNOFF and MPOFF hold the two references off between
pulses.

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
at 25 nA afterwards, so blanking holds for 299 us (ff_hot) to 575 us
(ss_cold) after every pulse, 425 us at tt (Sizing of the biasflip cells,
section 3).
The capacitor is the state, so no latch can be left set by a pulse that was
never drawn. EN only enters the fire gate, so a pulse that is running ends
on its own terms.

2.4 Timing of the flip
----------------------

The flip belongs at the end of conduction, where Rp takes the whole source
current and the bridge stops (lectern-flip architecture, section 5.5). The
first comparators waited for the lower terminal to rise back through
ground, about 0.5 ms later, which cost about 24 % of the power (design
review L1).

Each zc_side compares the forward drop of the lower bridge diode with that
of a replica pw2nd diode DR at a reference current. MPR drives 25 nA into
node A, through DR into GI and through MNR to VSS, whose gate sits on A, so
GI stands one replica drop below the gate voltage of MNR at 25 nA. The
sensing nfet MNI has its gate on GI and its source and body on the
terminal, in an isolated p-well inside a deep n-well, both on the terminal.
It carries the 25 nA of MPI while the bridge drop exceeds the replica drop,
which is while the bridge diode carries more current density than the
replica. The two diodes are the same device at the same temperature, so the
threshold follows process and temperature with the reference current. The
drain D of MNI's cascode rises once the bridge current falls below the
threshold, and the reader fires when D nears 2.9 V.

The threshold is set near 12 uA, not near the 2 uA that a 1 x 1 um replica
at 10 nA would give. Cp integrates the diode currents after the ideal end
of conduction, so the bridge current falls slowly through its last
microamperes: ``power.trip_lag_s`` puts the bridge current of VN at 2 uA
170 us to 246 us after the ideal end of conduction at tt, ss_cold and
ff_hot and both amplitudes, before any comparator delay. The lag of the comparator's output comes from two parts. The
first is the time for the bridge current to fall to the DC threshold, which
is negative for a threshold above the current at the ideal end. The second
is the time for D to swing to the reader's threshold on the growing
difference of the two branch currents, about 40 us on the tail of the flip
bench at Voc = 2 V (section 8). The tool sizes the replicas to hold the sum
of the two within 70 us at every corner and amplitude, which leaves 30 us of
the flip_lag row to mismatch (lectern-flip sizing of the biasflip cells,
section 7). These figures hold for the replica with its sidewall folded
into its area, as the stand-in draws it. With the kit's sidewall law the
small replicas trip far lower at the hot corners (5.3 uA against 14.0 uA
on VN at tt_hot), and the lag there exceeds the own row's 100 us, so
flip_lag fails at the hot corners with that law (same datasheet, section
7).

VP carries the lower clamp diode through the inductor as well as the lower
bridge diode, 1.5 times the junction of VN, so its replica is larger. Both
pairs and both current sources are four times the area of the first drawing
(section 5).

2.5 Current budget
------------------

The control current drawn from VDD is budgeted below against the plan's
lines (lectern-flip architecture, section 6.1), at tt. The drawn currents
are the mirror ratios of bias_ref; the measured ones name their bench.

=======================  =======  ==========================================
Consumer                 Plan     Drawn or measured at tt (nA)
                         (nA)
=======================  =======  ==========================================
bias_ref, two branches   60       50 drawn
zc_comp, two replica     220      75 drawn with one side conducting, 50
branches and two                  with neither; with bias_ref, 151.7 with
sensing branches                  both sides conducting and 100.0 with
                                  neither, measured (``benches/zc_trip.sp``)
flip_pulse ramp          25       25 drawn, during the pulse only
blanking ramp            10       25 drawn
zero_current, 1 uA for   7        about 10 drawn, three branches of
the pulse                         0.5 uA in the working pair for 17 us
                                  at 400 flips a second
switch gate and its      7        13, the 2 MOhm resistor while a pulse is
resistor                          high (``benches/level_shift.sp``, section 7)
level shifter inputs     10       0.044 measured idle
gate_driver overlap in   none     23, 112 pC in each flip with VN falling
flips with VN falling             (section 2.6)
restart timer and its    20       27.8 measured with the timer running
reader                            (``benches/timer.sp``)
ov_detect and its        30       6.6 measured (``benches/ov_trip.sp``)
reader
=======================  =======  ==========================================

The flip bench measures the whole (section 4): the replica comparators
raised it from about 0.22 uA to about 0.27 uA at tt, and the restart timer
and ov_detect added about 36 nA more (Restart timer and overvoltage block
of biasflip, section 2).

2.6 LX ring
-----------

When the switch opens, LX is left about gamma times the Cp voltage away
from VP, and without a damper the inductor rings with the 1.2 pF on LX at
about 5 MHz. ``lx_damp`` puts 5.30 kOhm and 29.1 pF in series from LX to VP
at tt (5.88 kOhm and 32.6 pF at ss_cold, 4.47 kOhm and 25.7 pF at ff_cold,
6.45 kOhm at ss_hot, from an AC run of the cell), near sqrt(L / C) for the
820 uH inductor. The resistor is silicided poly, whose model is linear. A
first drawing on res_high_po_1p41 stalled the flip and power benches at
the cold corners: that model writes its voltage coefficient with abs() and
min() of the voltage across the resistor, whose slope jumps at 0 V, and
the damper rests near 0 V between flips. At ff_cold its flip run had
reached 27 us after 8 minutes, where the run on res_generic_po takes 30 us
in seconds.
During a flip LX sits on VN, so the pair lies across Cp and carries only
C dV/dt, about 14 uA. The own row lx_ring holds V(LX) - V(VP) within
10 mV from 5 us to 100 us after each gate fall.

The flip bench at tt, Voc = 3 V, two periods, ran once on the netlist of
commit 8073443 and once on the same netlist without the damper, at the same
time as other runs and each on its own core of the 8-core machine. The
openings and the ring are compared below.

=============================  ==============  ==============
Figure                         lx_damp         none
=============================  ==============  ==============
wall time                      47 s            94 s
time points, whole run         14,828          31,758
time points, 300 us after      551 to 654      5,747 to 7,135
each opening
ring above 10 mV until,        2.9 us, 2.9 us  21.8 us, 21.8 us
openings at 2.4 mA
ring above 10 mV until,        5.6 us          25.5 us
opening at 13.2 mA
lx_ring_mv                     53.5            2647
control_current_ua             0.2513          0.2285
flip efficiency, VN rising,    0.708, 0.611    0.710, 0.612
VN falling
=============================  ==============  ==============

At ff_cold, the corner where the first drawing stalled, the same pair of
runs took 46 s and 106 s and read lx_ring_mv at 180 mV and 2548 mV, with
15.7 mA left in the inductor at the opening of the falling flip.

The opening at 13.2 mA in the table above belongs to the flips with VN
falling of that commit, whose pulse then ran past the reversal of the
inductor current. That current first flowed through the clamp diode for
about 2.5 us, and the ring after it lasted to 5.6 us. The pulse now ends
at the reversal (section 2.2), so every opening leaves only some mA, and
lx_ring is met in the CI form of section 4.6. The openings near 2 mA
settle within 3 us.

The damper raised the control current by 23 nA. Each flip with VN falling
drew 183.2 pC from VDD in the 0.1 ms around its start against 70.4 pC
without the damper, while the flips with VN rising drew the same. At the
start of such a flip LX rises only to about 2.4 V, where the switch chokes,
and VLOW follows it, 0.9 V below VDD. Both the pull-up and the pull-down
of ``gate_driver`` then conduct: over the first 0.45 us the pull-up passed
131.5 pC and the pull-down 120.3 pC, which body_select takes on to LX
(device currents of the damped run on the first drawing, commit
99cb47a, whose damper differed only in its resistor). The damper holds LX there for
0.45 us while its capacitor charges, against about 0.15 us without it. The
overlap is a weakness of the level shifter at a small VDD - VLOW (section
2.7); at 400 flips a second its cost is 23 nA, well within the budget.

2.7 Turn-off at a high common level
-----------------------------------

The pull-down of ``gate_driver`` is driven from the VLOW..VDD domain, so
it loses its drive once VLOW rises within about a threshold of VDD. In
the flips of the comparators one terminal sits on its lower bridge diode
near ground, and VLOW with it. A flip of the restart timer can start with
both terminals high, as after a stall at Voc = 2 V, where nothing holds
the common level of Cp. The switch then chokes on its gate at VDD, the
pulse runs on, and at its end VLOW stands above both terminals on the
p-well junctions, so the gate follows VLOW only through the 2 MOhm
resistor and the switch stays on after the reversal. In the restart bench
at tt, Voc = 2 V, from 180 degrees, the first kick met VP at 2.11 V and VN
at 1.07 V, its pulse ran 33.5 us, and at the gate's fall VLOW stood at
2.60 V with the gate at 3.30 V and 3.5 mA in the inductor, so Cp went from
+1.04 V to -0.25 V. The restart rows miss at Voc = 2 V for this and for
the phase of the kicks (Restart timer and overvoltage block of biasflip,
section 3.1).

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
srcsteps          0           source stepping leaves a gmin shunt on every
                              node for the whole run (section 5)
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

With the end-sense latch (section 4.6) the flip and restart benches hold
their step at 2 us. On the netlist and benches of commit 3e69b28 the flip
bench over 2 periods at 2 us gave the figures at 1 us within 0.09 % of
control current, 0.07 us of lag, 0.0002 of either flip and 4.1 % of LX
ring (0.847 mV against 0.814 mV at ss_cold, Voc = 3 V) at tt and ss_cold,
Voc = 3 V, at ff_hot, Voc = 2 V, and on sample 7, in 72 s to 93 s against
90 s to 115 s on the 8-core machine with other runs beside them. The
restart bench at tt, Voc = 2 V, from 0 degrees read 1.985 periods at both
holds, in 84 s against 110 s.

4. Flip bench on the schematic
==============================

``benches/flip.sp`` runs from Cp preset where the bridge conducts at a zero
crossing, with VRECT held at 3.3 V, and counts pulses in windows centred on
the zero crossings of the source current, a quarter period either side.
It counts the crossings from the first at or after ``settle`` periods to
the last whose window closes by the end of the run, so a short form never
counts a window it does not simulate whole. A pulse still high at the end
of the run is counted in its window and printed as ``pulses_open``, and
only the pulses that ended are measured. The preset is 0.35 V forward on
each lower diode: at 0.6 V the preset's diode current of some mA fell
through the replica's trip at 0.15 ms, long before the bridge stopped, and
gave a flip that stalled Voc at 2 V at tt and ff_hot in the first runs of
the replica comparators.

For each counted pulse the bench takes the end of conduction as t0 -
asin(Vpk / (Rp Ip)) / omega, with t0 the window's zero crossing and Vpk the
largest V(VP) - V(VN) from the window's opening to the pulse, and the lag
as the time from there to the gate reaching 0.85 VDD. It prints
``flip_lag_us``, the largest magnitude, with ``flip_lag_early_us`` and
``flip_lag_late_us``, the least and the greatest signed lag, and
``vrect_at_rise_ua``, the largest current into VRECT 0.5 us before the
pulse latch rises (section 8.1). The stand-in runs the bench in the forms
below from one list of runs (``python -m lectern_flip.rows``).

The bench carries a pulse guard. A behavioural tally counts the rising
swing of the pulse latch P from the opening of the first counted window,
1 V a full edge, and a ``stop when`` ends the transient at 8 edges. The
counted windows tile the run from that opening and no form counts more
than four, so 8 edges put two in one window. The run then goes on to the
close of the window it stopped in, which is counted and misses
flip_pulses_most, and it prints ``pulse_guarded = 1`` and ``run_end_ms``.
A clean run has one edge a window and a pulse stuck high has one in all,
so the guard only shortens runs of a block that fires again as soon as
each pulse ends. ``tests/test_rows.py`` holds it on a stub that rises
every 30 us, where the windows form ends at 3.75 ms and a run counted from
period 1 at 6.25 ms, and on the stub of known pulses with guards of 5 and
4 edges.

==========  =====================  ==========  =========  ===================
Form        Corners                Amplitude   Samples    Length
==========  =====================  ==========  =========  ===================
CI          tt, ss_cold, ff_hot    2 V, 3 V    1 to 8     2 periods, the
                                                          windows of 5 and
                                                          7.5 ms
full        all seven              2 V, 3 V    1 to 40    3 periods, the
                                                          windows of 5, 7.5,
                                                          10 and 12.5 ms
fault       tt                     3 V         none       1 period, the
                                                          window of 2.5 ms
==========  =====================  ==========  =========  ===================

The fault form counts the window of the first flip after the preset, so a
fault entry needs one period of the block, as the budget table of the plan
(section 9.4) gives.

``make standin`` runs the CI form, which ``make test`` and CI call, and
``make standin-full`` runs the full form, which is met before a release.
Each fails on a run that does not complete and on a missed row that
``signoff/pending`` does not list as a stand-in miss. A worker is started
for each CPU the process may use, and a run is bounded by its periods and
step hold, with a guard of 180 minutes only against a hung ngspice. The
own rows flip_lag and flip_lag_mc of ``signoff/biasflip.toml`` run on the
same runs as the locked rows and add none.

4.1 CI form
-----------

The CI form ran with ``make standin`` on the netlist and bench of commit
c5e1ebd, seven workers on the 8-core machine, and met every row of the
bench, flip_lag and flip_lag_mc included. Pulses give the fewest and the
most in any window, and the flip columns the least flip of each direction.
The lag of each side is the signed lag of greatest magnitude over the
flips of that side, VN's where VN rises.

==========  ===  ======  ========  =======  =======  ==============  ======  ========  ========
Corner      Voc  Pulses  Control   Flip     Flip     LX              Droop   Lag VP    Lag VN
                         current   VN       VN       min, max (V)    (mV)    (us)      (us)
                         (uA)      rising   falling
==========  ===  ======  ========  =======  =======  ==============  ======  ========  ========
tt          3    1, 1    0.2285    0.710    0.612    -0.75, 4.17     69.8    +46.4     +41.8
tt          2    1, 1    0.2248    0.710    0.612    -0.75, 4.17     69.8    +17.9     +11.4
ss_cold     3    1, 1    0.1915    0.681    0.522    -0.82, 4.23     75.7    +71.0     +67.7
ss_cold     2    1, 1    0.1878    0.682    0.523    -0.82, 4.23     75.7    +54.7     +49.1
ff_hot      3    1, 1    0.3020    0.683    0.675    -0.66, 4.09     4.8     +10.2     +3.4
ff_hot      2    1, 1    0.2971    0.683    0.675    -0.66, 4.09     4.8     -35.7     -45.3
==========  ===  ======  ========  =======  =======  ==============  ======  ========  ========

Seeds 1 to 8 at tt and Voc = 3 V gave one pulse in every window, 0.2162 uA
to 0.2398 uA, lags of +15.2 us to +62.0 us (sample 8), a least flip of
0.497 to 0.731 with VN falling and 0.708 to 0.712 with VN rising. Each
short run was set beside the long run of the same corner or seed in the
full form of section 4.2. The counts were the same in all fourteen, and
none of the control current, the flips, LX, the lag, the VRECT current,
the widest pulse and the current at switch-off moved by more than 0.8 %
(the falling flip of sample 7); the largest lag moved by at most 0.09 us.

4.2 Full form
-------------

The full form ran on the netlist and bench of commit bc8cddc with
``make standin-full`` on six workers of the 8-core machine in about
1600 s. All 54 runs gave one pulse in every window and every row of the
bench was met, flip_lag and flip_lag_mc included. No run went through
source stepping or the transient op. The same form on commit 3f245b6,
where some operating points still came from gmin stepping, gave the same
counts, and no figure moved by more than 1.1 % (the control current of
sample 23) or 1.1 us of lag. The corners are listed below; the samples are
in section 5. Lags are the least and the greatest signed lag over the four
windows.

==========  ===  ======  ========  =======  =======  ==============  ======  ===============  ========
Corner      Voc  Pulses  Control   Flip     Flip     LX              Droop   Lag              VRECT at
                         current   VN       VN       min, max (V)    (mV)    (us)             rise
                         (uA)      rising   falling                                           (uA)
==========  ===  ======  ========  =======  =======  ==============  ======  ===============  ========
tt          3    1, 1    0.2286    0.710    0.612    -0.75, 4.17     69.9    +41.8, +46.4     10.03
tt          2    1, 1    0.2248    0.708    0.612    -0.75, 4.17     69.8    +11.4, +18.0     10.32
tt_cold     3    1, 1    0.1992    0.692    0.528    -0.82, 4.23     77.8    +61.9, +65.8     7.47
tt_cold     2    1, 1    0.1954    0.691    0.530    -0.82, 4.23     77.8    +42.5, +47.8     7.69
tt_hot      3    1, 1    0.2685    0.669    0.666    -0.67, 4.09     5.6     +11.3, +18.5     13.78
tt_hot      2    1, 1    0.2641    0.668    0.666    -0.67, 4.09     5.6     -34.6, -24.3     14.09
ss_cold     3    1, 1    0.1915    0.681    0.522    -0.82, 4.23     75.7    +67.7, +71.0     7.07
ss_cold     2    1, 1    0.1878    0.680    0.521    -0.82, 4.23     75.7    +49.0, +54.7     7.34
ss_hot      3    1, 1    0.2551    0.650    0.655    -0.68, 4.09     6.3     +20.0, +27.3     13.03
ss_hot      2    1, 1    0.2510    0.642    0.655    -0.68, 4.09     6.2     -22.7, -12.3     13.35
ff_cold     3    1, 1    0.2103    0.702    0.551    -0.81, 4.23     80.5    +60.0, +62.6     7.60
ff_cold     2    1, 1    0.2065    0.701    0.554    -0.81, 4.23     80.7    +39.4, +43.3     7.87
ff_hot      3    1, 1    0.3018    0.683    0.675    -0.66, 4.09     4.7     +3.4, +10.2      14.47
ff_hot      2    1, 1    0.2974    0.683    0.675    -0.66, 4.09     4.7     -45.4, -35.7     14.76
==========  ===  ======  ========  =======  =======  ==============  ======  ===============  ========

Over all corners the control current is at most 0.3018 uA (ff_hot), LX
spans -0.822 V to 4.232 V, the least VDD - VLOW is 0.140 V (ff_cold) and
the largest lag is 71.0 us (ss_cold, Voc = 3 V), so flip_lag holds with
29 us to spare. The cold corners flip late and the hot corners at Voc =
2 V early, because the trip follows the reference current, as the tool
predicts (lectern-flip sizing of the biasflip cells, section 7). The
table below sets the bench's lag of each side, the signed lag of greatest
magnitude over the flips of that side, against the tool's.

==========  ============  ============  ============  ============
Corner      VP, 3 V       VP, 2 V       VN, 3 V       VN, 2 V
            bench, tool   bench, tool   bench, tool   bench, tool
            (us)          (us)          (us)          (us)
==========  ============  ============  ============  ============
tt          +46.4, +41.4  +18.0, +9.1   +41.9, +37.5  +11.5, +3.5
tt_cold     +65.8, +63.7  +47.8, +42.8  +62.7, +60.4  +42.5, +38.3
tt_hot      +18.5, +10.9  -24.5, -37.1  +11.3, +6.0   -34.6, -44.1
ss_cold     +71.0, +66.9  +54.7, +47.1  +67.7, +63.7  +49.1, +42.6
ss_hot      +27.3, +15.0  -12.3, -31.4  +20.0, +10.2  -22.7, -38.2
ff_cold     +62.6, +60.5  +43.3, +38.5  +60.0, +57.2  +39.5, +33.9
ff_hot      +10.2, +6.6   -35.7, -43.0  +3.5, +1.7    -45.4, -50.1
==========  ============  ============  ============  ============

Both sides now come after the tool, by 1.8 us to 8.9 us at tt and the
cold corners and by up to 19.1 us at the hot ones (ss_hot, Voc = 2 V), and
the two sides lie within 4 us of each other in their distance from the
tool. On the netlist of commit c3c4715 VP's lags at the cold corners had
come 13 us to 46 us earlier than the tool's, while VN's agreed, because
an nfet of zero_current conducted on LX (section 4.3). The rest is the
comparator's response from the trip to the gate, which the tool's scaled
model sets short (section 8.2). On the netlist of commit 17e5398 each
window repeated the lag of the same direction to within 1 us, so the lags
are periodic and not a settling of the preset; this was not read again on
the present netlist.

The flips fell from 0.828 to 0.708 with VN rising and from 0.637 to 0.612
with VN falling at tt, Voc = 3 V. The first comparators flipped 0.5 ms
after the zero crossing, when the terminals had already moved toward each
other, so the ring started from a smaller swing. The flips now match the
single flips of ``lectern-flip compare`` with the ideal gate at the zero
crossing, 0.710 and 0.674 (section 8). The stretch row flip_efficiency
stays missed, 0.521 at ss_cold against 0.8.

The VRECT current 0.5 us before the pulse latch rises is 7.1 uA to 14.8 uA
over the corners. The plan expected a few microamperes at most
(lectern-flip architecture, section 5.5), but the bridge current at the
ideal end of conduction is itself about 12 uA at tt, because Cp integrates
the diode currents and the current falls slowly; the trip sits there so
that the flip comes near that moment. The charge left is small: the
measured lags cost at most 0.26 % of the power on the ideal-gate bench
(lectern-flip sizing of the biasflip cells, section 8).

4.3 LX nfet of zero_current
---------------------------

The early VP lags of section 4.2 came from MNR of ``zero_current``, the
diode-connected nfet of the LX side, with its source on LX and its body on
VSS. Between pulses MGZ held its gate and drain (GZ) on VSS. While VP
conducts, LX follows it through the inductor, 0.44 V to 0.62 V below ground
at the trip, and MNR conducted from VSS into LX with that voltage as its
gate drive. The current joined the bridge and clamp diodes on VP, so the
bridge diode fell through the replica's trip while the terminal still
carried more than the tool's trip current. It is largest at the cold corners, where the
diodes need a higher forward voltage for the same current. The VN nfet (MNI)
had the same drive, but its drain is open between pulses. A DC sweep of the
block with VP and LX held below ground put all of the extra LX current in
MNR.

The currents at the bridge diode's trip on the flip bench at Voc = 2 V
(two periods, netlist of commit c3c4715) are listed below, with the trip's
time from the bench's end of conduction beside the tool's.

==========  ========  =======  ================  ===============
Corner      V(VP)     MNR      VP terminal,      Trip time,
            (V)       (uA)     DC trip (uA)      bench, tool (us)
==========  ========  =======  ================  ===============
tt          -0.539    0.94     13.52, 12.55      -40.7, -32.3
tt_cold     -0.620    2.62     12.69, 10.05      -38.7, -1.2
ss_cold     -0.619    1.72     11.39, 9.65       -19.3, +2.4
ff_cold     -0.621    3.83     14.09, 10.25      -58.7, -4.8
ff_hot      -0.440    0.72     17.20, 16.45      -82.7, -81.0
==========  ========  =======  ================  ===============

MGZ now holds GZ on VLOW, which body_select keeps at the lower of LX and
VN, so neither nfet of the pair has gate drive between pulses. MGZ sits in
a p-well on VLOW, as the pull-down of gate_driver does. The current drawn
on LX beside the clamp at the trip fell to 0.08 uA to 0.23 uA at tt and
the cold corners and to 0.62 uA at ff_hot. The pulse counts did not change,
and the flips, the widest pulse, the inductor current at switch-off, the
gate droop and the control current moved by under 0.4 %. The lag of each
side on two periods is set beside the tool's below, before the change on
the netlist of commit c3c4715 and after it on that of commit 3f245b6.

==========  ===  =====================  =====================
Corner      Voc  VP, before, after,     VN, before, after,
                 tool (us)              tool (us)
==========  ===  =====================  =====================
tt          3    +39.3, +46.3, +41.4    +40.6, +41.8, +37.5
tt          2    +8.1, +18.0, +9.1      +9.7, +11.5, +3.5
tt_cold     3    +40.6, +65.7, +63.7    +61.4, +62.7, +60.4
tt_cold     2    +12.4, +47.8, +42.8    +40.8, +42.5, +38.3
ss_cold     3    +54.2, +71.0, +66.9    +66.6, +67.7, +63.7
ss_cold     2    +31.2, +54.6, +47.1    +46.4, +48.5, +42.6
ff_cold     3    +26.4, +62.6, +60.5    +58.8, +60.0, +57.2
ff_cold     2    -7.5, +43.7, +38.5     +37.6, +39.5, +33.9
ff_hot      3    +9.3, +10.2, +6.6      +4.6, +3.4, +1.7
ff_hot      2    -37.1, -35.7, -43.0    -43.6, -45.3, -50.1
==========  ===  =====================  =====================

After the change both sides trip between 2.1 us ahead of and 3.4 us after
the tool's time, and both lags lie 1.7 us to 8.9 us after the tool's. The
rest is the comparator's response from the trip to the gate at 0.85 VDD,
which the bench reads 1.1 us to 7.7 us longer than the tool's scaled
response, most at Voc = 2 V. The largest lag is now 71.0 us (ss_cold, Voc =
3 V), inside flip_lag. The full form on the change is in section 4.2.

4.4 Full form with lx_damp
--------------------------

The full form ran again with ``make standin-full`` on the netlist and
benches of commit 8073443, which add ``lx_damp`` and the power bench, six
workers of the 8-core machine, in about 35 minutes with the seven power
runs. All 54 flip runs gave one pulse in every window, and every row of the
bench was met but lx_ring (section 2.6), a listed miss. The corners are
listed below, lags as the least and the greatest signed lag over the four
windows.

==========  ===  ======  ========  =======  =======  ==============  ===============  =======
Corner      Voc  Pulses  Control   Flip     Flip     LX              Lag              LX ring
                         current   VN       VN       min, max (V)    (us)             (mV)
                         (uA)      rising   falling
==========  ===  ======  ========  =======  =======  ==============  ===============  =======
tt          3    1, 1    0.2512    0.708    0.611    -0.75, 4.16     +41.9, +46.3     53.5
tt          2    1, 1    0.2476    0.708    0.611    -0.75, 4.16     +11.5, +18.0     52.8
tt_cold     3    1, 1    0.2493    0.690    0.530    -0.81, 4.23     +62.6, +65.8     147.3
tt_cold     2    1, 1    0.2456    0.691    0.530    -0.81, 4.23     +42.4, +47.8     120.4
tt_hot      3    1, 1    0.2767    0.669    0.666    -0.66, 4.08     +11.2, +18.5     21.3
tt_hot      2    1, 1    0.2724    0.668    0.665    -0.66, 4.08     -34.7, -24.4     21.2
ss_cold     3    1, 1    0.2460    0.678    0.518    -0.82, 4.23     +67.6, +71.0     86.6
ss_cold     2    1, 1    0.2423    0.679    0.521    -0.82, 4.23     +49.0, +54.6     85.4
ss_hot      3    1, 1    0.2640    0.649    0.655    -0.66, 4.08     +19.3, +27.3     5.0
ss_hot      2    1, 1    0.2599    0.649    0.654    -0.66, 4.08     -22.7, -12.3     5.1
ff_cold     3    1, 1    0.2488    0.700    0.550    -0.81, 4.23     +60.0, +62.6     179.7
ff_cold     2    1, 1    0.2451    0.700    0.551    -0.81, 4.23     +39.4, +43.7     159.0
ff_hot      3    1, 1    0.3065    0.683    0.674    -0.65, 4.08     +3.5, +10.2     51.9
ff_hot      2    1, 1    0.3019    0.683    0.674    -0.65, 4.08     -45.3, -35.6     51.9
==========  ===  ======  ========  =======  =======  ==============  ===============  =======

Against the undamped netlist of section 4.2 the counts are the same, and
the control current rose by 5 nA (ff_hot) to 55 nA (ss_cold), most at the
cold corners; at tt the rise is the gate driver's overlap of section 2.6,
and at the other corners it was not traced. The largest lag stayed at
71.0 us (ss_cold, Voc = 3 V). Over the 40 samples the control current was
0.2354 uA (sample 3) to 0.2800 uA (sample 22), a mean of 0.2524 uA with a
standard deviation of 9.7 nA, sample 32 drew 0.2620 uA and sample 1
0.2604 uA. The largest lag was 82.8 us (sample 36), inside flip_lag_mc,
against 68.2 us undamped, and the least falling flip 0.487 (sample 8).
lx_ring over the samples read 25.8 mV to 105.2 mV.

Three runs of that form had reached their operating point through gmin
stepping at itl1 = 1000: ff_cold at both amplitudes and sample 21. Run
again with the flip bench at itl1 = 30000 (section 6), which reaches it by
Newton iteration alone, ff_cold printed the same figures to the last
digit. Sample 21 read 0.2382 uA against 0.2383 uA, flips of 0.709 and
0.622 against 0.708 and 0.622, a largest lag of 74.3 us against 74.4 us
and an LX ring of 46.3 mV against 52.6 mV, so the rows and the ranges
above stand.

4.5 Full form with restart and ov_detect
----------------------------------------

The full form ran with ``python3 -m lectern_flip.rows --full`` on a clean
clone of commit 9adb48b, with ``restart`` and ``ov_detect`` in the block,
before the end-sense latch and the reference branches of zero_current
(section 4.6), eight workers of the 8-core machine, about 95 s a flip run
of 3 periods.
All 54 flip runs gave one pulse in every window from the flip bench's
preset, where the bridge already conducts at the first zero crossing.
After a stall at Voc = 2 V with VRECT at 3.3 V the block does not start
flipping at tt from 180 degrees, at every phase of tt_cold and ss_cold and
at ss_hot from 90 and 270 degrees (failing, Restart timer and overvoltage
block of biasflip, section 3, on commit 3e69b28). Every row of the
bench was met but lx_ring (section 2.6), a listed miss, and the stretch
row flip_efficiency. The corners are listed below in the form of section
4.4.

==========  ===  ======  ========  =======  =======  ==============  ===============  =======
Corner      Voc  Pulses  Control   Flip     Flip     LX              Lag              LX ring
                         current   VN       VN       min, max (V)    (us)             (mV)
                         (uA)      rising   falling
==========  ===  ======  ========  =======  =======  ==============  ===============  =======
tt          3    1, 1    0.2862    0.708    0.613    -0.74, 4.16     +41.9, +46.4     76.0
tt          2    1, 1    0.2826    0.708    0.613    -0.74, 4.16     +11.4, +18.0     49.0
tt_cold     3    1, 1    0.2825    0.691    0.532    -0.81, 4.23     +62.5, +65.8     127.4
tt_cold     2    1, 1    0.2787    0.690    0.532    -0.81, 4.23     +42.6, +47.7     126.7
tt_hot      3    1, 1    0.3142    0.669    0.667    -0.66, 4.08     +11.2, +18.4     21.2
tt_hot      2    1, 1    0.3097    0.669    0.666    -0.66, 4.08     -34.6, -24.4     21.2
ss_cold     3    1, 1    0.2761    0.679    0.520    -0.82, 4.23     +67.2, +71.0     87.2
ss_cold     2    1, 1    0.2725    0.680    0.523    -0.81, 4.23     +49.1, +54.7     87.1
ss_hot      3    1, 1    0.2970    0.642    0.655    -0.67, 4.08     +19.9, +27.3     5.0
ss_hot      2    1, 1    0.2929    0.643    0.655    -0.67, 4.08     -22.7, -12.4     5.0
ff_cold     3    1, 1    0.2758    0.700    0.554    -0.81, 4.23     +60.0, +62.6     179.3
ff_cold     2    1, 1    0.2722    0.700    0.555    -0.81, 4.23     +39.5, +43.7     168.4
ff_hot      3    1, 1    0.3472    0.683    0.676    -0.65, 4.08     +3.4, +10.2      51.7
ff_hot      2    1, 1    0.3426    0.683    0.675    -0.65, 4.08     -45.4, -35.7     51.7
==========  ===  ======  ========  =======  =======  ==============  ===============  =======

Against section 4.4 the counts, the flips, LX and the lags stayed within
0.01, 0.01 V and 0.6 us, and the control current rose by 27 nA to 41 nA
at every corner, the two cells' supplies of the restart datasheet
(Restart timer and overvoltage block of biasflip, section 2) and their
readers. The largest is 0.3472 uA at ff_hot, Voc = 3 V. No kick came in
any flip run. Over the 40 samples the control current was 0.2686 uA
(sample 12) to 0.3124 uA (sample 22), a mean of 0.2884 uA with a standard
deviation of 11.0 nA, the largest lag 82.8 us (sample 36), the flip with
VN rising 0.705 to 0.711 and with VN falling 0.405 (sample 12) to 0.689,
LX -0.75 V to 4.19 V and lx_ring 27.2 mV to 90.8 mV. VLOW stayed at least
0.29 V below VRECT in every run.

4.6 CI form with the end-sense latch
------------------------------------

The CI form ran inside ``.ci/run`` on a clean clone of commit 3e69b28, with
the end-sense latch, the reference branches of zero_current and the delays
sized at the reader's threshold, confined to two cores (README, section 3).
Every row of the
bench was met, lx_ring and the own rows of a low store included, and every
run gave one pulse in every window. The corners are listed below in the
form of section 4.1, with the widest pulse and the LX ring.

==========  ===  ========  =======  =======  ==============  ======  ===============  =======  =======
Corner      Voc  Control   Flip     Flip     LX              Droop   Lag VP, VN       Widest   LX ring
                 current   VN       VN       min, max (V)    (mV)    (us)             pulse    (mV)
                 (uA)      rising   falling                                           (us)
==========  ===  ========  =======  =======  ==============  ======  ===============  =======  =======
tt          3    0.2947    0.709    0.786    -0.74, 4.11     68.8    +46.3, +41.9     17.67    0.116
tt          2    0.2921    0.709    0.786    -0.74, 4.11     68.7    +18.0, +11.7     17.67    0.117
ss_cold     3    0.2802    0.682    0.770    -0.81, 4.18     75.2    +70.9, +67.8     18.21    0.847
ss_cold     2    0.2779    0.681    0.770    -0.81, 4.18     75.5    +54.7, +50.2     18.21    0.824
ff_hot      3    0.3549    0.674    0.795    -0.65, 3.97     4.6     +10.2, +3.5      17.15    0.030
ff_hot      2    0.3512    0.673    0.795    -0.65, 3.97     4.6     -35.7, -45.2     17.15    0.030
==========  ===  ========  =======  =======  ==============  ======  ===============  =======  =======

The flips with VN falling now end at the reversal and read 0.770 to 0.795
against 0.520 to 0.676 in section 4.5, and the current left in the
inductor at the gate's fall is 1.8 mA to 5.1 mA. The flips with VN rising
still choke near 0.71 (design review R1), so flip_efficiency, a stretch
row, reads 0.673 at ff_hot, Voc = 2 V. At ss_cold, Voc = 3 V and VRECT =
1.3 V the widest pulse is 16.75 us, within the own row's 20.3 us, and the
flips read 0.858 with VN rising and 0.845 with VN falling, with a control
current of 0.5121 uA and an LX ring of 3.73 mV.

Seeds 1 to 8 at tt and Voc = 3 V gave one pulse in every window, 0.2719 uA
to 0.3087 uA, lags of +19.2 us to +63.9 us (sample 3), a least flip of
0.775 to 0.796 with VN falling and 0.707 to 0.711 with VN rising, and an
LX ring of at most 0.640 mV. The power bench's CI form gave power_ratio_3v
of 8.152 at tt, 9.702 at ss_cold and 6.359 at ff_hot and coldstart_fraction
of at least 0.9991.

5. Mismatch samples
===================

Each sample is a run of the kit's tt_mm section with ``.option seed=N`` in
its deck, N from 1 to 40. ngspice 45 draws agauss from a generator that
only this option seeds, so the ``set rndseed`` of earlier runs gave a new
mismatch at every run (design review L2). A sample now repeats: the deck of
sample 16 run again printed the same figures to the last digit, and the
sample's operating point gave the same VBN (0.7475 V) whatever else the deck
held.

In the full form of section 4.2 all 40 samples gave one pulse in every
window at tt and Voc = 3 V. Every lag was late, from +5.2 us (sample 14)
to +68.2 us (sample 12), so flip_lag_mc holds with 31 us to spare. The
control current was 0.2135 uA (sample 13) to 0.2429 uA (sample 18), a mean
of 0.2312 uA with a standard deviation of 7.5 nA, and sample 32 drew
0.2356 uA. The flip with VN rising was 0.706 to 0.712, and with VN falling
0.445 (sample 19) to 0.731 (sample 2); the falling flips below 0.55 are the
widest pulses of the run, up to 21.8 us, with up to 17.0 mA left in the
inductor at switch-off, the flips of design review R1. The VRECT current
before the latch was 8.1 uA to 13.1 uA.

Sample 32 drew 0.5153 uA in the full form before, from a source of the
simulator and not of the block. Its operating point failed both gmin
stepping methods and went through source stepping, after which ngspice 45
keeps gmin (1e-10 S) from every node to ground for the rest of the run.
Every node at VDD then draws about 0.33 nA. Most of these nodes are
internal to the pfets (the body network and the series resistances), so
the current reaches them through no channel, and no saved device current
showed it. The same sample with eight ammeters on the VDD pins of the top
cell's instances took another path through the operating point and drew
178.7 nA between flips, the 178 nA of a DC operating point with the
terminals held. The effect is listed below for the flip bench at tt and
Voc = 3 V, two periods, on the netlist of commit c3c4715.

==============================  ============  ======  ========  ===========
Run                             Source        Pulses  Control   Flip lag
                                stepping              (uA)      (us)
==============================  ============  ======  ========  ===========
sample 32                       failed        1, 1    0.5152    31.10
sample 32, ``srcsteps=0``       skipped       1, 1    0.2357    25.22
sample 31                       not needed    1, 1    0.2297    32.51
sample 31, forced               failed        1, 1    0.5098    44.35
==============================  ============  ======  ========  ===========

The shunt moves the lag as well as the current, so every figure of a run
that went through source stepping is wrong. The flip bench and the other
benches that set gmin to 1e-10 S therefore set ``srcsteps=0``, so an
operating point that gmin stepping cannot reach goes straight to the
transient op, and the stand-in refuses every run whose log shows "Starting
source stepping" (``tests/cases/source_stepping.sp``, a divider that
reads 1.650 V without the shunt and 1.571 V with it). The patched copy of
no_blanking went through source stepping too (section 6).
``tests/test_samples.py`` runs
samples 1 and 32 for one period and holds sample 32 within 1.3 times the
control current of sample 1; they read 0.2345 uA and 0.2356 uA in the
full form.

The trip's spread over the samples set the sizes of the sensing pair and
its current sources. On the first drawing (1/8 um pair, one 2/8 um unit
for each source) the flip bench of the CI form gave lags of 37.5 us to
97.3 us over the nominal run and samples 1, 2, 6 and 8, against 40.9 us
and 57.2 us nominal. ``benches/zc_trip.sp`` on 16 fixed seeds gave a
spread of the DC trip, as a standard deviation of its logarithm, of 0.195
on VP and 0.125 on VN, and ``benches/zc_tail.sp`` of the trip on the tail
0.209 and 0.138. A 4/8 um pair cut the tail spread to 0.152 and 0.097,
and two series pairs of the unit in parallel for each source, which keep
its current with four times its area, to 0.113 and 0.112, the drawing now
used. A single 4/8 um unit for each source would have carried 32 nA, not
50 nA, because the kit bins the device by width; so the sources repeat
the unit of bias_ref.

The samples ran before on the first comparators, on the NOR latches. The
first run (netlist of commit 91208d7, before the bias lines were
decoupled, 50 ns hold, default trtol) gave a half cycle with no pulse on
sample 16 and flips of -0.38 to -0.61, pulses that undid their flip, on
samples 8, 24, 26 and 28; they were traced to the latch events of section
3.1. On the held latches (commit babce0a) all 40 gave one pulse in every
half cycle, 0.2089 uA to 0.2333 uA.

6. Faults
=========

The two fault patches of the flip rows are ``[[fault]]`` entries of
``signoff/biasflip.toml``. signoff plants each patch in a copy of the
project, rebuilds the netlists there (``make netlist``) and runs
``python3 -m lectern_flip.rows --fault ROW[,ROW]``, which runs the flip
bench at tt and Voc = 3 V on that copy, judges each row named on that one
run and prints ``ROW missed`` where a row fails. signoff runs the same
command on a clean copy too. Two runs serve the entries, as below.

=========  ==========  =========================================
Run        Length      Windows counted
=========  ==========  =========================================
fault      1 period    2.5 ms, the first flip after the preset
windows    2 periods   2.5, 5 and 7.5 ms
=========  ==========  =========================================

The same commands on patched copies of commit bc8cddc gave the figures
below, and on the netlist with ``lx_damp`` (section 4.4) and the flip
bench at itl1 = 30000 the no_blanking copy read 0 and 6 pulses (last
row).

=================  ===================  ===============  ===============  ===========
Fault              Rows and run         Clean            Patched          Verdict
=================  ===================  ===============  ===============  ===========
no_blanking        flip_pulses_least,   1, 1 pulses      1, 5 pulses      caught
                   flip_pulses_most,
                   windows
mirror_times_four  control_current,     0.2094 uA        0.3016 uA        survives
                   fault
no_blanking,       flip_pulses_least,   1, 1 pulses      0, 6 pulses      caught
lx_damp            flip_pulses_most,
                   windows
=================  ===================  ===============  ===============  ===========

Without blanking the fire signal, which holds until blanking reads high,
never drops, and the arm latches are never reset (their reset is BLANK
with P low). The patched block fired five times in the window of 2.5 ms,
each pulse starting again as the one before ended, and then held the gate
high for 3.3 ms, past the end of the run, with the transducer shorted
through the inductor. It read 18.8 uA of control current. Its run took 734 s against 99 s for
the clean copy, on the 8-core machine with other runs sharing the cores,
because each of the short pulses rings LX.
flip_pulses_most catches it in the first window, and the entry's says line
names that row.

With ``lx_damp`` in the block the patched copy's operating point failed
Newton iteration at itl1 = 1000 and both gmin steppings, and came from the
transient op, which the stand-in refuses; so the entry did not run, in CI
on a clean clone of commit 8f05e07 confined to two cores and on the 8-core
machine alike. A run of the same deck cut to 2 ns reached the preset
(VP = 3.65 V) through true gmin stepping at itl1 = 3000, through dynamic
gmin stepping at 10000 and by Newton iteration alone at 30000, the value
the flip bench now sets. The patched copy then read 0 and 6 pulses in the
windows form, with a pulse still high at the end, widest 1971.5 us, and
18.75 uA of control current, in a run of 543 s beside three others on the
8-core machine. The bench change moves no run whose operating point
Newton iteration reached at 1000; of the full form of section 4.4 three
had needed gmin stepping, and section 4.4 gives them again.

With the end-sense latch Newton iteration alone no longer reaches the
block's operating point, even at itl1 = 30000: the clean run at tt went
through dynamic gmin stepping after 30000 failed iterations, at about 2 ms
each. The flip bench therefore sets itl1 = 3000, at which gmin stepping
reached the operating point in one-period runs at the seven corners and
both amplitudes, at ss_cold with VRECT at 1.3 V, on samples 1 to 8, 12,
21, 32 and 36, and on the no_blanking and mirror_times_four copies, with
the ZON guess of the bench (stand-in, netlist of commit 996492b); at 1000
the no_blanking copy fell through to the transient op. At tt, Voc = 3 V
over 2 periods a run at itl1 = 1000 took 86 s against 146 s at 30000, and
gave 0.29466 uA against 0.29462 uA, a lag of 46.314 us against 46.317 us
and flips of 0.7092 and 0.7860 against 0.7099 and 0.7858. Under signoff's
library a corner run of the flip bench, which stops at its first step,
took 10 s at itl1 = 1000 against about 65 s at 30000 (tt_cold).

The fault form of one period had let the fault survive (design review
K1), and the patched copy had read one pulse and then none. Those runs went
through source stepping or the transient op (section 5). On the netlist
of commit c3c4715 the windows form went through source stepping and read
0 and 1 pulses and 11.45 uA. On that of commit c5e1ebd, with source
stepping left out, the transient op started the run with VP at -1.28 V
against a preset of 3.65 V. Only the runs whose operating point
holds the preset, as every run of the stand-in now must, show the
repeated firing. On the first comparators (commit babce0a) the armed side
fired again after each pulse because the LC ring took the terminal back
below ground: 8 or 44 pulses in the half cycle.

mirror_times_four makes every unit of the two current sources of each
comparator four times as wide. It survives, as design review R8 predicts:
the two replica branches and the sensing branch of the conducting side
draw about 75 nA at tt, and four times that still lies far under 1.5 uA.
The patched block read 0.3016 uA, 92 nA more than the clean one, not the
225 nA more that four times the current would give; the sensing branch
draws only while its terminal conducts, and the current of the widened
units was not read on its own. The clean copy read 0.2206 uA on the
netlist of commit c3c4715 and 0.2094 uA since zero_current holds its
nfets on VLOW, in the period after the preset; the full form's figure
from the second period on did not move (0.2286 uA). The difference in the
first period was not traced.
It is listed in ``signoff/pending`` under its signoff item.

7. Cases
========

``benches/en_cut.sp`` is the flip bench with EN dropped 5 us after the gate
rises in every pulse and raised again after the pulse, counted in the same
windows. On the netlist and bench of commit 17e5398 at tt and Voc = 3 V
it gave one pulse in every window, pulses 15.13 us to 20.33 us wide, flips
of 0.708 and 0.612, 13.2 mA at switch-off and a droop of 69.8 mV, as the
flip bench of the full form at the same corner (section 4.2), so EN ends
no pulse. On commit 2406c18, with the first comparators, its pulses were
15.68 us to 19.60 us wide against 15.68 us to 19.6 us.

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

8.1 Lag and windows
-------------------

The lag, the windows and the VRECT current of ``benches/flip.sp`` are
checked in ``tests/test_rows.py`` on stubs of the block. A pulse 0.4 ms
after the crossing at 2.5 ms must read +446 us and one 1 ms before the
crossing at 7.5 ms -965 us, each against the hand value of t0 - asin(Vpk /
(Rp Ip)) / omega within 0.2 us, and with both counted the earliest and the
latest lag must be those two. A swapped sign of the conduction term would
move them by 91 us and 70 us, a factor of 2 in it by 46 us and 35 us. A
pulse 1 us either side of a window edge must land in its own window, a
pulse 80 us before a crossing must count in that crossing's window, and
two pulses 1 us either side of one crossing must count as two. A stub with
known currents into VRECT at each pulse must read the current of the
counted pulses only, in the fault form and in the short form.

The VRECT current is read 0.5 us before the pulse latch rises through
VDD/2. The latch and the gate rise within a few nanoseconds of each other,
and on the block with the first drawing of the pair (1/8 um, section 5)
at tt and Voc = 2 V i(vrect) read -52 uA at the latch's rise and 2.76 mA
at the gate's 0.85 VDD, both from the switching edge, against 9.0 uA to
9.3 uA from 5 us to 0.05 us before the latch.

8.2 Trip and response of zc_comp
--------------------------------

``benches/zc_trip.sp`` sweeps a DC current down from 40 uA through a
forward bridge diode on each comparator, with the lower clamp diode beside
it on VP, and reads where the comparator output falls through VDD/2.
``benches/zc_tail.sp`` lets the same currents fall at 70 nA/us, as the
bridge current falls at the end of conduction on the flip bench at tt and
Voc = 2 V, and reads the current at which the output falls. The delay after
the DC trip is the difference over the fall rate. The tool's figures are
``sizing.replica_trip`` and the scaled ``sizing.comparator_response_s`` at
the same fall rate. The run below was made on the netlist of this section's
commit, with ``tests/test_zc_trip.py`` and ``tests/test_zc_tail.py``
passing on the same netlist.

=========  ====  =========  =========  =====  ==========  ==========
Corner     Side  Trip,      Trip,      Ratio  Delay,      Delay,
                 bench      tool                bench       tool
                 (uA)       (uA)              (us)        (us)
=========  ====  =========  =========  =====  ==========  ==========
tt         VP    12.55      12.95      0.969  40.9        39.2
tt         VN    12.75      13.34      0.956  40.2        39.6
ss_cold    VP    9.65       9.95       0.969  40.7        40.9
ss_cold    VN    9.85       10.25      0.961  40.5        41.4
ff_hot     VP    16.45      17.09      0.963  38.9        36.9
ff_hot     VN    16.65      17.59      0.946  37.9        37.3
=========  ====  =========  =========  =====  ==========  ==========

The bench trips 3 % to 5 % below the tool, which leaves out the drain
voltages of the pair and the reader's threshold. Doubling the replica's
area or halving its current would halve the trip, so a factor of 2 shows.
The tool's response carries the scale 1.68 fitted on the tail bench
(lectern-flip sizing of the biasflip cells, section 7), so its agreement
here checks the fit across corners, not the model's physics. On the
unscaled model the bench is 1.58 to 1.81 times slower. The reader fires
with D near 2.9 V: D took 31.6 us from the trip to mid-supply and 46.7 us
to the reader's fire on the first drawing at tt.

The bench reads the supply of bias_ref and both comparators with both
terminals conducting and with neither. At a trip point itself a reader
sits on its threshold and conducts through, so the supply is not read
there.

=========  ==================  ==============
Corner     Conducting (nA)     Idle (nA)
=========  ==================  ==============
tt         151.7               100.0
ss_cold    116.2               76.4
ff_hot     205.4               135.8
=========  ==================  ==============

9. Open points
==============

The restart timer and ov_detect are not built, so the control current above
leaves out their 50 nA of budget. The power bench is not built, so the power
rows, the cold-start row and the quarter-width fault are open. The readers'
Schmitt stages are bistable too, on small nodes driven by starved currents;
no event of theirs was seen, but no step bound was measured for them as for
the latches. The control cells have no layout yet, so the replica's
subcircuit parameters and the sensing well, whose deep n-well on the
terminal the schematic does not draw as a junction, have not been through
LVS or extraction. MGZ of zero_current will need its own p-well on VLOW.

The tool's comparator response carries a scale fitted on the tail bench,
not a model of the output node's swing to the reader's threshold (section
8.2), and on the flip bench it falls short of the bench's by up to 7.7 us
(section 4.3).
