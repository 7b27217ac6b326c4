# ---------------------------------------------------------------------------
# test_restart_cells.py  Timer period and ov_detect trip at tt
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lectern_flip import standin

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "design" / "biasflip" / "benches"
NETLIST = ROOT / "build" / "netlist"

# kit values at tt (res_xhigh_po sheet, MIM area and fringe)
SHEET_OHM   = 2000.0
MIM_F_UM2   = 2.0e-15
MIM_F_UM    = 0.19e-15
SPLIT       = 11


def _netlists(*cells):
    paths = [NETLIST / f"{cell}.spice" for cell in cells]
    for path in paths:
        assert path.is_file(), f"no netlist at {path}; make netlist writes it"
    return paths


def _hand_period_s():
    """Eleven times R C: the threshold takes 11 of 12 split currents through R, the ramp one."""
    text = (NETLIST / "restart.spice").read_text()
    length = float(re.search(r"^XRT VTR VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=(\S+)", text, re.M)[1])
    side = float(re.search(r"^XCR RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=\S+", text, re.M)[1])
    resistance = SHEET_OHM * length / 0.35
    capacitance = MIM_F_UM2 * side**2 + MIM_F_UM * 4 * side
    return SPLIT * resistance * capacitance


@pytest.fixture(scope="module")
def timer(tmp_path_factory):
    return standin.simulate(BENCHES / "timer.sp", _netlists("restart", "bias_ref"), "tt",
                            runs=tmp_path_factory.mktemp("timer")).figures


@pytest.fixture(scope="module")
def trip(tmp_path_factory):
    return standin.simulate(BENCHES / "ov_trip.sp", _netlists("ov_detect", "bias_ref"), "tt",
                            runs=tmp_path_factory.mktemp("ov_trip")).figures


# ---------------------------------------------------------------------------
# restart
# ---------------------------------------------------------------------------

@pytest.mark.sim
def test_timer_period_inside_its_window(timer):
    assert 3.0 < timer["timer_ms"] < 5.5


# The hand value leaves out the comparator's offset and the split's
# mismatch of drain voltage, a few percent; a band of 10 % still fails a
# split of 6 or 24 and a capacitor of half or twice the area.
@pytest.mark.sim
def test_timer_period_against_eleven_r_c(timer):
    assert timer["timer_ms"] * 1e-3 == pytest.approx(_hand_period_s(), rel=0.10)


@pytest.mark.sim
def test_timer_supply_near_its_budget_line(timer):
    assert 15 < timer["supply_na"] < 40


# ---------------------------------------------------------------------------
# ov_detect
# ---------------------------------------------------------------------------

@pytest.mark.sim
def test_trip_above_vdd_with_its_hysteresis(trip):
    assert 50 < trip["trip_mv"] < 150
    assert 30 <= trip["hysteresis_mv"] <= 50
    assert trip["release_mv"] > 0


@pytest.mark.sim
def test_ov_detect_within_30_na_with_its_reader(trip):
    assert 0 < trip["supply_na"] <= 30 and 0 < trip["supply_blocked_na"] <= 30


@pytest.mark.sim
def test_timer_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(standin.StandinError):
        standin.simulate(BENCHES / "timer.sp", _netlists("bias_ref"), "tt", runs=tmp_path)
