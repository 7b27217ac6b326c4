# ---------------------------------------------------------------------------
# test_rows.py  Stand-in judge of the transient rows and the flip counters
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from lectern_flip import rows, standin

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FLIP  = ROOT / "design" / "biasflip" / "benches" / "flip.sp"


def _row(sense="max", limit=1.0, stretch=False, name="flip_pulses_most"):
    return rows.Row(name, "flip", "pulses_most", limit, sense, (3.0,), 0, stretch)


def _job(corner):
    return rows.Job("flip", corner, 3.0)


# ---------------------------------------------------------------------------
# Rows of the limits file
# ---------------------------------------------------------------------------

def test_flip_rows_are_read():
    names = {row.name: row for row in rows.read_rows()}
    assert names["control_current"].sense == "max" and names["control_current"].limit == 1.5
    assert names["flip_pulses_least"].vocs == (2.0, 3.0)
    assert names["flip_pulses_most_mc"].samples == 40
    assert names["flip_efficiency"].stretch


def test_row_without_limit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "odd"\nfigure = "flip.pulses_most"\nat = {voc = 3.0}\n')
    with pytest.raises(rows.RowsError, match="exactly one"):
        rows.read_rows(limits)


def test_mismatch_rows_run_at_the_typical_corner():
    row = rows.Row("flip_pulses_most_mc", "flip", "pulses_most", 1, "max", (3.0,), 3, False)
    assert rows.jobs_of(row, ["tt", "ss_cold"]) == [rows.Job("flip", "tt", 3.0, seed) for seed in (1, 2, 3)]


# ---------------------------------------------------------------------------
# Worst figure and verdict
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_most_takes_the_largest(values):
    verdict = rows.judge(_row(), [(_job("tt"), {"pulses_most": values[0]}), (_job("ff_hot"), {"pulses_most": values[1]})])
    assert verdict.worst == 2.0 and not verdict.met


@pytest.mark.parametrize("values", [(0.79, 0.9), (0.9, 0.79)])
def test_least_takes_the_smallest(values):
    row = _row("min", 0.8, name="flip_efficiency")
    row = rows.Row(row.name, "flip", "pulses_most", 0.8, "min", (3.0,), 0, False)
    verdict = rows.judge(row, [(_job("tt"), {"pulses_most": values[0]}), (_job("ss_cold"), {"pulses_most": values[1]})])
    assert verdict.worst == 0.79 and not verdict.met


def test_just_inside_and_just_past_the_limit():
    row = rows.Row("control_current", "flip", "control_current_ua", 1.5, "max", (3.0,), 0, False)
    assert rows.judge(row, [(_job("tt"), {"control_current_ua": 1.4999})]).met
    assert not rows.judge(row, [(_job("tt"), {"control_current_ua": 1.5001})]).met


def test_missing_figure_is_not_met():
    verdict = rows.judge(_row(), [(_job("tt"), {"pulses_most": 1.0}), (_job("ff_hot"), {})])
    assert verdict.missing == [_job("ff_hot")] and not verdict.met


def test_not_a_number_is_missing():
    verdict = rows.judge(_row(), [(_job("tt"), {"pulses_most": math.nan})])
    assert not verdict.met


def test_unlisted_miss_and_failed_run_fail():
    missed = rows.judge(_row(), [(_job("tt"), {"pulses_most": 2.0})])
    assert rows.status([missed], set(), []) == 1
    assert rows.status([missed], {"flip_pulses_most"}, []) == 0
    met = rows.judge(_row(), [(_job("tt"), {"pulses_most": 1.0})])
    assert rows.status([met], set(), [(_job("tt"), "timestep")]) == 1


def test_listed_misses_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("biasflip:spec:control_current   tool: the stand-in misses it at ff_hot\n"
                       "biasflip:spec:lx_swing_high     tool: the stand-in meets it\n")
    assert rows.listed_misses(pending) == {"control_current"}
    with pytest.raises(rows.RowsError, match="no pending"):
        rows.listed_misses(tmp_path / "none")


def test_deck_without_voc_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rows, "BENCHES", tmp_path)
    (tmp_path / "flip.sp").write_text("flip bench\n.param vrect = 3.3\n.end\n")
    with pytest.raises(rows.RowsError, match="voc"):
        rows.deck_for(_job("tt"), tmp_path)


# ---------------------------------------------------------------------------
# Counters of the flip bench on known pulses
# ---------------------------------------------------------------------------

# The stub gives two pulses in one half cycle, none in the next and one in
# each of the last two, so the counters must read 0 and 2, and the least
# flips 0.5 with VN rising and 0.8 with VN falling.
@pytest.mark.sim
def test_flip_bench_counts_known_pulses(tmp_path):
    figures = standin.simulate(FLIP, CASES / "flip_stub.spice", "tt", runs=tmp_path).figures
    assert figures["pulses_least"] == 0 and figures["pulses_most"] == 2
    assert figures["gamma_vn_rising"] == pytest.approx(0.5, abs=0.01)
    assert figures["gamma_vn_falling"] == pytest.approx(0.8, abs=0.01)
    assert figures["flip_efficiency"] == pytest.approx(0.5, abs=0.01)
    # LX sits on VP through the 10 Ohm inductor and the 1 kOhm stub load
    assert figures["lx_max_v"] == pytest.approx(2.0 * 1000 / 1010, abs=1e-3)


# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------

def _verdicts(value):
    row = rows.Row("control_current", "flip", "control_current_ua", 1.5, "max", (3.0,), 0, False)
    return row, [rows.judge(row, [(_job("tt"), {"control_current_ua": value})])]


def test_fault_is_caught_only_where_the_design_meets_the_row():
    row, verdicts = _verdicts(0.2)
    faults = {"mirror_times_four": (row, 0)}
    _, caught = rows.fault_verdicts(faults, [(_job("tt"), {"control_current_ua": 1.6}, "")], verdicts)
    assert caught == {"mirror_times_four": True}
    _, caught = rows.fault_verdicts(faults, [(_job("tt"), {"control_current_ua": 0.8}, "")], verdicts)
    assert caught == {"mirror_times_four": False}
    row, verdicts = _verdicts(1.7)
    _, caught = rows.fault_verdicts({"mirror_times_four": (row, 0)}, [(_job("tt"), {"control_current_ua": 1.9}, "")], verdicts)
    assert caught == {"mirror_times_four": False}


def test_fault_run_that_fails_is_not_caught():
    row, verdicts = _verdicts(0.2)
    lines, caught = rows.fault_verdicts({"mirror_times_four": (row, 0)}, [(_job("tt"), {}, "timestep")], verdicts)
    assert caught == {"mirror_times_four": None} and "did not run" in lines[0]


def test_missing_and_garbled_patches_fail(tmp_path):
    with pytest.raises(rows.RowsError, match="no fault patch"):
        rows.patched_netlist("tests/faults/nokit.patch", tmp_path / "one")
    project = tmp_path / "tree"
    (project / "tests" / "faults").mkdir(parents=True)
    (project / "a.txt").write_text("one\n")
    (project / "tests" / "faults" / "bad.patch").write_text("--- a/a.txt\n+++ b/a.txt\n@@ -1 +1 @@\n-two\n+three\n")
    with pytest.raises(rows.RowsError, match="does not apply"):
        rows.patched_netlist("tests/faults/bad.patch", tmp_path / "two", root=project)


def test_fault_patches_name_their_rows():
    named = {row.name for row in rows.read_rows()}
    for name, (patch, row) in rows.FAULTS.items():
        assert (ROOT / patch).read_text().startswith("Deliberate test bug")
        assert row in named
