# ---------------------------------------------------------------------------
# test_zc_trip.py  Comparator trip current against the sizing tool
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from lectern_flip import diode, gmid, render, sizing, standin

ROOT     = Path(__file__).resolve().parent.parent
DECK     = ROOT / "design" / "biasflip" / "benches" / "zc_trip.sp"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("zc_comp", "bias_ref")]

# The tool's density match leaves out the drain voltages of the sensing
# pair and the reader's threshold, which move the trip by a few percent. A
# band of 25 % still fails a replica of twice the area or half the current.
AGREE = 0.25


@pytest.fixture(scope="module", params=["tt", "ss_cold", "ff_hot"])
def run(request, tmp_path_factory):
    for netlist in NETLISTS:
        assert netlist.is_file(), f"no netlist at {netlist}; make netlist writes it"
    return request.param, standin.simulate(DECK, NETLISTS, request.param, runs=tmp_path_factory.mktemp("zc_trip"))


@pytest.fixture(scope="module")
def tool():
    return gmid.load(), diode.load(), render.read_params()


@pytest.mark.sim
@pytest.mark.parametrize("terminal, figure", [("vp", "zc_trip_vp_ua"), ("vn", "zc_trip_vn_ua")])
def test_trip_current_matches_the_tool(run, tool, terminal, figure):
    corner, result = run
    tables, law, params = tool
    side = params[f"replica_{terminal[1]}_w"]
    assert params[f"replica_{terminal[1]}_l"] == side
    predicted = sizing.replica_trip(tables, law, terminal, side, params["comparator_current"] * 1e-9, corner)
    measured = result.figures[figure] * 1e-6
    assert abs(measured / predicted - 1) < AGREE, f"{corner} {terminal}: {measured:.3g} A against {predicted:.3g} A"


@pytest.mark.sim
def test_supply_within_the_budget_line(run):
    # bias_ref and two comparators of two branches with their readers
    # The plan budgets 60 nA and 220 nA for them. The drawn branches take
    # 150 nA at tt, so half of that marks a lost branch.
    corner, result = run
    assert 75 <= result.figures["zc_supply_na"] <= 280, f"{corner}: {result.figures['zc_supply_na']:.0f} nA"
