# ---------------------------------------------------------------------------
# test_restart_bench.py  Restart bench on stubs with known kicks
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from lectern_flip import standin

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases"
RESTART = ROOT / "design" / "biasflip" / "benches" / "restart.sp"

# source of the restart bench
VOC  = 3.0
RP   = 600e3
CP   = 30e-9
FREQ = 200.0

# The stubs ramp every edge in 100 ns, so it crosses VDD/2 50 ns after it
# starts.
MIDDLE = 50e-9


def _deck(folder, phase=None, phases=1):
    """The restart deck at one start phase, as a stand-in job writes it, or at its own phases."""
    text = RESTART.read_text()
    for name, value in (("phase", phase), ("phases", phases)):
        if value is None:
            continue
        text, count = re.subn(rf"(?m)^\.param {name}\s*=.*$", f".param {name} = {value}", text)
        assert count == 1, f"{RESTART.name} has no single .param {name} line"
    deck = folder / "restart.sp"
    deck.write_text(text)
    return deck


def _bench(folder, stub, phase=None):
    return standin.simulate(_deck(folder, phase), CASES / stub, "tt", runs=folder).figures


def _open_circuit(time, phase):
    """VP - VN of the open-circuit steady state, V."""
    omega = 2 * math.pi * FREQ
    return VOC * math.sin(omega * time + math.radians(phase) - math.atan(omega * RP * CP))


@pytest.fixture(scope="module")
def stub(tmp_path_factory):
    return _bench(tmp_path_factory.mktemp("restart"), "restart_stub.spice")


# ---------------------------------------------------------------------------
# Known kicks and comparator pulses
# ---------------------------------------------------------------------------

# Two kicks, the second held 200 us before its pulse, then the first
# comparator pulse at 10.3 ms and a third kick after it.
@pytest.mark.sim
def test_restart_after_two_kicks(stub):
    assert stub["restart_found"] == 1
    assert stub["restart_periods"] == pytest.approx((10.3e-3 + MIDDLE) * FREQ, abs=1e-4)
    assert stub["kicks"] == 3


@pytest.mark.sim
def test_timer_and_first_kick(stub):
    assert stub["timer_ms"] == pytest.approx((4.0e-3 + MIDDLE) * 1e3, abs=1e-4)
    assert stub["first_kick_ms"] == pytest.approx((4.0005e-3 + MIDDLE) * 1e3, abs=1e-4)
    assert stub["ramp_peak_v"] == pytest.approx(1.2, abs=0.01)


# Nothing on the stub loads Cp, so the preset must hold the open-circuit
# steady state up to the first kick.
@pytest.mark.sim
def test_cp_keeps_the_open_circuit_state(stub):
    assert stub["first_kick_cp_v"] == pytest.approx(_open_circuit(4.0005e-3 + MIDDLE, 0), abs=0.01)


@pytest.mark.sim
def test_no_comparator_pulse_gives_the_run_length(tmp_path):
    figures = _bench(tmp_path, "restart_stub_none.spice")
    assert figures["restart_found"] == 0
    assert figures["restart_periods"] == 6
    assert figures["kicks"] == 5
    assert figures["timer_ms"] == pytest.approx((5.0e-3 + MIDDLE) * 1e3, abs=1e-4)


# A kick one source period after the preset meets Cp at its voltage of
# t = 0, inside the window of about 1.1 V at 90 degrees and outside it at 180.
@pytest.mark.sim
@pytest.mark.parametrize("phase, inside", [(90, True), (180, False)])
def test_phase_sets_the_cp_voltage_at_the_kick(tmp_path, phase, inside):
    figures = _bench(tmp_path, "restart_stub_none.spice", phase)
    expected = _open_circuit(5.0005e-3 + MIDDLE, phase)
    assert figures["first_kick_cp_v"] == pytest.approx(expected, abs=0.01)
    assert (abs(figures["first_kick_cp_v"]) < 1.1) == inside


# The deck as signoff runs it takes the four start phases one after another
# and prints a figure for each; the stand-in keeps the last.
@pytest.mark.sim
def test_deck_runs_its_four_phases_in_one_run(tmp_path):
    run = standin.simulate(_deck(tmp_path, phases=None), CASES / "restart_stub_none.spice", "tt", runs=tmp_path)
    assert re.findall(r"(?m)^start_phase_deg = (\S+)$", run.log) == ["0", "90", "180", "270"]
    assert len(re.findall(r"(?m)^restart_periods = ", run.log)) == 4
    assert run.figures["first_kick_cp_v"] == pytest.approx(_open_circuit(5.0005e-3 + MIDDLE, 270), abs=0.01)


# A run that stops at its start, or part way, ends the bench after the
# first phase with exit code 1 and no figure.
@pytest.mark.sim
@pytest.mark.parametrize("stub, reached", [("restart_stub_singular.spice", "0"),
                                           ("restart_stub_short.spice", "0.002")])
def test_stopped_run_ends_the_four_phases(tmp_path, stub, reached):
    with pytest.raises(standin.StandinError, match="exited with 1") as failure:
        standin.simulate(_deck(tmp_path, phases=None), CASES / stub, "tt", runs=tmp_path)
    log = (Path(str(failure.value).rsplit("see ", 1)[1])).read_text()
    assert re.findall(r"(?m)^start_phase_deg = (\S+)$", log) == ["0"]
    assert f"restart bench: the run from 0 degrees ended at {reached}" in log
    assert "restart_periods" not in log


# ---------------------------------------------------------------------------
# Broken stubs
# ---------------------------------------------------------------------------

@pytest.mark.sim
@pytest.mark.parametrize("stub, words", [
    ("restart_stub_no_kick.spice", "ngspice"),
    ("restart_stub_none_such.spice", "no netlist"),
])
def test_restart_bench_on_a_broken_stub_fails(tmp_path, stub, words):
    with pytest.raises(standin.StandinError, match=words):
        _bench(tmp_path, stub)


# ---------------------------------------------------------------------------
# Stop at an armed side
# ---------------------------------------------------------------------------

# The run stops where VN's arm latch sets and goes on a millisecond at a
# time. Armed at 10.0 ms, the stretch to 11.0 ms holds the comparator pulse
# of 10.3 ms. Armed at 9.3 ms, the first stretch ends at 10.3 ms, as that
# pulse rises, so it is read only after the next stretch, to 11.3 ms. Both
# read the restart of the whole run and the two kicks before it; the third
# kick of the whole run comes after the flip and is not simulated.
@pytest.mark.sim
@pytest.mark.parametrize("arm_at, end_ms", [("10.0m", 11.0), ("9.3m", 11.3)])
def test_armed_side_ends_the_run_after_its_flip(tmp_path, stub, arm_at, end_ms):
    text = (CASES / "restart_stub_armed.spice").read_text()
    case = tmp_path / "restart_stub_armed.spice"
    case.write_text(re.sub(r"(?m)^\.param arm_at = .*$", f".param arm_at = {arm_at}", text))
    figures = standin.simulate(_deck(tmp_path), case, "tt", runs=tmp_path).figures
    assert figures["run_end_ms"] == pytest.approx(end_ms, abs=0.005)
    assert figures["restart_periods"] == pytest.approx(stub["restart_periods"], abs=1e-6)
    assert figures["restart_found"] == 1 and figures["kicks"] == 2 and stub["kicks"] == 3


# A stub that never arms runs to its end, the deck's 6 periods.
@pytest.mark.sim
def test_unarmed_run_goes_to_its_end(stub):
    assert stub["run_end_ms"] == pytest.approx(30.0, abs=1e-6)
