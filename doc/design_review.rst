..
   ---------------------------------------------------------------------------
   design_review.rst  Review findings and the runs that cover them
   ---------------------------------------------------------------------------

===================================
Design review of the bias-flip plan
===================================

1. Findings of the first review
===============================

The first review of the plan (Design review of the bias-flip plan, sections 1
and 2) found the cases below. The last column names the test or run that
covers each, or the step of the order of work (lectern-flip architecture,
section 15) that will cover it. Step 1 is the power stage, step 2 the sizing
core, step 3 the control cells, step 4 the whole block after extraction and
step 6 the ADC.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At VRECT = 3.3 V the switch sits near VN, because VN and LX carry
       several picofarads against about 1 pF on VP. Its overdrive collapses
       once VN passes about 2.3 V, and the flip efficiency falls to 0.55 to
       0.69 at tt, not the 0.86 of a VRECT/2 model.
     - blocks the 15 % proof
     - The tool models each flip direction from the capacitive division, and
       the flip bench prints the efficiency of both directions.
     - ``lectern-flip compare`` at tt (Sizing of the biasflip cells, section
       5): every periodic point agrees within 15 %, 1.11 at 3.3 V. Single
       flips with the clamp give 0.71 (VN rising) and 0.67 (VN falling) at
       3.3 V against 0.52 and 0.71 predicted, because the clamp carries the
       current left when the switch pinches off. The flip bench on the
       schematic of the whole block gives 0.75 to 0.83 with VN rising and
       0.44 to 0.68 with VN falling over the corners (Flip control of the
       biasflip rectifier, section 4), so the bootstrapped gate drive stays
       the rival design for the falling direction.
   * - R2
     - LX has no path when the switch opens with current in the inductor, so
       it swings to tens of volts on every mistimed flip.
     - blocks release
     - ``lx_clamp``: a pw2nd diode from VSS to LX and one from LX to VRECT.
       EN gates only the start of a pulse.
     - the cell passes drc, lvs and pex in ``signoff run
       signoff/biasflip.toml``. The overvoltage bench, which leaves the clamp
       out, shows LX at +26 V and -19 V (section 4). On the schematic of the
       whole block, ``make standin`` gives LX from -0.84 V to 4.23 V over the
       seven corners at both amplitudes. ``benches/en_cut.sp`` drops EN 5 us
       into every pulse: at tt the pulses keep their widths (15.8 to 19.8 us
       against 15.7 to 19.9 us) and flips (0.82 and 0.61 against 0.82 and
       0.61). Flip control of the biasflip rectifier, sections 4 and 5.
   * - R3
     - A pulse timed by an RC delay spreads by 1.73 over the corners, so the
       width error reaches 0.33 to 0.42 and power_ratio_3v falls to about 2.8.
     - likely blocks power_ratio_3v
     - The pulse ends at the zero crossing of the switch current. The
       current-starved delay is only the maximum width.
     - ``zero_current`` and the flip bench (Flip control of the biasflip
       rectifier, section 4): flips with VN rising end within 0.2 mA of the
       current zero. Flips with VN falling at VRECT = 3.3 V end at the
       maximum width of 19 to 21 us with 10 to 16 mA left, which the clamp
       carries into VRECT, because VN stays above VDD and the switch loses
       its overdrive (R1).
   * - R4
     - A static gate on a slow one-shot ramp conducts through both devices at
       its threshold, 0.8 to 3.8 uA at 400 flips/s.
     - blocks control_current
     - Every ramp and comparator output is read by a current-starved Schmitt
       stage or long-channel inputs, each with a budget line.
     - every ramp and comparator output of the control is read by
       ``reader``, a Schmitt stage starved at 10 nA and 40 nA, then an
       L = 8 um inverter. The flip bench gives at most 0.279 uA of control
       current over the corners, with the current of each cell in Flip
       control of the biasflip rectifier, section 4.
   * - R5
     - A 1600/0.5 um switch leaks 7.8 to 14.6 nA at ff_hot against 10 nA.
     - blocks switch_leakage
     - The tool sizes the switch against the leakage of the back-to-back
       pair and the body selector at ff_hot, and its on-resistance at
       ss_hot. It chose 2300/1.0 um in 92 fingers of 25 um.
     - switch_leakage in ``signoff run signoff/biasflip.toml``: at most
       8.19 nA (ff_hot) for 2300/1.0, met at all seven corners on the
       extracted netlist. It was 7.92 nA for the former 1100/0.5.
       ``tests/test_leakage.py`` compares the ff_hot figure with the schematic
       netlist (Bridge diode trap and stand-in, section 5).
   * - R6
     - A level shifter with NMOS inputs in the VLOW well sees +0.5 to +0.68 V
       on its off input while the bridge conducts and leaks about 0.3 uA/um.
     - degrades control_current
     - PMOS inputs with sources on VDD and a cross-coupled NMOS latch in the
       VLOW well.
     - ``benches/level_shift.sp`` at ff_hot: 1.65 nA from the driver supply
       with VLOW at -0.7 V and the pull-down on (0.044 nA at tt).
   * - R7
     - VLOW rises to about 2.5 V during a flip, so a driver between VLOW and
       VDD loses its pull-up and the gate floats.
     - puts the pulse rows at risk
     - The pull-up is driven from the VSS..VDD domain and only the pull-down
       sits on VLOW.
     - the flip bench prints the least VDD - VLOW and the gate droop. VLOW
       reaches VDD in flips with VN falling at VRECT = 3.3 V (least
       VDD - VLOW -0.012 V at ff_cold), while the gate stays within 0.24 V
       of VDD at every corner, so the pull-up holds the gate.
   * - R8
     - Three of the specified faults may survive a design that meets its
       budgets.
     - the fault entries may not fail
     - The patches stay as specified. A survivor is listed with its
       analysis, and the design is never weakened to catch it.
     - the guard-ring fault is an entry and is caught by lvs. no_blanking
       and mirror_times_four are entries run by signoff on patched copies
       through the stand-in: no_blanking is caught by flip_pulses_most
       with 5 pulses in the window of the first flip (K1), and with 6 on
       the netlist with lx_damp with the flip bench at itl1 = 30000, and
       mirror_times_four survives at 0.3016 uA against 0.2094 uA, listed in
       ``signoff/pending`` (Flip control of the biasflip rectifier,
       section 6). quarter_switch is an entry run by signoff through the
       stand-in's power bench and survives at a ratio of 5.469 against
       7.539 clean (Power of the biasflip rectifier, section 6), listed in
       ``signoff/pending``.
   * - R9
     - A full VRECT search at every corner overruns the CI budget.
     - blocks the CI time budget
     - Five points a rectifier, a parabola through the best three, two
       periods a point, one ngspice process a corner.
     - ``benches/power.sp`` runs the 30 points of a corner in 20
       transients of one ngspice process, the bridge alone beside the block
       in each. One period a point, the CI form, took 339 s at tt on the
       8-core machine, and two periods 637 s, with every figure within
       0.3 % (Power of the biasflip rectifier, section 4). The wall time of
       the full form's run at ss_cold is in the README; the extracted run
       waits for the top layout.
   * - R10
     - The bridge drop in the kit is 0.50 to 0.68 V at 50 to 100 uA, not
       0.45 V.
     - degrades the budgets
     - The tool takes the diode law from the kit at the actual current.
     - the bridge bench prints the drop at peak current, 0.52 to 0.69 V over
       the corners (Bridge diode trap and stand-in, section 3). The tool
       sweeps the diode law at every corner and takes the drop where Cp has
       sagged at the zero crossing. ``lectern-flip compare`` puts the bridge
       power within 2 % to 7 % of ngspice at four values of VRECT at tt.
   * - P1
     - signoff's combined library gives the pw2nd diode about 1e-11 Ohm of
       series resistance, and any bridge transient stops with "Timestep too
       small".
     - blocks every transient row under signoff
     - The transient rows are 'tool:' rows, and the same decks run on the
       extracted netlist with the ngspice library as the stand-in.
     - confirmed by ``signoff sim signoff/biasflip.toml bridge_trap`` at all
       seven corners, extracted and schematic (Bridge diode trap and
       stand-in, section 4). ``tests/test_bridge.py`` runs the stand-in on
       the extracted bridge and compares it with the full-bridge formula.
   * - P2
     - The kit's ngspice library stops a transient with "Timestep too
       small" where a pw2nd diode of the bridge size passes 0.1 V forward
       slowly, the knee of its sidewall charge. The power stage meets it at
       most onsets of conduction.
     - blocks the periodic runs of the power stage on the stand-in
     - The cause is ngspice 45, which takes the sidewall charge past
       fcs*php with the bottom junction's constant. The stand-in folds each
       pw2nd sidewall into its area by jsw/js on its copy of the netlist.
       No kit model file is changed.
     - ``tests/cases/pw2nd_ramp.sp`` and ``tests/test_trap.py`` (a strict
       expected failure with the sidewall kept), ``tests/test_fold.py``,
       Bridge diode trap and stand-in, sections 6 and 7. Listed as
       ``lectern:case:pw2nd_ramp``.

2. Cases of the second review
=============================

A second reading of the plan (Design review of the bias-flip plan, section 3)
found the cases below. Each held for the plan. The parts that carry their
fixes are not built yet, apart from the bridge wells, so each rule stands in
the description of its part in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With VRECT stored at 3.3 V and the beam restarting at Voc = 3 V, the
       bridge needs 4.5 V across Cp and never conducts. No comparator edge
       arrives, so flipping never resumes.
     - blocks operation after a stall
     - ``restart``: a kick timer, restarted by every flip, starts one flip
       after a source period without one.
     - the case holds for the bridge alone: with VRECT held at 3.3 V and Cp
       preset to its open-circuit steady state it takes -0.16 pC in six
       periods (reverse leakage) while VP - VN peaks at 3.00 V (section 4).
       ``restart`` is in the top cell and its rows ``restart`` and
       ``restart_mc`` run on the stand-in (Restart timer and overvoltage
       block of biasflip, section 3). From the same preset the block stays
       stalled until a kick, and without the timer it gives no pulse
       (section 8, T4).
   * - S2
     - An upper bridge diode whose deep n-well sits on VRECT is forward
       biased against that well while it conducts, and the p-well, deep
       n-well and substrate form a vertical PNP to VSS.
     - loses power, latch-up risk
     - Each upper diode of ``bridge`` and ``lx_clamp`` has its own deep
       n-well, tied to its anode by one metal1 ring over both tap rings.
     - fixed in the layouts of step 1. Neither the diode model nor LVS sees
       the well junction, so the project's well-tie check
       (``python -m lectern_flip.wells``) reads each deep n-well's net from
       the GDS against ``design/biasflip/wells.toml``. The fault
       ``upper_wells_on_vrect`` puts the wells back on VRECT, passes drc and
       lvs, and fails that check (section 3).
   * - S3
     - Nothing limits VRECT, so a lightly loaded store climbs past the 5.5 V
       rating of the terminals within a second.
     - device overstress
     - ``ov_detect`` blocks the start of a flip while VRECT is above
       VDD + 100 mV.
     - the case holds: ideal flips at every zero crossing raise VRECT on
       1 uF from 3.2 V to 3.66 V in two periods, 46 uA on average (section
       4). ``ov_detect`` is in the top cell, and the block on 1 uF stops at
       3.477 V (rows ``vrect_bound`` and ``vrect_bound_mc``, Restart timer
       and overvoltage block of biasflip, section 4).
   * - S4
     - Dividing by the net power with EN low charges the control current to
       the bridge and inflates the ratio, 2.79 reading 3.06 at -20 C.
     - inflates the power rows
     - The divisor is the VRECT power of the ``bridge`` cell alone.
     - the power bench divides by the VRECT power of the ``bridge`` cell
       alone, on its own transducer in the same transient. The hand value
       of the bridge is held by a test (Power of the biasflip rectifier,
       section 3).
   * - S5
     - A parabola through three rising points peaks beyond the 3.3 V limit
       and overstates the bias-flip power by 27 %.
     - inflates the power rows
     - The peak is used only where the best point is interior and the peak
       lies between its neighbours. 3.3 V is always a point.
     - the power bench keeps 3.3 V among the bias-flip points and takes
       the parabola's peak only under both conditions. Stub cases hold a
       peak between points, a best first point and a best last point whose
       parabola would reach past it (``tests/test_power_bench.py``).
   * - S6
     - The ADC ramp follows 1/(R*C), so a mid-scale input reads 97 to 166
       over the corners, and no locked row sees a gain error.
     - wrong VRECT readings
     - A background loop trims the ramp current against a VDD-divided full
       scale. An own row holds the code error within 2 LSB.
     - not built yet (step 6). The row is listed in ``signoff/pending``.

3. Well ties
============

The extracted netlists of ``bridge`` and ``lx_clamp`` contain the four and
two diodes of the schematic and no well junction, so LVS passes whatever net
a deep n-well sits on. The project's well-tie check extracts the connectivity
of the GDS with KLayout: n+ taps join the nwell and the deep n-well under
it, p+ taps join the p-well that the deep n-well isolates, and contacts and
metal up to metal3 join the labels. Each deep n-well is reported as the pair
of its own net and the net of the p-well inside it, and the pairs must equal
those of ``design/biasflip/wells.toml``. The pairs found in the cells of step 1
are listed below (``make wells``).

=============  =================================
Cell           Deep n-well / p-well
=============  =================================
bridge         VN / VN, VP / VP
lx_clamp       LX / LX
power_switch   VRECT / VLOW
flip_switch    none
body_select    none
=============  =================================

The fault ``upper_wells_on_vrect`` ties the deep n-well of every upper diode
to VRECT again. Under it ``signoff run`` passes drc and lvs on every cell,
and the well-tie check fails ``bridge`` and ``lx_clamp``. The check's own
tests draw a well tied to its anode, one tied to VRECT and one with no n+
tap, and refuse a missing or garbled layout and rules file.

The guard-ring fault of the specification, ``no_switch_guard_ring``, asks the
generator for no ring round the switch. It is caught by lvs, which reports
the ports G and VLOW shorted, because the VLOW label then falls on the gate
bar. Magic's full rules also report the fingers more than 15 um from a p+ tap
(LU.2), 89 times, so drc fails as well.

4. Runs of the second review's cases
====================================

The shortest run that shows each case was made on the extracted cells of
step 1 at tt with the stand-in (kit's ``libs.tech/ngspice`` library). The
figures below come from these commands::

   python -m lectern_flip.standin design/biasflip/benches/stall.sp \
       build/extracted/bridge.spice --corner tt
   python -m lectern_flip.standin design/biasflip/benches/overvoltage.sp \
       build/extracted/bridge.spice build/extracted/power_switch.spice --corner tt

=================  ==============  ==============  =====================
Bench              Figure          Value           Note
=================  ==============  ==============  =====================
stall              charge_pc       -0.164 pC       into VRECT, 30 ms
stall              vpn_max         3.00 V          bridge needs 4.5 V
overvoltage        vrect_5ms_v     3.380 V         from 3.2 V on 1 uF
overvoltage        vrect_10ms_v    3.659 V
overvoltage        charge_uc       0.459 uC        46 uA over 10 ms
overvoltage        terminal_max_v  4.25 V
overvoltage        lx_max_v        26.4 V          no lx_clamp
overvoltage        lx_min_v        -19.2 V         no lx_clamp
=================  ==============  ==============  =====================

The overvoltage bench drives the gate 3.3 V above VLOW for a fixed half
period of the L-Cp resonance at each zero crossing of the source current.
That drive flips harder than the planned driver at high VRECT (R1), so the
rise is an upper bound. The 46 uA agree with the estimate of 47 uA behind
case S3. The bench leaves ``lx_clamp`` out, and the fixed pulse leaves current
in the inductor, so LX swings to +26 V and -19 V, which is the case of R2.

5. Cases of the control-cell review
===================================

The review of the first control cells (Design review of the bias-flip plan,
sections 5 and 6) found the cases below. L1, U2, U3 and U4 belong to the
flip at the end of conduction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The comparator fires when the lower terminal rises back through
       ground, about 0.5 ms after the zero crossing of the source current,
       which costs about 24 % of the power.
     - loses power
     - ``zc_comp`` trips at the end of conduction on a replica pw2nd diode,
       and the own row flip_lag holds the lag within 100 us.
     - the own rows flip_lag and flip_lag_mc on the stand-in. The full
       form on the netlist of commit 17e5398 gave lags of -43.6 us to +66.6 us over the
       seven corners and both amplitudes, and +3.8 us to +66.2 us over the 40 seeds
       (Flip control of the biasflip rectifier, sections 4 and 5). The
       ideal-gate bench delayed by the measured lag loses 0.03 % to 0.26 % of the
       power at tt, ss_cold and ff_hot, against 24 % at the old 0.52 ms
       (lectern-flip sizing of the biasflip cells, section 8). Listed as
       'tool:' rows under ``biasflip:spec:flip_lag`` and
       ``biasflip:spec:flip_lag_mc`` while signoff's library stalls the
       bridge.
   * - L2
     - The stand-in seeded its mismatch samples with ``set rndseed``, which
       ngspice 45 does not apply to agauss, so each run of a sample drew a
       new mismatch.
     - the 40-sample rows report a new draw each run
     - The stand-in writes ``.option seed=N`` into the deck of every sample
       and nothing of rndseed.
     - ``tests/cases/agauss_seed.sp`` and ``tests/test_standin.py``: one seed
       prints the same draw twice, two seeds print different draws, and the
       seed stands in the deck. The 40 samples were run again on fixed
       seeds and a miss reproduced to the last digit (Flip control of the
       biasflip rectifier, section 5).
   * - L3
     - CI took 126 CPU-minutes, and on two cores the stand-in started eight
       workers whose runs passed a 40-minute limit.
     - blocks the CI budget
     - A CI form and a full form of the stand-in, workers bounded by the
       CPUs the process may use, runs bounded by their periods and step
       hold, and the step dependence traced before more benches are added.
     - ``python -m lectern_flip.rows`` in two forms (``make standin``,
       ``make standin-full``), workers from ``os.sched_getaffinity`` and a
       guard of 180 minutes only against a hung run, with tests of both
       forms and of the worker count in ``tests/test_rows.py``. The step
       dependence was traced to latches that change state within one solver
       step while a reader snaps. Decoupling the bias lines and trtol = 1
       made them rarer but did not remove them. The latches are now
       ``sr_hold`` cells whose held node moves at most 0.35 V in a 1 us step
       (``benches/sr_hold.sp``, ``tests/test_sr_hold.py``), and the flip
       bench holds the step at 1 us, where every figure at tt is within
       0.5 % of a 10 ns hold and the full form of 54 runs met every row
       (Flip control of the biasflip rectifier, sections 3.4, 3.5 and 4).
       ``.ci/run`` on a clean clone of b87e3c0, confined to two cores with
       an empty HOME, had taken 88 minutes (5285 s); on a clean clone of
       babce0a, at a 1 us hold with KLU, it took 22 minutes (1322 s).
   * - L4
     - The two flip faults ran only inside the stand-in's own list, not as
       entries of the configuration.
     - the specification's faults are not entries
     - Both are ``[[fault]]`` entries whose command runs the stand-in on the
       copy that signoff patches.
     - ``no_blanking`` and ``mirror_times_four`` are ``[[fault]]`` entries
       whose command, ``python3 -m lectern_flip.rows --fault ROW``, runs the
       flip bench in its fault form (one period, the half cycle of the
       first flip counted) at tt and Voc = 3 V on the copy. On the netlist
       of 820aaa6 it catches no_blanking (44 pulses in the half cycle) and
       finds mirror_times_four surviving at 0.2447 uA, listed as
       ``biasflip:faults:mirror_times_four`` (Flip control of the biasflip
       rectifier, section 6).
   * - L5
     - The end signal E of a pulse that ended at the current zero lasted
       about 0.5 ns, because the zero-current reading collapses as soon as
       the pulse latch drops P. Only the few femtofarads of the NOR latch
       let it reset in time; a latch with a held node set again.
     - a pulse that does not end, found when the latches were held
     - The deglitch of the reading is reset through the reading only while
       the pulse runs, and afterwards only once the latch's held node PBL
       is high, so E holds until the latch has reset whole.
     - the flip bench on the held latches: 26 gate rises in two periods at
       tt before the fix, 6 after, and one pulse in every half cycle over
       the full form (Flip control of the biasflip rectifier, section 3.4).
   * - U1
     - The first CI form needed about 550 core-minutes of simulation.
     - blocks the CI budget
     - Samples at one amplitude, short forms, and a longer step hold once the
       step dependence is traced.
     - the CI form of the flip rows is 140 ms of simulated time and the two
       flip faults 20 ms more in their one-period form, at a 1 us hold,
       and the two-core ``.ci/run`` took 22 minutes. At about 0.15
       core-minutes a millisecond with flips, and much less without, the
       remaining benches of the budget table are estimated at about 28
       minutes more on two cores (Flip control of the biasflip rectifier,
       section 3.6). With the replica comparators a flip run takes about
       twice as long, and the two-core ``.ci/run`` on a clean clone of
       1d6b732 took 47 minutes, so those benches no longer fit as
       estimated (README, section 3).
   * - U2
     - A lag measured from the zero crossing of the source current fails at
       Voc = 2 V even for a perfect detector.
     - blocks an own row
     - The lag is measured from the end of conduction.
     - ``benches/flip.sp`` takes the end of conduction as t0 - asin(Vpk /
       (Rp Ip)) / omega, with Vpk the largest V(VP) - V(VN) from the
       window's opening to the pulse; ngspice 45 has no asin, so it is
       taken through atan. ``tests/test_rows.py`` holds it against the hand
       value on a stub with pulses at +446 us and -965 us, which a swapped
       sign of the conduction term would move by 91 us and 70 us and a
       factor of 2 in it by 46 us and 35 us. At Voc = 2 V the full form
       gave +8.0 us to +9.7 us at tt and -43.6 us to
       +47.5 us over the corners, within the row.
   * - U3
     - The replica was sized by area alone, with the sensing transistor's
       body on the substrate, so the tool's threshold would be off by about
       75 times.
     - fails a second reading
     - Densities count js A + jsw P, and the tool models the body as drawn.
     - the body of the sensing nfet is on its source, in an isolated p-well
       on the terminal, and ``sizing.replica_trip`` models that body (and
       the substrate one, for the test that it trips far lower). The DC
       sweep ``benches/zc_trip.sp`` trips at 0.946 to 0.969 of the tool's
       current at tt, ss_cold and ff_hot (``tests/test_zc_trip.py``, within
       25 %), and the tail bench ``benches/zc_tail.sp`` fires within 6 % of
       the tool's scaled response (``tests/test_zc_tail.py``, within 15 %).
       Flip control of the biasflip rectifier, section 8.
   * - U4
     - Windows centred on the zero crossings cannot tile the span from 5 to
       15 ms, and the first flip falls inside the first period.
     - flip_pulses_least fails by the bench
     - The long form counts the four windows after the first period.
     - ``benches/flip.sp`` and ``benches/en_cut.sp`` count in windows
       centred on the zero crossings, a quarter period either side: the
       long form the crossings at 5, 7.5, 10 and 12.5 ms, the short forms
       only windows they simulate whole. Stub cases in
       ``tests/cases/`` hold a pulse 1 us either side of a window edge, a
       pulse 80 us before a crossing and two pulses 1 us either side of
       one crossing (``tests/test_rows.py``). The full form met both
       pulse rows at every corner and seed with these windows.

6. Cases of the replica-comparator review
=========================================

The review of the replica comparators and the next steps (Design review of
the bias-flip plan, section 7) found the cases below. K2, K3 and K4 belong
to the end of the pulse and the LX ring, which step 3 closes before
``gate_driver`` is laid out, and K5 and K6 to the layout of the whole block
in step 4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The fault run of no_blanking counted only the window of the first
       flip. Without blanking the fire signal never drops, so the block
       flips once and stops, and the patched copy met flip_pulses_most.
     - a specification fault survives by the bench
     - The patched copy is judged on both pulse rows over a run that counts
       at least two windows after the first flip.
     - the entry ``no_blanking`` runs the windows form (two periods, the
       windows of 2.5, 5 and 7.5 ms) and judges flip_pulses_least and
       flip_pulses_most on that one run. On patched copies of commit
       bc8cddc the clean copy read 1 and 1 pulses and the patched copy 1
       and 5, so flip_pulses_most catches it. The patched block fires again
       after each pulse once its operating point holds the preset; the
       reading of one pulse and then none came from runs through source
       stepping (Flip control of the biasflip rectifier, sections 5 and
       6). ``tests/test_rows.py`` runs the command on stubs that flip once
       and stop, flip once in each window and flip twice in a window.
   * - K2
     - Flips with VN falling ran 3.8 us past the reversal of the inductor
       current and gave back a quarter of the flip, and flips with VN
       rising reached only 0.714 because the switch chokes once VN passes
       about 2.3 V.
     - costs about 15 % of the power, misses the flip_efficiency stretch
       row
     - ``zero_current`` is mended first, with the own row
       switch_off_current on the reversed current at the gate's fall, and
       the overdrive is raised for both directions.
     - the end of the pulse is mended: flip_pulse ends it when the
       zero-current reading changes after the least width, and each
       zero_current pair compares against a reference branch of its own.
       Flips with VN falling read 0.770 to 0.795 in the CI form (Flip control
       of the biasflip rectifier, section 4.6). The overdrive, the row
       switch_off_current and the turn-off at a high common level (same
       datasheet, section 2.7) are not built.
   * - K3
     - A bound of 0.5 mA on the current at the gate's fall leaves 0.12 us
       for the comparator, the gate and the deglitch, and an early end in
       the rising direction costs little.
     - an own row that cannot pass
     - The row bounds only the reversed current, at 1 mA, and an early end
       is judged by flip_efficiency.
     - step 3, with the own row switch_off_current (reverse_off_ma of the
       flip bench, at most 1 mA). Not built.
   * - K4
     - Every opening leaves LX about gamma times the Cp voltage from VP, so
       LX rings at about 5 MHz for some 30 us, and 59 % of a flip run's
       time points lie in the 300 us after the pulse ends.
     - with the power and restart benches, CI would end near 54 to 63
       minutes on two cores
     - An RC between LX and VP damps the ring before the power bench joins
       CI, and the cost per millisecond on two cores is measured again with
       each bench that joins.
     - ``lx_damp``, 5.30 kOhm of res_generic_po and 29.1 pF at tt, with
       the own row lx_ring (flip bench, at most 10 mV from 5 us to 100 us
       after each gate fall). With the pulse ending at the reversal (K2),
       lx_ring reads at most 0.847 mV (ss_cold, Voc = 3 V) in the CI form
       (Flip control of the biasflip rectifier, section 4.6). A flip run
       at tt took 47 s against 94 s and 14,828 time points against 31,758
       (same datasheet, section 2.6). The two-core CI time with the power bench is in the
       README, section 3.
   * - K5
     - An injection bench driven by k times the source current is quiet at
       the flips and loud where nothing conducts, and the injector list
       left out the ``zero_current`` wells on VN and LX and the deep n-well
       of the upper clamp.
     - the row would judge the ramp and the source phase, not the layout
     - The bench draws k times the injectors' own currents, read through
       replica diodes, and every well on a terminal is an injector.
     - step 4, the top cell with its guard rings and the injection bench
       (own row injection_margin). Not built.
   * - K6
     - Once CI runs on the extracted netlist, the schematic patches of
       no_blanking and mirror x 4 would extract the unchanged layout and
       read the clean figures.
     - two faults survive by construction
     - The faults that patch a schematic run on the schematic netlist at
       tt, and only the layout faults run on the extracted block.
     - the entries ``no_blanking`` and ``mirror_times_four`` name
       ``build/netlist/biasflip.spice``, the schematic netlist, in their
       command, and ``no_switch_guard_ring`` and ``upper_wells_on_vrect``
       patch the layout. The move of the CI form to the extracted netlist
       in step 4 keeps the schematic faults there.

7. Open points
==============

The power stage with ``lx_clamp`` does not simulate through flips in
ngspice. The cause was later found to be kit trap P2 (section 1). With the clamp in the overvoltage bench, every run stopped with
"Timestep too small" at a clamp or bridge diode, or at the gate source,
between 0.3 ms and 28 ms. The option sets tried were gmin from 1e-12 to
1e-8 S, reltol 1e-3 and 1e-4, method=gear, trtol=1, abstol 1e-10 and 1e-9,
rshunt 1e9 and 1e10, a 2 pF pad capacitance on the pins, and a gate driven
through 100 Ohm and 1 kOhm. Without the clamp, with gmin = 1e-10 S and reltol
= 1e-3, the run completes. The flip and power benches of step 3 need the
clamp, so this is listed with them in ``signoff/pending``.

The limits file describes coldstart_fraction as bridge power with VDD at 0 V
over bridge power with EN low and VDD at 3.3 V, while the plan divides by the
``bridge`` cell alone. Both divisors carry no control power, so the S4 case
does not arise, but the power bench must follow the limits file's wording and
the datasheet must say which divisor was used.

8. Cases of the review of the changes
=====================================

The review of the second review's fixes (Design review of the bias-flip
plan, section 4) gave the cases below. Each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Case
     - Covered by
   * - T1
     - ov_detect tripping at VDD blocks the bench points at VRECT = VDD by
       the sign of its offset, and a parabola can peak beside a zero point.
     - ov_detect trips 94 mV to 128 mV over VDD at the corners and releases
       at least 61 mV over it, 99 mV to 119 mV over 16 samples
       (``benchmarks/restart_cells.py``), and the power bench of the CI form
       on the block with ov_detect meets power_ratio_3v at its three corners
       with the 3.3 V point flipping. The parabola rule and its test of both
       sides are those of the power bench (Power of the biasflip rectifier,
       section 1). A blocked kick waits, since KICK holds until a pulse
       starts. The flip bench, which holds VRECT at 3.3 V, the power
       bench's top point, gave one pulse in every window with ov_detect in
       place at the four corners that the CI form leaves out, at both
       amplitudes, and on samples 9 to 40 (40 runs of 3 periods on the
       stand-in, schematic netlist of this change), as the CI form does at
       tt, ss_cold and ff_hot and on samples 1 to 8 (section 8 of that
       datasheet). The power bench's full form with ov_detect is not run.
   * - T2
     - VRECT dwelling near the trip leaves a 20 nA comparator between the
       rails, and a plain inverter reading it draws up to 30 uA.
     - ov_detect has 33 mV to 45 mV of hysteresis from a switched sink and
       is read by ``reader``; it draws 4.5 nA to 11.1 nA with its reader
       (Restart timer and overvoltage block of biasflip, section 2). With
       VRECT swept slowly through the trip (``benches/ov_sweep.sp``, 3.35 V
       to 3.50 V and back over 100 ms, Voc = 3 V, stand-in on the schematic
       of this change) the block's VDD current averaged 0.206 uA at tt,
       0.173 uA at ss_cold and 0.285 uA at ff_hot, and its largest
       one-period average was 0.286, 0.295 and 0.376 uA, against the
       control_current limit of 1.5 uA (section 7 of that datasheet).
   * - T3
     - The half cycle after the last permitted flip still conducts about
       104 nC, so a 100 nF store passes 3.6 V.
     - the bound rows use 1 uF, and the block stops at 3.477 V (section 4
       of that datasheet, with the hand check of the last half cycle).
   * - T4
     - From Cp at 0 V the bridge conducts without any kick, so the restart
       row passes without the timer.
     - the restart bench presets Cp to the open-circuit steady state with
       the lower terminal on ground, at four phases, and the fault
       ``no_restart`` holds the timer's ramp at VSS. Up to its first kick
       the block leaves the preset stalled (VN above 66 mV, -0.03 nC into
       VRECT at tt from 0 degrees), and the patched copy gives no pulse, so
       the fault command reads 5 periods against the limit of 4 (sections
       3 and 5 of that datasheet). A first patch that cut the timer's
       current left its threshold at 0 V too, so the timer still expired
       and that copy met the row.
   * - T5
     - A plain RC timer spreads too far over the corners, and one kick in
       four phases does nothing.
     - the timer's period is 11 R C of one resistor and one capacitor, 3.13
       ms to 5.41 ms at the corners, printed by the restart bench at each
       corner, and the row runs four phases with a limit of 4 periods. The
       full form's corners gave 4.002 periods at tt_cold from 0 degrees,
       a listed miss (section 3 of that datasheet).


9. Cases of the review of the restart timer
===========================================

The review of the restart timer and the full form on the netlist of
commit 97cb6fe (Design review of the bias-flip plan, section 9) found the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The power bench's full-form job at tt_cold and ff_cold stops with
       "Timestep too small" on the source of the bridge alone at the timer's
       period, on block points of the 2 V series, and gives no figure.
     - the full form of three rows cannot be met at two corners
     - The block and the bridge alone run in transients of their own, each
       with the other idle, after the kick's edge was traced as the trigger
       and the shared time steps as the cause (Power of the biasflip
       rectifier, section 5.1).
     - ``tests/test_power_bench.py``, whose fast-edge stub stopped the
       shared bench at tt, tt_cold and ff_cold and ends the mended one, and
       the full form of section 10, where the power bench gives its figures
       at all seven corners.
   * - L2
     - restart at tt_cold from 0 degrees needs four kicks, 4.002 periods,
       although the first kick meets Cp at -2.38 V.
     - an own row missed at a locked corner
     - Traced: each kicked flip fails on the end of its pulse, not on the
       Cp voltage it meets. Three timer periods were tried and each moves
       the miss to another point (Restart timer and overvoltage block of
       biasflip, section 3.1), so the row stays listed until the end of the
       pulse is mended.
     - the full form of section 10, and the restart row in
       ``signoff/pending`` with its figure and the three attempts.
   * - L3
     - The full forms of restart and vrect_bound have never run, and the
       pending list quotes the full form of commit 8073443.
     - the release bar's figures are not today's
     - The full form runs once on main after L1 and L2, and every pending
       row is rewritten from it with its commit.
     - the full form of section 10.
   * - L4
     - signoff's spec stage takes 14 of CI's 50.6 minutes on two cores on
       runs that give no value under the combined library.
     - 9 minutes of CI margin before an extracted transient joins
     - The decks' operating point and first steps are made cheaper for
       both libraries with the move of the CI form to the extracted
       netlist, with no deck that tests its library or runner.
     - step 4 of the order of work, the move of the CI form to the
       extracted netlist. Not built. The two-core timing of section 10
       records the spec stage on today's decks.

10. Full form after the fifth review
====================================

The full form ran once after the mends of L1 and L2, with ``python3 -m
lectern_flip.rows --full`` on a clean clone of commit 9adb48b, eight
workers of the 8-core machine: 296 runs in 114.5 minutes, every run with
its figures. The rows are listed below, each with its worst figure.

====================  ==========  ==========  ==========================================
Row                   Limit       Worst       Where
====================  ==========  ==========  ==========================================
power_ratio_3v        >= 3        5.918       ss_hot
power_ratio_2v        >= 4        4.098       tt_cold (stretch)
coldstart_fraction    >= 0.9      0.9990      ss_hot
flip_pulses_least     >= 1        1           every corner, both amplitudes, preset
flip_pulses_most      <= 1        1           every corner, both amplitudes, preset
flip_pulses_*_mc      1           1           every sample
control_current       <= 1.5 uA   0.3472      ff_hot, Voc 3 V
control_current_mc    <= 1.5 uA   0.3124      sample 22
flip_efficiency       >= 0.8      0.520       ss_cold, Voc 3 V (stretch, missed)
lx_swing_high         <= 5.5 V    4.227       tt_cold, Voc 2 V
lx_swing_low          >= -1 V     -0.817      ss_cold, Voc 3 V
flip_lag              <= 100 us   71.0        ss_cold, Voc 3 V
flip_lag_mc           <= 100 us   82.8        sample 36
lx_ring               <= 10 mV    179.3       ff_cold, Voc 3 V (missed, listed)
restart               <= 4        4.002       tt_cold from 0 deg (missed, listed)
restart_mc            <= 4        4.497       sample 34 from 0 deg (missed, listed)
vrect_bound           <= 3.6 V    3.477       tt
vrect_bound_mc        <= 3.6 V    3.477       sample 25
====================  ==========  ==========  ==========================================

The pulse rows are met from the flip bench's preset, where the bridge
already conducts at the first zero crossing. After a stall at Voc = 2 V
with VRECT at 3.3 V the block does not start flipping at tt from 180
degrees, at every phase of tt_cold and ss_cold and at ss_hot from 90 and
270 degrees (failing, Restart timer and overvoltage block of biasflip,
section 3, on commit 3e69b28). The figures of each bench are in its
datasheet: Power of the biasflip rectifier, section 5, Flip control of the biasflip rectifier, section 4.5,
and Restart timer and overvoltage block of biasflip, sections 3 and 4.
Each row of ``signoff/pending`` quotes this run.

``.ci/run`` on a clean clone of commit ebfa791, confined to two cores with
an empty HOME and nothing else simulating, exited with 0 in 41.3 minutes.
Its ``signoff run`` took 22.3 minutes, 619 s of them in the spec stage,
where every flip, power, restart and bound run still stops at its first
step or its operating point under the combined library, and 716 s in the
fault stage (README, section 3). That session's machine ran a full-form
flip run in about 95 s against about 140 s in the earlier full forms, so
the figure comes largely from the host and does not show L4 closed.

The same run on a clean clone of commit d6c2066, which changes only
documents, the pending list, a bench comment and one test's hand value,
exited with 0 in 51.7 minutes on the host of a later session, with the
spec stage at 754 s and the fault stage at 890 s (README, section 3).
Every stage ran 15 % to 25 % longer on the same runs, so the margin of L4
is 8 to 19 minutes depending on the host, and L4 stays open.

With the end-sense latch and the rows at both amplitudes, the same run on
a clean clone of commit 3e69b28 exited with 0 in 51.2 minutes, with the
spec stage at 905 s and the fault stage at 463 s, after bench changes that
cut 17.7 minutes from the 68.9 of commit 996492b (README, section 3). The
margin is 8.8 minutes on this host, inside the spread seen between hosts,
and L4 stays open.

11. Case of the stall at 2 V
============================

The restart rows at both amplitudes found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - After a stall at 2 V, kicked pulses ended early or at the timeout,
       and no comparator flip came.
     - restart rows missed
     - Pulses end when Z changes; delays read the drawn reader.
     - rows at 2 V and low store
