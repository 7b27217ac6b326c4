# ---------------------------------------------------------------------------
# test_zc_tail.py  Comparator response on a falling tail against the tool
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from lectern_flip import diode, gmid, render, sizing, standin

ROOT     = Path(__file__).resolve().parent.parent
BENCHES  = ROOT / "design" / "biasflip" / "benches"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("zc_comp", "bias_ref")]

# tail of zc_tail.sp, A/s
SLOPE = 70e-3

# The scaled response was fitted over these corners within 8 %, so a band
# of 15 % still fails a response of half or twice the bench's.
AGREE = 0.15


@pytest.fixture(scope="module", params=["tt", "ss_cold", "ff_hot"])
def run(request, tmp_path_factory):
    for netlist in NETLISTS:
        assert netlist.is_file(), f"no netlist at {netlist}; make netlist writes it"
    folder = tmp_path_factory.mktemp("zc_tail")
    corner = request.param
    tail = standin.simulate(BENCHES / "zc_tail.sp", NETLISTS, corner, runs=folder).figures
    trip = standin.simulate(BENCHES / "zc_trip.sp", NETLISTS, corner, runs=folder).figures
    return corner, tail, trip


@pytest.fixture(scope="module")
def tool():
    return gmid.load(), diode.load(), render.read_params()


@pytest.mark.sim
@pytest.mark.parametrize("terminal", ["vp", "vn"])
def test_response_after_the_trip_matches_the_tool(run, tool, terminal):
    corner, tail, trip = run
    tables, law, params = tool
    trip_a = trip[f"zc_trip_{terminal}_ua"] * 1e-6
    fire_a = tail[f"zc_tail_{terminal}_ua"] * 1e-6
    assert fire_a < trip_a, f"{corner} {terminal}: fired at {fire_a:.3g} A, above the DC trip {trip_a:.3g} A"
    measured = (trip_a - fire_a) / SLOPE

    # the tail's fall over 1 us past the trip
    step = 1e-6
    predicted = sizing.tail_response_s(tables, law, terminal, params["comparator_current"] * 1e-9, corner,
                                       trip_a, trip_a - SLOPE * step, step)
    assert abs(measured / predicted - 1) < AGREE, \
        f"{corner} {terminal}: {measured * 1e6:.1f} us against {predicted * 1e6:.1f} us"
