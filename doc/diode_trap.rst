..
   ---------------------------------------------------------------------------
   diode_trap.rst  Bridge diode trap and its stand-in runs
   ---------------------------------------------------------------------------

================================
Bridge diode trap and stand-in
================================

1. Bench
========

The ``bridge`` cell contains four ``sky130_fd_pr__diode_pw2nd_05v5`` diodes of
400 um2 (perimeter 80 um). The ``bridge_trap`` testbench drives the cell from
the transducer model of the specification with VRECT held by a DC source, and
simulates three periods. Both figures are taken over the last two periods.

The bench conditions are listed below.

=============  ========  =============================================
Quantity       Value     Note
=============  ========  =============================================
Voc            3.0 V     open-circuit amplitude of the transducer
VRECT          1.0 V     DC source
Transient      15 ms     three periods of 200 Hz, step 2 us
Window         5-15 ms   last two periods
=============  ========  =============================================

The bench prints the figures below.

=============  ======  ===================================================
Figure         Unit    Definition
=============  ======  ===================================================
bridge_ua      uA      average current into VRECT
bridge_vd      V       (max(V(VP) - V(VN)) - min(V(VP) - V(VN))) / 2,
                       less VRECT, halved: one diode drop at peak current
=============  ======  ===================================================

2. Full-bridge formula
======================

The average current of a full bridge on a current source with capacitance Cp
is I = 4 f Cp (Voc - VRECT - 2 Vd), and zero where the bracket is negative.
The formula takes one fixed drop and no loss in Rp. Because the bench reports
the drop at peak current, which is larger than the drop at which conduction
starts and ends, the formula reads low. A simulation is accepted when it lies
within 25 % of the formula, which still fails a factor of two and a wrong sign.

3. Bridge current with the ngspice library
==========================================

3.1 Normal operation
--------------------

The stand-in runner writes the signoff deck with the kit's ``libs.tech/ngspice``
library at the corner of the limits file and runs it in ngspice with one
thread. The process corner is the library's section of the same name. For the
slow and fast corners the section is written out with the resistor and
capacitor files of the corner in place of the typical ones, because the
library pairs those files with typical transistors only. The figures below
were made on the extracted netlist of ``signoff extract`` by::

   make extract
   python -m lectern_flip.standin design/biasflip/benches/bridge_trap.sp \
       build/extracted/bridge.spice --corner CORNER

=========  ===========  ===========  ===========  =========  =======
Corner     bridge_ua    bridge_vd    Formula      Ratio      Agree
=========  ===========  ===========  ===========  =========  =======
tt         21.64 uA     0.620 V      18.23 uA     1.187      yes
tt_cold    17.55 uA     0.694 V      14.71 uA     1.194      yes
tt_hot     26.96 uA     0.524 V      22.86 uA     1.179      yes
ss_cold    17.55 uA     0.694 V      14.71 uA     1.194      yes
ss_hot     26.96 uA     0.524 V      22.86 uA     1.179      yes
ff_cold    17.55 uA     0.694 V      14.71 uA     1.194      yes
ff_hot     26.96 uA     0.524 V      22.86 uA     1.179      yes
=========  ===========  ===========  ===========  =========  =======

The formula and the ratio were computed by ``lectern_flip.bridge.compare``
from the printed bridge_ua and bridge_vd. The same command on the schematic
netlist (``build/netlist/bridge.spice``) at tt, ss_cold and ff_hot gave the
same figures to four digits. The wiring capacitance of the layout, at most
0.14 pF on a node, does not show at 200 Hz.

Note that the current law of the pw2nd_05v5 model carries no process
parameter, so the bridge figures depend on temperature only. The ratio to the
formula is 1.18 to 1.19 at every corner.

3.2 Run time
------------

One run takes about 11 s, of which about 10 s is the loading of the library.
The transient itself takes under 0.1 s.

4. Stall under signoff
======================

signoff loads the kit's ``libs.tech/combined`` library, whose pw2nd_05v5 has a
series resistance of about 1e-11 Ohm (lectern-flip architecture, section 13,
and Design review of the bias-flip plan, finding P1). The bench is listed in
``signoff/biasflip.toml`` without a row, so signoff runs it only on request::

   signoff sim signoff/biasflip.toml bridge_trap --corner CORNER
   signoff sim signoff/biasflip.toml bridge_trap --corner CORNER --schematic

Every run stopped with the message below, printed here for the extracted
netlist at tt::

   doAnalyses: TRAN:  Timestep too small; time = 0.000602921,
   timestep = 2.5e-18: trouble with node "vrect#branch"
   run simulation(s) aborted

The time at which each run stopped is listed below. No run reached the
measurement window, so neither figure was printed.

=========  ==================  ==================
Corner     Extracted           Schematic
=========  ==================  ==================
tt         603 us              603 us
tt_cold    687 us              0.43 us
tt_hot     7.89 us             0.49 us
ss_cold    2.08 us             687 us
ss_hot     1.17 us             490 us
ff_cold    1.29 us             687 us
ff_hot     490 us              0.22 us
=========  ==================  ==================

The stall comes either within 8 us of the start or between 0.49 and 0.69 ms,
during the first rise of the voltage across Cp. The transient rows that
contain the bridge therefore cannot be judged by signoff on this machine. They
stand in ``signoff/pending`` with reasons that start with 'tool:', and the
stand-in of section 3 will judge them once their benches exist.

5. Stand-in against signoff on a DC bench
=========================================

The leakage bench has no bridge, so it runs under both libraries and shows
how far they agree apart from the trap. The table is of the former 1100/0.5
switch, before the resize of Sizing of the biasflip cells, section 3. The stand-in takes either library
(``--models combined`` or ``--models ngspice``). The figures below are
switch_na in nA, made by::

   signoff run signoff/biasflip.toml
   python -m lectern_flip.standin design/biasflip/benches/leakage.sp \
       NETLIST --corner CORNER --models LIBRARY

with NETLIST either ``build/extracted/power_switch.spice`` or
``build/netlist/power_switch.spice``.

=========  ========  ===================  ===================  ==========
Corner     signoff   Extracted, combined  Schematic, combined  Extracted,
                                                               ngspice
=========  ========  ===================  ===================  ==========
tt         0.259     0.259                0.109                0.259
tt_cold    0.156     0.156                0.0084               0.156
tt_hot     3.96      3.96                 3.81                 3.96
ss_cold    0.154     0.154                0.0073               0.155
ss_hot     2.06      2.06                 1.93                 2.87
ff_cold    0.161     0.161                0.011                0.159
ff_hot     7.92      7.92                 7.71                 6.44
=========  ========  ===================  ===================  ==========

The stand-in with the combined library gives signoff's figure at every corner.
At ff_hot, the corner of the row, the schematic gives 7.71 nA against 7.92 nA
from the layout, 2.7 % apart. ``tests/test_leakage.py`` repeats that
comparison in every test run with a bound of 15 %, which fails a factor of 2.

At the cold corners the extracted figure is about 0.15 nA higher than the
schematic's. The layout is extracted as 44 separate fingers, and ngspice
places its gmin of 1e-12 S across each junction, so 3.3 V drives about
0.15 nA through them. With ``.option gmin=1e-15`` added to the tt_cold decks,
both netlists gave 1.8 pA to 1.9 pA. The offset makes the row's figure higher,
never lower, and is under 2 % of the limit.

The two libraries agree on the extracted netlist except at ss_hot and ff_hot,
where the ngspice library gives 39 % more and 19 % less. A stand-in figure is
therefore the ngspice library's own, and is not to be read as the figure that
signoff would print.

6. Sidewall knee under the ngspice library
==========================================

The kit's ``libs.tech/ngspice`` library has a trap of its own. A transient
stops with "Timestep too small" where the forward bias of a pw2nd diode of
the bridge size passes 0.1 V slowly, which is the sidewall grading knee of
the model (junction potential php = 0.2 V at the default forward-bias
coefficient of 0.5). The AC capacitance and the DC current of the diode are
smooth through that point, and a trapezoidal run with large steps shows the
current ringing after it, so the jump is in the junction charge of the
sidewall.

The smallest case is ``tests/cases/pw2nd_ramp.sp``: one 20 um x 20 um diode
driven through 1 kOhm from 0 V to 0.2 V forward in 1 ms. It stops at 0.5 ms
at every corner temperature tried (-20, 27 and 85 C) and under every option
below. The same ramp runs with a perimeter of 10 um or less.

==========================================  ==========================
Option tried on the ramp                    Result
==========================================  ==========================
chgtol 1e-12 and 1e-10, abstol 1e-9         stops at 0.1 V forward
reltol 1e-2, vntol 1e-4, trtol 50           stops at 0.1 V forward
method=gear, itl4=500, gmin 1e-9            stops at 0.1 V forward
a 0.1 pF, 1 pF or 10 pF capacitor across    stops at 0.1 V forward
perimeter 0 um or 10 um                     runs
==========================================  ==========================

Whether a longer run survives depends on where its time steps land. The
bridge bench alone has run through at all seven corners, while the power
stage, whose terminals cross the knee at every onset of conduction, stopped
in most runs of four periods under each of gmin 1e-10 and 1e-9 S, reltol
1e-3 and 1e-4, method=gear and trap, maximum steps from 0.29 us to 1.1 us,
pin capacitors of 1 pF and 5 pF, an initial condition on Cp, and three ways
of driving the gate. A single flip from the end of conduction crosses the
knee fast and has completed in all 20 runs made of it so far, over tt,
ss_cold and ff_hot (``design/biasflip/benches/flip_once.sp``).

``tests/test_trap.py`` keeps the ramp as an expected failure, strict, so the
test fails once the trap is gone and the listed row can be removed. The
periodic bias-flip runs of ``lectern-flip compare`` meet the trap, which is
why the proof of the power model is listed in ``signoff/pending``. No model
file of the kit is copied or changed to get round it.

7. Cause and the sidewall fold
==============================

The stop comes from ngspice 45, not from the kit's card. Above the forward
limit fcs*php of its sidewall, the level 3 diode of ngspice 45 writes the
sidewall depletion charge with the continuation constant F1 of the bottom
junction (pb = 0.729 V, mj = 0.44), where the sidewall's own constant
belongs (php = 0.2 V, mjsw = 0.0009). The charge therefore jumps by about
0.32 V times the sidewall capacitance at 0.1 V forward, 0.9 fC for a 20 um
square, and a slow crossing leaves Newton no solution on any step shorter
than the time the circuit takes to supply that charge. A voltage ramp across
the diode on the kit's library shows the jump as 3.55 fC taken between
0.098 V and 0.102 V against 2.66 fC over the next 4 mV. Later ngspice
releases give the sidewall its own constant.

The stand-in therefore folds the sidewall of every pw2nd instance into its
area. Each ``perim`` (or ``pj``) is set to 0 and its length times jsw/js,
0.218 um, is added to the area, with jsw and js read from the kit's pw2nd
card. This keeps the saturation current at the model's reference
temperature. The knee current and the junction capacitance grow with the
area by 4.4 % less the sidewall's own 0.5 %, which is about 20 fF on a
bridge diode. The fold is made on the copy
of the netlist in the run folder, never on a kit file or a netlist of the
project, and ``--sidewall keep`` turns it off.

The checks below are in ``tests/test_fold.py``.

===========================================  =================================
Check                                        Result
===========================================  =================================
forward current at 0.3, 0.5 and 0.7 V,       within 1 %
folded against kept
bridge bench at VRECT = 1.0 V, tt, folded    within 1 %
against kept
ramp of section 6, folded                    runs through
ramp of section 6, kept                      stops, strict expected failure
===========================================  =================================

With the fold, the periodic runs of ``lectern-flip compare`` complete at
every point at tt once the power stage carries ``lx_clamp`` (Sizing of the
biasflip cells, section 5). Without the clamp, LX rings on the inductor
after each pulse and the runs at VRECT = 3.3 V still stop, which is a
property of the bench, not of the diode.

