# ---------------------------------------------------------------------------
# test_bridge.py  Full-bridge formula against hand and simulation
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from lectern_flip import bridge, source, standin

ROOT  = Path(__file__).resolve().parent.parent
DECK  = ROOT / "design" / "biasflip" / "benches" / "bridge_trap.sp"
CELL  = ROOT / "build" / "extracted" / "bridge.spice"


def deck_parameter(name):
    return float(re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", DECK.read_text())[1])


# ---------------------------------------------------------------------------
# Formula
# ---------------------------------------------------------------------------

def test_formula_at_one_point():
    # 4 * 200 Hz * 30 nF * (3 V - 1 V - 2 * 0.5 V) = 24 uA
    assert bridge.full_bridge_current(3.0, 1.0, 0.5) == pytest.approx(24e-6)


def test_no_conduction_gives_zero():
    assert bridge.full_bridge_current(2.0, 1.5, 0.5) == 0.0
    with pytest.raises(ValueError, match="no conduction"):
        bridge.compare(1e-6, 2.0, 1.5, 0.5)


@pytest.mark.parametrize("voc, vrect, vd", [
    ("3", 1.0, 0.5),
    (3.0, None, 0.5),
    (3.0, 1.0, math.nan),
    (True, 1.0, 0.5),
    (0.0, 1.0, 0.5),
    (3.0, -0.1, 0.5),
    (3.0, 1.0, -0.1),
])
def test_garbled_inputs_fail(voc, vrect, vd):
    with pytest.raises(ValueError):
        bridge.full_bridge_current(voc, vrect, vd)


def test_missing_input_fails():
    with pytest.raises(TypeError):
        bridge.full_bridge_current(3.0, 1.0)


# ---------------------------------------------------------------------------
# Tolerance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("scale, agree", [
    (1 + bridge.TOLERANCE - 0.01, True),
    (1 + bridge.TOLERANCE + 0.01, False),
    (1 - bridge.TOLERANCE + 0.01, True),
    (1 - bridge.TOLERANCE - 0.01, False),
    (2.0, False),
    (0.5, False),
    (-1.0, False),
])
def test_tolerance_edges(scale, agree):
    assert bridge.compare(scale * 24e-6, 3.0, 1.0, 0.5).agree is agree


def test_garbled_simulated_figure_fails():
    with pytest.raises(ValueError):
        bridge.compare("21.6", 3.0, 1.0, 0.5)


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

@pytest.mark.sim
def test_bridge_bench_matches_formula(tmp_path):
    assert CELL.is_file(), f"no extracted bridge at {CELL}; make extract writes it"
    voc, vrect = deck_parameter("voc"), deck_parameter("vrect_dc")
    assert voc in source.VOC_V

    run = standin.simulate(DECK, CELL, "tt", runs=tmp_path)
    result = bridge.compare(run.figures["bridge_ua"] * 1e-6, voc, vrect, run.figures["bridge_vd"])
    assert result.agree, f"bridge_ua {result.simulated:.3g} A against {result.predicted:.3g} A"
