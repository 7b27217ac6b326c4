# ---------------------------------------------------------------------------
# test_power_bench.py  Power bench search, ratios and its stand-in jobs
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from lectern_flip import rows, source, standin

CASES  = Path(__file__).resolve().parent / "cases"
BRIDGE = Path(__file__).resolve().parents[1] / "build" / "netlist" / "bridge.spice"
CORNERS = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# stub powers, uW (power_stub.spice)
VDD_UW    = 3.3**2 / 33e6 * 1e6
BLOCK_3V  = 100 - VDD_UW
BLOCK_2V  = 100 - 10 * (3.3 - 4)**2 - VDD_UW
BRIDGE_3V = 10 - 10 * (0.5 - 0.3)**2
BRIDGE_2V = 4.0
ENLOW     = 20.0
COLD      = 18.0


def _power(folder, stub="power_stub.spice", periods=1, amplitudes=2, coldstart=1):
    job = rows.Job("power", "tt", 0.0, 0, periods, amplitudes=amplitudes, coldstart=coldstart)
    deck = rows.deck_for(job, folder)
    return standin.simulate(deck, CASES / stub, "tt", runs=folder).figures


@pytest.fixture(scope="module")
def stub(tmp_path_factory):
    return _power(tmp_path_factory.mktemp("power"))


# ---------------------------------------------------------------------------
# Search on the stub
# ---------------------------------------------------------------------------

# The block at 3 V peaks between points (parabola), at 2 V rises to the
# last point and the bridge alone at 3 V falls from the first, so the best
# point is found in the middle and at both ends.
@pytest.mark.parametrize("name, value", [
    ("biasflip_best_v_3v", 2.0), ("biasflip_best_uw_3v", BLOCK_3V),
    ("biasflip_best_v_2v", 3.3), ("biasflip_best_uw_2v", BLOCK_2V),
    ("bridge_best_v_3v", 0.5), ("bridge_best_uw_3v", BRIDGE_3V),
    ("bridge_best_v_2v", 0.35), ("bridge_best_uw_2v", BRIDGE_2V),
    ("enlow_best_v", 0.8), ("enlow_best_uw", ENLOW),
    ("coldstart_best_v", 1.0), ("coldstart_best_uw", COLD),
])
def test_best_point_of_each_series(stub, name, value):
    assert stub[name] == pytest.approx(value, rel=2e-3)


def test_ratios_against_the_hand_values(stub):
    assert stub["ratio_3v"] == pytest.approx(BLOCK_3V / BRIDGE_3V, rel=2e-3)
    assert stub["ratio_2v"] == pytest.approx(BLOCK_2V / BRIDGE_2V, rel=2e-3)
    assert stub["coldstart_fraction"] == pytest.approx(COLD / ENLOW, rel=2e-3)
    assert stub["coldstart_over_bridge"] == pytest.approx(COLD / BRIDGE_3V, rel=2e-3)


def test_points_net_of_the_vdd_power(stub):
    assert stub["biasflip_3v_uw_2"] == pytest.approx(100 - 25 * 0.2**2 - VDD_UW, rel=2e-3)
    assert stub["biasflip_2v_uw_1"] == pytest.approx(100 - 10 * 2.7**2 - VDD_UW, rel=2e-3)
    assert stub["enlow_uw_5"] == pytest.approx(20 - 50 * 0.5**2, rel=2e-3)
    assert stub["vdd_power_most_uw"] == pytest.approx(VDD_UW, rel=2e-3)


# Each point runs in a transient of its own, the block's and the bridge's
# apart, so the 30 points take 30 runs.
def test_every_point_runs_and_gate_rises_are_counted(stub):
    assert stub["runs"] == 30
    assert stub["flips_least"] == stub["flips_most"] == 2


def test_second_period_gives_the_same_best(tmp_path):
    figures = _power(tmp_path, periods=2, amplitudes=1, coldstart=0)
    assert figures["ratio_3v"] == pytest.approx(BLOCK_3V / BRIDGE_3V, rel=2e-3)
    assert figures["flips_least"] == figures["flips_most"] == 2


def test_fault_extent_runs_the_3v_series_alone(tmp_path):
    figures = _power(tmp_path, amplitudes=1, coldstart=0)
    assert figures["runs"] == 10
    assert figures["ratio_3v"] == pytest.approx(BLOCK_3V / BRIDGE_3V, rel=2e-3)
    assert not {"ratio_2v", "coldstart_fraction", "biasflip_2v_uw_1", "enlow_uw_1"} & set(figures)


@pytest.mark.parametrize("stub, words", [
    ("power_stub_no_gate.spice", "ngspice"),
    ("power_stub_garbled.spice", "ngspice"),
    ("flip_stub.spice", "ngspice"),
    ("power_stub_none.spice", "no netlist"),
])
def test_power_bench_on_a_broken_stub_fails(tmp_path, stub, words):
    with pytest.raises(standin.StandinError, match=words):
        _power(tmp_path, stub, amplitudes=1, coldstart=0)


# A point whose transient ends at the start of its counted period, short of
# its stop, ends the bench with exit code 1 and no figure, in the block's
# series, in the bridge's beside it and in the passive one. The bridge and
# the passive series share the coarser hold, in that order in the deck.
@pytest.mark.parametrize("step, which, words", [
    ("steph", 0, "power bench: the point at"),
    ("stepc", 0, "power bench: the bridge point at"),
    ("stepc", 1, "power bench: the passive point at"),
])
def test_a_point_that_stops_short_ends_the_bench(tmp_path, step, which, words):
    job = rows.Job("power", "tt", 0.0, 0, 1, amplitudes=1, coldstart=1)
    text = rows.deck_for(job, tmp_path).read_text()
    whole = f"tran $&{step} $&stop 0 $&{step}"
    places = text.split(whole)
    assert len(places) == {"steph": 2, "stepc": 3}[step]
    cut = f"tran $&{step} $&begin 0 $&{step}"
    deck = tmp_path / f"power_short_{step}_{which}.sp"
    deck.write_text(whole.join(places[:which + 1]) + cut + whole.join(places[which + 1:]))
    with pytest.raises(standin.StandinError, match="exited with 1"):
        standin.simulate(deck, CASES / "power_stub.spice", "tt", runs=tmp_path)
    log = next(tmp_path.rglob("run.log")).read_text()
    assert words in log and "ratio_3v" not in log


# ---------------------------------------------------------------------------
# Bridge cell against the hand value
# ---------------------------------------------------------------------------

# A full bridge on a capacitive source gives P = 4 f Cp V (Voc - V - 2 Vd),
# best at V = (Voc - 2 Vd) / 2, 21.7 uW at 0.95 V for Vd = 0.55 V, the drop
# at the bridge's current (design review R10). A factor of 2 in f or Cp or
# a swapped sign of Vd falls far outside 10 %.
def _bridge_by_hand(vd=0.55):
    """Best VRECT and power of a full bridge at Voc 3 V, V and uW."""
    voc, f, cp = source.VOC_V[1], source.FREQUENCY_HZ, source.CP_F
    best = (voc - 2 * vd) / 2
    return best, 4 * f * cp * best * (voc - best - 2 * vd) * 1e6


# The drawn bridge cell beside the stub block.
@pytest.mark.sim
def test_bridge_cell_against_the_hand_value(tmp_path):
    assert BRIDGE.is_file(), f"no netlist at {BRIDGE}; make netlist writes it"
    stub = (CASES / "power_stub.spice").read_text()
    block = tmp_path / "block.spice"
    block.write_text(stub[stub.index(".subckt biasflip"):stub.index(".subckt bridge")])
    job = rows.Job("power", "tt", 0.0, 0, 1, amplitudes=1, coldstart=0)
    deck = rows.deck_for(job, tmp_path)
    figures = standin.simulate(deck, [block, BRIDGE], "tt", runs=tmp_path).figures
    best, power = _bridge_by_hand()
    assert figures["bridge_best_v_3v"] == pytest.approx(best, abs=0.05)
    assert figures["bridge_best_uw_3v"] == pytest.approx(power, rel=0.1)


# A fast edge in the block while the bridge alone idles between its half
# cycles stalled the bench when the two shared a transient. Each now runs
# with the other's source off, so the bench ends with the bridge near the
# hand value of the test above.
@pytest.mark.sim
def test_fast_edge_in_the_block_leaves_the_bridge_alone(tmp_path):
    assert BRIDGE.is_file(), f"no netlist at {BRIDGE}; make netlist writes it"
    job = rows.Job("power", "tt", 0.0, 0, 1, amplitudes=1, coldstart=0)
    deck = rows.deck_for(job, tmp_path)
    figures = standin.simulate(deck, [CASES / "power_stub_edge.spice", BRIDGE], "tt", runs=tmp_path).figures
    assert figures["biasflip_best_uw_3v"] == pytest.approx(BLOCK_3V, rel=2e-3)
    assert figures["bridge_best_uw_3v"] == pytest.approx(_bridge_by_hand()[1], rel=0.1)


# ---------------------------------------------------------------------------
# Jobs of the power rows
# ---------------------------------------------------------------------------

def _power_row(name="power_ratio_3v", figure="ratio_3v"):
    return rows.Row(name, "power", figure, 3.0, "min", (), 0, False)


def test_power_rows_are_read_without_an_amplitude():
    named = {row.name: row for row in rows.read_rows()}
    assert {"power_ratio_3v", "power_ratio_2v", "coldstart_fraction"} <= set(named)
    assert named["power_ratio_3v"].vocs == () and named["power_ratio_2v"].stretch


def test_power_row_naming_an_amplitude_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "power_ratio_3v"\nfigure = "power.ratio_3v"\nmin = 3\nat = {voc = 3.0}\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n')
    with pytest.raises(rows.RowsError, match="sets itself"):
        rows.read_rows(config)


def test_power_jobs_of_each_form():
    ci = rows.jobs_of(_power_row(), CORNERS, rows.FORMS["ci"])
    full = rows.jobs_of(_power_row(), CORNERS, rows.FORMS["full"])
    assert [(job.corner, job.voc, job.periods, job.amplitudes, job.coldstart) for job in ci] == \
        [("tt", 0, 1, 1, 1), ("ss_cold", 0, 1, 1, 1), ("ff_hot", 0, 1, 1, 1)]
    assert [job.corner for job in full] == CORNERS and {job.periods for job in full} == {2}
    assert {(job.amplitudes, job.coldstart) for job in full} == {(2, 1)}


# The three power rows read the same runs in the full form; the CI form
# runs 3 V alone, so the stretch row at 2 V has no run there.
def test_power_rows_share_their_runs():
    jobs = [rows.jobs_of(_power_row(name, figure), CORNERS, rows.FORMS["full"])
            for name, figure in (("power_ratio_3v", "ratio_3v"), ("power_ratio_2v", "ratio_2v"),
                                 ("coldstart_fraction", "coldstart_fraction"))]
    assert jobs[0] == jobs[1] == jobs[2]
    ci = [rows.jobs_of(_power_row(name, figure), CORNERS, rows.FORMS["ci"])
          for name, figure in (("power_ratio_3v", "ratio_3v"), ("coldstart_fraction", "coldstart_fraction"))]
    assert ci[0] == ci[1] and len(ci[0]) == 3


def _stretch_2v(stretch=True):
    return rows.Row("power_ratio_2v", "power", "ratio_2v", 4.0, "min", (), 0, stretch)


def test_stretch_row_at_2v_is_not_in_the_ci_form():
    row = _stretch_2v()
    assert rows.jobs_of(row, CORNERS, rows.FORMS["ci"]) == []
    verdict = rows.judge(row, [])
    assert "not in this form, stretch" in rows.report([verdict], set())
    assert rows.status([verdict], set(), []) == 0


def test_gating_row_at_2v_in_the_ci_form_fails():
    with pytest.raises(rows.RowsError, match="needs the 2 V series"):
        rows.jobs_of(_stretch_2v(stretch=False), CORNERS, rows.FORMS["ci"])
    assert len(rows.jobs_of(_stretch_2v(stretch=False), CORNERS, rows.FORMS["full"])) == len(CORNERS)


# A figure that the extent table does not list takes the whole bench, in the
# CI form's jobs as in a fault entry, so a gating row on it is refused where
# the CI form leaves out the 2 V series.
def test_unlisted_gating_figure_is_refused_in_the_ci_form():
    row = _power_row("power_best", "biasflip_best_uw_3v")
    assert "biasflip_best_uw_3v" not in rows.POWER_EXTENT
    with pytest.raises(rows.RowsError, match="needs the 2 V series"):
        rows.jobs_of(row, CORNERS, rows.FORMS["ci"])
    full = rows.jobs_of(row, CORNERS, rows.FORMS["full"])
    assert {(job.amplitudes, job.coldstart) for job in full} == {rows.WHOLE_EXTENT}
    assert (rows.fault_job(row).amplitudes, rows.fault_job(row).coldstart) == rows.WHOLE_EXTENT


# A row whose runs gave nothing is never met, stretch or not, and fails
# the form unless it is a stretch row.
@pytest.mark.parametrize("stretch, code", [(True, 0), (False, 1)])
def test_power_row_without_runs(stretch, code):
    row = rows.Row("power_ratio_2v", "power", "ratio_2v", 4.0, "min", (), 0, stretch)
    verdict = rows.judge(row, [])
    assert not verdict.met
    assert rows.status([verdict], set(), []) == code


@pytest.mark.parametrize("figure, extent", [
    ("ratio_3v", (1, 0)), ("ratio_2v", (2, 0)), ("coldstart_fraction", (1, 1)), ("biasflip_best_uw_3v", (2, 1)),
])
def test_fault_job_runs_the_series_of_its_figure(figure, extent):
    job = rows.fault_job(_power_row(figure=figure))
    assert (job.corner, job.voc, job.periods, job.amplitudes, job.coldstart) == ("tt", 0, 1, *extent)


def test_power_deck_takes_its_job_and_keeps_its_amplitudes(tmp_path):
    job = rows.Job("power", "tt", 0.0, 0, 2, amplitudes=1, coldstart=0)
    text = rows.deck_for(job, tmp_path).read_text()
    for line in (".param periods = 2\n", ".param amplitudes = 1\n", ".param coldstart = 0\n", ".param voc     = 3.0\n"):
        assert line in text


@pytest.mark.parametrize("amplitudes, coldstart, periods", [(3, 1, 1), (0, 1, 1), (2, 2, 1), (2, 1, 0)])
def test_power_deck_past_its_extent_fails(tmp_path, amplitudes, coldstart, periods):
    with pytest.raises(rows.RowsError):
        rows.deck_for(rows.Job("power", "tt", 0.0, 0, periods, amplitudes=amplitudes, coldstart=coldstart), tmp_path)


def test_flip_deck_still_needs_an_amplitude(tmp_path):
    with pytest.raises(rows.RowsError, match="amplitude"):
        rows.deck_for(rows.Job("flip", "tt", 0.0, 0, 2), tmp_path)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(rows.RowsError, match="no bench"):
        rows.deck_for(rows.Job("nobench", "tt", 3.0, 0, 2), tmp_path)


def test_power_runs_start_first():
    jobs = [rows.Job("flip", "tt", 3.0), rows.Job("power", "tt", 0.0, 0, 1)]
    ordered = sorted(jobs, key=rows.job_order)
    assert ordered[0].bench == "power"
    assert sorted(reversed(jobs), key=rows.job_order)[0].bench == "power"


def test_label_of_a_power_job():
    assert rows.label(rows.Job("power", "ss_cold", 0.0, 0, 2)) == "ss_cold Voc 3 and 2 V, 2 periods"
    assert rows.label(rows.Job("power", "tt", 0.0, 0, 1, amplitudes=1, coldstart=0)) == \
        "tt Voc 3 V without the cold-start series, 1 period"
