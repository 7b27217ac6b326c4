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
              nfets from VDD to VBN that only conduct while VBP sits near VDD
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
section 7).

The logic nodes hold about 10 fC, below ngspice's default charge tolerance
of 10 fC, so the truncation error did not cut the step where a latch
switched. ngspice then solved a latch, its neighbours and the gate driver
inside one step and could leave a latch in a state that no order of its
events reaches. Seen examples were a blanking latch set with the pulse
latch still clear, an arm latch cleared in the middle of a pulse, and
pulses of 35 us that undid their flip. The benches therefore set
chgtol = 1e-16 and hold the step at 50 ns. With the default chgtol, five of
the fourteen corner runs of section 4 showed such states. With 1e-16, the
same five runs gave one clean pulse in every half cycle. A flip bench run
of 15 ms takes about 8 minutes at one corner.

4. Flip bench on the schematic
==============================

``benches/flip.sp`` runs three periods of the source from Cp preset where
the bridge conducts at a zero crossing, and counts over the last two. The
figures below come from ``python -m lectern_flip.rows`` on the working tree
that became the commit after de41be9, with VRECT held at 3.3 V.

=========  ===  ======  ========  =======  =======  =====  =======  =======
Corner     Voc  Pulses  Control   Gamma    Gamma    Width  Current  LX
                        current   VN       VN       max    at off   min, max
                        (uA)      rising   falling  (us)   (mA)     (V)
=========  ===  ======  ========  =======  =======  =====  =======  =======
tt         3    1, 1    0.217     0.825    0.606    19.8   12.7     -0.76,
                                                                    4.16
tt         2    1, 1    0.214     0.824    0.609    19.9   12.6     -0.76,
                                                                    4.17
tt_cold    3    1, 1    0.198     0.815    0.480    20.9   15.5     -0.84,
                                                                    4.23
tt_cold    2    1, 1    0.193     0.813    0.466    21.0   15.6     -0.84,
                                                                    4.23
tt_hot     3    1, 1    0.244     0.767    0.681    19.1   10.0     -0.71,
                                                                    4.09
tt_hot     2    1, 1    0.243     0.766    0.679    19.1   10.1     -0.71,
                                                                    4.09
ss_cold    3    1, 1    0.189     0.805    0.457    21.0   15.6     -0.84,
                                                                    4.23
ss_cold    2    1, 1    0.183     0.799    0.443    21.1   15.7     -0.84,
                                                                    4.23
ss_hot     3    1, 1    0.231     0.749    0.660    19.3   10.3     -0.72,
                                                                    4.09
ss_hot     2    1, 1    0.229     0.752    0.661    19.3   10.3     -0.71,
                                                                    4.09
ff_cold    3    1, 1    0.209     0.821    0.510    20.6   15.2     -0.84,
                                                                    4.23
ff_cold    2    1, 1    0.208     0.819    0.514    20.6   15.1     -0.84,
                                                                    4.23
ff_hot     3    1, 1    0.279     0.782    0.680    19.1   10.3     -0.71,
                                                                    4.09
ff_hot     2    1, 1    0.276     0.784    0.679    19.2   10.1     -0.70,
                                                                    4.09
=========  ===  ======  ========  =======  =======  =====  =======  =======

Pulses give the fewest and the most in any half cycle. Every locked row of
the bench is met at every point: one pulse in each half cycle, at most
0.279 uA against 1.5 uA, and LX from -0.84 V to 4.23 V against -1.0 V and
5.5 V. The stretch row flip_efficiency is missed, 0.443 against 0.8. Flips
with VN rising end at the current zero, within 0.2 mA. Flips with VN falling
start with VN above VDD, so the switch has little overdrive, the current
never reverses within the maximum width, and 10 to 16 mA is left for the
clamp. The gate stays within 0.24 V of VDD through every pulse, while VLOW
comes within 0.012 V of VDD, and passes it by that much at ff_cold.

Those falling flips end at the maximum width, which the table shows as
19.1 us to 21.1 us over the corners. The sizing tool predicted 20.4 us at
ff_hot to 57.2 us at ss_cold (Sizing of the biasflip cells, section 3),
because it trips the ramp at the nfet threshold with a current that follows
T over R. The simulated spread of 1.1 against the predicted 2.8 means that
this delay model does not hold for the drawn reader, and the cause has not
been traced.

The current of each cell was read from a source of its own in a copy of the
netlist, at tt and Voc = 3 V, one step before the 0.4 us deglitch was added.

==============  ============
Cell            Current (nA)
==============  ============
zc_comp         65
flip_pulse      28
zero_current    24
blanking        23
gate_driver     21
bias_ref, EN    52
Total           213
==============  ============

The two fault patches of the flip rows ran on patched copies at tt and
Voc = 3 V. Without blanking, a half cycle held 7 pulses, so the fault is
caught by flip_pulses_most. With the comparator sources four times as wide,
the control current was 0.261 uA, so the fault survives, as design review
R8 predicts. It is listed in ``signoff/pending``.

The 40 mismatch samples of the rows ending in _mc ran once at tt and
Voc = 3 V on the same netlist, in 36 minutes on eight cores. The control
current was 0.200 uA to 0.230 uA. Sample 29 gave one half cycle with no
pulse and one with two, so flip_pulses_least_mc and flip_pulses_most_mc are
missed on 1 of 40 samples and listed in ``signoff/pending``. The other 39
gave one pulse in every half cycle. The cause in sample 29 has not been
traced, and the samples are not part of ``make test`` because of their run
time.

5. Cases
========

``benches/en_cut.sp`` is the flip bench with EN dropped 5 us after the gate
rises in every pulse and raised again after the pulse. At tt and Voc = 3 V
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

6. Second readings
==================

The counters and flip figures of ``benches/flip.sp`` are checked in
``tests/test_rows.py`` on a stub of the block with known pulses: two in one
half cycle, none in the next, and flips of 0.75, 0.8, 0.5 and 0.9. The
bench must read 0 and 2 pulses and the least flips 0.5 and 0.8, and LX at
2 V times 1000/1010 on the stub's divider. As a second simulation, the
flips of the block are set beside the single flips of ``lectern-flip
compare``, which drive the gate of the power stage from an ideal source, at
tt and VRECT = 3.3 V: 0.825 against 0.710 with VN rising and 0.606 against
0.674 with VN falling. The two agree in sign and within 0.12, well inside a
factor of 2. The cause of the difference, which puts the block's rising
flip ahead of the ideal gate, has not been traced.

7. Open points
==============

The restart timer and ov_detect are not built, so the control current above
leaves out their 50 nA of budget. The power bench is not built, so the power
rows, the cold-start row and the quarter-width fault are open. The control
cells have no layout yet.
