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
were made on the extracted netlist by::

   signoff extract signoff/scratch_trap.toml bridge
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
and Design review of the bias-flip plan, finding P1). The same deck was run
through signoff with a scratch configuration, not kept, that includes the
limits file, lists ``bridge`` and ``power_switch`` with their layouts in
``build/gds`` and schematics in ``build/netlist``, and names both benches::

   signoff sim signoff/scratch_trap.toml bridge_trap --corner tt
   signoff sim signoff/scratch_trap.toml bridge_trap --corner tt --schematic
   signoff sim signoff/scratch_trap.toml bridge_trap [--schematic]

Every run stopped with the message below, printed here for the extracted
netlist at tt::

   doAnalyses: TRAN:  Timestep too small; time = 6.42596e-06,
   timestep = 2.5e-18: trouble with node "vrect#branch"
   run simulation(s) aborted

The time at which each run stopped is listed below. No run reached the
measurement window, so neither figure was printed.

=========  ==================  ==================
Corner     Extracted           Schematic
=========  ==================  ==================
tt         6.43 us             603 us
tt_cold    687 us              0.43 us
tt_hot     0.47 us             0.49 us
ss_cold    686 us              687 us
ss_hot     1.21 us             490 us
ff_cold    0.29 us             687 us
ff_hot     1.04 us             0.22 us
=========  ==================  ==================

The stall comes either within 7 us of the start or between 0.49 and 0.69 ms,
during the first rise of the voltage across Cp. The transient rows that
contain the bridge therefore cannot be judged by signoff on this machine, and
the stand-in of section 3 replaces them.

5. Stand-in against signoff on a DC bench
=========================================

The leakage bench has no bridge, so it runs under both libraries and shows
how far they agree apart from the trap. The figures below are switch_na of the
power_switch schematic, made by::

   signoff sim signoff/scratch_trap.toml leakage --schematic
   python -m lectern_flip.standin design/biasflip/benches/leakage.sp \
       build/netlist/power_switch.spice --corner CORNER

=========  ==================  ==================
Corner     signoff             Stand-in
=========  ==================  ==================
tt         0.109 nA            0.109 nA
ff_hot     7.71 nA             6.29 nA
=========  ==================  ==================

The two libraries agree at tt and differ by 18 % at ff_hot, where the
combined library gives the higher leakage. The resistor and capacitor files
do not change this figure, since the ff section with typical passives gives
the same 6.29 nA. A stand-in figure is
therefore the ngspice library's own, and is not to be read as the figure that
signoff would print.
