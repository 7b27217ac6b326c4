..
   ---------------------------------------------------------------------------
   restart.rst  Restart timer and overvoltage block of biasflip
   ---------------------------------------------------------------------------

=================================================
Restart timer and overvoltage block of biasflip
=================================================

1. Design
=========

Two control cells keep the block flipping after a beam stall and keep a
lightly loaded store below the rating of the terminals (design review S1
and S3). ``restart`` starts one flip when none has come for about one
source period, and ``ov_detect`` blocks the start of a flip while VRECT is
more than about 100 mV above VDD. Both run from the bias lines of
``bias_ref`` and are read by the current-limited Schmitt stage ``reader``.
Their sizes are drawn in the schematics, because the sizing tool does not
size them.

1.1 restart
-----------

One pfet unit on VBP (0.42/8 um) feeds twelve equal pfets (2/16 um) whose
gates sit on VSS. One of them charges the ramp capacitor (MIM, 69 x 69 um,
9.57 pF), and the other eleven carry their current into a res_xhigh_po
resistor of 0.35 x 7000 um (40 MOhm), whose voltage is the threshold
(about 0.72 V at tt). The split is set by the symmetry of the twelve
devices, so the period is 11 R C, about 4.2 ms by hand at tt, whatever the
unit current. The current of bias_ref follows T/R, and it cancels between
the ramp and the threshold, so the spread over the corners is that of the
kit's res_xhigh_po and MIM corners alone.

A pfet pair (4/2 um) on a tail of three series units compares the ramp
with the threshold, and a second stage (one nfet on a load of three series
units) drives the reader, whose output is KICK. Every pulse discharges the
ramp through an nfet of 0.42/4 um with P on its gate, so the timer restarts
at each flip. KICK stays high from the expiry until a pulse starts. It is
the third input of the trigger NOR of ``flip_pulse``, beside the two
comparator triggers, so a kick passes the same EN, ov_detect and blanking
gate as a comparator edge, and a kick that EN or ov_detect blocks waits
until it is released (design review T1).

The resistor is one device of 7000 um. Ten series devices of 700 um gave
the same period, but their internal nodes sent Newton iteration of the
restart bench out of range (an "out of range" error of the resistor's
voltage coefficient) at seven of twelve corner and phase points.

1.2 ov_detect
-------------

A pfet diode (4/4 um) on VDD, biased by one nfet unit on VBN, sets a gate
line VDD - VSG. The sensing pfet (8/4 um) has its source and its n-well on
VRECT and its gate on that line, so it conducts its bias once VRECT rises
above VDD by a margin set by the width ratio and the sink. Its drain sinks
into twelve nfet units on VBN, five of which are switched off while OV is
high, so the release lies below the trip by positive feedback (design
review T2). The reader and an inverter give OV, which goes into the EN
path of the top cell (ENB = NOR(ENN, OV)), so ov_detect blocks only the
start of a pulse.

1.3 Pins
--------

The pins of both cells are listed below.

=========  =====  ==============================================
Cell       Pin    Function
=========  =====  ==============================================
restart    P      pulse latch, resets the ramp
restart    KICK   high from the timer's expiry to the next pulse
ov_detect  VRECT  sensed node, source and n-well of the sense pfet
ov_detect  OV     high while VRECT is above the trip
both       VBN    nfet bias of bias_ref
both       VBP    pfet bias of bias_ref
=========  =====  ==============================================

2. Cell figures
===============

The cells were run alone, each with bias_ref on a supply of its own, by
``python3 benchmarks/restart_cells.py --seeds 16`` on the netlist of this
change: ``benches/timer.sp`` releases the ramp with one pulse and reads
KICK, and ``benches/ov_trip.sp`` sweeps VRECT from VDD to VDD + 0.2 V and
back at 20 mV/ms. The corners are listed below.

==========  =======  =========  ========  ========  ==========  ========
Corner      Timer    restart    Trip      Release   Hysteresis  ov_detect
            (ms)     supply     (mV over  (mV over  (mV)        supply
                     (nA)       VDD)      VDD)                  (nA)
==========  =======  =========  ========  ========  ==========  ========
tt          4.164    27.8       108.8     70.8      38.0        6.6
tt_cold     4.465    26.8       94.5      61.1      33.4        5.8
tt_hot      3.863    29.0       127.0     82.9      44.2        7.7
ss_cold     5.406    25.0       95.5      61.3      34.2        4.5
ss_hot      4.673    26.3       128.2     82.9      45.3        5.9
ff_cold     3.629    28.2       94.1      61.5      32.7        7.9
ff_hot      3.129    31.1       126.5     83.0      43.5        11.1
==========  =======  =========  ========  ========  ==========  ========

Over samples 1 to 16 at tt the timer ran 3.855 ms to 4.592 ms, the trip
lay 99.1 mV to 119.0 mV over VDD and the hysteresis 33.8 mV to 43.2 mV.
The timer stays inside its window of 3 ms to 5.5 ms with 4 % to spare at
ff_hot and 2 % at ss_cold, and its spread of 1.73 is the product of the
res_xhigh_po corners (about 1.27 from ss_cold to ff_hot with the
temperature coefficient) and the MIM corners. The hand value of 11 R C
with the kit's sheet and MIM values is 4.213 ms at tt, against 4.164 ms
simulated, and ``tests/test_restart_cells.py`` holds the two within 10 %.
The trip follows temperature, as the sense pfet works in weak inversion,
and its release stays at least 61 mV above VDD, so a bench point at VRECT =
VDD flips whatever the offset of the samples (design review T1).

The drawn supplies give the two lines of the current budget (Flip control
of the biasflip rectifier, section 2.5): 27.8 nA for the timer against the
plan's 20 nA, most of it the 18 nA of the split unit through the
threshold resistor, and 6.6 nA for ov_detect against 30 nA. On the block
the CI form of the flip bench read 0.2876 uA at tt, Voc = 3 V, and 0.3472
uA at ff_hot, against 0.2512 uA (full form without the two cells) and
0.3066 uA (CI form of commit 6746d42), with one pulse in every window and
a largest lag of 70.97 us against 71.02 us (ss_cold). No kick came in any
flip run, since the 2.5 ms between flips lies below the fastest timer.

3. Restart rows
===============

``benches/restart.sp`` holds VRECT at 3.3 V (2.8 V for the row
restart_low_store) with EN high and presets Cp to its open-circuit steady
state at the row's amplitude, 2 V or 3 V, VP - VN = Voc sin(phase - 87.5
deg) with the lower terminal on ground, and the timer's ramp at 0 V, a
stall that began just after a flip. Sources hold both terminals through
switches that open at 1 us, because Newton iteration found no operating
point from an .ic on both terminals at three of four phases. The bench
prints ``restart_periods``, the time to the first pulse that starts while
KICK is low (a comparator flip), and prints the run length where none
comes, so the run must outlast the row's limit of 4 periods (the stand-in
refuses a shorter form). It also prints the number of kicks before that
flip and the timer period. A comparator flip needs an armed side, so the
run stops where either arm latch of flip_pulse sets and then goes on a
millisecond at a time until the flip has begun; nothing after it is read,
and ``run_end_ms`` gives where the run ended. At tt from 0 degrees the run
of 5 periods ended at 7.86 ms at Voc = 3 V and at 10.71 ms at 2 V, with
the figures of the whole run, in 80 s and 108 s on one core each against
about 190 s for the whole run. ``tests/test_restart_bench.py`` holds the
stop on a stub armed at 10.0 ms and at 9.3 ms, where the comparator pulse
of 10.3 ms comes only in the second stretch.

The bench runs its start phases one after another in one ngspice run: from
``.param phase`` in steps of 90 degrees, ``.param phases`` of them, each
after ``alterparam`` and ``reset``, and it prints ``restart_periods`` for
each. By default it runs all four, as signoff runs it, so the restart rows
name no phase and signoff judges four figures in every run. A stand-in job
writes ``phases = 1`` and its own phase, so the full form still spreads
the phases over its workers. On the block at tt over 5 periods the
four-phase deck gave 1.49687, 1.24774, 1.99575 and 1.24073 periods in
582 s, the figures of the one-phase runs of the table below.

Newton iteration from zero wanders on three weak nodes of the block: the
timer threshold, a current into 40 MOhm, which under signoff's combined
library is a voltage-dependent behavioural resistor; the ov_detect
comparator, fed by nanoamperes; and the bias lines. With ``itl1 = 30000``
a run spent 20 to 25 s on them before gmin stepping. The restart and bound
benches therefore set ``.nodeset`` guesses at their tt values and ``itl1 =
1000``. In probes of the operating point alone on the stand-in, that
reached it by Newton iteration or dynamic gmin stepping at all four phases
at tt and tt_cold, at ss_cold from 90 degrees and on sample 3, and for the
bound bench at tt, tt_cold, ss_hot and ff_hot and on sample 2, where
without the guesses the bound bench ended in the transient op, which the
stand-in refuses. The flip, power, en_cut and ov_sweep benches carry the
threshold guess alone and keep their iteration limits. The stand-in's CI
form gave the same figures as before within 0.06 us of lag and 1.7 mV of
LX ring.

The restart rows ran with the stand-in on a clean clone of commit 3e69b28,
one start phase a run of 6 periods, seven workers of the 8-core machine. The
corners are listed below, each cell with the periods to the first
comparator flip and, in parentheses, the kicks before it; "none" is a run
with no comparator flip in its 6 periods.

==========  ===  =======  ============  ============  ============  ============
Corner      Voc  Timer    0 deg         90 deg        180 deg       270 deg
                 (ms)
==========  ===  =======  ============  ============  ============  ============
tt          3    4.150    1.498 (1)     1.248 (1)     1.499 (1)     1.249 (1)
            2             1.985 (2)     1.236 (1)     none (7)      no op
tt_cold     3    4.445    1.502 (1)     1.252 (1)     1.502 (1)     2.252 (2)
            2             none (6)      none (6)      none (6)      none (6)
tt_hot      3    3.846    1.994 (2)     1.242 (1)     1.992 (2)     1.244 (1)
            2             1.980 (2)     1.228 (1)     1.978 (2)     1.230 (1)
ss_cold     3    5.392    1.503 (1)     2.753 (2)     1.503 (1)     2.753 (2)
            2             none (5)      none (5)      none (5)      none (5)
ss_hot      3    4.666    1.494 (1)     1.244 (1)     1.495 (1)     1.245 (1)
            2             1.480 (1)     none (6)      1.482 (1)     none (6)
ff_cold     3    3.609    2.002 (2)     1.251 (1)     2.001 (2)     1.252 (1)
            2             3.992 (5)     1.242 (1)     1.992 (2)     3.241 (4)
ff_hot      3    3.120    0.992 (1)     1.241 (1)     0.991 (1)     1.242 (1)
            2             2.978 (4)     1.728 (2)     2.976 (4)     1.726 (2)
==========  ===  =======  ============  ============  ============  ============

At Voc = 3 V every point meets the row, at most 2.753 periods (ss_cold from
90 degrees). At Voc = 2 V the row is missed at tt from 180 degrees, at
every phase of tt_cold and ss_cold and at ss_hot from 90 and 270 degrees,
and at tt from 270 degrees Newton iteration and gmin stepping did not reach
the operating point, so the run went to the transient op, which the
stand-in refuses (section 3.1). The CI form at tt from 0 degrees gives
1.985 periods at Voc = 2 V, 1.498 at 3 V and 1.990 with VRECT at 2.8 V,
and sample 1 gives 1.984 and 1.996. The 40 samples and the row with VRECT
at 2.8 V have not run at the other points on this circuit. The comparator
flips come at quarter and half periods after the start, since they follow
the zero crossings of the source current.

The preset is a stall (design review T4). A first fault patch, which tied
the gate of the timer's unit to VDD, did not disable the timer: with no
unit current the threshold falls to 0 V as well, and the ramp, lifted to
0.23 V by leakage, still crossed it, so the patched copy kicked at 4.21 ms
and its comparator flip at 1.498 periods followed that kick, as the clean
copy's 1.497 periods follow its kick at 4.15 ms. On that copy at tt from 0
degrees, from 2 us to 20 us before its first pulse VN stayed above 66 mV
and VP above 0.6 mV, and the charge into VRECT was -0.03 nC, so the bridge
did not conduct until the kick. The patch of section 5 holds the ramp at
VSS instead, and that copy gave no pulse at all in 2 periods.

3.1 Kicks at Voc = 2 V
----------------------

Every kick ends at the reversal of the inductor current in either
direction (Flip control of the biasflip rectifier, section 2.2). At Voc =
2 V that is not enough. The run at tt from 180 degrees, written out on the
netlist of commit 3e69b28 over 4 periods, gave the four kicks below, each
with the Cp voltage 2 us before its pulse and 20 us after it ends.

==========  ==========  ===========  ===========  ===================  ==========================
Kick        Width (us)  Cp before    Cp after     Terminals before     At the pulse's end
                        (V)          (V)          (V)
==========  ==========  ===========  ===========  ===================  ==========================
4.1498 ms   33.54       1.035        -0.245       VP 2.11, VN 1.07     VLOW 2.60 V, 3.51 mA
8.3389 ms   17.19       -2.025       1.658        VP 0.89, VN 2.91     VLOW 1.56 V, 2.75 mA
12.5117 ms  19.46       -0.043       0.030        VP 1.73, VN 1.78     VLOW 2.19 V, 0.09 mA
16.6865 ms  22.21       0.489        -0.280       VP 2.08, VN 1.59     VLOW 2.46 V, -0.12 mA
==========  ==========  ===========  ===========  ===================  ==========================

Two effects keep the block from starting. First, a kick raises the next
swing far enough only when it meets Cp near a peak. The second kick met
Cp at -2.03 V and flipped it to +1.66 V, a ratio of 0.82, but the next
peak reached only 4.26 V (VP at 3.78 V, VN at -0.49 V), and the current
into VRECT's source stayed at most 1.87 uA, far below the comparators' trip of
about 12 uA, so no side armed. The timer runs free at 4.15 ms at tt, so
each kick meets the source 61 degrees earlier than the one before, and
three kicks repeat the same phases of a half period. Second, a kick that
meets both terminals high chokes the switch, and its pulse runs long. When
the first kick's pulse ended VLOW stood at 2.60 V, and the gate stayed at
VDD for 16.4 us more with 3.5 mA in the inductor, so Cp ended at
-0.25 V where a whole flip leaves about -0.8 V (Flip control of the
biasflip rectifier, section 2.7). The
third and fourth kicks met Cp near 0 V and 0.5 V and did nothing.

4. Bound rows
=============

``benches/vrect_bound.sp`` starts VRECT at 3.2 V on 1 uF with no load,
Voc = 3 V and Cp preset 0.35 V past each bridge diode, as the flip bench
does, and prints the largest VRECT. A source holds VRECT through a switch
until 1 us, because a store on .ic alone gave no operating point. At tt
over 4 periods the block flipped once, at 2.484 ms, with VRECT at 3.346 V,
after which ov_detect blocked every start (16.1 ms of the 20 ms), and VRECT
stopped at 3.477 V, 0.123 V under the limit. Sample 1 gave 3.476 V. The CI
form runs 2 periods, which hold the flip and the half cycle after it.

The full form of 20 periods at the seven corners and on the 40 samples
ran on a clean clone of commit 9adb48b with the other long rows (section
3), 196 s to 388 s a run on the 8-core machine. The corners are listed
below.

==========  ===========  =====  ==========  ==========  ===========
Corner      Largest      Flips  Last flip   Rise after  Blocked by
            VRECT (V)           (ms)        it (V)      ov_detect
                                                        (ms)
==========  ===========  =====  ==========  ==========  ===========
tt          3.4769       1      2.484       0.1307      96.1
tt_cold     3.4718       1      2.503       0.1307      96.2
tt_hot      3.4702       1      2.455       0.1176      95.8
ss_cold     3.4708       1      2.508       0.1297      96.2
ss_hot      3.4682       1      2.464       0.1154      95.8
ff_cold     3.4727       1      2.501       0.1317      96.2
ff_hot      3.4718       1      2.447       0.1192      95.8
==========  ===========  =====  ==========  ==========  ===========

Every corner flipped once, at the first zero crossing, and ov_detect then
blocked every start, kicks included, for the rest of the 100 ms. The 40
samples each flipped once and read 3.4756 V (sample 30) to 3.4775 V
(sample 25), with a rise after the flip of 0.1297 V to 0.1312 V. Both
bound rows are met with at least 0.12 V to spare, and the figure of 20
periods is that of the CI form's 2 periods within 1 mV, since nothing
flips after the first period.

As a hand check, the half cycle after the last permitted flip delivers
about 104 nC (design review T3), 0.104 V on 1 uF. The run rose 0.131 V
after its last flip, 1.26 times the hand value, well inside a factor of 2.
The difference was not traced.

5. Faults
=========

``tests/faults/no_restart.patch`` ties the gate of the nfet that resets the
ramp to VDD in place of P, so the ramp stays at VSS below the threshold and
the timer never expires. Its ``[[fault]]`` entry runs ``python3 -m
lectern_flip.rows --fault restart`` on the patched copy, the restart bench
at tt from 0 degrees for 5 periods. On the schematic netlist with the
patch applied by hand, that command printed "restart missed: 5 at tt Voc 3
V from 0 deg, 5 periods, limit <= 4" and exited with 1, against 1.497
periods on the clean netlist.

6. Cost in CI
=============

The commits named in this section were made and timed on the branch
restart-ov and landed on main as cherry-picks with the same trees, listed
below.

==========  ==========
Branch      Main
==========  ==========
06a9205     23694a5
386820a     7d8778d
a14bccb     82788d3
74af059     6712d48
==========  ==========

This change was timed once with ``.ci/run`` on a clean clone of commit
c92c0ca, confined to two cores (``taskset -c 0,1``) with an empty HOME,
and stopped at 46 minutes, before the end, because it could not meet the
60-minute budget. The tests took 7.2 minutes (415 passed, 1 expected
failure) and the stand-in's CI form (21 runs) ended 32 minutes after the
start. ``signoff run`` then ran its rows at about 37 s a run.

Most of that time was Newton iteration at itl1 = 30000 on the weak nodes
of section 3: the flip runs that took about 3 s each under signoff without
the two cells took 4 s to 77 s with them at tt and the corners, and 164
restart runs at tt took 2 s to 81 s (median 13 s), all under ``signoff
sim`` on the 8-core machine, before the bridge stalled at the first step
or at the switches' release.
Three changes bring it down: the operating point guesses, the restart
bench's four phases in one run, which cuts its signoff runs from 188 to 47,
and an end to the bench after a run that stopped, so a stalled run does not
go on to the other phases. ``signoff run --only spec`` on commit 06a9205,
confined to two cores beside other runs, then gave the flip bench's 54 runs
in 518 s of run time (median 4 s), the restart bench's 47 runs in 322 s
(median 7 s) and 46 of the bound bench's 47 runs in 434 s (median 6 s).

The 47th, sample 13 of vrect_bound_mc, neither stalled nor ended: under
the combined library its transient went on for more than 16 minutes of its
20 periods, where the stand-in runs the whole 20 periods at tt in about 3
minutes at a 10 us hold. A copy of that run stopped after 5000 time points
(``stop after 5000``) had reached 4.2 ps in 266 s: its steps sit near 1 fs
without falling to ngspice's floor, so the run crawls where the others
stop. An option ``delmin = 1e-13`` did not change it. Holding both
terminals through switches until 1 us, as the restart bench does, ended
sample 13 in 10 s at its operating point, but under ``signoff sim`` other
samples then crawled in the same way (sample 17 for 402 s before its step
fell to the floor at 2.6 ps), so the bench keeps its .ic preset.

The bound bench therefore carries a stall guard counted in time points.
It stops the transient after 100 accepted points (``stop after``), and a
run that has not yet passed the release of the hold switch at 1.1 us
prints "stalled at" with the time reached, whether its step fell to the
floor or crawled, and quits with exit code 1 and no figure, which voids
the run; any other run resumes to its end. On the stand-in the bench
passed 1.1 us within 50 points at each of the seven corners and on sample
13 (runs of 0.01 periods with a guard of 50), and its 2-period figures at
tt stayed at 3.47704 V with the guard. A copy of signoff's run folder of
sample 13 ended in 114 s with a guard of 2000 points and in 30 s with 500,
each "stalled" at 2.8 ps with exit code 1. The guard stood at 500 until
the end-sense latch; at 100, runs of 0.01 periods passed 1.1 us at each of
the seven corners and on samples 1, 2, 5, 9, 13, 19 and 22, and a healthy
2-period run at tt passed it after 21 points (stand-in, this guard on the
netlist of commit 996492b). A copy of signoff's run at tt_hot stopped
after one point in 22 s, and each further crawling point cost about 0.1 s
to 0.3 s, so the guard of 100 bounds a crawl near half a minute.
``tests/test_vrect_bound_bench.py``
holds a guard of one point, which must fail on the stub without a figure.
``make signoff`` on the branch with the guard at 2000, on the 8-core
machine otherwise idle, ended every one of the 47 bound runs short of
1.1 us (sample 13 at 2.8 ps, the others where their step fell to the
floor or their operating point failed), the spec group in 357 s and the
fault group in 882 s, of which the no_blanking command alone ran 13.4
minutes; the whole of ``make signoff`` took 1241 s with the verdict
SIGNOFF OPEN and the faults as listed in section 5. The guard bounds a
crawl from the start only; a crawl after 1.1 us is not bounded by it, and
none has been seen under signoff's library, where every other run stops
at the first step or at its operating point.

The power bench likewise ends after a point whose transient stopped short
of its end, with "power bench: the point at ... ended short" and exit
code 1, where it used to go on through its other 19 transients, each
stalling again. Under signoff this cut a power run at tt from 86 s
(median of the seven corners in the two-core timing below) to 4 s
(``signoff sim`` at tt on the schematic). ``tests/test_power_bench.py``
cuts one transient of the block series and one of the passive series at
the start of the counted period, and each must end the bench without a
figure.

The two-core timing of ``.ci/run`` on a clean clone of commit 386820a
(guard at 2000, the power bench without its end, and ``make test``
running signoff after the tests and the stand-in) exited with 0 in 62.7
minutes (3762 s), over the 60-minute budget: the tests and the stand-in
took 30.8 minutes side by side, signoff's spec group 1045 s, in which the
power bench's seven runs took 603 s of run time and the bound bench's 47
runs 629 s, and its
fault group 871 s, where the no_blanking command's patched run alone took
771 s while the other core stood idle for its last 194 s.

Commit a14bccb added the 500-point guard and the power bench's end, and
ran signoff beside the tests and the stand-in so that the cores would stay
busy. Its two-core timing exited with 0 in 67.3 minutes (4039 s): beside
the other work signoff's spec group took 2820 s, so its fault group, which
ends on the no_blanking run, started late and took 1193 s, and the tests
took 20.7 minutes in place of 17.3. ``make test`` runs signoff after the
tests and the stand-in again, and the CI form of the power bench runs its
3 V series alone (commit 74af059): its 2 V series feeds only the stretch
row power_ratio_2v, gates nothing in CI, and was 40 % of a power run
(about 135 s of 337 s at ff_hot on the 8-core machine, 27 s a block
point). The full form still runs both series. The two-core timing of
commit 74af059 then exited with 0 in 58.2 minutes (3490 s), 1.8 minutes
inside the budget: the tests 16.1 minutes beside the stand-in, which ended
25.8 minutes after the start, then signoff in 1944 s, its spec group 952
s and its fault group 991 s. The spec group's largest runs are operating
point searches that fail under the combined library after gmin stepping
and the transient op: the power bench at tt_hot, ss_hot and ff_hot (about
125 s each, against 23 s at tt) and the bound bench at ff_hot (196 s).
Guesses for the bias lines in the power bench, as in the restart and
bound benches, are the next cut of that margin; they are not tried yet.
The no_blanking fault command on the patched branch netlist read 6 pulses
and exited with 1, so the guesses keep that fault caught.

7. Slow sweep through the trip
==============================

``benches/ov_sweep.sp`` sweeps VRECT from 3.35 V to 3.50 V and back over
100 ms at Voc = 3 V, so the block flips, ov_detect trips and releases, and
the bench prints the VDD current averaged over the run and over its worst
source period (design review T2). The three corners of the review ran on
the stand-in on the schematic netlist of this change, beside other runs
on the 8-core machine. They are listed below.

========  ============  ============  ==============  ========
Corner    Trip (V)      Release (V)   Average (uA)    Worst
                                                      period (uA)
========  ============  ============  ==============  ========
tt        3.4085        3.3712        0.206           0.286
ss_cold   3.3949        3.3617        0.173           0.295
ff_hot    3.4263        3.3833        0.285           0.376
========  ============  ============  ==============  ========

The worst period stays below a quarter of the control_current limit of
1.5 uA, so the reader holds its current while VRECT dwells at the trip.
The trip and release on the block lie within 1 mV of the cell figures of
section 2 at tt (108.8 and 70.8 mV over VDD).

8. Flips at VRECT = 3.3 V
=========================

With ov_detect in the block, a flip at the power bench's top point of
VRECT = 3.3 V must start at every corner and sample (design review T1).
The flip bench holds VRECT there, and its runs of 3 periods on the
stand-in, on the schematic netlist of this change, covered the four
corners that the CI form leaves out (tt_cold, tt_hot, ss_hot and ff_cold)
at Voc = 2 V and 3 V and samples 9 to 40 at tt, Voc = 3 V: 40 runs in
1549 s on three workers of the 8-core machine. Every run gave one pulse in
every window of a zero crossing. The control current read 0.269 uA to
0.314 uA (tt_hot, Voc = 3 V) and the largest lag 82.8 us (sample 36),
both within their rows. The CI form covers tt, ss_cold and ff_hot and
samples 1 to 8 in the same way.
