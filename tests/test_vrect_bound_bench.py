# ---------------------------------------------------------------------------
# test_vrect_bound_bench.py  VRECT bound bench on a stub with known charge
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from lectern_flip import standin

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BOUND = ROOT / "design" / "biasflip" / "benches" / "vrect_bound.sp"

# store and stub charges (vrect_bound_stub.spice)
START  = 3.2
STORE  = 1e-6
CHARGE = 4 * 2e-3 * 25e-6
DRAWN  = 10e-6 * 10e-3

# The stub ramps every edge in 100 ns, so it crosses VDD/2 50 ns after it
# starts.
MIDDLE = 50e-9


@pytest.fixture(scope="module")
def stub(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vrect_bound")
    return standin.simulate(BOUND, CASES / "vrect_bound_stub.spice", "tt", runs=folder).figures


@pytest.mark.sim
def test_vrect_against_charge_over_capacitance(stub):
    assert stub["vrect_max_v"] == pytest.approx(START + CHARGE / STORE, abs=1e-3)
    assert stub["vrect_end_v"] == pytest.approx(START + (CHARGE - DRAWN) / STORE, abs=1e-3)


@pytest.mark.sim
def test_flips_and_the_last_one(stub):
    assert stub["flips"] == 4
    assert stub["last_flip_ms"] == pytest.approx((10.0e-3 + MIDDLE) * 1e3, abs=1e-4)


# The step is held at 1 us, so the blocked time is read within that.
@pytest.mark.sim
def test_time_blocked_by_ov(stub):
    assert stub["ov_blocked_ms"] == pytest.approx(5.0, abs=2e-3)


@pytest.mark.sim
@pytest.mark.parametrize("stub, words", [
    ("vrect_bound_stub_no_ov.spice", "ngspice"),
    ("vrect_bound_stub_none_such.spice", "no netlist"),
])
def test_vrect_bound_bench_on_a_broken_stub_fails(tmp_path, stub, words):
    with pytest.raises(standin.StandinError, match=words):
        standin.simulate(BOUND, CASES / stub, "tt", runs=tmp_path)


# stall guard
# One accepted time point lies short of the switch's release, so the bench
# quits without a figure; the stub's default run above passes the guard.
@pytest.mark.sim
def test_a_run_short_of_the_release_after_the_guard_fails(tmp_path):
    text = BOUND.read_text()
    assert ".param guard   = 100\n" in text
    deck = tmp_path / "vrect_bound_guard_1.sp"
    deck.write_text(text.replace(".param guard   = 100\n", ".param guard   = 1\n"))
    with pytest.raises(standin.StandinError, match="exited with 1"):
        standin.simulate(deck, CASES / "vrect_bound_stub.spice", "tt", runs=tmp_path)
    log = next(tmp_path.rglob("run.log")).read_text()
    assert "stalled at" in log and "vrect_max_v" not in log


# A run that stops after the release ends the bench with exit code 1 and no
# figure, as the power and restart benches do.
@pytest.mark.sim
def test_a_run_that_stops_short_after_the_release_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="exited with 1"):
        standin.simulate(BOUND, CASES / "vrect_bound_stub_short.spice", "tt", runs=tmp_path)
    log = next(tmp_path.rglob("run.log")).read_text()
    assert "vrect bound bench: the run ended at 0.002" in log and "vrect_max_v" not in log
