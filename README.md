# lectern-flip

lectern-flip builds the front end of a micropower piezoelectric harvester on
the SKY130 thick-oxide devices. The first block, `biasflip`, is a
parallel-SSHI bias-flip rectifier: a passive bridge of four pw2nd diodes into
VRECT, with an on-chip switch that rings the transducer capacitance through an
off-chip 820 uH inductor at each zero crossing of the source current, so that
its charge is inverted instead of lost. The control runs from 3.3 V within
1.5 uA. The next block is `ssadc`, an 8-bit single-slope ADC.

The Python package `lectern_flip` is the sizing tool. It sweeps its own
gm/ID tables and diode law from the kit, models the power of both
rectifiers, sizes the cells and writes the one parameter file,
`design/biasflip/params.tcl`, from which the cells are drawn in xschem
(`design/biasflip/xschem/`) and laid out by Magic Tcl
(`design/biasflip/layout/`). Its main job is `lectern-flip size` on the
source of the specification.

## 1. Set-up

Two commands, from a clone of the repository:

| Command | What it does |
| --- | --- |
| `make run` | installs the package, sizes the cells with `lectern-flip size`, builds the netlists and layouts from source and signs them off |
| `make test` | installs the package, builds, extracts, runs every test, `lectern-flip compare` and the transient rows on the stand-in (`make standin`) side by side, then `signoff run` on both configurations |

The tool has three commands. Their reports go to `build/sizing/`.

| Command | What it does |
| --- | --- |
| `lectern-flip size` | sizes the flip switch, comparator bias and replica diodes, pulse timeout and blanking, writes `params.tcl` and `benches/sizes.spice` |
| `lectern-flip predict` | power of the full bridge and the bias-flip rectifier against VRECT at Voc 2 V and 3 V, as a table and PNG plots |
| `lectern-flip compare` | the predicted power against ngspice on the power stage at four values of VRECT for each rectifier, within 15 % |

`benchmarks/size_speed.py` times `lectern-flip size` against a brute
ngspice sweep of the switch width. `benchmarks/lag_cost.py` runs the
ideal-gate bench of `compare` with the flip delayed by the lag that the flip
bench measured, beside the power model at the same lag.

Each installs what it needs with pip. Both write only below `build/`.

## 2. Tools

The tools below must be on PATH. They are used where they lie and none of
their files is copied into the repository.

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows and the faults |
| xschem | schematics and netlists, with the kit's `xschemrc` |
| Magic | layout from Tcl, GDS and DRC counts |
| ngspice | the project's own bench runs |
| netgen, KLayout | called by `signoff` |

`signoff run signoff/NAME.toml` prints one verdict on its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`, which `make test` and CI print.

The Python packages are those named in `pyproject.toml` (numpy, scipy,
sympy, jinja2, spicelib, klayout, and pytest for the tests). All are served
under their own names.

The project adds one check of its own, which no netlist can carry: the net
of every deep n-well and of the p-well inside it, read from the GDS
(`python -m lectern_flip.wells`, rules in `design/biasflip/wells.toml`).
`make run` calls it, and the tests run it on every built cell.

## 3. Kit

The kit is sky130A under `PDK_ROOT` (default `/opt/pdk`). The locked
specification files under `signoff/` are copies of the lock and must stay
equal to it. The configurations `signoff/biasflip.toml` and
`signoff/ssadc.toml` include them.

signoff simulates with the kit's `libs.tech/combined` library, in which the
pw2nd diode stalls any bridge transient. The rows that need a bridge
transient are therefore 'tool:' rows in `signoff/pending`, and the project's
stand-in runner (`python -m lectern_flip.standin`) runs the same decks with
the kit's `libs.tech/ngspice` library. `doc/diode_trap.rst` records the stall
and the stand-in figures.

`make standin` runs the CI form of the transient rows on the stand-in
(`python -m lectern_flip.rows`): the flip bench on the schematic of the
whole block at tt, ss_cold and ff_hot and both amplitudes, and the first 8
fixed mismatch seeds, each over two periods, with one more run at ss_cold
and VRECT = 1.3 V for the own rows of a low store, the power bench at the
same three corners, one period a point, and the restart and bound benches
at tt and on sample 1. It prints each row against its
limit and fails on a miss that `signoff/pending` does not list or on a run
that cannot complete. `make standin-full` runs the full form, the seven
corners, the 40 seeds, three periods a flip run and two a power point, and
is met before a release.
Both start one worker for each CPU the process may use. The flip bench holds
its step at 2 us (Flip control of the biasflip rectifier, section 3), and
`benchmarks/step_hold.py` runs it at several holds and lengths side by
side, so that the hold can be checked again when the circuit changes. The
stand-in refuses a run whose operating point went through source stepping
or ngspice's transient op: the first leaves gmin as a shunt on every node,
and the second does not hold the bench's preset (Flip control of the
biasflip rectifier, section 5).

CI simulates the whole block in the runs below, counted in simulated
milliseconds of transients that flip. A power run also holds, at a 10 us
hold, a transient of the bridge alone beside each block point and ten
passive transients of the block (EN low and VDD at 0 V), each of 5.3 ms,
which cost little. The four fault entries of the stand-in run under `signoff run`,
each on a clean and on a patched copy.

| Runs | Count | Simulated time |
| --- | --- | --- |
| flip bench, CI form, tt, ss_cold and ff_hot at both amplitudes, 2 periods | 6 | 60 ms |
| flip bench, ss_cold, Voc 3 V, VRECT 1.3 V, 2 periods | 1 | 10 ms |
| mismatch samples 1 to 8 at tt, Voc 3 V, 2 periods | 8 | 80 ms |
| power bench, CI form, tt, ss_cold and ff_hot, five block points at 3 V of 5.3 ms each | 3 | 79.5 ms |
| samples 1 and 32, 1 period (`tests/test_samples.py`) | 2 | 10 ms |
| no_blanking, windows form, 2 periods, clean and patched | 2 | 20 ms |
| mirror_times_four, fault form, 1 period, clean and patched | 2 | 10 ms |
| quarter_switch, power bench at tt, five block points at 3 V, clean and patched | 2 | 53 ms |
| restart bench, CI form, tt from 0 degrees and sample 1 at Voc 2 V and 3 V, and tt at Voc 2 V with VRECT at 2.8 V, 5 periods, each stopped after its first comparator flip | 5 | 125 ms at most |
| vrect_bound bench, CI form, tt and sample 1, 2 periods | 2 | 20 ms |
| no_restart, fault form, 5 periods, clean and patched | 2 | 50 ms |
| Total | 35 | 517.5 ms |

A patched copy of no_blanking fires again as soon as each pulse ends, 34
to 69 pulses a window, and the flip bench's pulse guard ends such a run at
the close of the window in which P rose for the eighth time (Flip control
of the biasflip rectifier, section 4). The CI form leaves out the
power bench's 2 V series, which feeds only the stretch row power_ratio_2v
and is 40 % of a power run; the full form runs it.

A power run of the full form, two periods a point on the schematic, took
715 s to 824 s on the 8-core machine while seven restart runs shared it
(clean clone of commit 9adb48b, Power of the biasflip rectifier, section
5). The extracted power run waits for the top layout.

On a machine confined to two cores (`taskset -c 0,1`) with an empty HOME
and nothing else simulating, `.ci/run` on a clean clone of commit 3e69b28,
with the end-sense latch, the restart rows at both amplitudes and the own
rows of a low store, exited with 0 in 51.2 minutes (3071 s). The tests
took 19.4 minutes (551 passed, 1 expected failure) beside the stand-in's
CI form (25 runs), and `signoff run` started 28.4 minutes after the start
and took 1370 s: its spec check 905 s and its fault check 463 s, with
no_blanking (34 pulses in a window), no_restart and both layout faults
caught and mirror_times_four (0.3962 uA) and quarter_switch (5.531)
surviving as listed. The same run on commit 996492b, the same circuit
before three bench changes, took 68.9 minutes: the tests and the stand-in
31.4 minutes, the spec check 1454 s and the fault check 670 s, with runs
on the machine's other cores during its last 15 minutes. The changes are
the flip bench's itl1 of 3000 against 30000, whose failed Newton
iterations had cost about 60 s of every flip run on either library, the
bound bench's stall guard of 100 points against 500, and the power
bench's 2 us hold for the block with EN high (Flip control of the
biasflip rectifier, section 6, Restart timer and overvoltage block of
biasflip, section 6, and Power of the biasflip rectifier, section 4).

Before that, on a machine confined to two cores with an empty HOME and
nothing else simulating, `.ci/run` on a clean clone of commit ebfa791,
with the power bench's block and bridge in transients of their own,
exited with 0 in 41.3 minutes (2479 s). The tests took 11.7 minutes (438
passed, 1 expected failure) beside the stand-in's CI form (21 runs), which
ended 19.0 minutes after the start, and `signoff run` took 22.3 minutes:
its spec check 619 s and its fault check 716 s, with no_blanking,
no_restart and both layout faults caught and mirror_times_four and
quarter_switch surviving as listed. The machine of that session ran a
flip run of the full form in about 95 s, against about 140 s in the
earlier full forms (Flip control of the biasflip rectifier, section 3.6),
and the stand-in's CI form, whose runs the change leaves as they were but
for five bridge transients a power run, ended 6.8 minutes sooner, so the
drop from 58.2 minutes comes from the host rather than the change.

The same run on a clean clone of commit d6c2066, which differs from
ebfa791 only in documents, the pending list, one comment of the power
bench and the hand value of one power bench test, exited with 0 in 51.7
minutes (3101 s), 8.3 minutes inside the budget, with the same 438 tests
passed and 1 expected failure in 13.4 minutes, `signoff run`'s spec check
754 s and its fault check 890 s, and the same faults caught and
surviving. Every stage ran 15 % to 25 % longer on the same runs, so the
spread of this host between sessions is about 10 minutes of the 60.

Before that, on a machine confined to two cores with an empty HOME,
`.ci/run` on a clean clone of commit 74af059 of the branch restart-ov
(6712d48 on main, the same tree), with the restart and
ov_detect cells, their benches and rows and the no_restart fault, exited
with 0 in 58.2 minutes (3490 s), 1.8 minutes inside the budget. The tests
took 16.1 minutes (429 passed, 1 expected failure), the stand-in's CI form
(21 runs) ended 25.8 minutes after the start, and `signoff run` took 32.4
minutes: its spec check 952 s, where the operating point searches of the
power bench at tt_hot, ss_hot and ff_hot (about 125 s each) and of the
bound bench at ff_hot (196 s) are the largest runs, and its fault check
991 s, where the no_blanking command ends last. Commit 386820a took 62.7
minutes and commit a14bccb 67.3 minutes (Restart timer and overvoltage
block of biasflip, section 6). Before the two cells, `.ci/run` on a clean
clone of commit 6746d42, with the power bench,
lx_damp and the flip bench at itl1 = 30000, exited with 0 in 38 minutes
(2308 s). The tests took 6.6 minutes (381 passed, 1 expected failure), the
stand-in's CI form (14 flip runs and 3 power runs) ended 22.3 minutes after
the start, and `signoff run` took 16.2 minutes, of which 11 minutes were
its fault check, where no_blanking is caught and mirror_times_four and
quarter_switch survive as listed. Commit 8f05e07 took 40 minutes (2378 s)
and exited with 2, because the patched copy of no_blanking missed its
operating point at itl1 = 1000. Commit 4e17826, before the power bench and
lx_damp, took 32 minutes (1899 s). Earlier two-core runs took 47 minutes
on commit 1d6b732, whose flip runs took about 200 s each, and 88 minutes
on commit b87e3c0 at a 50 ns hold.

## 4. Repository

| Path | Content |
| --- | --- |
| `lectern_flip/` | the package |
| `design/biasflip/` | parameters, schematics, layout scripts and benches |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest tests, own inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | the design review table and the bench reports |
| `.ci/run` | CI |
