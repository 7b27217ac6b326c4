# ---------------------------------------------------------------------------
# test_sr_hold.py  Held set-reset latch of the flip control
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from lectern_flip import standin

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "design" / "biasflip" / "benches" / "sr_hold.sp"
NETLIST = ROOT / "build" / "netlist" / "biasflip.spice"
VDD     = 3.3

# hand value of the held node
# cap_mim_m3_1 at 2 fF/um2 over 5 x 5 um gives 50 fF. Its perimeter, the
# NOR input and the drains add about a quarter more, so a run outside 50 fF
# to 80 fF is a wrong capacitor or a wrong reading, a factor of 2 either way.
MIM_FF   = 2.0 * 5 * 5
CAP_BAND = (MIM_FF, 1.6 * MIM_FF)

# one step of the flip bench's hold must stay far from Q's threshold
STEP_LIMIT_MV = 500


@pytest.fixture(scope="module", params=["tt", "ss_cold", "ff_hot"])
def run(request, tmp_path_factory):
    assert NETLIST.is_file(), f"no netlist at {NETLIST}; make netlist writes it"
    return standin.simulate(DECK, NETLIST, request.param, runs=tmp_path_factory.mktemp("sr_hold"))


def high(value):
    return value > 0.9 * VDD


def low(value):
    return value < 0.1 * VDD


@pytest.mark.sim
def test_truth_table(run):
    figures = run.figures
    assert high(figures["q_set"]) and low(figures["qb_set"]), "S alone must set"
    assert low(figures["q_reset"]) and high(figures["qb_reset"]), "R alone must reset"
    assert low(figures["q_both"]) and low(figures["qb_both"]), "S and R together give Q and QB low, as a NOR pair"
    assert low(figures["q_after"]) and high(figures["qb_after"]), "R held past S must leave the latch reset"
    assert high(figures["q_held"]), "a set latch must hold for 0.9 ms at a 1 us step"


@pytest.mark.sim
def test_held_node_capacitance_matches_hand_value(run):
    low_end, high_end = CAP_BAND
    assert low_end <= run.figures["qb_cap_ff"] <= high_end


@pytest.mark.sim
def test_keepers_are_starved(run):
    for name in ("keeper_sink_na", "keeper_source_na"):
        assert 2 <= run.figures[name] <= 40, f"{name} = {run.figures[name]:.1f} nA"
    assert run.figures["hold_step_mv"] < STEP_LIMIT_MV
