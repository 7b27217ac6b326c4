# ---------------------------------------------------------------------------
# test_leakage.py  Switch leakage, extracted against schematic
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from lectern_flip import standin

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "design" / "biasflip" / "benches" / "leakage.sp"
EXTRACTED = ROOT / "build" / "extracted" / "power_switch.spice"
SCHEMATIC = ROOT / "build" / "netlist" / "power_switch.spice"

# The layout's junction areas differ from the schematic's formulas by a few
# per cent of the drain area, which moves the leakage by about 3 % at ff_hot.
TOLERANCE = 0.15


@pytest.mark.sim
def test_extracted_leakage_matches_schematic(tmp_path):
    for netlist in (EXTRACTED, SCHEMATIC):
        assert netlist.is_file(), f"no netlist at {netlist}; make extract and make netlist write them"

    # combined is the library that signoff loads for the leakage row
    extracted = standin.simulate(DECK, EXTRACTED, "ff_hot", runs=tmp_path, models="combined")
    schematic = standin.simulate(DECK, SCHEMATIC, "ff_hot", runs=tmp_path, models="combined")
    ratio = extracted.figures["switch_na"] / schematic.figures["switch_na"]
    assert abs(ratio - 1) <= TOLERANCE, f"extracted over schematic leakage {ratio:.3f}"


@pytest.mark.sim
def test_leakage_sees_polarity(tmp_path):
    # The figure is the larger of both polarities, so each must be read.
    run = standin.simulate(DECK, SCHEMATIC, "ff_hot", runs=tmp_path, models="combined")
    larger = max(run.figures["lx_high_na"], run.figures["vn_high_na"])
    assert run.figures["switch_na"] == pytest.approx(larger, rel=1e-4)
