# ---------------------------------------------------------------------------
# test_lag_cost.py  Lags read by the lag cost benchmark
# ---------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

from lectern_flip import power

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lag_cost", ROOT / "benchmarks" / "lag_cost.py")
lag_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lag_cost)


def _report(folder, jobs):
    path = folder / "report.json"
    path.write_text(json.dumps({"jobs": jobs}))
    return path


def _job(corner, voc, lag_us, seed=0, other_us=0.0, bench="flip", vrect=0.0):
    figures = {} if lag_us is None else {"flip_lag_early_us": min(lag_us, other_us),
                                         "flip_lag_late_us": max(lag_us, other_us)}
    return {"bench": bench, "corner": corner, "voc": voc, "seed": seed, "vrect": vrect, "figures": figures}


# ---------------------------------------------------------------------------
# Report of the stand-in
# ---------------------------------------------------------------------------

def test_corner_runs_at_3_v_are_read_and_samples_skipped(tmp_path):
    path = _report(tmp_path, [_job("tt", 3.0, 57.2), _job("tt", 2.0, 34.7), _job("ss_cold", 3.0, 79.0),
                              _job("tt", 3.0, 95.0, seed=3)])
    assert lag_cost.lags_from_report(path) == pytest.approx({"tt": 57.2e-6, "ss_cold": 79.0e-6})


# A run at a store of its own, and the runs of the other benches, which
# print no lag, are left out in either order.
@pytest.mark.parametrize("reverse", [False, True])
def test_runs_at_an_own_store_and_of_other_benches_are_skipped(tmp_path, reverse):
    jobs = [_job("ss_cold", 3.0, 79.0), _job("ss_cold", 3.0, 140.0, vrect=1.3),
            _job("tt", 3.0, None, bench="restart"), _job("tt", 3.0, 57.2), _job("tt", 3.0, None, bench="vrect_bound")]
    path = _report(tmp_path, jobs[::-1] if reverse else jobs)
    assert lag_cost.lags_from_report(path) == pytest.approx({"tt": 57.2e-6, "ss_cold": 79.0e-6})


def test_job_without_its_bench_fails(tmp_path):
    job = _job("tt", 3.0, 57.2)
    del job["bench"]
    with pytest.raises(lag_cost.LagCostError, match="does not read"):
        lag_cost.lags_from_report(_report(tmp_path, [job]))


@pytest.mark.parametrize("text, words", [
    (None, "no stand-in report"),
    ("{", "does not parse"),
    ('{"runs": []}', "no jobs"),
])
def test_missing_or_garbled_report_fails(tmp_path, text, words):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(lag_cost.LagCostError, match=words):
        lag_cost.lags_from_report(path)


# The lag of greater magnitude is taken with its sign, early or late.
def test_lag_of_greater_magnitude_in_both_orders(tmp_path):
    path = _report(tmp_path, [_job("tt", 3.0, 40.6, other_us=-12.0), _job("ff_hot", 3.0, -43.6, other_us=37.1)])
    assert lag_cost.lags_from_report(path) == pytest.approx({"tt": 40.6e-6, "ff_hot": -43.6e-6})
    path = _report(tmp_path, [_job("tt", 3.0, -12.0, other_us=40.6), _job("ff_hot", 3.0, 37.1, other_us=-43.6)])
    assert lag_cost.lags_from_report(path) == pytest.approx({"tt": 40.6e-6, "ff_hot": -43.6e-6})


def test_run_without_a_lag_fails(tmp_path):
    path = _report(tmp_path, [_job("tt", 3.0, 57.2), _job("ff_hot", 3.0, None)])
    with pytest.raises(lag_cost.LagCostError, match="ff_hot"):
        lag_cost.lags_from_report(path)


def test_report_without_a_3_v_run_fails(tmp_path):
    with pytest.raises(lag_cost.LagCostError, match="no run at Voc 3"):
        lag_cost.lags_from_report(_report(tmp_path, [_job("tt", 2.0, 34.7)]))


# ---------------------------------------------------------------------------
# Lags on the command line
# ---------------------------------------------------------------------------

def test_lags_in_both_orders():
    assert lag_cost.lags_from_text("tt:57.2,ss_cold:-79") == pytest.approx({"tt": 57.2e-6, "ss_cold": -79e-6})
    assert lag_cost.lags_from_text("ss_cold:-79,tt:57.2") == pytest.approx({"tt": 57.2e-6, "ss_cold": -79e-6})


@pytest.mark.parametrize("text", ["tt", "tt:", "tt:fast", "tt:57.2,", ":57.2"])
def test_garbled_lags_fail(text):
    with pytest.raises(lag_cost.LagCostError):
        lag_cost.lags_from_text(text)


def test_missing_corner_stops_the_command(capsys):
    assert lag_cost.main(["--lags", "tt:57.2", "--corners", "tt,ff_hot"]) == 2
    assert "no lag for ff_hot" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Reference of the lag
# ---------------------------------------------------------------------------

# The bench delay is counted from the zero crossing and the lag from the
# end of conduction, which lies before it, so a lag equal to the time from
# the end of conduction to the crossing is no delay at all.
def test_lag_of_the_conduction_span_is_a_flip_at_the_crossing():
    drop = lambda current_a: 0.55
    ending = power.peak_conduction_end_s(3.3, drop, 3.0)
    assert ending == power.conduction_end_s(3.3, 0.55, 3.0)
    assert 40e-6 < ending < 60e-6
    flips = (0.7, 0.6)
    at_zero = power.point(3.3, drop, flips, delay_s=0.0, voc_v=3.0).power_w
    assert power.point(3.3, drop, flips, voc_v=3.0, lag_s=ending).power_w == pytest.approx(at_zero, rel=1e-9)
    assert power.point(3.3, drop, flips, voc_v=3.0, lag_s=-ending).power_w != pytest.approx(at_zero, rel=1e-6)
