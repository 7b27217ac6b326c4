# ---------------------------------------------------------------------------
# test_step_hold.py  Comparison of flip bench runs against a reference
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("step_hold", ROOT / "benchmarks" / "step_hold.py")
step_hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_hold)

REFERENCE = {name: 1.0 for name in step_hold.SHOWN} | {"pulses_least": 1, "pulses_most": 1}


def test_equal_runs_do_not_move():
    assert step_hold.compare(REFERENCE, dict(REFERENCE)) == []


@pytest.mark.parametrize("value, moved", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_just_inside_and_past_two_percent(value, moved):
    figures = REFERENCE | {"control_current_ua": value}
    assert ("control_current_ua" in step_hold.compare(REFERENCE, figures)) == moved


@pytest.mark.parametrize("count", [0, 2])
def test_any_changed_count_moves(count):
    assert step_hold.compare(REFERENCE, REFERENCE | {"pulses_most": count}) == ["pulses_most"]


def test_reference_and_run_in_both_orders():
    other = REFERENCE | {"gamma_vn_falling": 1.05}
    assert step_hold.compare(REFERENCE, other) == ["gamma_vn_falling"]
    assert step_hold.compare(other, REFERENCE) == ["gamma_vn_falling"]


@pytest.mark.parametrize("value", [None, math.nan])
def test_missing_or_garbled_figure_moves(value):
    figures = dict(REFERENCE)
    if value is None:
        del figures["lx_max_v"]
    else:
        figures["lx_max_v"] = value
    assert "lx_max_v" in step_hold.compare(REFERENCE, figures)


@pytest.mark.parametrize("text", ["10x:3", "10n", "10n:1", "n:3", "10n:three"])
def test_garbled_runs_are_refused(text):
    with pytest.raises(ValueError, match="hold:periods"):
        step_hold.variants(text)


def test_runs_are_read():
    assert step_hold.variants("10n:3,250n:2,1.5u:3") == [("10n", 3), ("250n", 2), ("1.5u", 3)]
