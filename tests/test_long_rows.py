# ---------------------------------------------------------------------------
# test_long_rows.py  Stand-in runs of the restart and bound rows
# ---------------------------------------------------------------------------

import dataclasses
import re

import pytest

from lectern_flip import rows, standin

CORNERS = list(standin.corners())
PHASES  = (0.0, 90.0, 180.0, 270.0)


def _restart(samples=0, phases=PHASES):
    return rows.Row("restart", "restart", "restart_periods", 4, "max", (3.0,), samples, False, phases)


def _bound(samples=0):
    return rows.Row("vrect_bound", "vrect_bound", "vrect_max_v", 3.6, "max", (3.0,), samples, False)


# The three long decks end a run that stopped short the same way, each
# quit of theirs with exit code 1, which voids the run under signoff and
# the stand-in alike.
@pytest.mark.parametrize("bench", ["power", "restart", "vrect_bound"])
def test_long_decks_quit_with_one_code(bench):
    text = (rows.BENCHES / f"{bench}.sp").read_text()
    quits = re.findall(r"(?m)^\s*quit\b.*$", text)
    assert quits and all(line.split() == ["quit", "1"] for line in quits), quits


def _config(folder, at):
    config = folder / "config.toml"
    config.write_text(f'[[spec]]\nname = "own"\nfigure = "{at[0]}"\nmax = 4\nat = {at[1]}\n')
    return config


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def test_long_rows_are_read():
    names = {row.name: row for row in rows.read_rows()}
    assert names["restart"].phases == PHASES and names["restart"].limit == 4
    assert names["restart_mc"].samples == 40 and names["restart_mc"].phases == PHASES
    assert names["vrect_bound"].limit == 3.6 and names["vrect_bound"].phases == ()
    assert names["vrect_bound_mc"].samples == 40


@pytest.mark.parametrize("at", [
    ("restart.restart_periods", "{voc = 3.0, phase = [0.0, 90.0]}"),
    ("vrect_bound.vrect_max_v", "{voc = 3.0, phase = 90.0}"),
    ("flip.pulses_most", "{voc = 3.0, phase = [0.0]}"),
])
def test_rows_name_no_start_phases(tmp_path, at):
    with pytest.raises(rows.RowsError, match="start phases"):
        rows.read_rows(_config(tmp_path, at))


# ---------------------------------------------------------------------------
# Start phases of the deck
# ---------------------------------------------------------------------------

def _phased(folder, phase="0", phases="4", loop=rows.PHASE_LOOP):
    (folder / "restart.sp").write_text(f"restart\n.param phase = {phase}\n.param phases = {phases}\n{loop}\n")
    return folder


def test_deck_gives_four_phases():
    assert rows.deck_phases("restart") == PHASES


# The loop that the deck must carry is written from the step.
def test_phase_loop_follows_the_step():
    assert rows.PHASE_LOOP == f"let start = base + {rows.PHASE_STEP:g} * turn"
    assert PHASES == tuple(rows.PHASE_STEP * turn for turn in range(4))


@pytest.mark.parametrize("phases, expected", [("1", (0.0,)), ("4", PHASES)])
def test_deck_phase_count_at_its_limits(tmp_path, phases, expected):
    assert rows.deck_phases("restart", _phased(tmp_path, phases=phases)) == expected


@pytest.mark.parametrize("phase, phases, loop, words", [
    ("0", "0", rows.PHASE_LOOP, "whole number"),
    ("0", "5", rows.PHASE_LOOP, "whole number"),
    ("0", "2.5", rows.PHASE_LOOP, "whole number"),
    ("late", "4", rows.PHASE_LOOP, "not a number"),
    ("0", "4", "let start = base + 45 * turn", "90 degrees"),
])
def test_bad_deck_phases_fail(tmp_path, phase, phases, loop, words):
    with pytest.raises(rows.RowsError, match=words):
        rows.deck_phases("restart", _phased(tmp_path, phase, phases, loop))


def test_deck_without_its_phase_lines_fails(tmp_path):
    (tmp_path / "restart.sp").write_text("restart\n.param phase = 0\n")
    with pytest.raises(rows.RowsError, match="single .param phases"):
        rows.deck_phases("restart", tmp_path)
    with pytest.raises(rows.RowsError, match="no deck"):
        rows.deck_phases("nosuch", tmp_path)


# ---------------------------------------------------------------------------
# Jobs of each form
# ---------------------------------------------------------------------------

def test_full_form_runs_every_corner_and_phase():
    jobs = rows.jobs_of(_restart(), CORNERS, rows.FORMS["full"])
    assert len(jobs) == 28 and {job.corner for job in jobs} == set(CORNERS)
    assert {job.phase for job in jobs} == set(PHASES) and {job.periods for job in jobs} == {6}
    assert {job.periods for job in rows.jobs_of(_bound(), CORNERS, rows.FORMS["full"])} == {20}


def test_full_form_runs_40_samples_at_every_phase():
    jobs = rows.jobs_of(_restart(40), CORNERS, rows.FORMS["full"])
    assert len(jobs) == 160 and {job.corner for job in jobs} == {"tt"}
    assert sorted({job.seed for job in jobs}) == list(range(1, 41))


def test_ci_form_runs_tt_at_one_phase_short():
    jobs = rows.jobs_of(_restart(), CORNERS, rows.FORMS["ci"])
    assert [(job.corner, job.phase, job.periods) for job in jobs] == [("tt", 0.0, 5)]
    assert [(job.seed, job.phase) for job in rows.jobs_of(_restart(40), CORNERS, rows.FORMS["ci"])] == [(1, 0.0)]
    assert [(job.corner, job.periods) for job in rows.jobs_of(_bound(), CORNERS, rows.FORMS["ci"])] == [("tt", 2)]


@pytest.mark.parametrize("periods, fails", [(4, True), (5, False)])
def test_restart_run_must_outlast_the_limit(periods, fails):
    form = rows.Form("short", ("tt",), 1, 2, long=("tt",), restart=periods)
    if fails:
        with pytest.raises(rows.RowsError, match="run length"):
            rows.jobs_of(_restart(), CORNERS, form)
        with pytest.raises(rows.RowsError, match="run length"):
            rows.fault_job(_restart(), dataclasses.replace(form, phases=(0.0,)))
    else:
        assert {job.periods for job in rows.jobs_of(_restart(), CORNERS, form)} == {5}


def test_form_without_the_rows_phases_fails():
    with pytest.raises(rows.RowsError, match="start phases"):
        rows.jobs_of(_restart(phases=(45.0,)), CORNERS, rows.FORMS["ci"])


def test_fault_job_starts_from_the_first_phase():
    job = rows.fault_job(_restart())
    assert (job.bench, job.corner, job.voc, job.phase, job.periods) == ("restart", "tt", 3.0, 0.0, 5)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_restart_deck_takes_its_phase_and_periods(tmp_path):
    path = rows.deck_for(rows.Job("restart", "tt", 3.0, 0, 5, phase=270.0), tmp_path)
    text = path.read_text()
    assert ".param phase = 270\n" in text and ".param periods = 5\n" in text
    assert ".param phases = 1\n" in text
    assert path.name == "restart_tt_voc3_p5_ph270.sp"
    assert ".param voc = 3\n" in text


def test_bound_deck_takes_its_periods(tmp_path):
    path = rows.deck_for(rows.Job("vrect_bound", "tt", 3.0, 0, 4), tmp_path)
    assert ".param periods = 4\n" in path.read_text() and path.name == "vrect_bound_tt_voc3_p4.sp"


def test_labels_name_the_phase():
    assert rows.label(rows.Job("restart", "ss_cold", 3.0, 0, 6, phase=90.0)) == "ss_cold Voc 3 V from 90 deg, 6 periods"
    assert rows.label(rows.Job("vrect_bound", "tt", 3.0, 2, 20)) == "tt Voc 3 V sample 2, 20 periods"
