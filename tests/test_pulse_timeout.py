# ---------------------------------------------------------------------------
# test_pulse_timeout.py  Timed-out pulse and blanking against the sizing tool
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from lectern_flip import gmid, render, sizing, standin

ROOT     = Path(__file__).resolve().parent.parent
DECK     = ROOT / "design" / "biasflip" / "benches" / "pulse_timeout.sp"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("flip_pulse", "blanking", "bias_ref")]
CORNER   = "tt"

# The tool charges the capacitor with the nominal reference current to the
# reader's trip on a 0.01 V/us ramp. The drawn sources run some percent off
# and the timers ramp faster or slower than the bench. A band of 25 % still
# fails a width of half or twice the tool's.
AGREE = 0.25


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    for netlist in NETLISTS:
        assert netlist.is_file(), f"no netlist at {netlist}; make netlist writes it"
    return standin.simulate(DECK, NETLISTS, CORNER, runs=tmp_path_factory.mktemp("pulse_timeout"))


@pytest.fixture(scope="module")
def tool():
    tables = gmid.load()
    params = render.read_params()
    trips = sizing.reader_trips(tables.corners)
    widths = {}
    for name in ("pulse", "blanking"):
        side = params[f"{name}_cap_w"]
        assert params[f"{name}_cap_l"] == side
        widths[name] = sizing.delay_widths(tables, side, params[f"{name}_current"] * 1e-9, trips)[CORNER]
    return widths


@pytest.mark.sim
@pytest.mark.parametrize("name, figure", [("pulse", "pulse_timeout_us"), ("blanking", "blanking_us")])
def test_width_matches_the_tool(run, tool, name, figure):
    measured = run.figures[figure] * 1e-6
    predicted = tool[name]
    assert abs(measured / predicted - 1) < AGREE, f"{name}: {measured * 1e6:.1f} us against {predicted * 1e6:.1f} us"
