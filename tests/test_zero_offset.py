# ---------------------------------------------------------------------------
# test_zero_offset.py  Offset of the zero-current comparator on each side
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from lectern_flip import standin

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK  = ROOT / "design" / "biasflip" / "benches" / "zero_offset.sp"
CELL  = ROOT / "build" / "netlist" / "zero_current.spice"
BIAS  = ROOT / "build" / "netlist" / "bias_ref.spice"

LIMIT_MV = 15.0
SIDES    = ("low", "high")

# A doubled MNI carries the reference current at half its density, so its
# source sits ln 2 * Id / gms above MNR's. The bodies are on VSS, so the
# source transconductance gm + gmbs sets the shift, which is Vt ln 2 in weak
# inversion. MNR runs in moderate inversion (gm/Id of 19 /V at tt), so the
# bench reads gms/Id of MNR at its current. A band of 35 % still fails half
# or twice the shift.
AGREE = 0.35


def offset_faults(figures, limit=LIMIT_MV):
    """Every way in which the figures of one bench run miss the offset limit."""
    faults = []
    for side in SIDES:
        offset = figures.get(f"zero_offset_{side}_mv")
        if offset is None:
            faults.append(f"{side} side: no offset figure")
        elif not math.isfinite(offset):
            faults.append(f"{side} side: offset {offset}")
        elif abs(offset) > limit:
            faults.append(f"{side} side: offset {offset:+.1f} mV past +-{limit:g} mV")

        # Z must be high with LX below VN and low above it
        below = figures.get(f"zero_{side}_z_below_v")
        above = figures.get(f"zero_{side}_z_above_v")
        if below is None or above is None:
            faults.append(f"{side} side: no Z level at the ends of the sweep")
        elif not below > 1.65 > above:
            faults.append(f"{side} side: Z {below:.2f} V with LX below VN and {above:.2f} V above it")
    return faults


def widen_mni(text):
    """The zero_current netlist with MNI twice as wide."""
    text, count = re.subn(r"(?m)^(XMNI\s.*?\bW=)4(?=\s)", r"\g<1>8", text)
    assert count == 1, "the netlist has no single XMNI card of W=4"
    return text


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("zero_offset")
    done = {}

    def run(corner, cell=CELL):
        key = (corner, Path(cell))
        if key not in done:
            for netlist in (cell, BIAS):
                assert Path(netlist).is_file(), f"no netlist at {netlist}; make netlist writes it"
            done[key] = standin.simulate(DECK, [cell, BIAS], corner, runs=folder).figures
        return done[key]

    return run


# ---------------------------------------------------------------------------
# The cell
# ---------------------------------------------------------------------------

@pytest.mark.sim
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_offset_within_limit(bench, corner):
    figures = bench(corner)
    assert offset_faults(figures) == [], f"{corner}: {offset_faults(figures)}"


@pytest.mark.sim
def test_doubled_mni_moves_the_low_side(bench, tmp_path):
    drawn = bench("tt")
    widened = tmp_path / "zero_current.spice"
    widened.write_text(widen_mni(CELL.read_text()))
    moved = bench("tt", widened)

    # MNI conducting more trips the low side with LX further below VN
    shift = moved["zero_offset_low_mv"] - drawn["zero_offset_low_mv"]
    predicted = -math.log(2) / drawn["zero_mnr_gms_id"] * 1e3
    assert abs(shift / predicted - 1) < AGREE, f"shift {shift:+.1f} mV against {predicted:+.1f} mV"


# ---------------------------------------------------------------------------
# The bench on stubs
# ---------------------------------------------------------------------------

@pytest.mark.sim
def test_stub_offsets_read_back(tmp_path):
    figures = standin.simulate(DECK, [CASES / "zero_stub.spice", BIAS], "tt", runs=tmp_path).figures
    assert figures["zero_offset_low_mv"] == pytest.approx(11, abs=0.1)
    assert figures["zero_offset_high_mv"] == pytest.approx(-7, abs=0.1)
    assert offset_faults(figures) == []


@pytest.mark.sim
def test_stub_that_never_trips_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="measure"):
        standin.simulate(DECK, [CASES / "zero_stub_stuck.spice", BIAS], "tt", runs=tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="no netlist"):
        standin.simulate(DECK, [tmp_path / "zero_current.spice", BIAS], "tt", runs=tmp_path)


# ---------------------------------------------------------------------------
# The judge on made-up figures
# ---------------------------------------------------------------------------

def _figures(low, high):
    figures = {"zero_offset_low_mv": low, "zero_offset_high_mv": high}
    for side in SIDES:
        figures[f"zero_{side}_z_below_v"] = 3.3
        figures[f"zero_{side}_z_above_v"] = 0.0
    return figures


@pytest.mark.parametrize("low, high", [(14.99, -14.99), (-14.99, 14.99), (0.0, 0.0)])
def test_offsets_inside_the_limit_pass(low, high):
    assert offset_faults(_figures(low, high)) == []


@pytest.mark.parametrize("low, high, side", [
    (15.01, 0.0, "low"), (-15.01, 0.0, "low"),
    (0.0, 15.01, "high"), (0.0, -15.01, "high"),
    (20.0, 3.0, "low"), (3.0, 20.0, "high"),
])
def test_offset_just_past_the_limit_fails(low, high, side):
    faults = offset_faults(_figures(low, high))
    assert len(faults) == 1 and faults[0].startswith(f"{side} side: offset")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_offset_not_a_number_fails(value):
    assert offset_faults(_figures(value, 0.0)) == [f"low side: offset {value}"]


@pytest.mark.parametrize("side", SIDES)
def test_missing_offset_fails(side):
    figures = _figures(0.0, 0.0)
    del figures[f"zero_offset_{side}_mv"]
    assert offset_faults(figures) == [f"{side} side: no offset figure"]


def test_reversed_z_fails():
    figures = _figures(0.0, 0.0)
    figures["zero_high_z_below_v"], figures["zero_high_z_above_v"] = 0.0, 3.3
    assert offset_faults(figures) == ["high side: Z 0.00 V with LX below VN and 3.30 V above it"]


def test_empty_figure_line_fails():
    # what the deck echoes when a measure has failed
    with pytest.raises(standin.StandinError, match="does not parse"):
        standin.figures("zero_offset_low_mv = \nzero_offset_high_mv = 7\n")


def test_widening_touches_mni_only():
    text = (CASES / "zero_stub.spice").read_text()
    with pytest.raises(AssertionError, match="XMNI"):
        widen_mni(text)
    card = "XMNI ZM GZ VN VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1\nXMNR GZ GZ LX VSS model L=1 W=4 nf=1\n"
    assert widen_mni(card) == card.replace("L=1 W=4 nf=1\nXMNR", "L=1 W=8 nf=1\nXMNR")
