# ---------------------------------------------------------------------------
# test_standin.py  Stand-in runner refusals
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from lectern_flip import standin

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK  = ROOT / "design" / "biasflip" / "benches" / "bridge_trap.sp"
CELLS = CASES / "bridge.spice"


# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------

def test_figures_are_read():
    log = "Doing analysis at TEMP = 27.000000\nbridge_ua = 2.16354e+01\nvpn_max = 2.24e+00 at= 6.68e-03\nStack = 0 bytes.\n"
    assert standin.figures(log) == {"bridge_ua": 21.6354, "vpn_max": 2.24}


@pytest.mark.parametrize("line", ["bridge_ua = 2.1.6", "bridge_ua = failed", "bridge_ua = "])
def test_garbled_figure_line_fails(line):
    with pytest.raises(standin.StandinError, match="does not parse"):
        standin.figures(line)


def test_timestep_stall_is_a_failure():
    log = "doAnalyses: TRAN:  Timestep too small; time = 2e-06, timestep = 1.25e-20: trouble with node vrect#branch\n"
    assert standin.failures(log)


def test_source_stepping_in_the_log_is_a_failure():
    assert standin.STEPPED in standin.failures("Note: Starting source stepping\nNote: Source stepping completed\n")
    assert not standin.failures("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_transient_op_in_the_log_is_a_failure():
    log = "Warning: True gmin stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert standin.TRANSIENT_OP_RAN in standin.failures(log)


# The divider reads 1.65 V by hand; the gmin shunt that source stepping
# leaves would hold it at 1.571 V.
@pytest.mark.sim
def test_run_through_source_stepping_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="source stepping"):
        standin.simulate(CASES / "source_stepping.sp", CELLS, "tt", runs=tmp_path)


@pytest.mark.sim
def test_run_through_the_transient_op_fails(tmp_path):
    deck = tmp_path / "source_stepping.sp"
    deck.write_text((CASES / "source_stepping.sp").read_text().replace("gminsteps=0", "gminsteps=0 srcsteps=0"))
    with pytest.raises(standin.StandinError, match="transient op"):
        standin.simulate(deck, CELLS, "tt", runs=tmp_path)


@pytest.mark.sim
def test_run_without_source_stepping_has_no_shunt(tmp_path):
    deck = tmp_path / "source_stepping.sp"
    deck.write_text((CASES / "source_stepping.sp").read_text().replace(" noopiter gminsteps=0", ""))
    assert standin.simulate(deck, CELLS, "tt", runs=tmp_path).figures["divided_v"] == pytest.approx(1.65, abs=1e-3)


# ---------------------------------------------------------------------------
# Refusals before a run
# ---------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="no netlist"):
        standin.simulate(DECK, tmp_path / "bridge.spice", "tt", runs=tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="no deck"):
        standin.simulate(tmp_path / "bridge_trap.sp", CELLS, "tt", runs=tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="unknown corner"):
        standin.simulate(DECK, CELLS, "nokit", runs=tmp_path)


def test_passive_corner_is_swapped():
    lines = standin.model_lines(standin.corner("ss_cold"))
    assert any("res_high__cap_high" in line for line in lines)
    assert not any(standin.TYPICAL_RC in line for line in lines)


# ---------------------------------------------------------------------------
# Refusal after a run
# ---------------------------------------------------------------------------

def test_ngspice_error_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="ngspice"):
        standin.simulate(CASES / "ngspice_error.sp", CELLS, "tt", runs=tmp_path)


# ---------------------------------------------------------------------------
# Model libraries
# ---------------------------------------------------------------------------

def test_unknown_model_library_fails():
    with pytest.raises(standin.StandinError, match="unknown model library"):
        standin.model_lines(standin.corner("tt"), "nokit")


def test_combined_passive_corner_is_swapped():
    lines = standin.model_lines(standin.corner("ff_hot"), "combined")
    assert any("rescap/res_low__cap_low" in line for line in lines)
    assert not any(standin.TYPICAL_RC in line for line in lines)


def test_typical_corner_writes_the_section():
    lines = standin.model_lines(standin.corner("tt"), "combined")
    assert any(standin.TYPICAL_RC in line for line in lines)
    assert not any(line.startswith(".lib ") for line in lines)


def test_garbled_passive_corner_fails():
    with pytest.raises(standin.StandinError, match="typ, low or high"):
        standin.model_lines({"process": "ss", "res": "hgh", "cap": "high"})


# ---------------------------------------------------------------------------
# Several netlists
# ---------------------------------------------------------------------------

def test_empty_netlist_list_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="no netlist given"):
        standin.simulate(DECK, [], "tt", runs=tmp_path)


def test_missing_second_netlist_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="no netlist"):
        standin.simulate(DECK, [CELLS, tmp_path / "power_switch.spice"], "tt", runs=tmp_path)


def test_netlists_are_joined(tmp_path):
    other = tmp_path / "clamp.spice"
    other.write_text(".subckt clamp LX VRECT VSS\nD1 VSS LX sky130_fd_pr__diode_pw2nd_05v5 area=200 pj=60\n.ends\n")
    path = standin.write_deck(DECK, [CELLS, other], "tt", standin.corner("tt"), tmp_path)
    cells = (tmp_path / "cells.spice").read_text()
    assert standin.subcircuits(cells) == {"bridge", "clamp"}
    assert "bridge.spice, clamp.spice" in path.read_text().split("\n")[0]


# ---------------------------------------------------------------------------
# Mismatch samples
# ---------------------------------------------------------------------------

def test_sample_loads_the_mismatch_section():
    lines = standin.model_lines(standin.corner("tt"), mismatch=True)
    assert lines[0] == ".param mc_mm_switch=1"


@pytest.mark.parametrize("seed", [0, -3, 1.5, "7"])
def test_bad_seed_fails(tmp_path, seed):
    with pytest.raises(standin.StandinError, match="seed"):
        standin.simulate(DECK, CELLS, "tt", runs=tmp_path, seed=seed)


# ---------------------------------------------------------------------------
# Fixed seeds
# ---------------------------------------------------------------------------

SEEDED = CASES / "agauss_seed.sp"


def _draw(tmp_path, seed):
    return standin.simulate(SEEDED, CELLS, "tt", runs=tmp_path, seed=seed).figures["draw"]


def test_seed_is_written_into_the_deck(tmp_path):
    path = standin.write_deck(SEEDED, [CELLS], "tt", standin.corner("tt"), tmp_path, seed=29)
    assert ".option seed=29" in path.read_text().split("\n")
    assert "rndseed" not in (tmp_path / ".spiceinit").read_text()


def test_typical_run_has_no_seed(tmp_path):
    path = standin.write_deck(SEEDED, [CELLS], "tt", standin.corner("tt"), tmp_path)
    assert "seed" not in path.read_text().lower().split("\n", 1)[1]


def test_one_seed_repeats(tmp_path):
    assert _draw(tmp_path, 29) == _draw(tmp_path, 29)


def test_two_seeds_differ(tmp_path):
    assert _draw(tmp_path, 29) != _draw(tmp_path, 30)


# ---------------------------------------------------------------------------
# Hung runs
# ---------------------------------------------------------------------------

@pytest.mark.sim
def test_run_past_the_guard_fails_as_hung(tmp_path):
    flip = ROOT / "design" / "biasflip" / "benches" / "flip.sp"
    with pytest.raises(standin.StandinError, match="taken as hung"):
        standin.simulate(flip, CASES / "flip_stub.spice", "tt", runs=tmp_path, minutes=0.005)
