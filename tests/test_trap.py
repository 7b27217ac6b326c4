# ---------------------------------------------------------------------------
# test_trap.py  Kit trap of the pw2nd sidewall knee
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lectern_flip import standin

CASES = Path(__file__).resolve().parent / "cases"
RAMP  = CASES / "pw2nd_ramp.sp"
CELLS = CASES / "bridge.spice"


def _ramp(tmp_path, perim):
    deck = tmp_path / f"pw2nd_ramp_{perim}.sp"
    deck.write_text(re.sub(r"(?m)^\.param perim = \d+", f".param perim = {perim}", RAMP.read_text()))
    return standin.simulate(deck, CELLS, "tt", runs=tmp_path, sidewall="keep")


@pytest.mark.sim
def test_small_sidewall_ramp_runs(tmp_path):
    assert _ramp(tmp_path, 10).figures["current_na"] > 0


# The bridge diodes are 20 um squares, so their sidewall is 80 um. This case
# fails on the kit's ngspice library and is listed in signoff/pending; it
# must start to fail as a test once the trap is gone, so the row is removed.
@pytest.mark.sim
@pytest.mark.xfail(strict=True, raises=standin.StandinError, reason="kit trap P2: pw2nd stalls at 0.1 V forward")
def test_bridge_diode_ramp_runs(tmp_path):
    _ramp(tmp_path, 80)
