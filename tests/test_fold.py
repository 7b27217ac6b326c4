# ---------------------------------------------------------------------------
# test_fold.py  Stand-in sidewall fold of the pw2nd diodes
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lectern_flip import standin

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
CELLS  = CASES / "bridge.spice"
BRIDGE = ROOT / "design" / "biasflip" / "benches" / "bridge_trap.sp"

# jsw / js of the kit's pw2nd card, 6e-16 A/um over 2.75e-15 A/um2
RATIO = 6e-16 / 2.75e-15


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------

def test_ratio_is_read_from_the_kit():
    assert standin.sidewall_ratio() == pytest.approx(RATIO, rel=1e-9)


def test_numbers_are_folded():
    card = "X0 VP VRECT sky130_fd_pr__diode_pw2nd_05v5 perim=80 area=400"
    assert standin.fold_sidewalls(card, RATIO) == "X0 VP VRECT sky130_fd_pr__diode_pw2nd_05v5 area=417.455 perim=0"


def test_pj_and_expressions_are_folded():
    text = "D1 VSS VP sky130_fd_pr__diode_pw2nd_05v5 area=400 pj=80\nx1 a b sky130_fd_pr__diode_pw2nd_05v5 area=400 perim={side*4}"
    first, second = standin.fold_sidewalls(text, RATIO).split("\n")
    assert first.endswith("area=417.455 perim=0")
    assert second.endswith("area={(400)+0.218182*(side*4)} perim=0")


def test_other_cards_are_kept():
    text = "M1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5\nX2 a b sky130_fd_pr__diode_pw2nd_05v5 area=400\n* perim=80"
    assert standin.fold_sidewalls(text, RATIO) == text


def test_perimeter_without_area_fails():
    with pytest.raises(standin.StandinError, match="no area"):
        standin.fold_sidewalls("X0 a b sky130_fd_pr__diode_pw2nd_05v5 perim=80", RATIO)


def test_unknown_sidewall_mode_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="fold or keep"):
        standin.simulate(BRIDGE, CELLS, "tt", runs=tmp_path, sidewall="drop")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(standin.StandinError, match="no pw2nd model"):
        standin.sidewall_ratio()


def test_card_without_jsw_fails(monkeypatch, tmp_path):
    card = tmp_path / "nokit" / standin.DIODE_MODEL
    card.parent.mkdir(parents=True)
    card.write_text(".model sky130_fd_pr__diode_pw2nd_05v5 d\n+ js = 2.75e-015\n+ n = 1.29\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(standin.StandinError, match="no plain jsw"):
        standin.sidewall_ratio()


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# The fold keeps the saturation current but scales the area's knee current
# by 4 %, so the forward current must agree with the kept sidewall within 1 %.
@pytest.mark.sim
def test_fold_keeps_the_forward_current(tmp_path):
    deck = CASES / "pw2nd_dc.sp"
    kept = standin.simulate(deck, CELLS, "tt", runs=tmp_path, sidewall="keep").figures
    folded = standin.simulate(deck, CELLS, "tt", runs=tmp_path).figures
    assert set(kept) == set(folded) == {"forward_300_na", "forward_500_na", "forward_700_na"}
    for name in kept:
        assert kept[name] > 0 and folded[name] == pytest.approx(kept[name], rel=0.01)


@pytest.mark.sim
def test_folded_ramp_runs(tmp_path):
    run = standin.simulate(CASES / "pw2nd_ramp.sp", CELLS, "tt", runs=tmp_path)
    assert run.figures["current_na"] > 0


# A second reading of the fold: the bridge bench runs with the sidewall kept
# at this point, and both readings must agree within 1 %.
@pytest.mark.sim
def test_bridge_bench_agrees_with_the_kept_sidewall(tmp_path):
    text = BRIDGE.read_text()
    deck = tmp_path / "bridge_trap.sp"
    deck.write_text(text)
    kept = standin.simulate(deck, CELLS, "tt", runs=tmp_path, sidewall="keep").figures["bridge_ua"]
    folded = standin.simulate(deck, CELLS, "tt", runs=tmp_path).figures["bridge_ua"]
    assert folded == pytest.approx(kept, rel=0.01)
